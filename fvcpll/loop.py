"""Closed loop at one corner

Two runs stand in for one transistor run that would not fit in the time a
corner may take. The settling run has the ring and the feedback divider as a
model fitted to the ring at this corner, and every other block on
transistors; it starts from the preset band and control voltage with a phase
error and runs until the phase has settled. The transistor run starts the
whole deck from the settling run's end state and shows the count and the sign
of the correction, then the spurs and the power.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from fvcpll import bench, measure

ROOT = bench.ROOT
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
N = 20
ANGLE_CODE = 4
GAIN_CODE = 1
PRESET_V = 0.55
PHASE_ERROR_DEG = 30.0
VCTRL_STEP_V = 0.002
FIT_POINTS_V = (0.40, 0.475, 0.55, 0.625, 0.70)
SETTLE_US = {"typ": 8.0, "slow": 12.0, "fast": 8.0}
PRESET_NS = 300
SNAPSHOT_STEP_NS = 0.25
SETTLE_STEP = "100p"
TRANSISTOR_NS = 1250
SPUR_TONES = (12.5e6, 25e6, 37.5e6, 50e6)

# Nets that the transistor run must start from zero: the ring and its dividers start afresh
FRESH = ("xcore.vco_out", "xcore.fb", "xcore.f2", "fb4", "xcore.mc", "xcore.pre_out")
BEHAVIOURAL = ("xvco", "xpre", "xcnt", "xdiv_f2", "xdiv_f4")


class LoopError(RuntimeError):
    pass


def theta_set(code=ANGLE_CODE):
    return (0.25 + code / 14) * 720.0


def say(text):
    print(text, flush=True)


class Setting:
    """Corner, folders, models and cells, from signoff or from the command line."""

    def __init__(self, corner):
        self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / self.corner)
        self.folder.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER")
        if header:
            self.header = Path(header).read_text()
        else:
            self.header = bench.header(self.corner)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            self.netlist = Path(netlist)
        else:
            self.netlist = self.folder / "cells.spice"
            cells = [p for p in sorted((ROOT / "blocks").glob("*.sp")) if p.stem != "fvcpll_core"]
            self.netlist.write_text("".join(p.read_text() + "\n" for p in cells))
        vdd = os.environ.get("SIGNOFF_VDD")
        self.vdd = float(vdd) if vdd else bench.CORNERS[self.corner]["vdd"]
        self.stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        if not self.stdcells.is_file():
            raise LoopError(f"no kit cell netlist at {self.stdcells}")
        bench.spiceinit(self.folder)

    def deck(self, name, body):
        text = (f"loop {name} at {self.corner}\n{self.header}\n"
                f".include {self.netlist}\n.include {self.stdcells}\n{body}\n.end\n")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path


def ngspice(setting, deck, measures_may_fail=False):
    """Run one deck; returns its CPU seconds. A failed run raises.

    A sweep whose caller checks every point itself may let a measure fail.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck.with_suffix(".log")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, env=env,
                              stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    errors = re.findall(r"Error:[^\n]*|doAnalyses:[^\n]*abort[^\n]*|timestep too small[^\n]*", text, re.IGNORECASE)
    if measures_may_fail:
        errors = [line for line in errors if not re.match(r"Error: (measure|RHS|&)", line)]
    if proc.returncode != 0 or errors:
        raise LoopError(f"ngspice failed on {deck.name}; see {log}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def controls(band, vdd_net="vddb"):
    """Static controls through kit tie cells; one cell a pin, as the logic's outputs would be."""
    bits = {
        "en": 1, "preset1": 0, "gain0": GAIN_CODE & 1, "gain1": GAIN_CODE >> 1,
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": band >> 2,
        "n0": N & 1, "n1": (N >> 1) & 1, "n2": (N >> 2) & 1, "n3": (N >> 3) & 1, "n4": N >> 4,
        "div0": 0, "div1": 0,
        "angle0": ANGLE_CODE & 1, "angle1": (ANGLE_CODE >> 1) & 1, "angle2": ANGLE_CODE >> 2,
        "cmp_clk": 0, "cmp_sel0": 0, "cmp_sel1": 0,
    }
    bits.update({f"trim{k}": 0 for k in range(10)})
    lines = []
    for pin, bit in bits.items():
        cell = "sg13g2_tiehi" if bit else "sg13g2_tielo"
        lines.append(f"xtie_{pin} {pin} {vdd_net} 0 {cell}")
    return "\n".join(lines)


CORE_PINS = ("ref clk_out fb4 cmp_out en preset0 preset1 en_f en_p gain0 gain1 band0 band1 band2 "
             "n0 n1 n2 n3 n4 div0 div1 angle0 angle1 angle2 "
             "trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 cmp_clk cmp_sel0 cmp_sel1")


def harness(setting, band, ref_delay, release_ns, core="fvcpll_core"):
    """Supplies, reference, controls and loads around the core."""
    vdd = setting.vdd
    release = release_ns * 1e-9
    if release > 0:
        preset = f"pwl(0 {vdd} {release:.4e} {vdd} {release + 50e-12:.4e} 0)"
        enable = f"pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd})"
    else:
        preset, enable = "dc 0", f"dc {vdd}"
    return f"""
* supplies, the IP's apart from the bench cells'
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* reference through a kit buffer
vref_in ref_in 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p {REF_PERIOD / 2 - 50e-12:.6e} {REF_PERIOD:.6e})
xref_buf ref ref_in vddb 0 sg13g2_buf_2

* preset release and transconductor enables through kit buffers
vpreset_in preset_in 0 {preset}
xpreset_buf preset0 preset_in vddb 0 sg13g2_buf_2
venable_in enable_in 0 {enable}
xenable_f en_f enable_in vddb 0 sg13g2_buf_2
xenable_p en_p enable_in vddb 0 sg13g2_buf_2

* static controls
{controls(band)}

* core and its loads
xcore vdd 0 {CORE_PINS} {core}
xclk_load clk_load clk_out vddb 0 sg13g2_buf_8
cclk_wire clk_out 0 150f
xfb4_load fb4_load fb4 vddb 0 sg13g2_buf_2
xcmp_load cmp_load cmp_out vddb 0 sg13g2_buf_2
"""


def settle_core():
    """The core with the ring and feedback divider swapped for the fitted model."""
    text = (ROOT / "blocks" / "fvcpll_core.sp").read_text()
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace("fvcpll_core", "fvcpll_core_settle", 1)
        elif words and words[0].lower() == ".ends":
            line = ".ends fvcpll_core_settle"
        elif words and words[0].lower() in BEHAVIOURAL:
            continue
        out.append(line)
    ring = "xring vdd vss vctrl ib_vco vco_out fb f2 fb4 ring_model c0={c0} c1={c1} c2={c2} c3={c3} n={n}"
    return "\n".join(out).replace(".ends fvcpll_core_settle", ring + "\n.ends fvcpll_core_settle")


def ring_sweep(setting, name, points):
    """Frequency of the ring, loaded as in the core, at each (band, V_CTRL) point."""
    vdd = setting.vdd
    lines = [f"""
vdd vdd 0 {vdd}
vctl vctl_src 0 dc {PRESET_V}
rctl vctl_src vctrl 10k
cctl vctrl 0 1p
iib 0 ib 10u
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
xvco vdd 0 vctrl b0 b1 b2 ib out vco
* ring loads, as in the core
xpre vdd 0 out lo pre_out prescaler
xod vdd 0 out hi hi odiv outdiv
vlo lo 0 dc 0
vhi hi 0 dc {vdd}
cw out 0 15f
.save v(out)
.control
set noaskquit
option method=trap
"""]
    for band, v in points:
        lines += [f"alter vb0 dc={vdd * (band & 1)}",
                  f"alter vb1 dc={vdd * ((band >> 1) & 1)}",
                  f"alter vb2 dc={vdd * (band >> 2)}",
                  f"alter vctl dc={v}",
                  "tran 20p 25n 0 20p uic",
                  f"meas tran tfirst when v(out)={vdd / 2} rise=2",
                  f"meas tran tlast when v(out)={vdd / 2} rise=6",
                  "let f_hz = 4/(tlast - tfirst)",
                  f'echo "fit band={band} v={v} f=$&f_hz"',
                  "destroy all"]
    lines.append(".endc")
    deck = setting.deck(name, "\n".join(lines))
    cpu = ngspice(setting, deck, measures_may_fail=True)
    table = {}
    for line in deck.with_suffix(".log").read_text().splitlines():
        m = re.match(r"fit band=(\d) v=([\d.]+) f=([-+\deE.]*)$", line.strip())
        if m:
            table[(int(m.group(1)), float(m.group(2)))] = float(m.group(3)) if m.group(3) else math.nan
    if len(table) != len(points):
        raise LoopError(f"{name}: {len(table)} of {len(points)} sweep points reported")
    return table, cpu


def choose_band(setting):
    """The band nearest 1 GHz at the preset, and its fitted curve against V_CTRL."""
    bands, cpu_bands = ring_sweep(setting, "bands", [(band, PRESET_V) for band in range(8)])
    running = [b for b in range(8) if math.isfinite(bands[(b, PRESET_V)])]
    if not running:
        raise LoopError("the ring runs in no band at the preset")
    band = min(running, key=lambda b: abs(math.log(bands[(b, PRESET_V)] / 1e9)))
    curve, cpu_curve = ring_sweep(setting, "curve", [(band, v) for v in FIT_POINTS_V])
    volts = np.array([v for v in FIT_POINTS_V if math.isfinite(curve[(band, v)])])
    freqs = np.array([curve[(band, v)] for v in volts])
    if volts.size < 4:
        raise LoopError(f"band {band}: only {volts.size} fit points gave a frequency")
    if np.any(np.diff(freqs) <= 0):
        raise LoopError(f"band {band} does not rise with V_CTRL: {freqs}")
    if not freqs[0] <= 1e9 <= freqs[-1]:
        raise LoopError(f"band {band} does not reach 1 GHz inside the fitted range: {freqs}")
    v1g = float(np.interp(1e9, freqs, volts))
    poly = np.polyfit(volts, freqs, 3)
    kv = float(np.polyval(np.polyder(poly), v1g) / np.polyval(poly, v1g))
    return band, v1g, poly[::-1], kv, cpu_bands + cpu_curve


def frequency(coeffs, v):
    return sum(c * v ** k for k, c in enumerate(coeffs))


def snapshot(path):
    """Node voltages that ngspice's wrnodev wrote, and the time it recorded."""
    text = Path(path).read_text()
    m = re.search(r"Recorded at simulation time:\s*([-+\deE.]+)", text)
    if not m:
        raise LoopError(f"{path}: no recording time")
    nodes = {}
    for line in text.splitlines():
        n = re.match(r"\.ic v\((.+)\)\s*=\s*([-+\deE.naif]+)\s*$", line.strip())
        if n:
            nodes[n.group(1)] = float(n.group(2))
    if not nodes:
        raise LoopError(f"{path}: no node voltages")
    return float(m.group(1)), nodes


def ic_lines(nodes, drop_prefixes=(), fresh=FRESH, override=None):
    lines = []
    override = override or {}
    for name, value in nodes.items():
        if name in fresh or any(name.startswith(p) for p in drop_prefixes):
            continue
        value = override.get(name, value)
        lines.append(f".ic v({name})={value:.9g}")
    for name, value in override.items():
        if name not in nodes:
            lines.append(f".ic v({name})={value:.9g}")
    return "\n".join(lines)


def model_line(coeffs):
    c = list(coeffs) + [0.0] * (4 - len(coeffs))
    return f".param c0={c[0]:.9e} c1={c[1]:.9e} c2={c[2]:.9e} c3={c[3]:.9e} n={N}"


def preset_run(setting, band, coeffs):
    """V_CTRL held at the preset, transconductors off, blocks settling to their operating points."""
    body = f"""
{model_line(coeffs)}
.include {ROOT / 'benches' / 'models' / 'ring_model.sp'}
{settle_core()}
{harness(setting, band, 5e-9, PRESET_NS + 100, core='fvcpll_core_settle')}
.ic v(xcore.xring.x)=1 v(xcore.xring.y)=0 v(xcore.vctrl)={PRESET_V}
.save v(xcore.r4) v(fb4) v(xcore.vctrl)
.control
set noaskquit
option method=trap
tran {SETTLE_STEP} {PRESET_NS}n 0 {SETTLE_STEP} uic
wrdata preset.txt v(xcore.r4) v(fb4) v(xcore.vctrl)
wrnodev preset.ic
.endc
"""
    deck = setting.deck("preset", body)
    cpu = ngspice(setting, deck)
    return cpu


def settle_run(setting, band, coeffs, settle_us):
    """Release the preset with a phase error and run until the phase has settled."""
    t_end, nodes = snapshot(setting.folder / "preset.ic")
    waves = measure.read_wrdata(setting.folder / "preset.txt", ["r4", "f4", "vctrl"])
    half = setting.vdd / 2
    r4 = measure.crossings(waves["time"], waves["r4"], half)
    if r4.size < 2:
        raise LoopError("the reference divider gave fewer than two edges while preset")
    period4 = 4 * REF_PERIOD
    next_r4 = r4[-1] + period4 * math.ceil((t_end - r4[-1]) / period4 + 1e-9)
    # Place the first fb/4 edge after release at the set angle plus the phase error
    release = 2e-9
    first_f4 = (next_r4 - t_end) + (theta_set() + PHASE_ERROR_DEG) / 360 * REF_PERIOD
    while first_f4 - period4 > release:
        first_f4 -= period4
    while first_f4 < release:
        first_f4 += period4
    vctrl = nodes.get("xcore.vctrl", PRESET_V)
    omega4 = 2 * math.pi * frequency(coeffs, vctrl) / (4 * N)
    phase0 = -omega4 * first_f4
    override = {"xcore.xring.x": math.cos(phase0), "xcore.xring.y": math.sin(phase0)}
    ref_delay = (5e-9 - t_end) % REF_PERIOD
    stop = settle_us * 1e-6
    window = 4 * REF_PERIOD
    count = int(round(window / (SNAPSHOT_STEP_NS * 1e-9)))
    control = ["set noaskquit", "option method=trap",
               f"stop when time > {stop - window:.6e}",
               f"tran {SETTLE_STEP} {stop:.6e} 0 {SETTLE_STEP} uic",
               "wrnodev snap0.ic"]
    for k in range(1, count + 1):
        control += ["delete all", f"stop when time > {stop - window + k * SNAPSHOT_STEP_NS * 1e-9:.6e}",
                    "resume", f"wrnodev snap{k}.ic"]
    control += ["delete all", "resume",
                "wrdata settle.txt v(xcore.r4) v(fb4) v(xcore.vctrl)"]
    body = f"""
{model_line(coeffs)}
.include {ROOT / 'benches' / 'models' / 'ring_model.sp'}
{settle_core()}
{harness(setting, band, ref_delay, release * 1e9, core='fvcpll_core_settle')}
{ic_lines(nodes, override=override)}
.save v(xcore.r4) v(fb4) v(xcore.vctrl)
.control
{chr(10).join(control)}
.endc
"""
    deck = setting.deck("settle", body)
    cpu = ngspice(setting, deck)
    waves = measure.read_wrdata(setting.folder / "settle.txt", ["r4", "f4", "vctrl"])
    r4 = measure.crossings(waves["time"], waves["r4"], half)
    f4 = measure.crossings(waves["time"], waves["f4"], half)
    times, angles = measure.lock_angle_deg(r4, f4, REF_PERIOD)
    angles = measure.unwrap_deg(angles)
    settled, when, final = measure.settling(times, angles, 3.0, 20 * REF_PERIOD)
    return {
        "cpu": cpu, "settled": settled, "lock_us": (when - release) * 1e6, "theta": final,
        "theta_start": angles[0], "vctrl": float(waves["vctrl"][-1]), "ref_delay": ref_delay,
        "f4_edges": f4, "r4_edges": r4, "stop": stop, "count": count, "times": times, "angles": angles,
    }


def transistor_deck(setting, band, start, ref_delay, name, length_ns, vctrl_offset):
    t_start, nodes = snapshot(start)
    override = {"xcore.vctrl": nodes["xcore.vctrl"] + vctrl_offset}
    delay = (ref_delay - t_start) % REF_PERIOD
    body = f"""
.include {ROOT / 'blocks' / 'fvcpll_core.sp'}
{harness(setting, band, delay, 0)}
{ic_lines(nodes, drop_prefixes=('xcore.xring',), override=override)}
.save v(xcore.r4) v(fb4) v(xcore.fb) v(xcore.vctrl) v(clk_out) i(vdd)
.control
set noaskquit
option method=trap
tran 20p {length_ns}n 0 20p uic
wrdata {name}.txt v(xcore.r4) v(fb4) v(xcore.fb) v(xcore.vctrl) v(clk_out) i(vdd)
.endc
"""
    return setting.deck(name, body), t_start


def align(setting, band, settle):
    """Pick the snapshot from which the transistor fb/4 edge meets the settled one."""
    last = setting.folder / f"snap{settle['count']}.ic"
    deck, t_last = transistor_deck(setting, band, last, settle["ref_delay"], "align", 130, 0.0)
    cpu = ngspice(setting, deck)
    waves = measure.read_wrdata(setting.folder / "align.txt", ["r4", "f4", "fb", "vctrl", "clk", "idd"])
    f4 = measure.crossings(waves["time"], waves["f4"], setting.vdd / 2)
    if f4.size < 2:
        raise LoopError("the transistor feedback divider gave fewer than two edges in the alignment run")
    period4 = 4 * REF_PERIOD
    behavioural = settle["f4_edges"]
    predicted = behavioural[-1] + period4 * np.arange(1, 4) - t_last
    target = predicted[predicted > f4[1] - period4 / 2][0] if np.any(predicted > f4[1] - period4 / 2) \
        else predicted[-1]
    shift = (f4[1] - target) % period4
    best, best_error = None, None
    for k in range(settle["count"] + 1):
        t_k, _ = snapshot(setting.folder / f"snap{k}.ic")
        error = abs(((t_last - t_k) - shift + period4 / 2) % period4 - period4 / 2)
        if best_error is None or error < best_error:
            best, best_error = k, error
    return setting.folder / f"snap{best}.ic", best_error, cpu


def transistor_run(setting, band, start, settle):
    deck, t_start = transistor_deck(setting, band, start, settle["ref_delay"], "transistor",
                                    TRANSISTOR_NS, VCTRL_STEP_V)
    cpu = ngspice(setting, deck)
    waves = measure.read_wrdata(setting.folder / "transistor.txt", ["r4", "f4", "fb", "vctrl", "clk", "idd"])
    half = setting.vdd / 2
    time = waves["time"]
    fb = measure.crossings(time, waves["fb"], half)
    ref_edges = np.arange(40e-9 + (settle["ref_delay"] - t_start) % REF_PERIOD, time[-1], REF_PERIOD)
    window_start = ref_edges[0]
    window_stop = window_start + 10 * REF_PERIOD
    count = measure.count_edges(fb, window_start, window_stop)
    in_window = (fb >= window_start) & (fb < window_stop)
    periods = np.diff(fb[in_window])
    if periods.size < 3:
        raise LoopError("too few feedback edges in the transistor run's counting window")
    freq_error = (REF_PERIOD / periods.mean() - 1)
    sel = (time >= window_start) & (time <= window_stop)
    slope = np.polyfit(time[sel], waves["vctrl"][sel], 1)[0]
    correction = slope * 10 * REF_PERIOD
    # A fast feedback clock must pull V_CTRL down, a slow one up
    right_sign = bool(freq_error != 0 and np.sign(correction) == -np.sign(freq_error))
    clk = measure.crossings(time, waves["clk"], half)
    spur_start = window_stop + 50e-9
    clk = clk[clk >= spur_start]
    spur, tone = measure.spur_dbc(clk, SPUR_TONES)
    power = measure.mean_power_mw(time, -waves["idd"], setting.vdd, spur_start, time[-1])
    return {"cpu": cpu, "count": count, "freq_error": freq_error, "correction": correction,
            "right_sign": right_sign, "spur": spur, "tone": tone, "power": power,
            "f_out": 1 / np.mean(np.diff(clk))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args(argv)
    setting = Setting(args.corner)
    say(f"loop at {setting.corner}, N = {N}, angle code {ANGLE_CODE}, in {setting.folder}")

    say("fitting the ring at this corner")
    band, v1g, coeffs, kv, cpu_fit = choose_band(setting)
    say(f"band {band}: 1 GHz at V_CTRL = {v1g:.3f} V, K_V = {kv:.2f} /V ({cpu_fit:.0f} CPU-s)")

    say("preset run")
    cpu_preset = preset_run(setting, band, coeffs)
    settle_us = SETTLE_US.get(setting.corner, 12.0)
    say(f"settling run, {settle_us} us")
    settle = settle_run(setting, band, coeffs, settle_us)
    say(f"settled {settle['settled']}, angle {settle['theta']:.1f} deg against {theta_set():.1f}, "
        f"V_CTRL {settle['vctrl']:.4f} V ({settle['cpu']:.0f} CPU-s)")

    say("alignment run on transistors")
    start, align_error, cpu_align = align(setting, band, settle)
    say(f"start from {start.name}, {align_error * 1e12:.0f} ps from the settled edge ({cpu_align:.0f} CPU-s)")
    say(f"transistor run, {TRANSISTOR_NS} ns")
    result = transistor_run(setting, band, start, settle)
    say(f"fb edges in ten reference cycles: {result['count']}, frequency error "
        f"{result['freq_error'] * 1e6:.0f} ppm, V_CTRL moved {result['correction'] * 1e3:.3f} mV "
        f"({result['cpu']:.0f} CPU-s)")

    locked = int(settle["settled"] and result["count"] == 10 and result["right_sign"])
    say("settling run: ring and feedback divider fitted at this corner, every other block on transistors")
    say("transistor run: every block on transistors, from the settling run's end state")
    figures = {
        "locked": locked,
        "lock_us": settle["lock_us"],
        "theta_final_deg": settle["theta"],
        "theta_set_deg": theta_set(),
        "vctrl_lock_v": settle["vctrl"],
        "band": band,
        "kv_per_v": kv,
        "fb_count": result["count"],
        "correction_mv": result["correction"] * 1e3,
        "freq_error_ppm": result["freq_error"] * 1e6,
        "spur_dbc": result["spur"],
        "spur_tone_mhz": result["tone"] / 1e6,
        "power_mw": result["power"],
        "fout_mhz": result["f_out"] / 1e6,
        "cpu_fit_s": cpu_fit,
        "cpu_settle_s": cpu_preset + settle["cpu"],
        "cpu_transistor_s": cpu_align + result["cpu"],
    }
    runs = {"locked": "both runs", "lock_us": "settling run", "theta_final_deg": "settling run",
            "vctrl_lock_v": "settling run", "fb_count": "transistor run", "correction_mv": "transistor run",
            "freq_error_ppm": "transistor run", "spur_dbc": "transistor run", "spur_tone_mhz": "transistor run",
            "power_mw": "transistor run", "fout_mhz": "transistor run"}
    for name, value in figures.items():
        if name in runs:
            say(f"{name} comes from the {runs[name]}")
        say(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, measure.MeasureError) as err:
        print(f"loop failed: {err}", file=sys.stderr)
        sys.exit(1)
