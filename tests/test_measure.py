"""Measurement code"""

import math

import numpy as np
import pytest

from fvcpll import measure


def square(time, period, delay=0.0, vdd=1.2):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def write_pairs(path, time, *vectors):
    rows = []
    for k, t in enumerate(time):
        row = []
        for v in vectors:
            row += [t, v[k]]
        rows.append(" ".join(f"{x:.12e}" for x in row))
    path.write_text("\n".join(rows) + "\n")


def test_read_wrdata_pairs(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "w.txt"
    write_pairs(path, time, 2 * time, -time)
    data = measure.read_wrdata(path, ["a", "b"])
    assert np.allclose(data["a"], 2 * time)
    assert np.allclose(data["b"], -time)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_wrong_width(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0\n1e-9 2 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def test_crossings_direction():
    time = np.linspace(0, 10e-9, 10001)
    value = square(time, 2e-9, delay=0.5e-9)
    rising = measure.crossings(time, value, 0.6, rising=True)
    falling = measure.crossings(time, value, 0.6, rising=False)
    assert rising[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert falling[0] == pytest.approx(1.5e-9, abs=2e-12)
    assert np.allclose(np.diff(rising), 2e-9, atol=2e-12)


def test_crossings_rejects_nan():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, math.nan, 1], 0.5)


def test_lock_angle_known_delay():
    ref_period = 20e-9
    ref4 = np.arange(10) * 4 * ref_period
    # fb/4 lags by 1.5 reference periods: 540 degrees
    fb4 = ref4 + 1.5 * ref_period
    _, angles = measure.lock_angle_deg(ref4, fb4, ref_period)
    assert np.allclose(angles, 540.0)


def test_lock_angle_sign():
    ref_period = 20e-9
    ref4 = np.arange(10) * 4 * ref_period
    # fb/4 leads by a quarter period: it lies 1350 degrees behind the previous edge
    fb4 = ref4[1:] - 0.25 * ref_period
    _, angles = measure.lock_angle_deg(ref4, fb4, ref_period)
    assert np.allclose(angles, 1350.0)


def test_settling_time_and_final():
    times = np.linspace(0, 10e-6, 1001)
    angles = 411 + 30 * np.exp(-times / 1e-6)
    settled, when, final = measure.settling(times, angles, 3.0, 0.4e-6)
    assert settled
    assert final == pytest.approx(411, abs=0.01)
    assert when == pytest.approx(1e-6 * math.log(10), abs=0.02e-6)


def test_settling_fails_when_still_moving():
    times = np.linspace(0, 10e-6, 1001)
    angles = 400 + 10 * np.sin(2 * math.pi * times / 1e-6)
    settled, _, _ = measure.settling(times, angles, 3.0, 0.4e-6)
    assert not settled


def test_settling_short_record():
    with pytest.raises(measure.MeasureError):
        measure.settling([0, 1e-9, 2e-9], [1, 1, 1], 3.0, 1e-6)


def test_count_edges():
    edges = np.arange(30) * 20e-9
    assert measure.count_edges(edges, 0, 200e-9) == 10
    with pytest.raises(measure.MeasureError):
        measure.count_edges(edges, 1e-6, 1e-6)


def phase_modulated_edges(beta_by_tone, period=1e-9, count=1200):
    n = np.arange(count)
    ideal = n * period
    phase = sum(beta * np.sin(2 * math.pi * tone * ideal) for tone, beta in beta_by_tone.items())
    return ideal + phase / (2 * math.pi) * period


def test_spur_known_level():
    # beta = 0.02 rad gives 20*log10(0.01) = -40 dBc
    edges = phase_modulated_edges({12.5e6: 0.02})
    level, tone = measure.spur_dbc(edges, [12.5e6, 25e6, 50e6])
    assert tone == 12.5e6
    assert level == pytest.approx(-40.0, abs=0.3)


@pytest.mark.parametrize("order", [(12.5e6, 25e6), (25e6, 12.5e6)])
def test_spur_picks_worst_either_order(order):
    edges = phase_modulated_edges({12.5e6: 0.002, 25e6: 0.02})
    level, tone = measure.spur_dbc(edges, list(order))
    assert tone == 25e6
    assert level == pytest.approx(-40.0, abs=0.3)


def test_spur_rejects_too_few_edges():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(10) * 1e-9, [12.5e6])


def test_mean_power():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 5e-3)
    assert measure.mean_power_mw(time, current, 1.2, 0, 1e-6) == pytest.approx(6.0)
    assert measure.mean_power_mw(time, 2 * current, 1.2, 0, 1e-6) == pytest.approx(12.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_power_mw(time, -current, 1.2, 0, 1e-6)


def test_tone_amplitudes_known():
    time = np.linspace(0, 1e-6, 20001)
    value = 0.5 + 1e-3 * np.sin(2 * math.pi * 12.5e6 * time) + 3e-4 * np.cos(2 * math.pi * 25e6 * time)
    a12, a25, a50 = measure.tone_amplitudes(time, value, [12.5e6, 25e6, 50e6], 0.2e-6, 1e-6)
    assert a12 == pytest.approx(1e-3, rel=0.02)
    assert a25 == pytest.approx(3e-4, rel=0.02)
    assert a50 < 1e-5


def test_tone_amplitudes_window_outside():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, np.zeros_like(time), [12.5e6], 0.5e-6, 2e-6)


def test_ripple_spur_known_level():
    # 1 mV at 12.5 MHz with 1 GHz/V: beta = 0.08 rad, 20*log10(0.04) = -27.96 dBc
    level, tone = measure.ripple_spur_dbc(1e9, [1e-3], [12.5e6])
    assert tone == 12.5e6
    assert level == pytest.approx(-27.96, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_ripple_spur_worst_either_order(order):
    tones = [12.5e6, 50e6]
    amplitudes = [1e-4, 1e-3]
    if order:
        tones, amplitudes = tones[::-1], amplitudes[::-1]
    level, tone = measure.ripple_spur_dbc(1e9, amplitudes, tones)
    assert tone == 50e6
    assert level == pytest.approx(20 * math.log10(1e9 * 1e-3 / 50e6 / 2), abs=0.01)


def settling_clock(tone_dbc=-50.0, tone=12.5e6, second=None, tau=100e-9, offset=6e-3, count=220):
    """1 GHz edges whose frequency settles from an offset, with phase tones."""
    period = 1e-9
    ideal = np.arange(count) * period + 10e-9
    edges = ideal - offset * tau * (1 - np.exp(-(ideal - ideal[0]) / tau))
    for level, frequency in [(tone_dbc, tone)] + ([second] if second else []):
        beta = 2 * 10 ** (level / 20)
        edges = edges + beta * period / (2 * np.pi) * np.sin(2 * np.pi * frequency * ideal + 0.4)
    return edges


def test_spur_drift_known_tone_on_decaying_drift():
    level, tone = measure.spur_drift_dbc(settling_clock(), [12.5e6, 25e6, 37.5e6, 50e6])
    assert tone == 12.5e6
    assert level == pytest.approx(-50.0, abs=1.0)


def test_spur_drift_tells_a_factor_of_two():
    low, _ = measure.spur_drift_dbc(settling_clock(tone_dbc=-50.0), [12.5e6, 25e6])
    high, _ = measure.spur_drift_dbc(settling_clock(tone_dbc=-44.0), [12.5e6, 25e6])
    assert high - low == pytest.approx(6.0, abs=1.0)


@pytest.mark.parametrize("order", [(12.5e6, 25e6, 50e6), (50e6, 25e6, 12.5e6)])
def test_spur_drift_picks_worst_either_order(order):
    edges = settling_clock(tone_dbc=-60.0, tone=12.5e6, second=(-45.0, 25e6))
    level, tone = measure.spur_drift_dbc(edges, list(order))
    assert tone == 25e6
    assert level == pytest.approx(-45.0, abs=1.0)


def test_spur_drift_does_not_read_the_drift_as_a_tone():
    level, _ = measure.spur_drift_dbc(settling_clock(tone_dbc=-120.0), [12.5e6, 25e6, 37.5e6, 50e6])
    assert level < -80.0
    straight, _ = measure.spur_dbc(settling_clock(tone_dbc=-120.0), [12.5e6, 25e6, 37.5e6, 50e6])
    assert straight > level + 20.0


def test_spur_drift_rejects_garbled_edges():
    edges = settling_clock()
    with pytest.raises(measure.MeasureError):
        measure.spur_drift_dbc(edges[::-1], [12.5e6])
    with pytest.raises(measure.MeasureError):
        measure.spur_drift_dbc(edges[:20], [12.5e6])
    with pytest.raises(measure.MeasureError):
        measure.spur_drift_dbc(edges, [])
    with pytest.raises(measure.MeasureError):
        measure.spur_drift_dbc(edges, [1e6])
