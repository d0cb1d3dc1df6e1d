"""Model bench: block fits and loop figures at one corner"""

import argparse
import concurrent.futures
import copy
import dataclasses
import functools
import math
import os
import re
import resource
import sys
import time
from types import SimpleNamespace

import numpy as np

from fvcpll import measure, bench, model, simulator

ROOT = bench.ROOT
N_LOCK = 20
F_LOCK = N_LOCK * model.REF_HZ
WINDOW_V = (0.30, 0.80)
BAND_SWEEP_V = 0.55
CURVE_V = (0.30, 0.55, 0.80)
SHAPE_V = 0.675
SUPPLY_STEP = 1.05
# Ring points four at a time, because in a sign-off run the bench's planted fault runs it alone at the end
FIT_WORKERS = 4
ITRIM_NOISE_LSB = 132
GRID_V = tuple(round(0.25 + 0.05 * k, 2) for k in range(13))


class ModelBenchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(setting, name, body, measures_may_fail=False):
    """Write and run one deck of this bench; returns its log text."""
    deck = setting.deck(f"model_{name}", body)
    try:
        simulator.ngspice(setting, deck, measures_may_fail)
    except simulator.SimulationError as err:
        raise ModelBenchError(str(err)) from None
    return deck.with_suffix(".log").read_text(errors="replace")


def two_columns(setting, name):
    """x and y of a wrdata file holding one vector."""
    try:
        data = measure.read_wrdata(setting.folder / name, ["y"])
    except measure.MeasureError as err:
        raise ModelBenchError(str(err)) from None
    if data["time"].size < 2:
        raise ModelBenchError(f"{name}: fewer than two rows")
    if not (np.all(np.isfinite(data["time"])) and np.all(np.isfinite(data["y"]))):
        raise ModelBenchError(f"{name}: a value is not finite")
    return data["time"], data["y"]


def figure(text, name):
    """Last 'name = number' of a log; a missing one fails."""
    found = bench.figures(text)
    if name not in found or not math.isfinite(found[name]):
        raise ModelBenchError(f"the deck printed no finite {name}")
    return found[name]


def bias_lines(vdd, used):
    """The bias cell with every output that the deck does not use in a diode load."""
    outputs = ["ib_of", "ib_op", "ib_tr", "ib_vco", "ib_cmp"]
    lines = [f"ven en 0 dc {vdd}", "xbias vdd 0 en vg_ramp " + " ".join(outputs) + " bias"]
    for out in outputs:
        if out not in used:
            lines.append(f"xload_{out} {out} {out} 0 0 sg13_lv_nmos w=2u l=1u")
    return "\n".join(lines)


# Ring

def fit_ring(setting):
    """The bands near 1 GHz over the window, and a table of all eight.

    The first-cut band plan of the corner, where there is one, picks the bands
    to measure, and a band found to lock at an end of that set brings its
    neighbour in. Without a plan every band is read at 0.55 V first.
    """
    prior = model.corner_defaults(setting.corner) if setting.corner in model.DEFAULT_CORNERS else None
    try:
        return ring_bands(setting, prior)
    except ModelBenchError as err:
        if prior is None:
            raise
        say(f"the band plan did not find the 1 GHz bands ({err}); sweeping every band")
        return ring_bands(setting, None)


def ring_bands(setting, prior):
    cpu = 0.0
    if prior is None:
        sweep, cpu = simulator.ring_sweep(setting, "model_bands", [(b, BAND_SWEEP_V) for b in range(8)], FIT_WORKERS)
        guess = {b: BAND_SWEEP_V + math.log(F_LOCK / f) / 0.9 for (b, _), f in sweep.items()
                 if math.isfinite(f) and f > 0}
    else:
        guess = {}
        for b in range(8):
            try:
                guess[b] = prior.lock_vctrl(b, F_LOCK)
            except model.ModelError:
                guess[b] = math.inf if prior.ring(b, prior.vdd) < F_LOCK else -math.inf
    pending = [b for b, v in guess.items() if WINDOW_V[0] - 0.05 <= v <= WINDOW_V[1] + 0.05]
    if not pending:
        raise ModelBenchError("no band comes near 1 GHz in the window")

    measured = {}
    for _ in range(8):
        if not pending:
            break
        points = [(b, v) for b in pending for v in CURVE_V]
        curves, cpu_curves = simulator.ring_sweep(setting, f"model_curves{len(measured)}", points, FIT_WORKERS)
        cpu += cpu_curves
        for b in pending:
            volts = np.array(CURVE_V)
            freqs = np.array([curves[(b, v)] for v in CURVE_V])
            if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
                raise ModelBenchError(f"band {b} does not rise with V_CTRL: {freqs / 1e6}")
            measured[b] = (volts, freqs)
            say(f"band {b}: " + ", ".join(f"{f / 1e6:.1f}" for f in freqs) + " MHz at "
                + ", ".join(f"{v:.2f}" for v in volts) + " V")
        lockable = [b for b, (_, freqs) in measured.items() if freqs[0] <= F_LOCK <= freqs[-1]]
        pending = []
        if not lockable:
            # Walk towards 1 GHz from the measured bands
            low, high = min(measured), max(measured)
            if measured[low][1][0] > F_LOCK and low > 0:
                pending = [low - 1]
            elif measured[high][1][-1] < F_LOCK and high < 7:
                pending = [high + 1]
        else:
            # Each neighbour of the bands that lock is measured, whatever the plan says of it,
            # so that every band whose 1 GHz point lies inside the window is found
            for b in (min(lockable) - 1, max(lockable) + 1):
                if 0 <= b < 8 and b not in measured:
                    pending.append(b)
    lockable = sorted(b for b, (_, freqs) in measured.items() if freqs[0] <= F_LOCK <= freqs[-1])
    if not lockable:
        raise ModelBenchError("no band locks 1 GHz with V_CTRL inside 0.3 to 0.8 V")

    # One more point in each band that locks, for the curvature at its 1 GHz point
    extra, cpu_extra = simulator.ring_sweep(setting, "model_shape", [(b, SHAPE_V) for b in lockable], FIT_WORKERS)
    cpu += cpu_extra
    for b in lockable:
        volts, freqs = measured[b]
        order = np.argsort(np.append(volts, SHAPE_V))
        measured[b] = (np.append(volts, SHAPE_V)[order], np.append(freqs, extra[(b, SHAPE_V)])[order])
        if np.any(np.diff(measured[b][1]) <= 0):
            raise ModelBenchError(f"band {b} does not rise with V_CTRL: {measured[b][1] / 1e6}")

    # A cubic in log f through the four points of each band that locks, read on a 50 mV
    # grid. Other bands take the nearest measured band's shape, scaled by the plan or by
    # the 0.55 V sweep.
    table = []
    for b in range(8):
        nearest = min(measured, key=lambda m: (abs(m - b), -len(measured[m][0])))
        volts, freqs = measured[nearest]
        degree = min(3, volts.size - 1)
        shape = np.polyfit(volts, np.log(freqs), degree)
        logs = np.polyval(shape, GRID_V)
        if b not in lockable:
            if b in measured:
                v, f = measured[b]
                logs = logs - np.polyval(shape, BAND_SWEEP_V) + float(np.interp(BAND_SWEEP_V, v, np.log(f)))
            elif prior is not None:
                logs = (logs - np.polyval(shape, BAND_SWEEP_V) + math.log(prior.ring(b, BAND_SWEEP_V))
                        - math.log(prior.ring(nearest, BAND_SWEEP_V)) + np.polyval(shape, BAND_SWEEP_V))
            else:
                logs = logs - np.polyval(shape, BAND_SWEEP_V) + math.log(sweep[(b, BAND_SWEEP_V)])
        table.append(tuple(float(x) for x in np.exp(logs)))
    ends = sorted({lockable[0], lockable[-1]})
    at_sweep = {b: float(np.exp(np.interp(BAND_SWEEP_V, v, np.log(f)))) for b, (v, f) in measured.items()}
    return {"table": tuple(table), "ends": ends, "lockable": lockable, "cpu": cpu, "at_sweep": at_sweep}


def ring_supply(setting, band, f_base):
    """(df/f)/(dV/V) of the ring at 0.55 V with the bias cell on the stepped supply too."""
    stepped = copy.copy(setting)
    stepped.vdd = setting.vdd * SUPPLY_STEP
    stepped.floor_current = None
    table, cpu = simulator.ring_sweep(stepped, "model_ring_supply", [(band, BAND_SWEEP_V)])
    f_step = table[(band, BAND_SWEEP_V)]
    if not (math.isfinite(f_step) and f_step > 0):
        raise ModelBenchError("the ring gave no frequency at the stepped supply")
    return (f_step / f_base - 1) / (SUPPLY_STEP - 1), cpu


# FVC

# Input ratios of the staircase and the cycles spent at each
STAIRS = ((1.0, 6), (1.1, 3), (0.9, 3), (0.75, 3), (0.5, 2), (1.5, 3), (2.0, 3), (3.0, 3), (1.0, 3))


def fvc_transfer(setting):
    """Held output at each input ratio, the slope and T_D at f_ref, and the supply sensitivity.

    The stepped clock ends with three cycles at f_ref on a supply 5 % higher.
    """
    vdd = setting.vdd
    f_half = model.REF_HZ / 2
    knots = ["0 0", f"1p {f_half:.6g}"]
    ends = []
    t = 0.0
    for k, (ratio, cycles) in enumerate(STAIRS):
        t_next = t + cycles / (ratio * f_half)
        f = ratio * f_half
        if k > 0:
            knots.append(f"{t * 1e9 + 0.001:.4f}n {f:.6g}")
        knots.append(f"{t_next * 1e9:.4f}n {f:.6g}")
        ends.append((t, t_next))
        t = t_next
    stop = t
    supply_at = ends[-1][0]
    body = f"""
vdd vdd 0 pwl(0 {vdd} {supply_at * 1e9:.4f}n {vdd} {supply_at * 1e9 + 1:.4f}n {vdd * SUPPLY_STEP})
{bias_lines(vdd, ())}

* stepped divided clock, through 500 Ohm and a kit buffer
ifreq 0 phi pwl({' '.join(knots)})
cphi phi 0 1
rphi phi 0 1e12
bck ck 0 v={vdd}*(0.5+0.5*tanh(250*sin(2*pi*(v(phi)+0.75))))
rck ck ckr 500
xbuf in ckr vdd 0 sg13g2_buf_2

* FVC under test, loaded by ota_freq's gate and the comparator
xfvc vdd 0 in vg_ramp out fvc
cload out 0 120f
.nodeset v(xfvc.ramp)=0.5

.save v(in) v(out)
.control
set noaskquit
option method=trap
tran 20p {stop * 1e9:.4f}n 0 40p
wrdata model_fvc_in.txt v(in)
wrdata model_fvc_out.txt v(out)
.endc
"""
    run(setting, "fvc", body)
    time_in, clock = two_columns(setting, "model_fvc_in.txt")
    time_out, out = two_columns(setting, "model_fvc_out.txt")
    rises = measure.crossings(time_in, clock, vdd / 2)
    falls = measure.crossings(time_in, clock, vdd / 2, rising=False)

    def held_before(edge):
        return float(np.interp(edge - 0.3e-9, time_out, out))

    # Read each step at its last rising edge, which ends the sample of its last full ramp
    levels = []
    for start, end in ends:
        inside = rises[(rises > start) & (rises < end)]
        if inside.size < 2:
            raise ModelBenchError(f"fewer than two rising edges in the FVC step from {start * 1e9:.0f} ns")
        levels.append(held_before(inside[-1]))
    by_ratio = {}
    for (ratio, _), level in zip(STAIRS[:-1], levels[:-1]):
        by_ratio.setdefault(ratio, level)
    ratios = sorted(by_ratio)
    volts = [by_ratio[r] for r in ratios]
    v_f = by_ratio[1.0]
    slope = (by_ratio[0.9] - by_ratio[1.1]) / (0.2 * model.REF_HZ)

    # T_D: from the end of the first ramp at 1.1 x to the output within 2 % of its new level
    step_start = ends[1][0]
    ramp_end = falls[falls > step_start + 1e-12][0]
    after = rises[rises > ramp_end]
    if after.size == 0:
        raise ModelBenchError("no sample ended after the first ramp at 1.1 x")
    new = held_before(after[0])
    old = v_f
    threshold = old + 0.98 * (new - old)
    sel = time_out > ramp_end
    crossing = measure.crossings(time_out[sel], out[sel], threshold, rising=new > old)
    if crossing.size == 0:
        raise ModelBenchError("the FVC output never came within 2 % of its 1.1 x level")
    td = float(crossing[0] - ramp_end)
    supply = (levels[-1] / v_f - 1) / (SUPPLY_STEP - 1)
    return {"ratios": tuple(ratios), "volts": tuple(volts), "v_f": v_f, "slope": slope, "td": td,
            "supply": supply}


def fvc_noise(setting):
    """Noise a sample and the ramp ratio's flicker, by the method of the FVC noise bench."""
    text = (ROOT / "benches" / "fvc_noise.sp").read_text()
    lines = text.splitlines()[1:]
    body = "\n".join(line for line in lines
                     if not re.match(r"\s*\.include\s", line, re.IGNORECASE) and line.strip().lower() != ".end")
    body = body.replace("{vdd}", f"{setting.vdd}")
    log = run(setting, "fvc_noise", body)
    return figure(log, "noise_uv_per_sample") * 1e-6, figure(log, "flicker_ppm")


# The FVC pair's offset against their relative timing
#
# Both FVCs take one ramp gate line, and each one's ramp kicks it, so the time
# average of vf − vr at equal frequencies depends on how far f2 trails r2. The
# model carries that as a function of the angle, because its slope acts on
# V_CTRL through gm_f like a second phase detector.

PAIR_STEP_CAP = "60p"
PAIR_EDGE_S = 50e-12
PAIR_FIRST_PERIODS = 4
PAIR_PERIODS = 2
# f2 behind r2 in reference-period degrees, over the 720° of the half-rate clocks
PAIR_ANGLES_DEG = tuple(45.0 * k for k in range(16))


def pair_clock_knots(rises, stop, vdd):
    """A half-rate clock, high for one reference period from each rise, with 50 ps edges."""
    t_ref = 1 / model.REF_HZ
    knots = ["0 0"]
    for rise in rises:
        for edge, low_to_high in ((rise, True), (rise + t_ref, False)):
            if edge + PAIR_EDGE_S > stop:
                break
            before, after = (0, vdd) if low_to_high else (vdd, 0)
            knots.append(f"{(edge - PAIR_EDGE_S / 2) * 1e9:.4f}n {before}")
            knots.append(f"{(edge + PAIR_EDGE_S / 2) * 1e9:.4f}n {after}")
    return " ".join(knots)


def pair_waves(path):
    """vr and vf against time from the pair run's wrdata file.

    wrdata prints time to nine digits, so steps of a few femtoseconds near
    an edge can print as repeated times. Only the first row of each time is kept.
    """
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ModelBenchError(f"{path}: {err}") from None
    if rows.shape[1] != 4 or rows.shape[0] < 100 or not np.allclose(rows[:, 0], rows[:, 2], rtol=0, atol=1e-18):
        raise ModelBenchError(f"{path}: not two vectors on one time axis")
    if np.any(np.diff(rows[:, 0]) < 0) or not np.all(np.isfinite(rows)):
        raise ModelBenchError(f"{path}: time runs backwards or a value is not finite")
    time, first = np.unique(rows[:, 0], return_index=True)
    return {"time": time, "vr": rows[first, 1], "vf": rows[first, 3]}


def pair_delay(theta_deg):
    """f2 behind r2 at an angle, within one 40 ns period of the half-rate clocks."""
    t_ref = 1 / model.REF_HZ
    return (theta_deg / 360.0 * t_ref) % (2 * t_ref)


def pair_schedule(angles_deg, first_periods=PAIR_FIRST_PERIODS, periods=PAIR_PERIODS):
    """f2's delay in each half-rate period, and the period read for each angle (its last)."""
    delays, reads = [], []
    for k, theta in enumerate(angles_deg):
        delays += [pair_delay(theta)] * (first_periods if k == 0 else periods)
        reads.append(len(delays) - 1)
    return delays, reads


def fvc_pair(setting, delays, reads, prefix):
    """The core's two FVCs on one gate line, r2 and f2 at f_ref/2 with f2 delayed by each period's delay.

    Returns vf − vr and vr, each averaged over every period that reads
    lists, and the run's CPU seconds. Each delay step falls inside f2's low
    phase, so no ramp is cut short, as long as the delays do not fall.
    """
    vdd = setting.vdd
    t_ref = 1 / model.REF_HZ
    first_rise = 2e-9
    ref_rises = [first_rise + 2 * t_ref * m for m in range(len(delays) + 1)]
    fb_rises = [first_rise + 2 * t_ref * m + d for m, d in enumerate(delays)]
    windows = [(fb_rises[k], fb_rises[k] + 2 * t_ref) for k in reads]
    stop = max(end for _, end in windows) + 0.2e-9

    body = f"""
vdd vdd 0 {vdd}
{bias_lines(vdd, ())}

* half-rate clocks through 500 Ohm and kit buffers, f2 stepping through its delays
vr2 r2s 0 pwl({pair_clock_knots(ref_rises, stop, vdd)})
vf2 f2s 0 pwl({pair_clock_knots(fb_rises, stop, vdd)})
rr2 r2s r2d 500
rf2 f2s f2d 500
xbr2 r2 r2d vdd 0 sg13g2_buf_2
xbf2 f2 f2d vdd 0 sg13g2_buf_2

* the core's two FVCs on one gate line, loaded by ota_freq and the comparator
xfvc_ref vdd 0 r2 vg_ramp vr fvc
xfvc_fb vdd 0 f2 vg_ramp vf fvc
cw_vg vg_ramp 0 30f
cvr vr 0 120f
cvf vf 0 120f
.nodeset v(xfvc_ref.ramp)=0.5 v(xfvc_fb.ramp)=0.5

.save v(vr) v(vf)
.control
set noaskquit
option method=trap
tran 20p {stop * 1e9:.4f}n 0 {PAIR_STEP_CAP}
wrdata {prefix}_pair.txt v(vr) v(vf)
.endc
"""
    deck = setting.deck(f"{prefix}_pair", body)
    try:
        seconds = simulator.ngspice(setting, deck)
    except simulator.SimulationError as err:
        raise ModelBenchError(str(err)) from None
    data = pair_waves(setting.folder / f"{prefix}_pair.txt")
    time = data["time"]
    if time[-1] < stop - 1e-9:
        raise ModelBenchError("the FVC pair run ended early")

    def mean(values, start, end):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise ModelBenchError(f"too few points between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
        return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    difference = data["vf"] - data["vr"]
    return ([mean(difference, *window) for window in windows], [mean(data["vr"], *window) for window in windows],
            seconds)


def pair_offsets(setting):
    """The pair's vf − vr at every angle of PAIR_ANGLES_DEG, for the model."""
    delays, reads = pair_schedule(PAIR_ANGLES_DEG)
    offsets, _, seconds = fvc_pair(setting, delays, reads, "model")
    return tuple(offsets), seconds


# Transconductors

def ota_circuit(vdd, held):
    """Both OTAs on the bias cell at gain code 1, each driven as in the loop.

    ota_freq sits between the two FVC levels behind the hold buffers' 200 Ω, and
    ota_phase about V_REF at code 4 behind the filter's and the string's
    resistance; the input that moves in the loop (vf, V_LF) carries the AC source.
    Each output is held at 0.55 V, directly by its source where held is set, and
    otherwise through 1 kΩ beside 20 pF as in the block benches.
    """
    v_f = 0.55
    v_ref = vdd * (0.25 + 4 / 14)

    def load(side):
        if held:
            return f"vo{side} out{side} 0 dc 0.55\n"
        return (f"xcc{side} out{side} 0 cap_cmim w=115u l=115u\n"
                f"rs{side} out{side} hold{side} 1k noisy=0\n"
                f"vo{side} hold{side} 0 dc 0.55\n")

    return f"""
vdd vdd 0 {vdd}
{bias_lines(vdd, ('ib_of', 'ib_op'))}
vg0 g0 0 dc {vdd}
vg1 g1 0 dc 0

* ota_freq between the two FVC levels, through the hold buffers' 200 Ohm
vcmf cmf 0 dc {v_f}
vpf pf cmf dc 0 ac 1
rpf pf inpf 200 noisy=0
rnf cmf innf 200 noisy=0
{load("f")}xotaf vdd 0 inpf innf en g0 g1 ib_of outf ota_freq

* ota_phase about V_REF at code 4, through the filter's and the string's resistance
vcmp cmp 0 dc {v_ref:.6f}
vpp pp cmp dc 0 ac 1
rpp pp inpp 10k noisy=0
rnp cmp innp 5k noisy=0
{load("p")}xotap vdd 0 inpp innp en g0 g1 ib_op outp ota_phase
"""


def ota_decks(setting):
    """DC curves, gm at every gain code and input noise of both OTAs on the bias cell."""
    vdd = setting.vdd
    body = f"""{ota_circuit(vdd, held=False)}
.control
set noaskquit
dc vpf -80m 80m 2m
wrdata model_otaf_dc.txt i(vof)
dc vpp -0.8 0.8 0.05
wrdata model_otap_dc.txt i(vop)
foreach code 0 1 2 3
  if $code = 0
    alter vg0 dc = 0
    alter vg1 dc = 0
  end
  if $code = 1
    alter vg0 dc = {vdd}
    alter vg1 dc = 0
  end
  if $code = 2
    alter vg0 dc = 0
    alter vg1 dc = {vdd}
  end
  if $code = 3
    alter vg0 dc = {vdd}
    alter vg1 dc = {vdd}
  end
  dc vpf -2m 2m 2m
  let gmf = (i(vof)[2] - i(vof)[0])/4m
  echo "gm_f_code$code = $&gmf"
  dc vpp -20m 20m 20m
  let gmp = (i(vop)[2] - i(vop)[0])/40m
  echo "gm_p_code$code = $&gmp"
end
alter vg0 dc = {vdd}
alter vg1 dc = 0
noise v(outf) vpf dec 20 1k 100meg
setplot previous
wrdata model_otaf_noise.txt inoise_spectrum
noise v(outp) vpp dec 20 1k 100meg
setplot previous
wrdata model_otap_noise.txt inoise_spectrum
.endc
"""
    log = run(setting, "otas", body)
    gm_f = tuple(figure(log, f"gm_f_code{c}") for c in range(4))
    gm_p = tuple(figure(log, f"gm_p_code{c}") for c in range(4))
    for name, values in (("gm_f", gm_f), ("gm_p", gm_p)):
        if not all(v > 0 for v in values) or not all(b > a for a, b in zip(values, values[1:])):
            raise ModelBenchError(f"{name} does not rise with the gain code: {values}")

    # Fit the saturation of each OTA's DC curve at code 1 as I_max·tanh(gm·v/I_max)
    def saturation(name, gm, span):
        v, i = two_columns(setting, name)
        keep = np.abs(v) <= span + 1e-9
        v, i = v[keep], i[keep]
        odd = 0.5 * (np.interp(v, v, i) - np.interp(-v, v, i))
        best = None
        for limit in np.geomspace(0.2, 100, 600) * 1e-6:
            error = float(np.sum((odd - limit * np.tanh(gm * v / limit)) ** 2))
            if best is None or error < best[0]:
                best = (error, limit)
        return best[1]

    i_max_f = saturation("model_otaf_dc.txt", gm_f[1], 0.08)
    # Beyond ±0.6 V the input leaves ota_phase's common-mode range
    i_max_p = saturation("model_otap_dc.txt", gm_p[1], 0.6)
    spectra = {}
    for name, path in (("ota_freq", "model_otaf_noise.txt"), ("ota_phase", "model_otap_noise.txt")):
        freqs, density = two_columns(setting, path)
        spectra[name] = (freqs, density ** 2)
    return {"gm_f": gm_f, "gm_p": gm_p, "i_max_f": i_max_f, "i_max_p": i_max_p, "spectra": spectra}


OTA_AC_HZ = (1e3, 1e9)
OTA_AC_POINTS = 20
OTA_LAG_HZ = (0.5e6, 1e6, 1.5e6)


def code_lines(vdd, code):
    """alter lines that set g0 and g1 to a gain code."""
    return (f"alter vg0 dc = {vdd if code & 1 else 0}\n"
            f"alter vg1 dc = {vdd if code & 2 else 0}\n")


def ota_ac_deck(setting):
    """Each transconductor's output current against frequency at every gain code, output held.

    Both cells sit on the bias cell as in the DC deck, with their outputs held at
    0.55 V by a source and the input that moves in the loop (vf for ota_freq, V_LF
    for ota_phase) driven through the same resistance as there. Returns the
    frequencies and, for each, one complex response a gain code over its value at
    the lowest frequency.
    """
    vdd = setting.vdd
    low, high = OTA_AC_HZ
    runs = ""
    for code in range(4):
        runs += code_lines(vdd, code)
        runs += (f"ac dec {OTA_AC_POINTS} {low:g} {high:g}\n"
                 "let yfr = real(i(vof))\nlet yfi = imag(i(vof))\n"
                 "let ypr = real(i(vop))\nlet ypi = imag(i(vop))\n"
                 f"wrdata model_ota_ac{code}.txt yfr yfi ypr ypi\n")
    body = f"""{ota_circuit(vdd, held=True)}
.control
set noaskquit
{runs}.endc
"""
    run(setting, "ota_ac", body)
    freqs = None
    responses = {"ota_freq": [], "ota_phase": []}
    for code in range(4):
        try:
            data = measure.read_wrdata(setting.folder / f"model_ota_ac{code}.txt", ["yfr", "yfi", "ypr", "ypi"])
        except measure.MeasureError as err:
            raise ModelBenchError(str(err)) from None
        if freqs is None:
            freqs = data["time"]
        elif freqs.shape != data["time"].shape or not np.allclose(freqs, data["time"]):
            raise ModelBenchError("the gain codes' AC runs do not share one frequency axis")
        for name, (re_, im_) in (("ota_freq", ("yfr", "yfi")), ("ota_phase", ("ypr", "ypi"))):
            values = data[re_] + 1j * data[im_]
            if values[0] == 0 or not np.all(np.isfinite(values)):
                raise ModelBenchError(f"{name} at gain code {code} has no AC response")
            responses[name].append(tuple(complex(v) for v in values / values[0]))
    if freqs[0] > low * 1.001 or freqs[-1] < high * 0.999:
        raise ModelBenchError(f"the AC runs span {freqs[0]:g} to {freqs[-1]:g} Hz, not {low:g} to {high:g}")
    return tuple(float(f) for f in freqs), tuple(responses["ota_freq"]), tuple(responses["ota_phase"])


# Phase detector, angle reference, trim and loop capacitor

def xorpd_deck(setting):
    """Averaging poles from the XOR's supply to vlf with the output held high, and vlf's noise."""
    vdd = setting.vdd
    body = f"""
vx vdd 0 dc {vdd} ac 1
va a 0 dc {vdd}
vb b 0 dc 0
xxor vdd 0 a b vlf vlc xorpd
cgate vlf 0 50f
xrlp vlc lp 0 rppd w=1u l=828.8u
xclp lp 0 cap_cmim w=57.7u l=57.7u

.control
set noaskquit
ac dec 20 10k 100meg
wrdata model_xor_re.txt real(v(vlf))
wrdata model_xor_im.txt imag(v(vlf))
noise v(vlf) vx dec 20 1k 100meg
setplot previous
wrdata model_xor_noise_high.txt onoise_spectrum
alter va dc = 0
noise v(vlf) vx dec 20 1k 100meg
setplot previous
wrdata model_xor_noise_low.txt onoise_spectrum
.endc
"""
    run(setting, "xorpd", body)
    freqs, real = two_columns(setting, "model_xor_re.txt")
    _, imag = two_columns(setting, "model_xor_im.txt")
    response = real + 1j * imag
    if abs(response[0] - 1) > 0.05:
        raise ModelBenchError(f"the averaging filter passes {abs(response[0]):.3f} of the XOR supply at 10 kHz")
    response = response / response[0]
    s = 2j * math.pi * freqs
    use = freqs <= 5e6
    # 1/H = 1 + a1 s + a2 s², fitted by least squares
    matrix = np.column_stack([s[use], s[use] ** 2])
    target = 1 / response[use] - 1
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    a1, a2 = solution
    roots = np.roots([a2, a1, 1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise ModelBenchError(f"the averaging filter did not fit two real poles: {roots}")
    poles = tuple(sorted(float(-r.real / (2 * math.pi)) for r in roots))
    f_high, n_high = two_columns(setting, "model_xor_noise_high.txt")
    f_low, n_low = two_columns(setting, "model_xor_noise_low.txt")
    density = 0.5 * (n_high ** 2 + np.interp(f_high, f_low, n_low ** 2))
    return {"poles": poles, "spectrum": (f_high, density)}


def vref_deck(setting):
    vdd = setting.vdd
    body = f"""
vsup vdd 0 dc {vdd} ac 1
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc {vdd}
xvref vdd 0 c0 c1 c2 vref vref
cgate vref 0 50f
xrlp vref lp 0 rppd w=1u l=828.8u
xclp lp 0 cap_cmim w=57.7u l=57.7u
.control
set noaskquit
noise v(vref) vsup dec 20 1k 100meg
setplot previous
wrdata model_vref_noise.txt onoise_spectrum
.endc
"""
    run(setting, "vref", body)
    freqs, density = two_columns(setting, "model_vref_noise.txt")
    return freqs, density ** 2


def trim_bits(code):
    magnitude = abs(code)
    bits = {f"t{k}": (magnitude >> k) & 1 for k in range(9)}
    bits["t9"] = 1 if code > 0 else 0
    return bits


def itrim_deck(setting):
    """LSB from ±256 at gain code 1, and the output current noise at about ±100° of angle."""
    vdd = setting.vdd
    sources = "\n".join(f"v{pin} {pin} 0 dc 0" for pin in trim_bits(0))

    def set_code(code):
        return "\n".join(f"alter v{pin} dc = {vdd * bit}" for pin, bit in trim_bits(code).items())

    body = f"""
vdd vdd 0 {vdd}
{bias_lines(vdd, ('ib_tr',))}
{sources}
vg0 g0 0 dc {vdd}
vg1 g1 0 dc 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 g0 g1 ib_tr out itrim
vhold out 0 dc 0.55 ac 1
hsense sense 0 vhold 1
.control
set noaskquit
{set_code(256)}
op
let isrc = i(vhold)
echo "i_plus = $&isrc"
{set_code(-256)}
op
let isnk = i(vhold)
echo "i_minus = $&isnk"
{set_code(ITRIM_NOISE_LSB)}
noise v(sense) vhold dec 20 1k 100meg
setplot previous
wrdata model_itrim_noise_source.txt onoise_spectrum
{set_code(-ITRIM_NOISE_LSB)}
noise v(sense) vhold dec 20 1k 100meg
setplot previous
wrdata model_itrim_noise_sink.txt onoise_spectrum
.endc
"""
    log = run(setting, "itrim", body)
    # i(vhold) is the current that the cell sources into out
    lsb = (figure(log, "i_plus") - figure(log, "i_minus")) / 512
    if not lsb > 0:
        raise ModelBenchError(f"the trim's LSB is not positive: {lsb}")
    f_src, n_src = two_columns(setting, "model_itrim_noise_source.txt")
    f_snk, n_snk = two_columns(setting, "model_itrim_noise_sink.txt")
    density = np.maximum(n_src ** 2, np.interp(f_src, f_snk, n_snk ** 2))
    return lsb, (f_src, density)


def vctrl_deck(setting):
    """C_C from the vctrl cell's admittance at 1 MHz, released, with the node's wiring."""
    vdd = setting.vdd
    body = f"""
vdd vdd 0 dc {vdd}
vp0 p0 0 dc 0
vp1 p1 0 dc 0
xvctrl vdd 0 p0 p1 node wlo whi vctrl
cwire node 0 40f
vt node 0 dc 0.55 ac 1
.control
set noaskquit
ac lin 1 1meg 1meg
let c = abs(imag(i(vt)))/(2*pi*1e6)
echo "c_c = $&c"
.endc
"""
    log = run(setting, "vctrl", body)
    c_c = figure(log, "c_c")
    if not 1e-12 < c_c < 1e-9:
        raise ModelBenchError(f"C_C of {c_c * 1e12:.2f} pF is not a loop capacitor")
    return c_c


def edge_jitter(setting, stages):
    """Edge jitter of a chain of logic stages from kT/C on each switching node.

    An estimate, not a simulation: 10 fF a node and a 50 ps edge over 80 % of V_DD.
    """
    temp = setting.temp + 273.15
    node = 10e-15
    slope = 0.8 * setting.vdd / 50e-12
    return math.sqrt(stages * 1.380649e-23 * temp / node) / slope


# Fit

def fit(setting, pair=False):
    """Measure the blocks at the setting's corner.

    Returns the model's parameters, the ring's L(f) and its noise run's
    result. pair adds the FVC pair's offset against the angle (about 160 CPU-s), which
    the loop rows do not take (band_figures).
    """
    started = cpu_seconds()
    say(f"fitting the ring at {setting.corner}")
    ring = fit_ring(setting)
    say(f"bands locking 1 GHz inside the window: {ring['lockable']}; ends {ring['ends']} "
        f"({ring['cpu']:.0f} CPU-s)")

    # Start the ring's noise beside the block decks, because its kicked run alone took about
    # 4.7 of the 10.3 minutes that the bench took at slow when it ran after them (22:07 UTC).
    # It runs once, in the band whose 1 GHz point lies nearest the middle of the window, and
    # both band ends take it, because one run costs about 4 CPU-minutes.
    ring_at = functools.partial(model.ring_frequency, GRID_V, ring["table"])
    locks = {b: model.lock_vctrl(ring_at, setting.vdd, b, F_LOCK) for b in ring["ends"]}
    middle = sum(WINDOW_V) / 2
    noise_band = min(ring["ends"], key=lambda b: abs(locks[b] - middle))
    say(f"ring noise in band {noise_band}, taken for bands {ring['ends']}, beside the block decks")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        noise = pool.submit(ring_line, setting, noise_band, locks[noise_band])
        params = fit_blocks(setting, ring, pair)
        spectrum, ring_noise = noise.result()
    say(f"band {noise_band}: L(1 MHz) = {ring_noise['l_1mhz_dbc']:.1f} dBc/Hz, 1/f3 corner "
        f"{ring_noise['corner_1f3_hz'] / 1e3:.0f} kHz ({ring_noise['cpu_s']:.0f} CPU-s)")
    say(f"fits took {cpu_seconds() - started:.0f} CPU-s")
    return params, spectrum, ring_noise


def fit_blocks(setting, ring, pair):
    """The model's parameters from the ring fit and the block decks at this corner."""
    say("measuring the FVC staircase")
    fvc = fvc_transfer(setting)
    say(f"V_F {fvc['v_f']:.4f} V, slope {fvc['slope'] * model.REF_HZ:.4f} V per f_ref, T_D {fvc['td'] * 1e9:.2f} ns, "
        f"supply sensitivity {fvc['supply']:.3f}")
    say("measuring the FVC noise a sample")
    sample_noise, flicker_ppm = fvc_noise(setting)
    say(f"{sample_noise * 1e6:.2f} uV a sample, ramp ratio flicker {flicker_ppm:.2f} ppm")
    pair_angles, pair_volts = (), ()
    if pair:
        say("measuring the FVC pair's offset against the angle")
        pair_volts, _ = pair_offsets(setting)
        pair_angles = PAIR_ANGLES_DEG
        say("vf - vr every " + f"{PAIR_ANGLES_DEG[1]:g} deg from 0: "
            + " ".join(f"{v * 1e3:+.2f}" for v in pair_volts) + " mV")
    say("measuring both transconductors")
    otas = ota_decks(setting)
    say("gm_f " + ", ".join(f"{g * 1e6:.1f}" for g in otas["gm_f"]) + " uS, gm_p "
        + ", ".join(f"{g * 1e6:.2f}" for g in otas["gm_p"]) + f" uS, I_max {otas['i_max_f'] * 1e6:.2f} and "
        f"{otas['i_max_p'] * 1e6:.2f} uA")
    say("measuring both transconductors against frequency")
    ac_hz, ac_f, ac_p = ota_ac_deck(setting)
    with_ac = SimpleNamespace(ota_ac_hz=ac_hz, ota_freq_ac=ac_f, ota_phase_ac=ac_p)
    for name in ("ota_freq", "ota_phase"):
        for code in range(4):
            lags = ", ".join(f"{model.ota_excess_deg(with_ac, name, code, f):.2f}" for f in OTA_LAG_HZ)
            say(f"{name} at gain code {code} lags {lags} deg beyond its DC value at "
                + ", ".join(f"{f / 1e6:g}" for f in OTA_LAG_HZ) + " MHz")
    say("measuring xorpd, vref, itrim and vctrl")
    xor = xorpd_deck(setting)
    vref = vref_deck(setting)
    lsb, itrim_spectrum = itrim_deck(setting)
    c_c = vctrl_deck(setting)
    say(f"averaging poles {xor['poles'][0] / 1e6:.2f} and {xor['poles'][1] / 1e6:.2f} MHz, "
        f"trim LSB {lsb * 1e9:.3f} nA, C_C {c_c * 1e12:.2f} pF")
    spectra = dict(otas["spectra"])
    spectra.update({"xorpd": xor["spectrum"], "vref": vref, "itrim": itrim_spectrum,
                    "ring": (np.array([1e3, 1e9]), np.array([0.0, 0.0]))})
    defaults = model.corner_defaults(setting.corner) if setting.corner in ("typ", "slow", "fast") else None
    params = model.Params(
        corner=setting.corner, vdd=setting.vdd, ring_volts=GRID_V, ring_hz=ring["table"],
        fvc_ratios=fvc["ratios"], fvc_volts=fvc["volts"], td=fvc["td"], fvc_noise_v=sample_noise,
        gm_f=otas["gm_f"], gm_p=otas["gm_p"], i_max_f=otas["i_max_f"], i_max_p=otas["i_max_p"],
        rc_poles_hz=xor["poles"], itrim_lsb_a=lsb, spectra=spectra, c_c=c_c,
        fvc_supply=fvc["supply"], ramp_flicker_ppm=flicker_ppm,
        pair_angles_deg=pair_angles, pair_offsets_v=pair_volts,
        fb_edge_jitter_s=edge_jitter(setting, 24), out_edge_jitter_s=edge_jitter(setting, 8),
        preset_tau=defaults.preset_tau if defaults else 140e-9,
        ota_ac_hz=ac_hz, ota_freq_ac=ac_f, ota_phase_ac=ac_p,
    )
    supply, _ = ring_supply(setting, ring["ends"][-1], ring["at_sweep"][ring["ends"][-1]])
    params = dataclasses.replace(params, ring_supply=supply, band_ends=tuple(ring["ends"]),
                                 lock_bands=tuple(ring["lockable"]))
    say(f"ring supply sensitivity {supply:.3f} (df/f over dV/V)")
    return params


# Figures

def ring_line(setting, band, v1g):
    """The ring's L(f) at its 1 GHz point v1g in this band."""
    from fvcpll import ringnoise
    try:
        result = ringnoise.ring_noise(setting, band, v1g)
    except (RuntimeError, ValueError) as err:
        raise ModelBenchError(f"ring noise in band {band}: {err}") from None
    offsets = np.asarray(result["offsets_hz"], dtype=float)
    l_dbc = np.asarray(result["l_dbc_hz"], dtype=float)
    if offsets.size < 2 or offsets[0] > model.JITTER_BAND_HZ[0] * 1.001 or offsets[-1] < model.JITTER_BAND_HZ[1] * 0.999:
        raise ModelBenchError("the ring's spectrum does not span 10 kHz to 25 MHz")
    if not np.all(np.isfinite(l_dbc)):
        raise ModelBenchError("the ring's spectrum holds a value that is not finite")
    return (offsets, l_dbc), result


def worst_in_window(values, low, high):
    """The value nearest to, or furthest beyond, either end of a window, on a log scale."""
    return min(values, key=lambda v: min(math.log(v / low), math.log(high / v)))


def without_responses(params):
    """The parameters with both transconductors at their DC gm at every frequency."""
    return dataclasses.replace(params, ota_ac_hz=(), ota_freq_ac=(), ota_phase_ac=())


def loop_figures(params, band):
    """Bandwidth and margin in both modes at one band's 1 GHz point, at the gain code that the rule picks.

    The rows come from the model with both transconductors at their DC gm, as
    they were signed off. The same figures with each transconductor's measured
    response against frequency stand beside them under ota_ names, with
    ota_freq's lag at that PLL crossover.
    """
    with_ac = dataclasses.replace(params, pair_angles_deg=(), pair_offsets_v=())
    p = without_responses(with_ac)
    v1g = p.lock_vctrl(band, F_LOCK)
    kv = p.kv(band, v1g)
    count_lo, count_hi = model.gain_counts(p, band, N_LOCK)
    code = model.gain_code(count_lo, count_hi)
    out = {"vctrl": v1g, "kv": kv, "count_lo": count_lo, "count_hi": count_hi, "code": code}
    out["bw_fll"], out["pm_fll"] = model.crossover(p, kv, code, "fll")
    out["bw_pll"], out["pm_pll"] = model.crossover(p, kv, code, "pll")
    out["ota_bw_fll"], out["ota_pm_fll"] = model.crossover(with_ac, kv, code, "fll")
    out["ota_bw_pll"], out["ota_pm_pll"] = model.crossover(with_ac, kv, code, "pll")
    out["otaf_lag"] = model.ota_excess_deg(with_ac, "ota_freq", code, out["ota_bw_pll"])
    out["f_z"] = model.omega_z(p, code) / (2 * math.pi)
    return out


def band_figures(params, band, ring_spectrum):
    """Every loop figure at one band's 1 GHz point, at the gain code that the rule picks.

    The rows come from the model without the FVC pair's offset against the
    angle and with both transconductors at their DC gm, as they were signed
    off. Where the parameters carry the measured pair, the same figures with it
    are given beside them under pair_ names, because with it the loop rows
    change (pending row fvc-pair); loop_figures gives the margins with the
    transconductors' measured responses under ota_ names.
    """
    with_pair = without_responses(dataclasses.replace(params, spectra=params.spectra | {"ring": ring_spectrum}))
    p = dataclasses.replace(with_pair, pair_angles_deg=(), pair_offsets_v=())
    out = loop_figures(dataclasses.replace(params, spectra=with_pair.spectra), band)
    v1g, kv, code = out["vctrl"], out["kv"], out["code"]
    if with_pair.pair_angles_deg:
        out["f_pair"] = model.omega_pair(with_pair) / (2 * math.pi)
        out["pair_bw_fll"], out["pair_pm_fll"] = model.crossover(with_pair, kv, code, "fll")
        out["pair_bw_pll"], out["pair_pm_pll"] = model.crossover(with_pair, kv, code, "pll")
        out["pair_fll_settle"], _, _ = model.fll_settle(with_pair, band, code)
        out["pair_pll_settle"] = max(model.pll_settle(with_pair, band, code, angle_code)[0]
                                     for angle_code in range(8))
    out["fll_settle"], _, _ = model.fll_settle(p, band, code)
    settles = []
    for angle_code in range(8):
        settle, _, _ = model.pll_settle(p, band, code, angle_code)
        out[f"pll_settle_a{angle_code}"] = settle
        settles.append(settle)
    out["pll_settle"] = max(settles)
    ups = [model.supply_settle(p, band, code, step_scale=scale)[0] for scale in (SUPPLY_STEP, 2 - SUPPLY_STEP)]
    out["supply_step"] = max(ups)
    out["jitter"], out["offsets"], out["densities"] = model.jitter_lines(p, band, v1g, code, "pll")
    out["jitter_fll"], _, _ = model.jitter_lines(p, band, v1g, code, "fll")
    return out


def write_phase_noise(result, path, title):
    """Output phase noise by source in PLL mode, as L(f) at 1 GHz in dBc/Hz, for the plots."""
    offsets = result["offsets"]
    names = sorted(result["densities"], key=lambda name: -result["jitter"][name])
    # Timing density in s²/Hz to L(f) = (2π f_out)² S_t / 2
    levels = [(2 * math.pi * F_LOCK) ** 2 * result["densities"][name] / 2 for name in names]
    columns = [offsets, sum(levels)] + levels
    jitter = " ".join(f"{name}={result['jitter'][name] * 1e12:.4g}" for name in ["total"] + names)
    header = f"{title}\njitter_ps {jitter}\noffset_hz total " + " ".join(names)
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=header)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--pair", action="store_true",
                        help="also measure the FVC pair's offset against the angle and print the loop figures with it")
    args = parser.parse_args(argv)
    os.environ["OMP_NUM_THREADS"] = "1"
    os.nice(simulator.YIELD_NICENESS)
    if not os.environ.get("SIGNOFF_DIR"):
        os.environ["SIGNOFF_DIR"] = str(ROOT / "build" / "model" / os.environ.get("SIGNOFF_CORNER", args.corner))
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    try:
        setting = simulator.Setting(args.corner)
    except simulator.SimulationError as err:
        raise ModelBenchError(str(err)) from None
    say(f"model bench at {setting.corner}, V_DD = {setting.vdd} V, {setting.temp:g} °C, in {setting.folder}, blocks as of {started}")
    params, spectrum, ring = fit(setting, pair=args.pair)
    results = {}
    for band in params.band_ends:
        say(f"stepping the loop in band {band}")
        results[band] = band_figures(params, band, spectrum)
        results[band]["ring"] = ring
    # Bandwidth and margin in every band that locks 1 GHz inside the window, ends included
    loops = {band: results[band] if band in results else loop_figures(params, band) for band in params.lock_bands}

    say("Every jitter figure below is an estimate from simulated sensitivities and device noise "
        "(ngspice .noise and the FVC noise method), integrated from 10 kHz to 25 MHz in the model; "
        "no transient here carries noise.")
    for band, r in loops.items():
        say(f"band {band}: 1 GHz at {r['vctrl']:.3f} V, K_V {r['kv']:.3f} /V, counts {r['count_lo']} and "
            f"{r['count_hi']}, gain code {r['code']}, f_z {r['f_z'] / 1e6:.3f} MHz")
        for name, value in [("bw_fll_mhz", r["bw_fll"] / 1e6), ("bw_pll_mhz", r["bw_pll"] / 1e6),
                            ("pm_fll_deg", r["pm_fll"]), ("pm_pll_deg", r["pm_pll"]),
                            ("ota_bw_fll_mhz", r["ota_bw_fll"] / 1e6), ("ota_bw_pll_mhz", r["ota_bw_pll"] / 1e6),
                            ("ota_pm_fll_deg", r["ota_pm_fll"]), ("ota_pm_pll_deg", r["ota_pm_pll"]),
                            ("otaf_lag_deg", r["otaf_lag"])]:
            say(f"b{band}_{name} = {value:.6g}")
    for band, r in results.items():
        info = [("fll_settle_us", r["fll_settle"] * 1e6), ("pll_settle_us", r["pll_settle"] * 1e6),
                ("supply_step_us", r["supply_step"] * 1e6), ("jitter_ps", r["jitter"]["total"] * 1e12),
                ("jitter_fll_ps", r["jitter_fll"]["total"] * 1e12), ("gain_code", r["code"]),
                ("kv_per_v", r["kv"]), ("fz_mhz", r["f_z"] / 1e6),
                ("ring_l1mhz_dbc", r["ring"]["l_1mhz_dbc"])]
        if "f_pair" in r:
            info += [("fpair_mhz", r["f_pair"] / 1e6), ("pair_bw_fll_mhz", r["pair_bw_fll"] / 1e6),
                     ("pair_bw_pll_mhz", r["pair_bw_pll"] / 1e6), ("pair_pm_fll_deg", r["pair_pm_fll"]),
                     ("pair_pm_pll_deg", r["pair_pm_pll"]), ("pair_fll_settle_us", r["pair_fll_settle"] * 1e6),
                     ("pair_pll_settle_us", r["pair_pll_settle"] * 1e6)]
        for name, value in info:
            say(f"b{band}_{name} = {value:.6g}")
        for angle_code in range(8):
            say(f"b{band}_pll_settle_a{angle_code}_us = {r[f'pll_settle_a{angle_code}'] * 1e6:.6g}")
        for name, value in r["jitter"].items():
            if name != "total":
                say(f"b{band}_jitter_{name}_ps = {value * 1e12:.6g}")

    bands = list(results)
    worst_jitter_band = max(bands, key=lambda b: results[b]["jitter"]["total"])
    worst = results[worst_jitter_band]

    figures = [
        ("bw_fll_mhz", worst_in_window([r["bw_fll"] / 1e6 for r in loops.values()], 0.4, 1.5)),
        ("bw_pll_mhz", worst_in_window([r["bw_pll"] / 1e6 for r in loops.values()], 0.4, 1.5)),
        ("pm_fll_deg", min(r["pm_fll"] for r in loops.values())),
        ("pm_pll_deg", min(r["pm_pll"] for r in loops.values())),
        ("ota_bw_fll_mhz", worst_in_window([r["ota_bw_fll"] / 1e6 for r in loops.values()], 0.4, 1.5)),
        ("ota_bw_pll_mhz", worst_in_window([r["ota_bw_pll"] / 1e6 for r in loops.values()], 0.4, 1.5)),
        ("ota_pm_fll_deg", min(r["ota_pm_fll"] for r in loops.values())),
        ("ota_pm_pll_deg", min(r["ota_pm_pll"] for r in loops.values())),
        ("fll_settle_us", max([results[b]["fll_settle"] * 1e6 for b in bands])),
        ("pll_settle_us", max([results[b]["pll_settle"] * 1e6 for b in bands])),
        ("supply_step_us", max([results[b]["supply_step"] * 1e6 for b in bands])),
    ]
    if params.pair_angles_deg:
        figures += [
            ("pair_bw_fll_mhz", worst_in_window([results[b]["pair_bw_fll"] / 1e6 for b in bands], 0.4, 1.5)),
            ("pair_bw_pll_mhz", worst_in_window([results[b]["pair_bw_pll"] / 1e6 for b in bands], 0.4, 1.5)),
            ("pair_pm_fll_deg", min(results[b]["pair_pm_fll"] for b in bands)),
            ("pair_pm_pll_deg", min(results[b]["pair_pm_pll"] for b in bands)),
            ("pair_fll_settle_us", max(results[b]["pair_fll_settle"] * 1e6 for b in bands)),
            ("pair_pll_settle_us", max(results[b]["pair_pll_settle"] * 1e6 for b in bands)),
        ]
    for name, value in worst["jitter"].items():
        if name != "total":
            figures.append((f"jitter_{name}_ps", value * 1e12))
    figures.append(("jitter_ps", worst["jitter"]["total"] * 1e12))
    figures.append(("jitter_fll_ps", max(results[b]["jitter_fll"]["total"] for b in bands) * 1e12))
    say(f"bandwidth and margins are the worst of bands {list(loops)}, the other figures the worst of bands {bands}; "
        f"the jitter lines are those of band {worst_jitter_band}, "
        "estimated from simulated sensitivities and device noise, PLL mode, with the FLL-only total beside them")
    failed = [name for name, value in figures if math.isnan(value)]
    for name, value in figures:
        if math.isinf(value):
            say(f"{name} is inf: the loop did not settle within the stepped run")
    for name, value in figures:
        say(f"{name} = {value:.6g}")
    noise_path = setting.folder / "phase_noise.txt"
    write_phase_noise(worst, noise_path, f"model bench at {setting.corner}, band {worst_jitter_band}, PLL mode, "
                      f"gain code {worst['code']}, blocks as of {started} (estimate)")
    say(f"phase noise by source written to {noise_path.name}")
    say(f"cpu_s = {cpu_seconds():.1f}")
    if failed:
        raise ModelBenchError("no figure could be formed for " + ", ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelBenchError, model.ModelError, simulator.SimulationError, measure.MeasureError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
