"""Reference path of the loop harness"""

from types import SimpleNamespace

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
    return loop.harness(SimpleNamespace(vdd=1.2), band=5, gain=0, ref_delay=15e-9, preset_code=1, release_ns=2)


def test_reference_goes_through_the_kit_buffer():
    deck = harness_deck()
    buffers = [line.split() for line in deck.splitlines() if line.startswith("xref_buf")]
    assert buffers == [["xref_buf", "ref", "ref_in", "vddb", "0", "sg13g2_buf_2"]]
    assert "pulse(0 1.2 1.500000e-08 50p 50p" in deck


def test_ref_carries_its_route_load():
    # The 150 fF clock wire and every other net must stay out of the sum
    assert ref_load(harness_deck()) == pytest.approx(15e-15, rel=1e-6)
    assert ref_load(harness_deck()) >= MIN_REF_LOAD_F


def test_bare_ref_is_caught():
    deck = "\n".join(line for line in harness_deck().splitlines() if not line.startswith("cref_wire"))
    assert ref_load(deck) < MIN_REF_LOAD_F
