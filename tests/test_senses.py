import pytest

from fvcpll import model, senses

VDD = 1.2


def sense_log(levels, current="-1.9e-06"):
    """A log with the given (high at +5 mV, high at -5 mV) for each select, three votes each."""
    lines = [f"itrim_current = {current}"] if current is not None else []
    for select, (plus, minus) in enumerate(levels):
        for x, high in (("+5", plus), ("-5", minus)):
            for k in range(3):
                lines.append(f"select {select} at {x} mV, vote {k}: {'1.19999' if high else '-5.2E-06'}")
    return "\n".join(lines) + "\n"


def test_known_senses():
    found = senses.parse(sense_log([(True, False), (False, True), (True, False), (True, False)]), VDD)
    assert found["cmp_senses"] == (1, -1, 1, 1)
    assert found["itrim_sign"] == -1
    assert found["itrim_current_a"] == pytest.approx(-1.9e-6)


def test_sourcing_trim_and_the_other_order():
    found = senses.parse(sense_log([(False, True), (True, False), (False, True), (True, False)], "2.1e-06"), VDD)
    assert found["cmp_senses"] == (-1, 1, -1, 1)
    assert found["itrim_sign"] == 1


def test_one_wrong_vote_keeps_the_majority():
    log = sense_log([(True, False)] * 4).replace("select 2 at +5 mV, vote 1: 1.19999",
                                                 "select 2 at +5 mV, vote 1: -5.2E-06")
    assert senses.parse(log, VDD)["cmp_senses"] == (1, 1, 1, 1)


@pytest.mark.parametrize("log", [
    "",
    sense_log([(True, False)] * 3),
    sense_log([(True, False), (True, True), (True, False), (True, False)]),
    sense_log([(True, False)] * 4).replace("vote 0: 1.19999", "vote 0: 0.6", 1),
    sense_log([(True, False)] * 4).replace("vote 2: -5.2E-06", "vote 2: nan", 1),
    sense_log([(True, False)] * 4, current=None),
    sense_log([(True, False)] * 4, current="3e-09"),
    sense_log([(True, False)] * 4, current="nan"),
])
def test_garbled_or_undecided_runs_fail(log):
    with pytest.raises(senses.SenseError):
        senses.parse(log, VDD)


def test_mismatches_against_the_model():
    assert senses.mismatches(dict(cmp_senses=(1, 1, 1, 1), itrim_sign=-1)) == []
    assert senses.mismatches(dict(cmp_senses=(-1, 1, 1, 1), itrim_sign=1)) == ["select 0", "itrim"]


def test_trim_pins_follow_the_logic():
    assert senses.trim_pins(256) == {**{f"t{k}": 0 for k in range(8)}, "t8": 1, "t9": 0}
    assert senses.trim_pins(-3)["t9"] == 1 and senses.trim_pins(-3)["t0"] == 1 and senses.trim_pins(-3)["t1"] == 1


def test_inputs_put_the_first_input_above():
    for select in senses.SELECTS:
        levels = senses.inputs(select, 5e-3, VDD)
        first, second = senses.PAIRS[select]
        assert levels[first] - levels[second] == pytest.approx(5e-3)
    assert senses.inputs(2, 0.0, VDD)["wlo"] == pytest.approx(model.WINDOW_RATIOS[0] * VDD)
