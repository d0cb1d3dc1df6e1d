"""Simulator harness of the loop, model, model-match and ring-noise benches"""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from fvcpll import bench, model

ROOT = bench.ROOT
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
N = 20
PRESETS_V = {1: 0.55, 2: 0.45, 3: 0.65}
SWEEP_V = 0.55
FIT_POINTS_V = (0.30, 0.425, 0.55, 0.675, 0.80)
GOOD_ENOUGH_V = 0.12
WINDOW_V = (0.30, 0.80)


class SimulationError(RuntimeError):
    pass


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
            raise SimulationError(f"no kit cell netlist at {self.stdcells}")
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
        raise SimulationError(f"ngspice failed on {deck.name}; see {log}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def bias_current(setting):
    """Floor current that the bias cell's ib_vco gives the ring's input diode at this corner.

    The ring itself has no operating point, so the bias cell is solved alone
    into a copy of the ring's input diode, and the sweep takes that current.
    """
    body = f"""
vdd vdd 0 {setting.vdd}
ven en 0 dc {setting.vdd}
xbias vdd 0 en vg_ramp ib_of ib_op ib_tr ib_vco ib_cmp bias
vsense ib_vco ib 0
xdiode ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vl_of ib_of 0 dc 0.6
vl_op ib_op 0 dc 0.6
vl_tr ib_tr 0 dc 0.6
vl_cmp ib_cmp 0 dc 0.6
.control
set noaskquit
op
echo "floor current $&i(vsense)"
.endc
"""
    deck = setting.deck("bias_current", body)
    cpu = ngspice(setting, deck)
    m = re.search(r"floor current ([-+\deE.]+)", deck.with_suffix(".log").read_text())
    if not m:
        raise SimulationError("the bias cell's operating point gave no ib_vco current")
    current = float(m.group(1))
    if not 1e-6 < current < 100e-6:
        raise SimulationError(f"ib_vco of {current * 1e6:.2f} uA is not a bias current")
    return current, cpu


def ring_sweep(setting, name, points):
    """Frequency of the ring in its core context at each (band, V_CTRL) point.

    The ring takes the bias cell's floor current at this corner, drives the
    prescaler and counter at N, and outdiv runs at ÷1 into outbuf and the clock
    load, as in the core, because a fit on an ideal 10 µA left the transistor
    ring 6 % off at slow.
    """
    vdd = setting.vdd
    if getattr(setting, "floor_current", None) is None:
        setting.floor_current, setting.floor_cpu = bias_current(setting)
    n_bits = " ".join(f"n{k}" for k in range(5))
    n_sources = "\n".join(f"vn{k} n{k} 0 dc {vdd * ((N >> k) & 1)}" for k in range(5))
    lines = [f"""
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vctl vctrl 0 dc {SWEEP_V}
iib 0 ib {setting.floor_current:.6e}
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vsel sel 0 dc 0
{n_sources}

* ring and its loads, as in the core
xvco vdd 0 vctrl b0 b1 b2 ib out vco
cw out 0 15f
xpre vdd 0 out mc pre_out prescaler
xcnt vdd 0 pre_out {n_bits} mc fb counter
cw_fb fb 0 10f
xod vdd 0 out sel sel odiv outdiv
xob vdd 0 odiv clk_out outbuf
xclk_load clk_load clk_out vddb 0 sg13g2_buf_8
cclk_wire clk_out 0 150f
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
                  "tran 20p 28n 0 20p uic",
                  f"meas tran tfirst when v(out)={vdd / 2} rise=1 td=16n",
                  f"meas tran tlast when v(out)={vdd / 2} rise=5 td=16n",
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
        raise SimulationError(f"{name}: {len(table)} of {len(points)} sweep points reported")
    return table, cpu


def preset_volts(setting, code):
    return PRESETS_V[code] * setting.vdd / 1.2


def choose_band(setting):
    """Band and preset code for the ring's 1 GHz point, and the band's fitted curve.

    Each band is read at one V_CTRL, and bands are fitted in the order of their
    guessed 1 GHz point's distance from the middle of the window, up to two,
    until one lies within GOOD_ENOUGH_V of it; of those fitted, the band whose
    point lies nearest the middle is taken. The preset taps of vctrl follow V_DD, so
    the code is chosen at this corner's supply.
    """
    bands, cpu = ring_sweep(setting, "bands", [(band, SWEEP_V) for band in range(8)])
    middle = (WINDOW_V[0] + WINDOW_V[1]) / 2
    guesses = []
    for band in range(8):
        f = bands[(band, SWEEP_V)]
        if math.isfinite(f) and f > 0:
            # Guess the 1 GHz point with a typical K_V; the fits below decide
            guesses.append((abs(SWEEP_V + math.log(1e9 / f) / 0.9 - middle), band))
    if not guesses:
        raise SimulationError("the ring runs in no band")
    fits = []
    for _, band in sorted(guesses)[:2]:
        curve, cpu_curve = ring_sweep(setting, f"curve{band}", [(band, v) for v in FIT_POINTS_V])
        cpu += cpu_curve
        volts = np.array([v for v in FIT_POINTS_V if math.isfinite(curve[(band, v)])])
        freqs = np.array([curve[(band, v)] for v in volts])
        say(f"band {band}: " + ", ".join(f"{f / 1e6:.0f}" for f in freqs) + " MHz at "
            + ", ".join(f"{v:.2f}" for v in volts) + " V")
        if volts.size < 4 or np.any(np.diff(freqs) <= 0) or not freqs[0] <= 1e9 <= freqs[-1]:
            continue
        v1g = float(np.interp(1e9, freqs, volts))
        poly = np.polyfit(volts, freqs, 3)
        kv = float(np.polyval(np.polyder(poly), v1g) / np.polyval(poly, v1g))
        fits.append((abs(v1g - middle), band, v1g, poly, kv))
        if abs(v1g - middle) <= GOOD_ENOUGH_V:
            break
    if not fits:
        raise SimulationError("no band reaches 1 GHz inside the window")
    _, band, v1g, poly, kv = min(fits)
    code = min(PRESETS_V, key=lambda c: abs(preset_volts(setting, c) - v1g))

    # Pick the gain code as the logic does, from fb4 counts at vlo and vhi
    counts = [int(math.floor(np.polyval(poly, model.PRESET_RATIOS[tap] * setting.vdd) / (4 * N) * 1024 / REF_HZ))
              for tap in (2, 3)]
    gain = model.gain_code(*counts)
    return {"band": band, "v1g": v1g, "coeffs": poly[::-1], "kv": kv, "code": code, "gain": gain, "counts": counts,
            "cpu": cpu + setting.floor_cpu, "floor_current": setting.floor_current}


def frequency(coeffs, v):
    return sum(c * v ** k for k, c in enumerate(coeffs))
