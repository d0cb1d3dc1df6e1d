"""Ring phase noise from its impulse sensitivity"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from fvcpll import measure, simulator

# kicks and the transient that reads them
RING_KICKS = 20
SUPPLY_KICKS = 4
RING_KICK_FC = 1.5
SUPPLY_KICK_FC = 5.0
RING_SPACING = 6
SUPPLY_SPACING = 7
WARM_NS = 30.0
STEP_PS = 6.0
KICK_PS = 4.0
LINEAR_TOLERANCE = 0.15

# start of the kicked run against its operating point
FILTER_START_V = 1e-3
MIRROR_START_V = 0.02

# frozen points and offsets
POINTS = 16
OFFSET_START_HZ = 1e4
OFFSET_STOP_HZ = 25e6
OFFSETS_PER_DECADE = 10
HARMONICS = 5

RING_NODES = ("n1", "n2", "n3")
HELD = ("n1", "n2", "n3", "vr")


class RingNoiseError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series of a periodic function sampled at scattered phases.

    Returns [a0, a1, b1, a2, b2, ...] for a0 + sum(a_k cos k phi + b_k sin k phi).
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise RingNoiseError("phases and values must be two vectors of one length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise RingNoiseError("a phase or value is not finite")
    if phases.size < 2 * harmonics + 1:
        raise RingNoiseError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    coeffs, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coeffs


def fourier_value(coeffs, phases):
    phases = np.asarray(phases, dtype=float)
    out = np.full_like(phases, coeffs[0])
    for k in range(1, (len(coeffs) - 1) // 2 + 1):
        out += coeffs[2 * k - 1] * np.cos(k * phases) + coeffs[2 * k] * np.sin(k * phases)
    return out


def isf_rms_dc(coeffs):
    """rms and mean of a Fourier series over one period."""
    dc = float(coeffs[0])
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(np.asarray(coeffs[1:]) ** 2)))
    return rms, dc


def phase_noise(f0, offsets, white, flicker):
    """Single-sideband phase noise of a ring from weighted device noise at frozen points.

    white[p, d, f] is |h| sqrt(S_white) of device d at frozen point p and offset f,
    flicker[p, d, f] the same for flicker with the sign of h, both in 1/sqrt(Hz),
    where h is the device's timing sensitivity in s/C. White noise is weighted by
    the rms of h over the cycle, flicker by its mean, since only the mean
    converts a slow current into a frequency shift. Returns L(f) in dBc/Hz and
    the white and flicker parts as power ratios.
    """
    offsets = np.asarray(offsets, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if f0 <= 0 or not math.isfinite(f0):
        raise RingNoiseError(f"no oscillation frequency: {f0}")
    if white.ndim != 3 or white.shape != flicker.shape or white.shape[2] != offsets.size:
        raise RingNoiseError("white and flicker must be [point, device, offset] arrays over the offsets")
    if offsets.size < 2 or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise RingNoiseError("offsets must rise and be positive")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise RingNoiseError("a noise density is not finite")
    gain = (f0 / offsets) ** 2 / 2
    white_part = gain * np.sum(np.mean(white ** 2, axis=0), axis=0)
    flicker_part = gain * np.sum(np.mean(flicker, axis=0) ** 2, axis=0)
    return 10 * np.log10(white_part + flicker_part), white_part, flicker_part


def corner_1f3(offsets, white_part, flicker_part):
    """Offset at which the flicker part equals the white part, log-interpolated.

    Outside the offsets the ratio is extended along its slope at the nearer end.
    """
    offsets = np.asarray(offsets, dtype=float)
    ratio = np.log10(np.asarray(flicker_part, dtype=float) / np.asarray(white_part, dtype=float))
    x = np.log10(offsets)
    if not np.all(np.isfinite(ratio)):
        raise RingNoiseError("the white or flicker part is not positive")
    sign_change = np.nonzero(np.sign(ratio[:-1]) != np.sign(ratio[1:]))[0]
    if sign_change.size:
        k = sign_change[0]
    elif ratio[0] < 0:
        k = 0
    else:
        k = len(x) - 2
    slope = (ratio[k + 1] - ratio[k]) / (x[k + 1] - x[k])
    if slope >= 0:
        raise RingNoiseError("the flicker part does not fall faster than the white part")
    return float(10 ** (x[k] - ratio[k] / slope))


def kick_shifts(edges, kick_times, period, reference=None, drift_order=3):
    """Edge-time shift that each kick leaves, from the rising edges of a kicked run.

    The last two edges before each kick (and before the run's end) are offset against an unkicked run's edges where one is given, else
    against a grid of the period. Their offsets are fitted together as one
    step at each kick on a smooth polynomial drift, because the period still
    creeps by a few tens of femtoseconds while slow nodes settle.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.size < 4:
        raise RingNoiseError("too few edges to read the kicks")
    if kick_times.size < 1 or np.any(np.diff(kick_times) < 4 * period):
        raise RingNoiseError("kicks must be at least four cycles apart")
    if reference is None:
        offset = edges - edges[0] - period * np.round((edges - edges[0]) / period)
    else:
        reference = np.asarray(reference, dtype=float)
        index = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
        nearer = np.where(np.abs(reference[index - 1] - edges) < np.abs(reference[index] - edges),
                          index - 1, index)
        offset = edges - reference[nearer]
    # Unwrap the offsets, because the grid's period is read to a few femtoseconds and the run spans hundreds of cycles
    offset = np.unwrap(offset * 2 * np.pi / period) * period / (2 * np.pi)

    # Settled windows, one before each kick and one at the end
    ends = list(kick_times) + [edges[-1] + 0.5 * period]
    chosen = []
    for end in ends:
        sel = np.nonzero(edges < end)[0][-2:]
        if sel.size < 2 or edges[sel[0]] < end - 3 * period:
            raise RingNoiseError(f"too few edges in the window before {end * 1e9:.2f} ns")
        chosen += list(sel)
    t = edges[chosen]

    # Steps at the kicks on a polynomial drift, a constant against a reference
    order = 0 if reference is not None else drift_order
    span = max(t[-1] - t[0], period)
    x = (t - t[0]) / span
    columns = [(t > k).astype(float) for k in kick_times] + [x ** n for n in range(order + 1)]
    if len(columns) > t.size:
        raise RingNoiseError(f"{t.size} settled edges cannot give {len(columns)} unknowns")
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), offset[chosen], rcond=None)
    steps = solution[:kick_times.size]
    if np.any(np.abs(steps) > period / 8):
        raise RingNoiseError("a kick moved the edges by more than an eighth of a cycle; the kicks are not small")
    return steps


def settled_period(edges, kick_times, period_guess):
    """Period from the edge intervals in the settled windows before each kick and at the end."""
    edges = np.asarray(edges, dtype=float)
    ends = list(kick_times) + [edges[-1] + 0.3 * period_guess]
    intervals = []
    for end in ends:
        intervals += list(np.diff(edges[edges < end][-3:]))
    if len(intervals) < 3:
        raise RingNoiseError("too few settled cycles to read the period")
    return float(np.median(intervals))


def linearity(fitted, h, units):
    """Relative difference of the scale that best maps the fitted curve onto the double and the single kicks."""
    fitted = np.asarray(fitted, dtype=float)
    h = np.asarray(h, dtype=float)
    units = np.asarray(units)
    scales = []
    for unit in (1, 2):
        sel = units == unit
        if not np.any(sel):
            raise RingNoiseError(f"no kick of {unit} units")
        scales.append(float(np.dot(fitted[sel], h[sel]) / np.dot(fitted[sel], fitted[sel])))
    return abs(scales[1] - scales[0])


def context(setting, band, vctrl, loads=True):
    """Ring, bias cell and loads as in the core, with V_CTRL held through 10 kOhm on the loop's C_C.

    Without loads the ring's output is held at mid-rail, for the frozen
    points, where the dividers' latches only slow the operating point and
    none of their noise reaches a ring node.
    """
    vdd = setting.vdd
    if loads:
        output = """xpre vdd 0 vco_out mc pre_out prescaler
cw_pre pre_out 0 5f
xoutdiv vdd 0 vco_out div0 div1 odiv outdiv
xoutbuf vdd 0 odiv clk_out outbuf
cw_clk clk_out 0 150f"""
    else:
        output = f"vh_out vco_out 0 dc {vdd / 2}"
    levels = {"en": 1, "b0": band & 1, "b1": (band >> 1) & 1, "b2": band >> 2, "mc": 0, "div0": 0, "div1": 0}
    statics = "\n".join(f"v{pin} {pin} 0 dc {vdd * bit}" for pin, bit in levels.items())
    return f"""
.option rshunt=1e12
vdd vdd 0 {vdd}

* static controls
{statics}

* bias cell, other outputs into diodes
xbias vdd 0 en vg_ramp ib_of ib_op ib_tr ib_vco ib_cmp bias
xl_of ib_of ib_of 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_op ib_op ib_op 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_tr ib_tr ib_tr 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* control voltage, its resistor noiseless because V_CTRL noise is the loop's own line
vcs vcs 0 dc {vctrl:.6f} ac 1
rvc vcs vctrl 10k noisy=0
cvc vctrl 0 20p
cw_vctrl vctrl 0 40f

* ring and its loads, outdiv at divide by 1
xvco vdd 0 vctrl b0 b1 b2 ib_vco vco_out vco
cw_vco vco_out 0 15f
{output}
"""


def pulse_train(times, amplitudes, width):
    """PWL of trapezoids with 1 ps edges, one at each time."""
    edge = 1e-12
    points = ["0 0"]
    for t, a in zip(times, amplitudes):
        start = t - width / 2 - edge / 2
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {a:g}", f"{start + width:.6e} {a:g}",
                   f"{start + width + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def spread(k):
    """Base-2 van der Corput fraction of k."""
    fraction, weight = 0.0, 0.5
    while k:
        fraction += weight * (k & 1)
        k >>= 1
        weight /= 2
    return fraction


def kick_plan(period):
    """Kick times on n1 and on vr, spread over the cycle, and their charge in units.

    Each kick sits a whole number of cycles after the first plus a van der
    Corput fraction of a cycle, so the phases spread over the cycle while the
    period is near its guess. The kicks alternate between one and two units,
    so one run shows whether the shift is linear in the charge.
    """
    start = WARM_NS * 1e-9
    ring = [start + (k * RING_SPACING + spread(k)) * period for k in range(RING_KICKS)]
    after = ring[-1] + RING_SPACING * period
    supply = [after + (k * SUPPLY_SPACING + spread(k)) * period for k in range(SUPPLY_KICKS)]
    stop = supply[-1] + SUPPLY_SPACING * period
    # Pairs of kicks alternate, because the last bit of k picks the half cycle
    ring_units = [1 + (k // 2) % 2 for k in range(RING_KICKS)]
    supply_units = [1 + (k // 2) % 2 for k in range(SUPPLY_KICKS)]
    return (np.array(ring), np.array(ring_units)), (np.array(supply), np.array(supply_units)), stop


def transient(setting, band, vctrl, period_guess, reference=False):
    """The kicked run, and with reference an unkicked run with the same breakpoints."""
    ring, supply, stop = kick_plan(period_guess)
    width = KICK_PS * 1e-12
    saves = "v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vr) v(xvco.ibf) v(ib_vco) v(xvco.vpd)"
    runs = []
    for name, scale in ((("isf_ref", 0),) if reference else ()) + (("isf_kick", 1),):
        runs += [f"alter gkick_ring gain={scale * RING_KICK_FC * 1e-15 / width:.6e}",
                 f"alter gkick_supply gain={scale * SUPPLY_KICK_FC * 1e-15 / width:.6e}",
                 f"tran {STEP_PS * 1e-12:.3e} {stop:.6e} 0 {STEP_PS * 1e-12:.3e}",
                 f"wrdata {name}.txt {saves}",
                 "destroy all"]
    body = f"""{context(setting, band, vctrl)}
* kick shapes into n1 and vr
vshape_ring shape_ring 0 {pulse_train(*ring, width)}
vshape_supply shape_supply 0 {pulse_train(*supply, width)}
gkick_ring 0 xvco.n1 shape_ring 0 0
gkick_supply 0 xvco.vr shape_supply 0 0

* start from the operating point with n1 held
* Never use uic here, because the 2 pF floor filter would start at 0 V and keep the floor off for microseconds.
.ic v(xvco.n1)=0
.save {saves}
.control
set noaskquit
option method=trap
{chr(10).join(runs)}
.endc
"""
    cpu = simulator.ngspice(setting, setting.deck("ringnoise_isf", body))
    names = ["n1", "n2", "n3", "vr", "ibf", "ib", "vpd"]
    waves = {name: measure.read_wrdata(setting.folder / f"{name}.txt", names)
             for name in (("isf_ref",) if reference else ()) + ("isf_kick",)}
    return waves, ring, supply, cpu


def start_offsets(wave, first_kick):
    """How far the floor filter and the mirror gates start from their DC values.

    The filter node ibf carries no DC current, so at the operating point it
    sits on ib_vco and stays there. The mirror gate vpd is compared with its
    mean over the settled cycles before the first kick. A start off either by
    more than its tolerance raises, so a run from uic never gives a figure.
    """
    for name in ("time", "ibf", "ib", "vpd"):
        if name not in wave or len(wave[name]) < 2:
            raise RingNoiseError(f"the kicked run saved no {name}")
    time = np.asarray(wave["time"])
    settled = (time > 0.6 * WARM_NS * 1e-9) & (time < first_kick)
    if np.count_nonzero(settled) < 10:
        raise RingNoiseError("too few samples before the first kick to judge the start")
    filter_start = float(wave["ibf"][0] - wave["ib"][0])
    filter_drift = float(np.mean(wave["ibf"][settled]) - wave["ibf"][0])
    mirror_start = float(wave["vpd"][0] - np.mean(wave["vpd"][settled]))
    if not all(math.isfinite(x) for x in (filter_start, filter_drift, mirror_start)):
        raise RingNoiseError("the start values are not finite")
    if abs(filter_start) > FILTER_START_V or abs(filter_drift) > FILTER_START_V:
        raise RingNoiseError(f"the floor filter starts {1e3 * filter_start:.2f} mV from ib_vco and moves "
                             f"{1e3 * filter_drift:.2f} mV before the first kick; the run did not start "
                             "from the operating point")
    if abs(mirror_start) > MIRROR_START_V:
        raise RingNoiseError(f"the mirror gate starts {1e3 * mirror_start:.1f} mV from its settled mean")
    return filter_start, filter_drift, mirror_start


def rising(time, value):
    """Rising mid-level crossings, each counted once the node has gone a quarter swing either side.

    A kick that lands on a falling edge at mid-level can lift the node back
    across the level for a few picoseconds; without the hysteresis that bump
    reads as an extra rising edge and a whole period of shift.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bottom, top = float(np.min(value)), float(np.max(value))
    level = 0.5 * (bottom + top)
    low, high = level - 0.25 * (top - bottom), level + 0.25 * (top - bottom)
    candidates = measure.crossings(time, value, level)
    edges = []
    armed = False
    for k in range(value.size):
        if value[k] < low:
            armed = True
        elif armed and value[k] > high:
            armed = False
            before = candidates[candidates <= time[k]]
            if before.size:
                edges.append(before[-1])
    return np.array(edges)


def read_isf(waves, ring, supply, period_guess):
    """Timing sensitivities of n1 and vr (s/C) against the phase of n1's rising edge."""

    def edges_of(run, node):
        settled = waves[run]["time"] > 0.6 * WARM_NS * 1e-9
        return rising(waves[run]["time"][settled], waves[run][node][settled])

    run = "isf_kick"
    edges = {node: edges_of(run, node) for node in RING_NODES}
    n1 = edges["n1"]
    if n1.size < 10:
        raise RingNoiseError(f"the ring gave only {n1.size} edges on n1")
    period = settled_period(n1, np.concatenate([ring[0], supply[0]]), period_guess)
    if abs(period / period_guess - 1) > 0.2:
        raise RingNoiseError(f"the ring runs at {1e-6 / period:.0f} MHz, far from {1e-6 / period_guess:.0f} MHz")
    before = n1[n1 < ring[0][0]]
    if before.size < 4 or np.std(np.diff(before[-4:])) > 0.01 * period:
        raise RingNoiseError("the ring has not settled before the first kick")

    # Phase of each node's rising edge behind n1's
    lags = {}
    for node in RING_NODES:
        after = edges[node][edges[node] >= before[-3]]
        lags[node] = 2 * math.pi * ((after[0] - before[-3]) / period % 1.0)

    def phase_of(t):
        last = n1[n1 <= t]
        return 2 * math.pi * (t - last[-1]) / period

    reference = edges_of("isf_ref", "n1") if "isf_ref" in waves else None
    shifts = kick_shifts(n1, np.concatenate([ring[0], supply[0]]), period, reference)
    result = {"period": period, "lags": lags, "edges": n1}
    for key, (times, units), charge, part in (("ring", ring, RING_KICK_FC, shifts[:ring[0].size]),
                                              ("supply", supply, SUPPLY_KICK_FC, shifts[ring[0].size:])):
        h = part / (units * charge * 1e-15)
        phases = np.array([phase_of(t) for t in times])
        harmonics = min(HARMONICS, (len(times) - 1) // 2)
        coeffs = fourier_fit(phases, h, harmonics)
        result[key] = {"phases": phases, "h": h, "units": units, "coeffs": coeffs,
                       "linearity": linearity(fourier_value(coeffs, phases), h, units)}
    return result


def node_sensitivity(isf, node, phases):
    """h of a held node at the given phases of n1; n2 and n3 take n1's curve at their lag."""
    if node == "vr":
        return fourier_value(isf["supply"]["coeffs"], phases)
    return fourier_value(isf["ring"]["coeffs"], np.asarray(phases) - isf["lags"][node])


def frozen_points(waves, isf):
    """Held-node voltages at POINTS phases of a settled cycle before the first kick."""
    ref = waves["isf_kick"]
    edges = isf["edges"]
    first = edges[edges < WARM_NS * 1e-9][-2]
    phases = 2 * math.pi * np.arange(POINTS) / POINTS
    times = first + phases / (2 * math.pi) * isf["period"]
    return phases, [{node: float(np.interp(t, ref["time"], ref[node])) for node in HELD} for t in times]


def read_raw_ascii(path):
    """Vectors of an ngspice ascii raw file, by name in order (names may repeat)."""
    path = Path(path)
    if not path.is_file():
        raise RingNoiseError(f"no noise file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points")))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError):
        raise RingNoiseError(f"{path}: not an ascii raw file") from None
    if len(numbers) != points * (count + 1):
        raise RingNoiseError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return names, table


def device_noise(names, table):
    """Each device's total and flicker density from the noise vectors of one output."""
    prefix = "onoise_"
    parts = [n[len(prefix):] for n in names if n.startswith(prefix) and n != "onoise_spectrum"]
    unique = set(parts)
    devices = sorted(p for p in unique if not any(q != p and p.startswith(q + "_") for q in unique))
    if not devices:
        raise RingNoiseError("the noise run gave no device contributions")
    total, flicker = {}, {}
    for device in devices:
        columns = [k for k, n in enumerate(names) if n == prefix + device]
        total[device] = table[:, columns[0]]
        generators = [k for k, n in enumerate(names) if n.startswith(prefix + device + "_")
                      and any(tag in n[len(prefix + device) + 1:] for tag in ("flicker", "1overf"))]
        flicker[device] = np.sqrt(np.sum(table[:, generators] ** 2, axis=1)) if generators else 0 * total[device]
    return devices, total, flicker


def label(device):
    """Instance path of a device's noise vector, without the kit's inner element."""
    return re.sub(r"^[a-z]\.", "", device).rsplit(".", 1)[0] if "." in device else device


def held_terminals(device):
    """Held nodes at the drain and source of a ring device, from its instance name."""
    m = re.match(r"n\.xvco\.x([pn])i(\d)\.", device)
    if not m:
        return None
    node = f"n{m.group(2)}"
    return node, ("vr" if m.group(1) == "p" else None)


def noise_runs(setting, band, vctrl, phases, points, isf):
    """One .noise run for each frozen point, its output the held-node currents weighted by h."""
    sources = []
    for node in HELD:
        sources.append(f"vh_{node} xvco.{node} 0 dc 0")
    weights = []
    for p, phase in enumerate(phases):
        h = {node: float(node_sensitivity(isf, node, [phase])[0]) for node in HELD}
        weights.append(h)
        previous = "0"
        for k, node in enumerate(HELD):
            out = f"o{p}_{k}"
            sources.append(f"hw{p}_{k} {out} {previous} vh_{node} {h[node]:.6e}")
            previous = out
    control = ["set noaskquit", "set filetype=ascii"]
    for p, point in enumerate(points):
        control += [f"alter vh_{node} dc={point[node]:.6f}" for node in HELD]
        control += [f"noise v(o{p}_{len(HELD) - 1}) vcs dec {OFFSETS_PER_DECADE} {OFFSET_START_HZ:.6e} "
                    f"{1.05 * OFFSET_STOP_HZ:.6e} 1",
                    "setplot noise1", f"write ringnoise_point{p}.raw", "destroy all"]
    # Each .noise run takes its own operating point with the ring nodes held, so ibf sits on ib_vco
    body = f"""{context(setting, band, vctrl, loads=False)}
* held ring nodes and the weighted sum of their currents
{chr(10).join(sources)}
.control
{chr(10).join(control)}
.endc
"""
    cpu = simulator.ngspice(setting, setting.deck("ringnoise_points", body))

    white_all, flicker_all, device_list, offsets = [], [], None, None
    for p, phase in enumerate(phases):
        names, table = read_raw_ascii(setting.folder / f"ringnoise_point{p}.raw")
        if "frequency" not in names:
            raise RingNoiseError(f"point {p}: no frequency vector")
        frequency = table[:, names.index("frequency")]
        if offsets is None:
            offsets = frequency
            if offsets[0] > 1.01 * OFFSET_START_HZ or offsets[-1] < 0.99 * OFFSET_STOP_HZ:
                raise RingNoiseError(f"the noise runs cover {offsets[0]:.3g} to {offsets[-1]:.3g} Hz only")
        elif not np.allclose(frequency, offsets):
            raise RingNoiseError(f"point {p} has other offsets than point 0")
        devices, total, flicker = device_noise(names, table)
        if device_list is None:
            device_list = devices
        elif devices != device_list:
            raise RingNoiseError(f"point {p} lists other devices than point 0")
        white_p, flicker_p = [], []
        for device in devices:
            white_p.append(np.sqrt(np.maximum(total[device] ** 2 - flicker[device] ** 2, 0)))
            # Sign of the device's weight: drain node's h less source node's
            terminals = held_terminals(device)
            sign = 1.0
            if terminals:
                drain, source = terminals
                weight = weights[p][drain] - (weights[p][source] if source else 0.0)
                sign = 1.0 if weight >= 0 else -1.0
            flicker_p.append(sign * flicker[device])
        white_all.append(white_p)
        flicker_all.append(flicker_p)
    return offsets, np.array(white_all), np.array(flicker_all), device_list, cpu


def ring_noise(setting, band, vctrl, period_guess=1e-9):
    """L(f) of the ring in its core context at one band and V_CTRL."""
    say(f"kicked run: {RING_KICKS} kicks on n1, {SUPPLY_KICKS} on vr")
    waves, ring, supply, cpu_tran = transient(setting, band, vctrl, period_guess)
    starts = [start_offsets(wave, ring[0][0]) for wave in waves.values()][-1]
    isf = read_isf(waves, ring, supply, period_guess)
    say(f"start: floor filter {1e6 * starts[0]:.1f} uV from ib_vco, {1e6 * starts[1]:.1f} uV drift to the "
        f"first kick; mirror gate {1e3 * starts[2]:.2f} mV from its settled mean")
    for key in ("ring", "supply"):
        if isf[key]["linearity"] > LINEAR_TOLERANCE:
            raise RingNoiseError(f"{key} kicks are not linear: double the charge moved the shift per charge by "
                                 f"{100 * isf[key]['linearity']:.0f} %")
    phases, points = frozen_points(waves, isf)
    say(f"noise at {POINTS} frozen points ({cpu_tran:.0f} CPU-s so far)")
    offsets, white, flicker, devices, cpu_noise = noise_runs(setting, band, vctrl, phases, points, isf)
    f0 = 1 / isf["period"]
    l_dbc, white_part, flicker_part = phase_noise(f0, offsets, white, flicker)

    # Largest contributors at 1 MHz and at the lowest offset
    k1 = int(np.argmin(np.abs(np.log(offsets / 1e6))))
    gain = (f0 / offsets) ** 2 / 2
    flicker_share = gain[None, :] * np.mean(flicker, axis=0) ** 2
    share = gain[None, :] * np.mean(white ** 2, axis=0) + flicker_share
    ranking = {}
    for k in (k1, 0):
        order = np.argsort(share[:, k])[::-1]
        total = float(np.sum(share[:, k]))
        ranking[float(offsets[k])] = [(devices[d], float(share[d, k] / total),
                                       float(flicker_share[d, k] / share[d, k])) for d in order[:8]]
    rms, dc = isf_rms_dc(isf["ring"]["coeffs"])
    return {
        "offsets_hz": offsets,
        "l_dbc_hz": l_dbc,
        "l_1mhz_dbc": float(np.interp(6.0, np.log10(offsets), l_dbc)),
        "corner_1f3_hz": corner_1f3(offsets, white_part, flicker_part),
        "cpu_s": cpu_tran + cpu_noise,
        "f0_hz": f0,
        "h_ring_rms": rms,
        "h_ring_dc": dc,
        "h_supply_dc": isf_rms_dc(isf["supply"]["coeffs"])[1],
        "linearity_ring": isf["ring"]["linearity"],
        "linearity_supply": isf["supply"]["linearity"],
        "white_part": white_part,
        "flicker_part": flicker_part,
        "ranking": ranking,
        "isf": isf,
        "start_offsets_v": starts,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--band", type=int, help="band, with --vctrl, to skip the search for 1 GHz")
    parser.add_argument("--vctrl", type=float, help="V_CTRL in volts")
    args = parser.parse_args(argv)
    if not os.environ.get("SIGNOFF_DIR"):
        os.environ["SIGNOFF_DIR"] = str(simulator.ROOT / "build" / "ringnoise" / args.corner)
    setting = simulator.Setting(args.corner)
    say(f"ring noise at {setting.corner} in {setting.folder}")
    cpu_fit = 0.0
    if args.band is None or args.vctrl is None:
        say("finding the 1 GHz point")
        ring = simulator.choose_band(setting)
        band, vctrl, cpu_fit = ring["band"], ring["v1g"], ring["cpu"]
    else:
        band, vctrl = args.band, args.vctrl
    say(f"band {band}, V_CTRL = {vctrl:.4f} V; kicks and frozen points")
    result = ring_noise(setting, band, vctrl)
    isf = result["isf"]
    say(f"ring node: h rms {result['h_ring_rms']:.4g} s/C, mean {result['h_ring_dc']:.4g} s/C; "
        f"vr: mean {result['h_supply_dc']:.4g} s/C")
    for key in ("ring", "supply"):
        for k in np.argsort(isf[key]["phases"]):
            say(f"kick on {'n1' if key == 'ring' else 'vr'} at {math.degrees(isf[key]['phases'][k]):5.1f} deg, "
                f"{isf[key]['units'][k]} units: h {isf[key]['h'][k]:.4g} s/C")
    for offset, rows in result["ranking"].items():
        say(f"largest contributors at {offset / 1e3:.0f} kHz (share, of it flicker): "
            + ", ".join(f"{label(name)} {100 * part:.0f} % ({100 * flick:.0f} %)" for name, part, flick in rows))
    for offset, level, white, flicker in zip(result["offsets_hz"], result["l_dbc_hz"],
                                             result["white_part"], result["flicker_part"]):
        say(f"L {offset:10.4g} Hz {level:7.1f} dBc/Hz (white {10 * math.log10(white):7.1f}, "
            f"flicker {10 * math.log10(flicker):7.1f})")
    figures = [
        ("band", band), ("vctrl_v", vctrl), ("f0_mhz", result["f0_hz"] / 1e6),
        ("l_1mhz_dbc", result["l_1mhz_dbc"]), ("corner_1f3_khz", result["corner_1f3_hz"] / 1e3),
        ("linearity_ring_pct", 100 * result["linearity_ring"]),
        ("linearity_supply_pct", 100 * result["linearity_supply"]),
        ("cpu_fit_s", cpu_fit), ("cpu_s", result["cpu_s"]),
    ]
    for name, value in figures:
        say(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RingNoiseError, simulator.SimulationError, measure.MeasureError) as err:
        print(f"ring noise failed: {err}", file=sys.stderr)
        sys.exit(1)
