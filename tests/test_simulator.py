"""Simulator harness"""

import math

import numpy as np
import pytest

from fvcpll import simulator


def say(text):
    print(text, flush=True)


def ring_edges(f_final, count, start_error=0.0, tau=0.0):
    """Rising edges of a ring whose frequency settles exponentially onto f_final."""
    edges = [0.0]
    for _ in range(count - 1):
        t = edges[-1]
        f = f_final * (1 + start_error * (math.exp(-t / tau) if tau > 0 else 0.0))
        edges.append(t + 1 / f)
    return np.array(edges)


def test_steady_ring_reads_its_frequency():
    edges = ring_edges(0.8e9, 40)
    f, end = simulator.periodic_frequency(edges, span=8, tolerance_ppm=100, skip=2)
    say(f"steady ring: {f / 1e6:.3f} MHz, periodic by {end * 1e9:.2f} ns")
    assert f == pytest.approx(0.8e9, rel=1e-9)
    assert end == pytest.approx(edges[18])


def test_settling_ring_is_read_after_its_start():
    # 3 % slow at release, settling with 4 ns
    edges = ring_edges(1.0e9, 120, start_error=-0.03, tau=4e-9)
    f, end = simulator.periodic_frequency(edges, span=8, tolerance_ppm=100, skip=2)
    say(f"settling ring: {f / 1e6:.3f} MHz, periodic by {end * 1e9:.2f} ns")
    assert f == pytest.approx(1.0e9, rel=2e-4)
    assert end > 30e-9

    # The first spans alone would have read about 1 % slow
    first = 8 / (edges[10] - edges[2])
    assert first < 0.995e9


def test_ring_that_keeps_drifting_fails():
    edges = ring_edges(1.0e9, 120, start_error=-0.5, tau=1e-6)
    with pytest.raises(simulator.SimulationError):
        simulator.periodic_frequency(edges, span=8, tolerance_ppm=100, skip=2)


def test_garbled_edges_fail():
    edges = ring_edges(1.0e9, 40)
    with pytest.raises(simulator.SimulationError):
        simulator.periodic_frequency(edges[:10], span=8, tolerance_ppm=100, skip=2)
    with pytest.raises(simulator.SimulationError):
        simulator.periodic_frequency(edges[::-1], span=8, tolerance_ppm=100, skip=2)
    broken = edges.copy()
    broken[20] = math.nan
    with pytest.raises(simulator.SimulationError):
        simulator.periodic_frequency(broken, span=8, tolerance_ppm=100, skip=2)

    # A ring whose period toggles from span to span is not periodic either
    periods = np.where(np.arange(80) // 8 % 2 == 0, 1.0e-9, 1.05e-9)
    toggling = np.concatenate(([0.0], np.cumsum(periods)))
    with pytest.raises(simulator.SimulationError):
        simulator.periodic_frequency(toggling, span=8, tolerance_ppm=100, skip=0)


def test_sweep_control_matches_the_check():
    text = simulator.sweep_control(1.2)
    say("sweep control lines hold the span, the tolerance and the held start")
    assert f"edge0 + {simulator.SPAN_CYCLES}" in text
    assert f"{simulator.PERIODIC_PPM * 1e-6:.3e}" in text
    assert "uic" not in text
    assert "rise=$&edge2" in text and "v(out)=0.6000" in text


def test_operating_point_failure_is_told_from_other_errors(tmp_path):
    deck = tmp_path / "point.sp"
    deck.with_suffix(".log").write_text("Warning: source stepping failed\n"
                                        "Error: The operating point could not be simulated successfully.\n")
    assert simulator.operating_point_failed(deck)
    deck.with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    assert not simulator.operating_point_failed(deck)
    assert not simulator.operating_point_failed(tmp_path / "none.sp")


def test_accepted_pair_is_read_without_a_second_verdict():
    # A pair that ngspice accepted reads its frequency even where the waveform's
    # own edges put the pair just past the tolerance
    edges = ring_edges(1.0e9, 40, start_error=-0.03, tau=4e-9)
    f, end = simulator.accepted_frequency(edges, 16, edges[28] * (1 + 1e-5), span=6)
    say(f"accepted pair: {f / 1e6:.3f} MHz, ending at {end * 1e9:.2f} ns")
    assert f == pytest.approx(6 / (edges[28] - edges[22]))
    assert end == edges[28]


def test_accepted_pair_that_counts_edges_differently_fails():
    edges = ring_edges(1.0e9, 40)
    with pytest.raises(simulator.SimulationError):
        simulator.accepted_frequency(edges, 16, edges[29], span=6)
    with pytest.raises(simulator.SimulationError):
        simulator.accepted_frequency(edges, 30, edges[39], span=6)


class FakeSetting:
    """Enough of simulator.Setting for sweep_point: a folder, a supply and decks."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.14

    def deck(self, name, body, folder=None):
        path = (folder or self.folder) / f"{name}.sp"
        path.write_text(body)
        return path


@pytest.mark.parametrize("needs_shunt", [False, True])
def test_sweep_start_that_worked_is_kept_for_the_next_point(tmp_path, monkeypatch, needs_shunt):
    # A stand-in for ngspice whose operating point is found only with the shunted start where
    # needs_shunt is set; the ring then stops (state 3), so the point reads NaN
    calls = []

    def fake(setting, deck, measures_may_fail=False):
        text = deck.read_text()
        calls.append(("rshunt" in text, ".ic v(xvco.n1)=0.0" in text, "gminsteps=0" not in text))
        if needs_shunt and "rshunt" not in text:
            deck.with_suffix(".log").write_text("Error: The operating point could not be simulated successfully.\n")
            error = simulator.SimulationError("no operating point")
            error.cpu = 1.0
            raise error
        deck.with_suffix(".log").write_text("sweep state 3\n")
        return 2.0

    monkeypatch.setattr(simulator, "ngspice", fake)
    setting = FakeSetting(tmp_path)
    f, _, cpu = simulator.sweep_point(setting, "p0", tmp_path / "p0", "* ring", 5, 0.3)
    assert math.isnan(f)
    if needs_shunt:
        # held at V_DD, held low, held low with gmin stepping, then held at V_DD with the shunt
        assert calls == [(False, False, False), (False, True, False), (False, True, True), (True, False, False)]
        assert cpu == 5.0
    else:
        assert calls == [(False, False, False)] and cpu == 2.0
    calls.clear()
    simulator.sweep_point(setting, "p1", tmp_path / "p1", "* ring", 5, 0.55)
    assert calls == [(needs_shunt, False, False)]
