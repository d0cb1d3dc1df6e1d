"""Simulator harness of the loop, model, model-match and ring-noise benches"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fvcpll import bench, measure, model

ROOT = bench.ROOT
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
# The loop benches lock at N·f_ref; FVCPLL_N runs them at another N of the specification's 10 to 20
N = int(os.environ.get("FVCPLL_N", "20"))
PRESETS_V = {1: 0.55, 2: 0.45, 3: 0.65}
SWEEP_V = 0.55
FIT_POINTS_V = (0.30, 0.425, 0.55, 0.675, 0.80)
GOOD_ENOUGH_V = 0.12
WINDOW_V = (0.30, 0.80)

# Ring sweep points, each from an operating point with the ring held
RING_WORKERS = 2
# Benches off the loop's serial path run this much nicer than the loop bench, so that in a
# sign-off run the loop's settling runs keep their cores
YIELD_NICENESS = 5
SKIP_CYCLES = 4
SPAN_CYCLES = 6
PERIODIC_PPM = 100.0
MAX_CYCLES = 120
CHECK_NS = 2.0
QUIET_NS = 10.0
SLOWEST_PERIOD_NS = 3.0


class SimulationError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


class Setting:
    """Corner, folders, models and cells, from signoff or from the command line."""

    def __init__(self, corner):
        self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        if not 10 <= N <= 20:
            raise SimulationError(f"N = {N} lies outside 10 to 20")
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
        temp = os.environ.get("SIGNOFF_TEMP")
        self.temp = float(temp) if temp else bench.CORNERS[self.corner]["temp"]
        self.stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        if not self.stdcells.is_file():
            raise SimulationError(f"no kit cell netlist at {self.stdcells}")
        bench.spiceinit(self.folder)

    def deck(self, name, body, folder=None):
        text = (f"loop {name} at {self.corner}\n{self.header}\n"
                f".include {self.netlist}\n.include {self.stdcells}\n{body}\n.end\n")
        path = (folder or self.folder) / f"{name}.sp"
        path.write_text(text)
        return path


def ngspice(setting, deck, measures_may_fail=False):
    """Run one deck in its own folder; returns its CPU seconds. A failed run raises.

    A sweep whose caller checks every point itself may let a measure fail.
    The CPU time is that of this ngspice process alone, so runs may go side by side.
    """
    log = deck.with_suffix(".log")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    errors = re.findall(r"Error:[^\n]*|doAnalyses:[^\n]*abort[^\n]*|timestep too small[^\n]*", text, re.IGNORECASE)
    if measures_may_fail:
        errors = [line for line in errors if not re.match(r"Error: (measure|RHS|&)", line)]
    cpu = usage.ru_utime + usage.ru_stime
    if proc.returncode != 0 or errors:
        error = SimulationError(f"ngspice failed on {deck.name}; see {log}")
        error.cpu = cpu
        raise error
    return cpu


def bias_current(setting):
    """Floor current that the bias cell's ib_vco gives the ring's input stage at this corner.

    The ring itself has no operating point, so the bias cell is solved alone
    into a copy of the ring's input stage, and the sweep takes that current.
    """
    body = f"""
vdd vdd 0 {setting.vdd}
ven en 0 dc {setting.vdd}
xbias vdd 0 en vg_ramp ib_of ib_op ib_tr ib_vco ib_cmp bias
vsense ib_vco ib 0
xinput ib vgs 0 0 sg13_lv_nmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=86.72u ps=86.72u
xfollow vdd ib vgs 0 sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrvgs vgs 0 0 rppd w=1u l=28.3u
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


def periodic_frequency(edges, span=SPAN_CYCLES, tolerance_ppm=PERIODIC_PPM, skip=SKIP_CYCLES):
    """Frequency of the first pair of successive spans of edges that agree.

    Spans of span cycles start after skip cycles and move on a span at a time,
    as the sweep's own check in ngspice does. Returns the frequency over the
    second span of the pair and the time that span ends. Raises where no pair
    agrees within tolerance_ppm.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SimulationError("edge times must be finite and rising")
    if span < 1 or skip < 0:
        raise SimulationError("a span needs one cycle or more")
    for first in range(skip, edges.size - 2 * span, span):
        before = edges[first + span] - edges[first]
        after = edges[first + 2 * span] - edges[first + span]
        if abs(after - before) <= tolerance_ppm * 1e-6 * before:
            return span / after, float(edges[first + 2 * span])
    raise SimulationError(f"no two successive spans of {span} cycles in {edges.size} edges "
                          f"agree within {tolerance_ppm:g} ppm")


def accepted_frequency(edges, first, last_edge, span=SPAN_CYCLES):
    """Frequency over the second span of the pair that starts at edge index first.

    last_edge is the time ngspice measured for the pair's last edge, which its
    echo prints to five digits; the edges read from the waveform must place
    that edge within a quarter period of it, or the two count edges
    differently. Returns the frequency and the time the pair ends.
    """
    edges = np.asarray(edges, dtype=float)
    if first < 0 or first + 2 * span >= edges.size:
        raise SimulationError(f"the accepted pair from edge {first} needs {first + 2 * span + 1} edges, "
                              f"the waveform has {edges.size}")
    after = edges[first + 2 * span] - edges[first + span]
    if not after > 0 or abs(edges[first + 2 * span] - last_edge) > 0.25 * after / span:
        raise SimulationError(f"the waveform's edge {first + 2 * span} at {edges[first + 2 * span]:.6e} s "
                              f"is not ngspice's {last_edge:.6e} s")
    return span / after, float(edges[first + 2 * span])


def sweep_control(vdd, gmin_stepping=False, shunt=False):
    """Control lines of one sweep point.

    The point starts from an operating point with one ring node held, so the
    floor filter, the mirror gates and the floor gate start at their DC values.
    After release the run is checked every CHECK_NS and stops once two
    successive spans of SPAN_CYCLES agree within PERIODIC_PPM (state 1), when
    MAX_CYCLES pass first (state 2), or when the output stops (state 3).
    Without gmin_stepping the operating point goes straight to source
    stepping, because gmin stepping fails on the held ring after about three
    quarters of the start's CPU. shunt puts 1 TΩ from every node to ground, as
    the vco bench does, which gives the bank's plates a DC path.
    """
    options = ("option method=trap" + ("" if gmin_stepping else " gminsteps=0")
               + (" rshunt=1e12" if shunt else ""))
    half = vdd / 2
    checks = math.ceil(MAX_CYCLES * SLOWEST_PERIOD_NS / CHECK_NS)
    return f"""
.control
set noaskquit
{options}
let edge0 = {SKIP_CYCLES + 1}
let check = {CHECK_NS * 1e-9:.4e}
let checks = 0
let state = 0
stop when time > {CHECK_NS * 1e-9:.4e}
tran 20p {MAX_CYCLES * SLOWEST_PERIOD_NS:g}n 0 20p
while state = 0
  let checks = checks + 1
  let edge1 = edge0 + {SPAN_CYCLES}
  let edge2 = edge0 + {2 * SPAN_CYCLES}
  let e0 = -1
  let e1 = -1
  let e2 = -1
  let e_last = 0
  meas tran e0 when v(out)={half:.4f} rise=$&edge0
  meas tran e1 when v(out)={half:.4f} rise=$&edge1
  meas tran e2 when v(out)={half:.4f} rise=$&edge2
  meas tran e_last when v(out)={half:.4f} rise=last
  if e2 > 0
    if abs((e2 - e1) - (e1 - e0)) <= {PERIODIC_PPM * 1e-6:.3e}*(e1 - e0)
      let state = 1
    else
      let edge0 = edge0 + {SPAN_CYCLES}
    end
  else
    if edge2 > {MAX_CYCLES} | checks > {checks}
      let state = 2
    end
    if check - e_last > {QUIET_NS * 1e-9:.4e}
      let state = 3
    end
    if state = 0
      let check = check + {CHECK_NS * 1e-9:.4e}
      delete all
      stop when time > $&check
      resume
    end
  end
end
echo "sweep state $&state"
echo "sweep edge $&edge0 at $&e2"
wrdata point.txt v(out)
.endc
"""


def operating_point_failed(deck):
    """Whether a run stopped because its operating point was not found."""
    log = deck.with_suffix(".log")
    return log.is_file() and "operating point could not be simulated" in log.read_text(errors="replace")


def sweep_point(setting, name, folder, circuit, band, v):
    """Frequency of one ring sweep point, NaN where the ring does not run."""
    folder.mkdir(parents=True, exist_ok=True)
    bench.spiceinit(folder)
    vdd = setting.vdd
    cpu = 0.0

    # Start with n1 held at V_DD
    # With n1 held low every typ point gave NaN whichever stepping ran, while n1 held at V_DD
    # converged at typ, slow and fast. The alignment run holds the ring the same way, because
    # the two holds leave the ring about 0.1 % apart at slow.
    # At ss and −40 °C none of those three found an operating point on the drawn ring's
    # extraction (model bench at slow and −40 °C, 22:47 UTC on 2026-12-23), and n1 held at V_DD
    # with every node shunted by 1 TΩ did, so that start comes last.
    # A later point of the same setting begins with the start that last worked, so the starts
    # that fail at ss and −40 °C are not paid for at every point; where the first start works,
    # as at typ, slow and fast, every point runs as before.
    attempts = [(vdd, False, False), (0.0, False, False), (0.0, True, False), (vdd, False, True)]
    first = getattr(setting, "sweep_start", 0)
    attempts = attempts[first:] + attempts[:first]
    for attempt, (hold, gmin_stepping, shunt) in enumerate(attempts):
        body = f"""{circuit}
vb0 b0 0 dc {vdd * (band & 1)}
vb1 b1 0 dc {vdd * ((band >> 1) & 1)}
vb2 b2 0 dc {vdd * (band >> 2)}
vctl vctrl 0 dc {v}
* Hold one ring node for the operating point; a free ring's has no solution to hold
.ic v(xvco.n1)={hold}
.save v(out)
{sweep_control(vdd, gmin_stepping, shunt)}"""
        deck = setting.deck(name, body, folder)
        try:
            cpu += ngspice(setting, deck, measures_may_fail=True)
            setting.sweep_start = (first + attempt) % len(attempts)
            break
        except SimulationError as error:
            if attempt == len(attempts) - 1 or not operating_point_failed(deck):
                raise
            cpu += error.cpu
            hold, gmin_stepping, shunt = attempts[attempt + 1]
            say(f"{name}: no operating point found, retrying with n1 held at {hold:g} V"
                + (" and gmin stepping" if gmin_stepping else "") + (" and 1 TΩ on every node" if shunt else ""))
    m = re.search(r"^sweep state (\d)", deck.with_suffix(".log").read_text(errors="replace"), re.MULTILINE)
    if not m:
        raise SimulationError(f"{name}: the sweep point printed no state")
    state = int(m.group(1))
    if state == 3:
        return math.nan, math.nan, cpu
    waves = measure.read_wrdata(folder / "point.txt", ["out"])
    edges = measure.crossings(waves["time"], waves["out"], vdd / 2)
    if state == 2:
        raise SimulationError(f"{name}: band {band} at {v} V not periodic within {MAX_CYCLES} cycles "
                              f"({edges.size} edges)")
    # The pair that ngspice's check accepted decides; a second check here on the written
    # waveform read 101.7 ppm where ngspice's own interpolation read 99 ppm (slow, in the
    # clean-clone CI run of 6bffb19), so that its verdict is taken and only the edges are read.
    m = re.search(r"^sweep edge (\d+) at ([-+\deE.]+)", deck.with_suffix(".log").read_text(errors="replace"),
                  re.MULTILINE)
    if not m:
        raise SimulationError(f"{name}: the sweep point printed no accepted edge")
    f, settled = accepted_frequency(edges, int(m.group(1)) - 1, float(m.group(2)))
    return f, settled, cpu


def ring_sweep(setting, name, points, workers=RING_WORKERS):
    """Frequency of the ring in its core context at each (band, V_CTRL) point.

    The ring takes the bias cell's floor current at this corner, drives the
    prescaler and counter at N, and outdiv runs at ÷1 into outbuf and the clock
    load, as in the core, because a fit on an ideal 10 µA left the transistor
    ring 6 % off at slow. Each point is its own ngspice run in its own folder,
    up to workers at a time, one thread each. A point where the ring does not
    run reads NaN.
    """
    vdd = setting.vdd
    if getattr(setting, "floor_current", None) is None:
        setting.floor_current, setting.floor_cpu = bias_current(setting)
    n_bits = " ".join(f"n{k}" for k in range(5))
    n_sources = "\n".join(f"vn{k} n{k} 0 dc {vdd * ((N >> k) & 1)}" for k in range(5))
    circuit = f"""
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iib 0 ib {setting.floor_current:.6e}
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
"""

    # Run every point in its own folder
    def run(index):
        band, v = points[index]
        return sweep_point(setting, f"{name}_{index}", setting.folder / name / f"point{index}", circuit, band, v)

    pool_size = max(1, min(workers, len(points)))
    with ThreadPoolExecutor(max_workers=pool_size) as pool:
        results = list(pool.map(run, range(len(points))))
    table = {point: f for point, (f, _, _) in zip(points, results)}
    if len(table) != len(points):
        raise SimulationError(f"{name}: {len(table)} of {len(points)} sweep points reported")
    cpu = sum(c for _, _, c in results)
    settled = [t for _, t, _ in results if math.isfinite(t)]
    idle = [f"band {b} at {v} V" for (b, v), (f, _, _) in zip(points, results) if not math.isfinite(f)]
    say(f"ring sweep {name}: {len(points) - len(idle)} of {len(points)} points periodic"
        + (f" by {min(settled) * 1e9:.1f} to {max(settled) * 1e9:.1f} ns" if settled else "")
        + (f", not running: {', '.join(idle)}" if idle else "")
        + f" ({cpu:.0f} CPU-s, {pool_size} at a time)")
    return table, cpu


def preset_volts(setting, code):
    return PRESETS_V[code] * setting.vdd / 1.2


def choose_band(setting, workers=RING_WORKERS):
    """Band and preset code for the ring's lock point at N·f_ref, and the band's fitted curve.

    Each band is read at one V_CTRL, and bands are fitted in the order of their
    guessed lock point's distance from the middle of the window, up to two,
    until one lies within GOOD_ENOUGH_V of it; of those fitted, the band whose
    point lies nearest the middle is taken. The preset taps of vctrl follow V_DD, so
    the code is chosen at this corner's supply.
    """
    target = N * REF_HZ
    bands, cpu = ring_sweep(setting, "bands", [(band, SWEEP_V) for band in range(8)], workers)
    middle = (WINDOW_V[0] + WINDOW_V[1]) / 2
    guesses = []
    for band in range(8):
        f = bands[(band, SWEEP_V)]
        if math.isfinite(f) and f > 0:
            # Guess the lock point with a typical K_V; the fits below decide
            guesses.append((abs(SWEEP_V + math.log(target / f) / 0.9 - middle), band))
    if not guesses:
        raise SimulationError("the ring runs in no band")
    fits = []
    for _, band in sorted(guesses)[:2]:
        curve, cpu_curve = ring_sweep(setting, f"curve{band}", [(band, v) for v in FIT_POINTS_V], workers)
        cpu += cpu_curve
        volts = np.array([v for v in FIT_POINTS_V if math.isfinite(curve[(band, v)])])
        freqs = np.array([curve[(band, v)] for v in volts])
        say(f"band {band}: " + ", ".join(f"{f / 1e6:.0f}" for f in freqs) + " MHz at "
            + ", ".join(f"{v:.2f}" for v in volts) + " V")
        if volts.size < 4 or np.any(np.diff(freqs) <= 0) or not freqs[0] <= target <= freqs[-1]:
            continue
        v1g = float(np.interp(target, freqs, volts))
        poly = np.polyfit(volts, freqs, 3)
        kv = float(np.polyval(np.polyder(poly), v1g) / np.polyval(poly, v1g))
        fits.append((abs(v1g - middle), band, v1g, poly, kv))
        if abs(v1g - middle) <= GOOD_ENOUGH_V:
            break
    if not fits:
        raise SimulationError(f"no band reaches {target / 1e6:.0f} MHz inside the window")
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
