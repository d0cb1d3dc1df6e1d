"""Angle bench offsets on the loop model"""

import dataclasses
import json
import math

import numpy as np
import pytest

from fvcpll import anglebench, model, modelbench

BAND = 5
N = 20


def known_offsets(pair=2.0e-3, ota_freq=0.5e-3, ota_phase=10e-3, cmp=0.0):
    return anglebench.Offsets(pair_v=(pair,) * 8, ota_freq_v=ota_freq, ota_phase_v=(ota_phase,) * 8, cmp_v=cmp)


def held_angle_error(offsets, code, trim, t_stop=40e-6, hold=5e-6):
    """Noiseless stepped loop at a fixed trim; returns the mean angle error over the last hold."""
    params = dataclasses.replace(model.corner_defaults("typ"), sample_noise=False, cmp_offset_v=offsets.cmp_v)
    vctrl, theta = model.lock_state(params, BAND, N, code)
    loop = anglebench.OffsetLoop(params, offsets, n=N, band=BAND, vctrl=vctrl, angle_deg=theta)
    loop.en_f = loop.en_p = True
    loop.angle_code = code
    loop.trim = trim
    errors = []
    steps = int(round(t_stop / params.t_s))
    for k in range(1, steps + 1):
        loop.advance(k * params.t_s)
        if loop.time >= t_stop - hold:
            errors.append(float(model.wrap_deg(loop.angle_deg() - theta)))
    return float(np.mean(errors))


def test_untrimmed_angle_matches_current_balance():
    offsets = known_offsets()
    params = model.corner_defaults("typ")
    expected = anglebench.lock_error_deg(params, offsets, 4, 0)
    print(f"untrimmed: closed form {expected:.2f} deg")

    # Balance the currents at V_CTRL by hand: gm_f·(2.0 + 0.5 mV) + gm_p·(V_LF − V_REF + 10 mV) = 0
    gm_f, gm_p = params.gain(1)
    by_hand = 720.0 * (-gm_f * 2.5e-3 / gm_p - 10e-3) / params.vdd
    assert expected == pytest.approx(by_hand, abs=0.01)
    assert held_angle_error(offsets, 4, 0) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("code", [1, 4, 6])
def test_rounded_trim_leaves_the_closed_form_residual(code):
    offsets = known_offsets(ota_phase=(4 + code) * 1e-3)
    params = model.corner_defaults("typ")
    trim = round(anglebench.balanced_trim(params, offsets, code))
    expected = anglebench.lock_error_deg(params, offsets, code, trim)
    print(f"code {code}: trim {trim}, closed form {expected:+.3f} deg")
    assert abs(expected) <= 0.5 * params.itrim_lsb_a / params.gm_p[1] / params.vdd * 720 + 1e-9
    assert held_angle_error(offsets, code, trim) == pytest.approx(expected, abs=0.2)


def test_balanced_trim_puts_the_phase_pair_on_the_comparator_threshold():
    offsets = known_offsets(cmp=0.6e-3)
    params = model.corner_defaults("typ")
    trim = anglebench.balanced_trim(params, offsets, 2)
    assert anglebench.lock_error_deg(params, offsets, 2, trim) == pytest.approx(-0.6e-3 / params.vdd * 720)


def test_pair_offset_follows_the_angle_with_the_clocks_period():
    offsets = dataclasses.replace(known_offsets(), pair_v=tuple(k * 1e-3 for k in range(8)))
    for code in range(8):
        theta = model.theta_set(code)
        assert anglebench.pair_at(offsets, theta) == pytest.approx(code * 1e-3)
        assert anglebench.pair_at(offsets, theta + 720) == pytest.approx(code * 1e-3)
    middle = 0.5 * (model.theta_set(2) + model.theta_set(3))
    assert anglebench.pair_at(offsets, middle) == pytest.approx(2.5e-3)


def test_forced_sample_sets_the_total_at_code_4():
    offsets = dataclasses.replace(known_offsets(), pair_v=tuple(k * 1e-3 for k in range(8)))
    forced = offsets.forced(-4.95e-3)
    assert forced.frequency_side(4) == pytest.approx(-4.95e-3)
    assert np.allclose(np.diff(forced.pair_v), np.diff(offsets.pair_v))
    assert forced.ota_phase_v == offsets.ota_phase_v


def test_code_delays_span_the_lock_angles():
    assert anglebench.code_delay(0) == pytest.approx(10e-9)
    assert anglebench.code_delay(7) == pytest.approx(30e-9)
    delays, reads = anglebench.pair_schedule()
    assert len(delays) == anglebench.FIRST_PERIODS + 7 * anglebench.CODE_PERIODS
    assert reads == [anglebench.FIRST_PERIODS - 1 + k * anglebench.CODE_PERIODS for k in range(8)]
    assert [delays[k] for k in reads] == pytest.approx([anglebench.code_delay(code) for code in range(8)])


def test_model_pair_schedule_steps_only_later():
    # f2's delay may only grow, so that each step lengthens a low phase and cuts no ramp short
    delays, reads = modelbench.pair_schedule(modelbench.PAIR_ANGLES_DEG)
    assert np.all(np.diff(delays) >= 0)
    assert len(reads) == len(modelbench.PAIR_ANGLES_DEG) and reads[0] == modelbench.PAIR_FIRST_PERIODS - 1
    assert [delays[k] for k in reads] == pytest.approx([a / 360 * 20e-9 for a in modelbench.PAIR_ANGLES_DEG])


# Comparator decision tables

# Phase-pair votes (1 high) at the inputs in mV, as the deck measured them
DECISION_CASES = {
    # slow sample 6 on 813f4b2 and again with the logic's clock: low, low, high and low
    "slow_seed6": ((-0.75, -0.25, 0.25, 0.75), (0, 0, 1, 0)),
    # the same sample widened to ±8 mV by the bench of 20149ac
    "slow_seed6_widened": ((-8.0, -4.0, -2.0, -0.75, -0.25, 0.25, 0.75, 2.0, 4.0, 8.0), (0, 0, 0, 0, 0, 1, 0, 1, 1, 1)),
    "single_rise_at_half_mv": ((-0.75, -0.25, 0.25, 0.75), (0, 0, 0, 1)),
}


def table_offsets(case):
    inputs_mv, high = DECISION_CASES[case]
    return dataclasses.replace(known_offsets(), cmp_inputs_v=tuple(x * 1e-3 for x in inputs_mv),
                               cmp_high=tuple(bool(h) for h in high))


@pytest.mark.parametrize("case, probes", [
    ("slow_seed6", {-5.0: False, -0.4: False, 0.1: True, 0.4: True, 0.6: False, 5.0: False}),
    ("slow_seed6_widened", {-10.0: False, -1.0: False, 0.4: True, 1.2: False, 1.5: True, 10.0: True}),
    ("single_rise_at_half_mv", {-5.0: False, 0.4: False, 0.6: True, 5.0: True}),
])
def test_table_decides_from_the_nearest_input(case, probes):
    offsets = table_offsets(case)
    for x_mv, wanted in probes.items():
        assert offsets.cmp_decides_high(x_mv * 1e-3) is wanted, f"{case} at {x_mv} mV"


def test_model_comparator_follows_the_table():
    params = dataclasses.replace(model.corner_defaults("typ"), cmp_noise_v=0.0)
    offsets = table_offsets("slow_seed6")
    loop = anglebench.OffsetLoop(params, offsets, n=N, band=BAND)
    window = model.WINDOW_RATIOS[0] * params.vdd
    for x_mv, wanted in {-0.4: -1, 0.1: 1, 0.4: 1, 0.6: -1, 3.0: -1}.items():
        loop.vctrl = window + x_mv * 1e-3
        assert loop.compare(2) == wanted, f"{x_mv} mV"
    assert params.cmp_offset_v == 0.0 and params.cmp_noise_v == 0.0


def test_single_threshold_matches_its_table():
    params = dataclasses.replace(model.corner_defaults("typ"), cmp_noise_v=0.0)
    table = anglebench.OffsetLoop(params, table_offsets("single_rise_at_half_mv"), n=N, band=BAND)
    shifted = dataclasses.replace(params, cmp_offset_v=-0.5e-3)
    threshold = anglebench.OffsetLoop(shifted, known_offsets(cmp=-0.5e-3), n=N, band=BAND)
    window = model.WINDOW_RATIOS[0] * params.vdd
    for x_mv in (-2.0, -0.3, 0.45, 0.55, 2.0):
        table.vctrl = threshold.vctrl = window + x_mv * 1e-3
        assert table.compare(2) == threshold.compare(2), f"{x_mv} mV"


def test_vote_table_takes_the_logic_majority():
    votes = {-0.75: 0, -0.25: 1, 0.25: 2, 0.75: 3}
    table = anglebench.vote_table(votes)
    assert table["high"] == (False, False, True, True)
    assert table["cmp_v"] == pytest.approx(-0.0)
    assert table["uncertainty_v"] == pytest.approx(0.25e-3)
    assert table["changes"] == 1

    shifted = anglebench.vote_table({-0.75: 0, -0.25: 0, 0.25: 0, 0.75: 3})
    assert shifted["cmp_v"] == pytest.approx(-0.5e-3)

    inputs_mv, high = DECISION_CASES["slow_seed6"]
    sample = anglebench.vote_table({x: 3 * h for x, h in zip(inputs_mv, high)})
    assert sample["changes"] == 2
    assert sample["cmp_v"] == pytest.approx(-0.0)

    inputs_mv, high = DECISION_CASES["slow_seed6_widened"]
    widened = anglebench.vote_table({x: 3 * h for x, h in zip(inputs_mv, high)})
    assert widened["changes"] == 3
    assert widened["inputs_v"][0] == pytest.approx(-8e-3)


def vote_log(levels, inputs_mv=(-0.25, 0.25)):
    return "\n".join(f"vote at {x:g} mV, {k}: {level}" for x, row in zip(inputs_mv, levels)
                     for k, level in enumerate(row))


def test_vote_lines_are_counted():
    log = vote_log([("1.2e-06",) * 3, ("1.14", "3e-06", "1.14")])
    assert anglebench.parse_votes(log, (-0.25, 0.25), 1.14) == {-0.25: 0, 0.25: 2}


@pytest.mark.parametrize("log", [
    vote_log([("1.2e-06",) * 3, ("1.14", "1.14")]),
    vote_log([("1.2e-06",) * 3, ("1.14", "0.57", "1.14")]),
    vote_log([("1.2e-06",) * 3, ("1.14", "nan", "1.14")]),
    "",
])
def test_garbled_vote_lines_fail(log):
    with pytest.raises(anglebench.AngleBenchError):
        anglebench.parse_votes(log, (-0.25, 0.25), 1.14)


@pytest.mark.parametrize("inputs, high", [((0.25e-3, -0.25e-3), (False, True)),
                                          ((-0.25e-3, 0.25e-3), (True,)),
                                          ((-0.25e-3, math.nan), (False, True))])
def test_garbled_tables_fail(inputs, high):
    with pytest.raises(anglebench.AngleBenchError):
        dataclasses.replace(known_offsets(), cmp_inputs_v=inputs, cmp_high=high)


def test_table_survives_the_logic_setup_file():
    offsets = table_offsets("slow_seed6")
    again = anglebench.Offsets.from_json(json.loads(json.dumps(offsets.to_json())))
    assert again == offsets
