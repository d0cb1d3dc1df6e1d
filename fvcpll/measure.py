"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as arrays: time and one per name.

    wrdata writes a (time, value) pair of columns for every vector. Every
    pair must share one time axis, and every row must parse.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = 2 * len(names)
    if any(len(r) != width for r in rows):
        raise MeasureError(f"{path}: expected {width} columns for {len(names)} vectors")
    data = np.array(rows)
    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], time, rtol=0, atol=1e-18):
            raise MeasureError(f"{path}: vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    out = {"time": time}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings needs two equal vectors of two points or more")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    above = value > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[idx], value[idx + 1]
    t0, t1 = time[idx], time[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def lock_angle_deg(ref4_edges, fb4_edges, ref_period):
    """Angle of each fb/4 rising edge behind the last ref/4 rising edge.

    Both are the ÷4 clocks, so the angle is in reference-period degrees from
    0 to 1440. Returns the fb/4 edge times that have a ref/4 edge before them
    and their angles.
    """
    ref4_edges = np.asarray(ref4_edges, dtype=float)
    fb4_edges = np.asarray(fb4_edges, dtype=float)
    if ref4_edges.size < 2 or fb4_edges.size < 1:
        raise MeasureError("too few edges for a lock angle")
    if ref_period <= 0:
        raise MeasureError("reference period must be positive")
    times, angles = [], []
    for t in fb4_edges:
        k = np.searchsorted(ref4_edges, t, side="right") - 1
        if k < 0:
            continue
        times.append(t)
        angles.append((t - ref4_edges[k]) / ref_period * 360.0)
    if not times:
        raise MeasureError("no fb/4 edge follows a ref/4 edge")
    return np.array(times), np.array(angles)


def unwrap_deg(angles, span=1440.0):
    """Remove jumps of a whole span from a sequence of angles."""
    angles = np.asarray(angles, dtype=float)
    return np.unwrap(angles * 2 * math.pi / span) * span / (2 * math.pi)


def settling(times, angles, tolerance, hold):
    """Time after which the angle stays within tolerance of its final value.

    Returns (settled, settle_time, final). settled is true when the last
    `hold` seconds lie within tolerance; settle_time is the first time from
    which every later sample does.
    """
    times = np.asarray(times, dtype=float)
    angles = np.asarray(angles, dtype=float)
    if times.size < 3 or times.size != angles.size:
        raise MeasureError("settling needs matching time and angle series")
    if hold <= 0 or tolerance <= 0:
        raise MeasureError("hold and tolerance must be positive")
    if times[-1] - times[0] < hold:
        raise MeasureError("the record is shorter than the hold time")
    final = angles[-1]
    outside = np.nonzero(np.abs(angles - final) > tolerance)[0]
    settle_time = times[0] if outside.size == 0 else times[min(outside[-1] + 1, times.size - 1)]
    settled = bool(times[-1] - settle_time >= hold)
    return settled, settle_time, final


def count_edges(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise MeasureError("empty counting window")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def spur_dbc(edges, tones):
    """Largest sideband of a clock from its edge times, in dBc.

    The time-interval error of the edges is the clock's phase modulation.
    A tone of peak phase deviation beta (rad) gives two sidebands at
    20·log10(beta/2) dBc. Each tone is read from a Hann-windowed transform
    of the phase, and the worst one is returned with its frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 64:
        raise MeasureError("too few edges for a spur estimate")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge times do not increase")
    n = np.arange(edges.size)
    slope, offset = np.polyfit(n, edges, 1)
    error = edges - (slope * n + offset)
    phase = 2 * math.pi * error / slope
    window = np.hanning(edges.size)
    gain = window.sum() / 2
    worst = (-math.inf, None)
    for tone in tones:
        if not 0 < tone < 0.5 / slope:
            raise MeasureError(f"tone {tone} Hz is outside the edge rate's band")
        basis = np.exp(-2j * math.pi * tone * edges)
        amplitude = abs(np.sum(window * (phase - phase.mean()) * basis)) / gain
        level = 20 * math.log10(max(amplitude / 2, 1e-30))
        if level > worst[0]:
            worst = (level, tone)
    return worst


def spur_drift_dbc(edges, tones, time_constants=None):
    """Largest sideband of a clock whose frequency is still settling, in dBc.

    The edge times are fitted at once with a cubic drift, a settling
    exponential and a sine and cosine at each tone, so that the start's
    frequency offset is not read as a tone. The exponential's time constant is
    taken from a grid by the least residual. A tone of peak time deviation A
    on a clock of period T gives beta = 2·pi·A/T and sidebands of
    20·log10(beta/2) dBc. Returns (dBc, tone).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 64:
        raise MeasureError("too few edges for a spur estimate")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    tones = list(tones)
    if not tones:
        raise MeasureError("no tone to fit")
    n = np.arange(edges.size)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    span = edges[-1] - edges[0]
    for tone in tones:
        if not 0 < tone < 0.5 / period:
            raise MeasureError(f"tone {tone} Hz is outside the edge rate's band")
        if tone * span < 1:
            raise MeasureError(f"the edges span less than one period of {tone} Hz")
    if time_constants is None:
        time_constants = np.geomspace(span / 50, span * 5, 40)
    x = (n - n.mean()) / n.max()
    elapsed = edges - edges[0]
    base = [np.ones_like(x), x, x ** 2, x ** 3]
    for tone in tones:
        base += [np.cos(2 * math.pi * tone * edges), np.sin(2 * math.pi * tone * edges)]
    best = None
    for tau in time_constants:
        columns = np.column_stack(base + [np.exp(-elapsed / tau)])
        scale = np.abs(columns).max(axis=0)
        coeffs, _, rank, _ = np.linalg.lstsq(columns / scale, edges, rcond=None)
        if rank < columns.shape[1]:
            continue
        residual = float(np.sum((edges - (columns / scale) @ coeffs) ** 2))
        if best is None or residual < best[0]:
            best = (residual, coeffs / scale)
    if best is None:
        raise MeasureError("the drift and the tones cannot be told apart over these edges")
    coeffs = best[1]
    worst = (-math.inf, None)
    for k, tone in enumerate(tones):
        amplitude = math.hypot(coeffs[4 + 2 * k], coeffs[5 + 2 * k])
        beta = 2 * math.pi * amplitude / period
        level = 20 * math.log10(max(beta / 2, 1e-30))
        if level > worst[0]:
            worst = (level, tone)
    return worst


def mean_power_mw(time, current, vdd, start, stop):
    """Average supply power over a window, from the current the supply delivers."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise MeasureError("time and current differ in length")
    sel = (time >= start) & (time <= stop)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("too few points in the power window")
    t, i = time[sel], current[sel]
    power = float(np.trapezoid(i, t) / (t[-1] - t[0]) * vdd * 1e3)
    if power <= 0:
        raise MeasureError("the supply delivers no power; is the current's sign reversed?")
    return power


def tone_amplitudes(time, value, tones, start, stop):
    """Peak amplitude of each tone in a waveform over a window.

    The window is resampled uniformly, its mean removed, and each tone read
    from a Hann-windowed transform at exactly that frequency.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError("the window lies outside the waveform")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    count = 4096
    grid = np.linspace(start, stop, count, endpoint=False)
    sample = np.interp(grid, time, value)
    sample = sample - sample.mean()
    window = np.hanning(count)
    gain = window.sum() / 2
    rate = count / (stop - start)
    amplitudes = []
    for tone in tones:
        if not 0 < tone < rate / 2:
            raise MeasureError(f"tone {tone} Hz is outside the resampled band")
        if tone * (stop - start) < 3:
            raise MeasureError(f"the window holds fewer than three periods of {tone} Hz")
        basis = np.exp(-2j * math.pi * tone * grid)
        amplitudes.append(float(abs(np.sum(window * sample * basis)) / gain))
    return amplitudes


def ripple_spur_dbc(kvco_hz_per_v, amplitudes, tones):
    """Worst sideband from control-voltage ripple tones, as (dBc, tone).

    A tone of peak amplitude A at f_m frequency-modulates the oscillator with
    a peak phase deviation beta = K_VCO·A/f_m, giving sidebands of
    20·log10(beta/2) dBc.
    """
    if kvco_hz_per_v <= 0:
        raise MeasureError("K_VCO must be positive")
    if len(amplitudes) != len(tones) or not tones:
        raise MeasureError("one amplitude a tone")
    worst = (-math.inf, None)
    for amplitude, tone in zip(amplitudes, tones):
        beta = kvco_hz_per_v * amplitude / tone
        level = 20 * math.log10(max(beta / 2, 1e-30))
        if level > worst[0]:
            worst = (level, tone)
    return worst
