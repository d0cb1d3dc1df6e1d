"""Reference path of the loop harness"""

import math
from types import SimpleNamespace

import numpy as np

import pytest

from fvcpll import loop, netlist

MIN_REF_LOAD_F = 10e-15


def ref_load(deck):
    """Capacitance from ref to ground among the deck's top-level elements."""
    total = 0.0
    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if sorted(words[1:3]) == ["0", "ref"]:
            total += netlist.value(words[3])
    return total


def harness_deck():
    return loop.harness(SimpleNamespace(vdd=1.2), band=5, gain=0, ref_delay=5e-9, preset_code=1, release_ns=2)


def test_reference_goes_through_the_kit_buffer():
    deck = harness_deck()
    buffers = [line.split() for line in deck.splitlines() if line.startswith("xref_buf")]
    assert buffers == [["xref_buf", "ref", "ref_in", "vddb", "0", "sg13g2_buf_2"]]
    assert "vref_in ref_in 0 pulse(0 1.2 5.000000e-09 5e-11 5e-11" in deck


def test_ref_carries_its_route_load():
    # The 150 fF clock wire and every other net must stay out of the sum
    assert ref_load(harness_deck()) == pytest.approx(15e-15, rel=1e-6)
    assert ref_load(harness_deck()) >= MIN_REF_LOAD_F


def test_bare_ref_is_caught():
    deck = "\n".join(line for line in harness_deck().splitlines() if not line.startswith("cref_wire"))
    assert ref_load(deck) < MIN_REF_LOAD_F


def test_f2_low_margins_read_the_phase():
    omega4 = 2 * math.pi / 80e-9
    # f2 is low for 2·phase between pi and 2 pi; an eighth of the fb/4 period past its fall is 10 ns
    since, until = loop.f2_low_margins(math.pi / 2 + math.pi / 8, 3 * math.pi / 4, omega4)
    assert since == pytest.approx(5e-9)
    assert until == pytest.approx(10e-9)


def test_f2_high_is_no_margin():
    omega4 = 2 * math.pi / 80e-9
    since, until = loop.f2_low_margins(math.pi / 8, math.pi / 4 + 0.01, omega4)
    assert since < 0 and until < 0


def test_release_phase_puts_the_first_edge_at_the_error():
    ring = {"coeffs": [1e9, 0.0, 0.0, 0.0]}
    r4 = np.array([5e-9, 85e-9])
    phase, first_f4, omega4 = loop.release_phase(ring, {"xcore.vctrl": 0.5}, 100e-9, r4)
    assert omega4 == pytest.approx(2 * math.pi * 1e9 / (4 * loop.N))
    angle = (loop.theta_set() + loop.PHASE_ERROR_DEG) / 360 * loop.REF_PERIOD
    assert (first_f4 - (165e-9 - 100e-9 + angle)) % (4 * loop.REF_PERIOD) == pytest.approx(0, abs=1e-15)
    assert loop.RELEASE_AT <= first_f4 < loop.RELEASE_AT + 4 * loop.REF_PERIOD
    assert phase == pytest.approx(-omega4 * first_f4)


def pulse_value(text, t):
    """Value of an ngspice pulse(V1 V2 TD TR TF PW PER) source at time t."""
    v1, v2, td, tr, tf, pw, per = (float(w) for w in text[text.index("(") + 1:text.index(")")].split())
    if t < td:
        return v1
    x = (t - td) % per
    if x < tr:
        return v1 + (v2 - v1) * x / tr
    if x < tr + pw:
        return v2
    if x < tr + pw + tf:
        return v2 + (v1 - v2) * (x - tr - pw) / tf
    return v1


@pytest.mark.parametrize("start", [3e-9, 8.5e-9, 12e-9, 17e-9, 19.9e-9, 21e-9])
def test_restarted_reference_continues_the_preset_one(start):
    preset = loop.ref_source(1.2, loop.PRESET_REF_DELAY)
    restarted = loop.ref_source(1.2, (loop.PRESET_REF_DELAY - start) % loop.REF_PERIOD)
    for t in np.linspace(0, 60e-9, 601):
        assert pulse_value(restarted, t) == pytest.approx(pulse_value(preset, start + t), abs=1e-9)


def test_snapshots_within_a_reference_edge_are_refused():
    assert not loop.ref_clear_of_edges((loop.PRESET_REF_DELAY - 445.01e-9) % loop.REF_PERIOD)
    assert not loop.ref_clear_of_edges((loop.PRESET_REF_DELAY - 455.2e-9) % loop.REF_PERIOD)
    assert loop.ref_clear_of_edges((loop.PRESET_REF_DELAY - 444.0e-9) % loop.REF_PERIOD)
    assert loop.ref_clear_of_edges((loop.PRESET_REF_DELAY - 450.0e-9) % loop.REF_PERIOD)
