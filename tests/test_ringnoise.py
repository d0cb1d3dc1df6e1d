"""Ring phase-noise arithmetic"""

import math

import numpy as np
import pytest

from fvcpll import measure, ringnoise

F0 = 1e9


def sampled_isf(points, dc, amplitude):
    phases = 2 * math.pi * np.arange(points) / points
    return phases, dc + amplitude * np.cos(phases)


def test_fourier_fit_recovers_a_sinusoid():
    print("fitting a cosine sampled at scattered phases")
    rng = np.random.default_rng(7)
    phases = rng.uniform(0, 2 * math.pi, 24)
    values = 300 + 2000 * np.cos(phases) - 500 * np.sin(2 * phases)
    coeffs = ringnoise.fourier_fit(phases, values, 3)
    assert coeffs[0] == pytest.approx(300)
    assert coeffs[1] == pytest.approx(2000)
    assert coeffs[4] == pytest.approx(-500)
    assert np.allclose(ringnoise.fourier_value(coeffs, phases), values)


def test_rms_and_mean_of_a_sinusoidal_isf():
    print("rms and mean of 300 + 2000 cos(phi)")
    rms, dc = ringnoise.isf_rms_dc([300.0, 2000.0, 0.0])
    assert dc == pytest.approx(300)
    assert rms == pytest.approx(math.sqrt(300 ** 2 + 2000 ** 2 / 2))


def test_white_current_gives_the_known_level():
    print("constant h of 1000 s/C on 1e-22 A^2/Hz at 1 MHz from 1 GHz")
    offsets = np.array([1e5, 1e6, 1e7])
    white = np.full((1, 1, 3), 1000 * math.sqrt(1e-22))
    flicker = np.zeros((1, 1, 3))
    level, white_part, flicker_part = ringnoise.phase_noise(F0, offsets, white, flicker)
    assert level[1] == pytest.approx(10 * math.log10(0.5 * 1e6 * 1e6 * 1e-22))
    assert level[1] == pytest.approx(-103.01, abs=0.01)
    assert np.allclose(np.diff(level), -20)
    assert not np.any(flicker_part)


def test_white_part_takes_the_rms_and_flicker_the_mean():
    print("sinusoidal h with white and flicker noise over eight frozen points")
    phases, h = sampled_isf(8, 300.0, 2000.0)
    offsets = np.array([1e6, 2e6])
    s_white, s_flicker = 1e-22, 4e-20
    white = np.repeat((np.abs(h) * math.sqrt(s_white))[:, None, None], 2, axis=2)
    flicker = np.repeat((h * math.sqrt(s_flicker))[:, None, None], 2, axis=2)
    _, white_part, flicker_part = ringnoise.phase_noise(F0, offsets, white, flicker)
    gain = 0.5 * (F0 / 1e6) ** 2
    assert white_part[0] == pytest.approx(gain * (300 ** 2 + 2000 ** 2 / 2) * s_white)
    assert flicker_part[0] == pytest.approx(gain * 300 ** 2 * s_flicker)


def test_corner_of_a_known_flicker_coefficient():
    print("1/f^3 corner of a flicker coefficient of 1e-16 A^2")
    phases, h = sampled_isf(8, 300.0, 2000.0)
    offsets = np.logspace(4, math.log10(25e6), 20)
    s_white, coefficient = 1e-22, 1e-16
    white = np.abs(h)[:, None, None] * math.sqrt(s_white) * np.ones((1, 1, offsets.size))
    flicker = h[:, None, None] * np.sqrt(coefficient / offsets)[None, None, :]
    _, white_part, flicker_part = ringnoise.phase_noise(F0, offsets, white, flicker)
    expected = 300 ** 2 * coefficient / ((300 ** 2 + 2000 ** 2 / 2) * s_white)
    assert ringnoise.corner_1f3(offsets, white_part, flicker_part) == pytest.approx(expected, rel=1e-6)


def test_corner_beyond_the_offsets_is_extended():
    print("corner above the highest offset")
    offsets = np.array([1e4, 1e5, 1e6])
    white = np.array([1.0, 1e-2, 1e-4])
    flicker = 1e8 * white / offsets
    assert ringnoise.corner_1f3(offsets, white, flicker) == pytest.approx(1e8)


def test_kick_shifts_on_a_drifting_period():
    print("three known steps on a quadratic drift")
    period = 1e-9
    kicks = np.array([30.3e-9, 36.6e-9, 42.2e-9])
    steps = np.array([2e-12, -5e-12, 1e-12])
    count = np.arange(60)
    edges = count * period + 2e-18 * count ** 2
    for time, step in zip(kicks, steps):
        edges = np.where(count * period > time, edges + step, edges)
    shifts = ringnoise.kick_shifts(edges, kicks, period)
    assert np.allclose(shifts, steps, atol=1e-15)


def test_kick_shifts_against_a_reference_run():
    print("one step read against an unkicked run")
    period = 1e-9
    reference = np.arange(40) * period + 0.3e-12 * np.sin(np.arange(40))
    kicked = reference + np.where(np.arange(40) * period > 20.4e-9, 3e-12, 0)
    shifts = ringnoise.kick_shifts(kicked, np.array([20.4e-9]), period, reference)
    assert shifts[0] == pytest.approx(3e-12, abs=1e-16)


def test_kicks_too_close_are_refused():
    print("kicks two cycles apart")
    edges = np.arange(30) * 1e-9
    with pytest.raises(ringnoise.RingNoiseError):
        ringnoise.kick_shifts(edges, np.array([10e-9, 12e-9]), 1e-9)


def test_large_kick_is_refused():
    print("a kick that moves an edge by a third of a cycle")
    edges = np.arange(30) * 1e-9
    edges[15:] += 0.33e-9
    with pytest.raises(ringnoise.RingNoiseError):
        ringnoise.kick_shifts(edges, np.array([14.5e-9]), 1e-9)


def test_spread_is_van_der_corput():
    print("first kick fractions")
    assert [ringnoise.spread(k) for k in range(6)] == [0, 0.5, 0.25, 0.75, 0.125, 0.625]


def test_device_noise_splits_flicker():
    print("two devices, one with flicker")
    names = ["frequency", "onoise_spectrum", "onoise_m1", "onoise_m1_flicker", "onoise_m1_idid",
             "onoise_r1", "onoise_r1_thermal"]
    table = np.array([[1e4, 5.0, 5.0, 3.0, 4.0, 1.0, 1.0]])
    devices, total, flicker = ringnoise.device_noise(names, table)
    assert devices == ["m1", "r1"]
    assert flicker["m1"][0] == pytest.approx(3.0)
    assert flicker["r1"][0] == 0


def test_held_terminals_of_ring_devices():
    assert ringnoise.held_terminals("n.xvco.xpi2.nsg13_lv_pmos") == ("n2", "vr")
    assert ringnoise.held_terminals("n.xvco.xni3.nsg13_lv_nmos") == ("n3", None)
    assert ringnoise.held_terminals("n.xbias.xm3.nsg13_lv_pmos") is None


def test_raw_file_missing(tmp_path):
    with pytest.raises(ringnoise.RingNoiseError):
        ringnoise.read_raw_ascii(tmp_path / "none.raw")


def test_raw_file_garbled(tmp_path):
    print("a raw file cut short")
    path = tmp_path / "cut.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e4\n\t1e-9\n 1\t1e5\n")
    with pytest.raises(ringnoise.RingNoiseError):
        ringnoise.read_raw_ascii(path)


def test_raw_file_read(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e4\n\t1e-9\n 1\t1e5\n\t2e-9\n")
    names, table = ringnoise.read_raw_ascii(path)
    assert names == ["frequency", "onoise_spectrum"]
    assert np.allclose(table[:, 1], [1e-9, 2e-9])


def test_garbled_noise_arrays_are_refused():
    print("white and flicker of different shapes, and a zero frequency")
    offsets = np.array([1e5, 1e6])
    with pytest.raises(ringnoise.RingNoiseError):
        ringnoise.phase_noise(F0, offsets, np.ones((2, 1, 2)), np.ones((2, 1, 3)))
    with pytest.raises(ringnoise.RingNoiseError):
        ringnoise.phase_noise(0.0, offsets, np.ones((2, 1, 2)), np.ones((2, 1, 2)))
    with pytest.raises(ringnoise.RingNoiseError):
        ringnoise.phase_noise(F0, offsets, np.full((2, 1, 2), np.nan), np.ones((2, 1, 2)))


def test_too_few_kicks_for_the_harmonics():
    with pytest.raises(ringnoise.RingNoiseError):
        ringnoise.fourier_fit([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 2)


def test_linearity_of_proportional_kicks():
    print("double kicks that read 10 % high")
    phases = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    fitted = 1000 + 3000 * np.cos(phases)
    units = np.array([1, 1, 2, 2] * 3)
    assert ringnoise.linearity(fitted, fitted, units) == pytest.approx(0)
    h = np.where(units == 2, 1.1 * fitted, fitted)
    assert ringnoise.linearity(fitted, h, units) == pytest.approx(0.1)


def test_kick_shifts_when_the_grid_period_is_slightly_off():
    print("three steps read over 400 cycles with the grid 0.2 % off the true period")
    period = 1e-9
    count = np.arange(400)
    edges = count * period * 1.002
    kicks = np.array([100.5e-9, 200.5e-9, 300.5e-9])
    steps = np.array([4e-12, -2e-12, 3e-12])
    for time, step in zip(kicks, steps):
        edges = np.where(count * period * 1.002 > time, edges + step, edges)
    shifts = ringnoise.kick_shifts(edges, kicks, period)
    assert np.allclose(shifts, steps, atol=1e-14)


def start_wave(ibf_start, tau=1e-6):
    time = np.linspace(0, 40e-9, 2001)
    ib = np.full_like(time, 0.4215)
    ibf = ib - 22e-6 - (ib - 22e-6 - ibf_start) * np.exp(-time / tau)
    vpd = 0.7516 + 0.002 * np.sin(2 * math.pi * 1e9 * time)
    vpd[0] = 0.7515
    return {"time": time, "ib": ib, "ibf": ibf, "vpd": vpd}


def test_start_from_the_operating_point_is_read():
    print("floor filter 22 uV below ib_vco, mirror gate 0.1 mV low")
    filter_start, drift, mirror = ringnoise.start_offsets(start_wave(0.4215 - 22e-6), 30e-9)
    assert filter_start == pytest.approx(-22e-6, abs=1e-9)
    assert abs(drift) < 1e-9
    assert mirror == pytest.approx(-0.1e-3, abs=0.02e-3)


def test_start_from_uic_is_refused():
    print("floor filter starting at 0 V, as from uic")
    with pytest.raises(ringnoise.RingNoiseError, match="operating point"):
        ringnoise.start_offsets(start_wave(0.0), 30e-9)


def test_start_from_a_slightly_low_filter_is_refused():
    print("floor filter starting 25 mV low")
    with pytest.raises(ringnoise.RingNoiseError, match="operating point"):
        ringnoise.start_offsets(start_wave(0.4215 - 0.025), 30e-9)


def test_start_without_the_filter_vector_is_refused():
    print("kicked run without ibf")
    wave = start_wave(0.4215)
    del wave["ibf"]
    with pytest.raises(ringnoise.RingNoiseError, match="no ibf"):
        ringnoise.start_offsets(wave, 30e-9)


def test_start_with_a_mirror_gate_far_off_is_refused():
    print("mirror gate starting 50 mV above its mean")
    wave = start_wave(0.4215 - 22e-6)
    wave["vpd"][0] += 0.05
    with pytest.raises(ringnoise.RingNoiseError, match="mirror gate"):
        ringnoise.start_offsets(wave, 30e-9)


def test_rising_edges_of_a_sine():
    print("rising edges of a 1 GHz sine from 0 to 1.2 V")
    time = np.arange(0, 10e-9, 5e-12)
    value = 0.6 - 0.6 * np.cos(2 * math.pi * 1e9 * time)
    edges = ringnoise.rising(time, value)
    assert edges.size == 10
    assert np.allclose(edges, 0.25e-9 + 1e-9 * np.arange(10), atol=0.2e-12)


def test_a_bump_on_a_falling_edge_is_no_rising_edge():
    print("a kick lifts a falling edge back across mid-level")
    time = np.arange(0, 10e-9, 5e-12)
    value = 0.6 - 0.6 * np.cos(2 * math.pi * 1e9 * time)
    falling = np.argmin(np.abs(time - 4.75e-9))
    value[falling] = 0.59
    value[falling + 1] = 0.62
    value[falling + 2] = 0.58
    assert measure_count(time, value) == 11
    edges = ringnoise.rising(time, value)
    assert edges.size == 10
    assert np.min(np.diff(edges)) > 0.9e-9


def measure_count(time, value):
    return measure.crossings(time, value, 0.6).size


def test_rising_edges_of_a_garbled_wave_are_refused():
    print("a waveform with a NaN sample")
    time = np.arange(0, 4e-9, 5e-12)
    value = 0.6 - 0.6 * np.cos(2 * math.pi * 1e9 * time)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        ringnoise.rising(time, value)
