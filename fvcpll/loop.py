"""Closed loop at one corner"""

import argparse
import concurrent.futures
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from fvcpll import measure, model, modelmatch, netlist, simulator
from fvcpll.simulator import SimulationError, Setting, choose_band, frequency, ngspice, preset_volts, say

ROOT = simulator.ROOT
REF_HZ = simulator.REF_HZ
REF_PERIOD = simulator.REF_PERIOD
N = simulator.N
ANGLE_CODE = 4
PHASE_ERROR_DEG = 30.0
RELEASE_AT = 2e-9
# The preset run's first reference edge
PRESET_REF_DELAY = 5e-9
VCTRL_STEP_V = 0.006
SETTLE_US = {"typ": 4.0, "slow": 4.8, "fast": 4.0}
SETTLE_STEP = "100p"
# At fast ota_phase turns about 7.9 nA into a degree, so the default reltol's error on V_CTRL's
# microampere currents walked the angle by up to 4° between starts that differ in the sixth digit,
# and decided whether the run held within 3° (design notes). 3e-4 held within 0.8° of the
# converged angle at typ (hand run R3) for about 30 % more CPU.
SETTLE_RELTOL = 3e-4
# From the operating point V_F - V_R's start-up lasts about 500 ns (slow, fast), so the
# release waits that long. The common drift of V_R and V_F that goes on after it
# (ramp gate line, about 330 ns) moves the FVC slope by about 1 % and is left, because
# three of its time constants cost about 400 CPU-s more a corner.
PRESET_CYCLES = 25
PRESET_NS = PRESET_CYCLES * 20
DRIFT_CYCLES = 10
# Release candidates: snapshots over the preset's last fb/4 period, so that the release can
# fall where f2 is low before and after the ring model's phase is set (settle_run)
RELEASE_SPAN_NS = 80
RELEASE_STEP_NS = 1.0
RELEASE_LOW_NS = 1.0
SNAPSHOT_STEP_NS = 0.25
# The alignment run spans about 60 ring cycles at any N, because the transistor counter, started
# from its operating point, gave its first fb edge only after 26 ring cycles in the run at N = 10
ALIGN_NS = 60 * 20 // N
ALIGN_PERIODIC_PPM = 200.0
RING_HOLD = "xcore.xvco.n1"
TRANSISTOR_NS = 230
HOLD_CYCLES = 20
# The run stops once the angle has held for HOLD_CYCLES and one more fb/4 period, where it held
# for 40 cycles before; the 16 cycles it saves are about 3 minutes of the slow corner's run, the
# longest path of a sign-off run
STOP_HOLD_CYCLES = 24
STOP_BAND_DEG = 2.5
FIRST_CHECK_NS = 600
# The fit's points go four at a time, because the fit lies on the bench's serial path
FIT_WORKERS = 4
SPUR_TONES = (12.5e6, 25e6, 37.5e6, 50e6)
REF_WIRE_F = 15e-15

# Nets and instances that the fitted model stands in for, and that the transistor run takes from
# a running transistor ring rather than from the settling run. The bias cell's ib_vco branch (o4) is
# among them, because in the settling run it drives the model's resistor, not the ring's diode.
RING_NETS = ("xcore.vco_out", "xcore.ib_vco", "xcore.xbias.o4", "xcore.fb", "xcore.f2", "fb4", "xcore.mc",
             "xcore.pre_out", "xcore.odiv", "clk_out", "clk_load", "fb4_load")
RING_PARTS = ("xcore.xvco.", "xcore.xpre.", "xcore.xcnt.", "xcore.xdiv_f2.", "xcore.xdiv_f4.",
              "xcore.xoutdiv.", "xcore.xoutbuf.", "xclk_load.", "xfb4_load.")
BEHAVIOURAL = ("xvco", "xpre", "xcnt", "xdiv_f2", "xdiv_f4", "xoutdiv")

# Nodes the preset run records, and the names read_wrdata gives them
PRESET_NODES = ("xcore.r4", "fb4", "xcore.vctrl", "xcore.vr", "xcore.vf", "xcore.vg_ramp", "xcore.vlf", "xcore.f2")
PRESET_WAVES = ["r4", "f4", "vctrl", "vr", "vf", "vg_ramp", "vlf", "f2"]


def ring_node(name):
    return name in RING_NETS or name.startswith(RING_PARTS)


def theta_set(code=ANGLE_CODE):
    return (0.25 + code / 14) * 720.0


def controls(band, gain):
    """Static controls through kit tie cells, one cell a pin, as the logic's outputs would be."""
    bits = {
        "en": 1, "gain0": gain & 1, "gain1": gain >> 1,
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
        lines.append(f"xtie_{pin} {pin} vddb 0 {cell}")
    return "\n".join(lines)


CORE_PINS = ("ref clk_out fb4 cmp_out en preset0 preset1 en_f en_p gain0 gain1 band0 band1 band2 "
             "n0 n1 n2 n3 n4 div0 div1 angle0 angle1 angle2 "
             "trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 cmp_clk cmp_sel0 cmp_sel1")


REF_EDGE_S = 50e-12


def ref_source(vdd, ref_delay):
    """The reference pulse whose next rising edge starts ref_delay into the run.

    A run that starts from a snapshot taken while the reference was high
    starts high, so that its first fall comes where the earlier run's would
    have; a pulse that starts low there would cut that high phase short.
    """
    half = REF_PERIOD / 2
    if half < ref_delay < REF_PERIOD - REF_EDGE_S:
        return (f"pulse({vdd} 0 {ref_delay - half:.6e} {REF_EDGE_S:.3g} {REF_EDGE_S:.3g} "
                f"{half - REF_EDGE_S:.6e} {REF_PERIOD:.6e})")
    return f"pulse(0 {vdd} {ref_delay:.6e} {REF_EDGE_S:.3g} {REF_EDGE_S:.3g} {half - REF_EDGE_S:.6e} {REF_PERIOD:.6e})"


def ref_clear_of_edges(ref_delay, before=0.3e-9, after=0.4e-9, falling=True):
    """Whether a run starting ref_delay before the reference's next rising edge starts clear of its edges.

    A snapshot taken within an edge holds the kit buffer and the dividers half
    way through it, which a restarted source cannot continue: a rising edge
    undone that way is lost to the dividers. falling False checks the rising
    edge alone.
    """
    phase = (REF_PERIOD - ref_delay) % REF_PERIOD
    for edge in (0.0, REF_PERIOD / 2) if falling else (0.0,):
        if -before <= (phase - edge + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2 <= after:
            return False
    return True


def harness(setting, band, gain, ref_delay, preset_code, release_ns, core="fvcpll_core"):
    """Supplies, reference, controls and loads around the core.

    The preset code is held until release_ns, when the preset lets go and the
    transconductors are enabled, as the logic does.
    """
    vdd = setting.vdd
    release = release_ns * 1e-9
    ref = ref_source(vdd, ref_delay)

    def step(high_before):
        if release <= 0:
            return f"dc {0 if high_before else vdd}"
        before, after = (vdd, 0) if high_before else (0, vdd)
        return f"pwl(0 {before} {release:.4e} {before} {release + 50e-12:.4e} {after})"

    return f"""
* supplies, the IP's apart from the bench cells'
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* reference through a kit buffer and its route to the core
* Keep the route's load on ref. Bare, the net's time constant is about 2 ps against the settling
* run's 100 ps step cap, and trap's point-to-point ringing there stopped that run at typ (design notes).
vref_in ref_in 0 {ref}
xref_buf ref ref_in vddb 0 sg13g2_buf_2
cref_wire ref 0 {REF_WIRE_F:.3g}

* preset, its release and the transconductor enables through kit buffers
vpreset0_in preset0_in 0 {step(bool(preset_code & 1)) if preset_code & 1 else 'dc 0'}
xpreset0_buf preset0 preset0_in vddb 0 sg13g2_buf_2
vpreset1_in preset1_in 0 {step(bool(preset_code & 2)) if preset_code & 2 else 'dc 0'}
xpreset1_buf preset1 preset1_in vddb 0 sg13g2_buf_2
venable_in enable_in 0 {step(False)}
xenable_f en_f enable_in vddb 0 sg13g2_buf_2
xenable_p en_p enable_in vddb 0 sg13g2_buf_2

* static controls
{controls(band, gain)}

* core and its loads
xcore vdd 0 {CORE_PINS} {core}
xclk_load clk_load clk_out vddb 0 sg13g2_buf_8
cclk_wire clk_out 0 150f
xfb4_load fb4_load fb4 vddb 0 sg13g2_buf_2
xcmp_load cmp_load cmp_out vddb 0 sg13g2_buf_2
"""


def block_inventory(setting):
    """Each block instance of the core with its subcircuit and its MOSFET count, from the cells simulated."""
    own, children = {}, {}
    try:
        for _, cell, _, enclosing in netlist.instances(setting.netlist):
            if enclosing is None:
                continue
            enclosing = enclosing.lower()
            own.setdefault(enclosing, 0)
            if cell.lower() in netlist.MOS:
                own[enclosing] += 1
            else:
                children.setdefault(enclosing, []).append(cell.lower())
        blocks = []
        for _, text in netlist.logical_lines(ROOT / "blocks" / "fvcpll_core.sp"):
            words = [word for word in text.split() if "=" not in word]
            if words[0].lower().startswith("x"):
                blocks.append((words[0].lower(), words[-1].lower()))
    except netlist.NetlistError as err:
        raise SimulationError(f"cannot read the cells: {err}")

    def total(cell):
        return own.get(cell, 0) + sum(total(child) for child in children.get(cell, []) if child in own)

    inventory = []
    for name, cell in blocks:
        if cell not in own:
            raise SimulationError(f"the simulated cells define no {cell}")
        inventory.append((name, cell, total(cell)))
    return inventory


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
    ring = "xring vdd vss vctrl ib_vco vco_out odiv fb f2 fb4 ring_model c0={c0} c1={c1} c2={c2} c3={c3} n={n}"
    return "\n".join(out).replace(".ends fvcpll_core_settle", ring + "\n.ends fvcpll_core_settle")


def snapshot(path):
    """Node voltages that ngspice's wrnodev wrote, and the time it recorded."""
    text = Path(path).read_text()
    m = re.search(r"Recorded at simulation time:\s*([-+\deE.]+)", text)
    if not m:
        raise SimulationError(f"{path}: no recording time")
    nodes = {}
    for line in text.splitlines():
        n = re.match(r"\.ic v\((.+)\)\s*=\s*([-+\deE.naif]+)\s*$", line.strip())
        if n:
            nodes[n.group(1)] = float(n.group(2))
    if not nodes:
        raise SimulationError(f"{path}: no node voltages")
    return float(m.group(1)), nodes


def ic_lines(nodes, drop_prefixes=(), override=None):
    """Initial conditions for a restart.

    A restart takes its operating point with every listed node held at its
    value, not uic, because uic starts the devices' own inner nodes at zero,
    which kicked V_CTRL by 48 mV in the first nanoseconds.
    """
    lines = []
    override = override or {}
    for name, value in nodes.items():
        if any(name.startswith(p) for p in drop_prefixes):
            continue
        lines.append(f".ic v({name})={override.get(name, value):.9g}")
    for name, value in override.items():
        if name not in nodes:
            lines.append(f".ic v({name})={value:.9g}")
    return "\n".join(lines)


def model_line(coeffs):
    c = list(coeffs) + [0.0] * (4 - len(coeffs))
    return f".param c0={c[0]:.9e} c1={c[1]:.9e} c2={c[2]:.9e} c3={c[3]:.9e} n={N}"


def settle_deck_head(ring, preset_code, ref_delay, release_ns, setting):
    return f"""
{model_line(ring['coeffs'])}
.include {ROOT / 'benches' / 'models' / 'ring_model.sp'}
{settle_core()}
{harness(setting, ring['band'], ring['gain'], ref_delay, preset_code, release_ns, core='fvcpll_core_settle')}
"""


def vctrl_nodes():
    """V_CTRL and the inner plates of its capacitors.

    cap_cmim holds its charge behind a small series resistor, so with uic an
    initial condition on V_CTRL alone is lost to the plates' own start.
    """
    plates = []
    for line in (ROOT / "blocks" / "vctrl.sp").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and "cap_cmim" in words and words[1] == "vctrl":
            plates.append(f"xcore.xvctrl.{words[0].lower()}.1")
    if not plates:
        raise SimulationError("no cap_cmim found on vctrl in the vctrl block")
    return ["xcore.vctrl"] + plates


def fvc_drift(waves, cycles=DRIFT_CYCLES):
    """How far V_R, V_F and vg_ramp moved over the last cycles of a run.

    Each is the mean over the last two reference periods (one FVC cycle)
    against the mean over the two periods that end `cycles` periods earlier.
    """
    time = np.asarray(waves["time"], dtype=float)
    span = 2 * REF_PERIOD
    late = time > time[-1] - span
    early = (time > time[-1] - span - cycles * REF_PERIOD) & (time <= time[-1] - cycles * REF_PERIOD)
    if time[-1] - time[0] < span + cycles * REF_PERIOD or np.count_nonzero(early) < 3 or np.count_nonzero(late) < 3:
        raise measure.MeasureError(f"the run is shorter than {cycles + 2} reference periods")
    drift = {}
    for name in ("vr", "vf", "vg_ramp"):
        values = np.asarray(waves[name], dtype=float)
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} is not finite")
        drift[name] = float(np.mean(values[late]) - np.mean(values[early]))
    return drift


def preset_run(setting, ring, preset_ns=None):
    """V_CTRL held at the preset, transconductors off, every block reaching its operating point.

    The run starts from an operating point with the ring model's state and
    V_CTRL held, because from uic the FVCs and the ramp gate line were still
    far from their regular state at the release (V_R and V_F near 0.04 V,
    vg_ramp near 0.89 V). Where no operating point is found, it starts from uic.
    Returns the CPU seconds and the FVCs' drift over the last DRIFT_CYCLES.
    """
    preset_ns = preset_ns or PRESET_NS
    vp = preset_volts(setting, ring["code"])
    start = " ".join(f"v({node})={vp}" for node in vctrl_nodes())
    count = int(round(RELEASE_SPAN_NS / RELEASE_STEP_NS))
    first = (preset_ns - RELEASE_SPAN_NS) * 1e-9
    # Snapshots over the last fb/4 period, every RELEASE_STEP_NS, for the release to choose from
    shots = [f"stop when time > {first:.6e}"]
    for k in range(1, count):
        shots += ["delete all", f"stop when time > {first + k * RELEASE_STEP_NS * 1e-9:.6e}", "resume",
                  f"wrnodev release{k}.ic"]
    shots += ["delete all", "resume"]
    for stale in setting.folder.glob("release*.ic"):
        stale.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for start_option in ("", "uic"):
        body = f"""{settle_deck_head(ring, ring['code'], PRESET_REF_DELAY, preset_ns + 100, setting)}
.ic v(xcore.xring.x)=1 v(xcore.xring.y)=0 {start}
.save {" ".join(f"v({node})" for node in PRESET_NODES)}
.control
set noaskquit
option method=trap {setting.tolerance}
{shots[0]}
tran {setting.step} {preset_ns}n 0 {setting.step} {start_option}
wrnodev release0.ic
{chr(10).join(shots[1:])}
wrdata preset.txt {" ".join(f"v({node})" for node in PRESET_NODES)}
wrnodev preset.ic
.endc
"""
        try:
            ngspice(setting, setting.deck("preset", body))
            break
        except SimulationError:
            if start_option:
                raise
            say("preset run: no operating point found, starting from uic")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    drift = fvc_drift(measure.read_wrdata(setting.folder / "preset.txt", PRESET_WAVES))
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), drift


def settle_control(setting, stop, count):
    """Control lines of the settling run.

    The run is checked at every fb/4 period and stops once the angle has held
    within STOP_BAND_DEG for STOP_HOLD_CYCLES reference cycles, or at stop.
    It then runs one more fb/4 period, writing the snapshots that the
    transistor run starts from.
    """
    period4 = 4 * REF_PERIOD
    half = setting.vdd / 2
    samples = STOP_HOLD_CYCLES // 4 + 1
    names = [f"angle{k}" for k in range(samples)]
    lines = ["set noaskquit", f"option method=trap {setting.tolerance}".rstrip()]
    lines += [f"let {name} = {-1e6 * (k + 1):g}" for k, name in enumerate(names)]
    lines += [f"let check = {FIRST_CHECK_NS * 1e-9:.6e}",
              "let held = 0",
              f"stop when time > {FIRST_CHECK_NS * 1e-9:.6e}",
              f"tran {setting.step} {stop + period4:.6e} 0 {setting.step}",
              "while held = 0",
              f"  meas tran r4_last when v(xcore.r4)={half:.4f} rise=last",
              f"  meas tran f4_last when v(fb4)={half:.4f} rise=last",
              "  let lag = f4_last - r4_last",
              f"  let angle_now = (lag - {period4:.6e}*floor(lag/{period4:.6e}))/{REF_PERIOD:.6e}*360"]
    # Shift the history of angles by one fb/4 period
    lines += [f"  let {a} = {b}" for a, b in zip(names[:-1], names[1:])]
    lines += [f"  let {names[-1]} = angle_now", "  let highest = angle_now", "  let lowest = angle_now"]
    for name in names[:-1]:
        lines += [f"  if {name} > highest", f"    let highest = {name}", "  end",
                  f"  if {name} < lowest", f"    let lowest = {name}", "  end"]
    lines += ["  let band = highest - lowest",
              '  echo "check $&check angle $&angle_now band $&band"',
              f"  if band < {STOP_BAND_DEG}",
              "    let held = 1",
              "  end",
              f"  let check = check + {period4:.6e}",
              f"  if check > {stop - period4:.6e}",
              "    let held = 1",
              "  end",
              "  if held = 0",
              "    delete all",
              "    stop when time > $&check",
              "    resume",
              "  end",
              "end",
              "let snap_start = time[length(time) - 1]",
              "wrnodev snap0.ic"]

    # Keep snapshots over one more fb/4 period for the transistor run
    for k in range(1, count + 1):
        lines += ["delete all", f"let snap_time = snap_start + {k * SNAPSHOT_STEP_NS * 1e-9:.6e}",
                  "stop when time > $&snap_time", "resume", f"wrnodev snap{k}.ic"]
    lines += ["wrdata settle.txt v(xcore.r4) v(fb4) v(xcore.f2) v(xcore.vctrl)"]
    return lines


def release_phase(ring, nodes, t_end, r4):
    """The ring model's phase that puts the first fb/4 edge after a release at t_end at the set angle plus the error.

    Returns that phase, the time of the first fb/4 edge after the release and
    the fb/4 angular frequency at the snapshot's V_CTRL.
    """
    period4 = 4 * REF_PERIOD
    next_r4 = r4[-1] + period4 * math.ceil((t_end - r4[-1]) / period4 + 1e-9)
    release = RELEASE_AT
    first_f4 = (next_r4 - t_end) + (theta_set() + PHASE_ERROR_DEG) / 360 * REF_PERIOD
    while first_f4 - period4 > release:
        first_f4 -= period4
    while first_f4 < release:
        first_f4 += period4
    omega4 = 2 * math.pi * frequency(ring["coeffs"], nodes["xcore.vctrl"]) / (4 * N)
    return -omega4 * first_f4, first_f4, omega4


def f2_low_margins(phase_before, phase_after, omega4):
    """How long f2 has been low before a phase set and stays low after it, in s; negative where it is high.

    The ring model's f2 is low where sin(2·phase) < 0, and it runs at twice the fb/4 rate.
    """
    def low_since(phase):
        half = (2 * phase) % (2 * math.pi)
        return (half - math.pi) / (2 * omega4) if half > math.pi else -1.0

    def low_until(phase):
        half = (2 * phase) % (2 * math.pi)
        return (2 * math.pi - half) / (2 * omega4) if half > math.pi else -1.0

    return low_since(phase_before), low_until(phase_after)


def choose_release(setting, ring):
    """The preset snapshot to release from, and the ring model's phase to set there.

    The release sets the ring model's phase for the phase error. Set while f2
    is high, it cut one f2 high phase short, so the fb FVC ramped for a few
    nanoseconds, its sample asked for a far faster ring and ota_freq pulled
    V_CTRL down by about 20 mV (design notes). Among the snapshots over the
    preset's last fb/4 period, the one is taken where f2 is low both before
    and after the phase is set, with the most time on the shorter side.
    """
    waves = measure.read_wrdata(setting.folder / "preset.txt", PRESET_WAVES)
    half = setting.vdd / 2
    r4 = measure.crossings(waves["time"], waves["r4"], half)
    candidates = sorted(setting.folder.glob("release*.ic")) + [setting.folder / "preset.ic"]
    best = None
    for path in candidates:
        t_k, nodes = snapshot(path)
        before = r4[r4 <= t_k]
        if before.size < 1 or not ref_clear_of_edges((PRESET_REF_DELAY - t_k) % REF_PERIOD):
            continue
        phase, _, omega4 = release_phase(ring, nodes, t_k, before)
        phase_before = math.atan2(nodes["xcore.xring.y"], nodes["xcore.xring.x"])
        since, until = f2_low_margins(phase_before, phase, omega4)
        score = min(since, until)
        if best is None or score > best[0]:
            best = (score, path, t_k, nodes, phase, since, until)
    if best is None:
        raise SimulationError("no release snapshot lies clear of the reference's edges after a reference divider edge")
    return best


def settle_run(setting, ring, settle_us):
    """Release the preset with the phase error and run until the phase has settled."""
    score, path, t_end, nodes, phase0, since, until = choose_release(setting, ring)
    if score < RELEASE_LOW_NS * 1e-9:
        say(f"release: no snapshot leaves f2 low on both sides by {RELEASE_LOW_NS} ns; "
            f"the best has {since * 1e9:.2f} ns before and {until * 1e9:.2f} ns after")
    say(f"release from {path.name} at {t_end * 1e9:.1f} ns of preset, f2 low {since * 1e9:.2f} ns before "
        f"and {until * 1e9:.2f} ns after the phase is set")
    release = RELEASE_AT
    override = {"xcore.xring.x": math.cos(phase0), "xcore.xring.y": math.sin(phase0)}
    ref_delay = (PRESET_REF_DELAY - t_end) % REF_PERIOD
    period4 = 4 * REF_PERIOD
    half = setting.vdd / 2

    stop = settle_us * 1e-6
    count = int(round(period4 / (SNAPSHOT_STEP_NS * 1e-9)))
    control = settle_control(setting, stop, count)
    body = f"""{settle_deck_head(ring, ring['code'], ref_delay, release * 1e9, setting)}
{ic_lines(nodes, override=override)}
.save v(xcore.r4) v(fb4) v(xcore.f2) v(xcore.vctrl)
.control
{chr(10).join(control)}
.endc
"""
    cpu = ngspice(setting, setting.deck("settle", body))

    # Judge the settling from the angle at every fb/4 edge
    waves = measure.read_wrdata(setting.folder / "settle.txt", ["r4", "f4", "f2", "vctrl"])
    r4 = measure.crossings(waves["time"], waves["r4"], half)
    f4 = measure.crossings(waves["time"], waves["f4"], half)
    times, angles = measure.lock_angle_deg(r4, f4, REF_PERIOD)
    angles = measure.unwrap_deg(angles)
    settled, when, final = measure.settling(times, angles, 3.0, HOLD_CYCLES * REF_PERIOD)

    # Take the spur from the control ripple of the settled stretch
    hold_start = waves["time"][-1] - HOLD_CYCLES * REF_PERIOD
    amplitudes = measure.tone_amplitudes(waves["time"], waves["vctrl"], SPUR_TONES, hold_start,
                                         waves["time"][-1])
    spur, tone = measure.ripple_spur_dbc(ring["kv"] * 1e9, amplitudes, SPUR_TONES)
    return {
        "cpu": cpu, "settled": settled, "lock_us": (when - release) * 1e6, "theta": final, "start_nodes": nodes,
        "theta_start": angles[0], "vctrl": float(waves["vctrl"][-1]), "ref_delay": ref_delay,
        "f4_edges": f4,
        "length_us": float(waves["time"][-1]) * 1e6, "count": count, "times": times, "angles": angles, "spur": spur, "tone": tone,
        "ripple_mv": [a * 1e3 for a in amplitudes],
    }


def snapshots(setting, settle):
    return [(snapshot(setting.folder / f"snap{k}.ic")[0], setting.folder / f"snap{k}.ic")
            for k in range(settle["count"] + 1)]


def transistor_deck(setting, ring, ref_delay, start, name, length_ns, vctrl_offset, running=None, hold=0.0,
                    gmin_stepping=False, vctrl=None, enabled=True):
    """The whole transistor deck from one snapshot of a run with the ring model.

    Without a running state the ring and its dividers start from an operating
    point with one ring node held and every other block held at the snapshot,
    so the floor filter and the mirror gates start at their DC values. With
    one, their nodes come from the end of the alignment run, where the
    transistor ring runs in its regular state, so that nothing but V_CTRL's
    offset disturbs the start. vctrl, when given, sets V_CTRL instead of the
    snapshot's value; with enabled False both transconductors stay off, so
    V_CTRL holds on C_C.
    """
    t_start, nodes = snapshot(start)
    nodes = {k: v for k, v in nodes.items() if not ring_node(k)}
    if running is not None:
        nodes.update({k: v for k, v in running.items() if ring_node(k)})
    else:
        # Hold one ring node, since a free ring's operating point has no solution to hold
        nodes[RING_HOLD] = hold
    # Go straight to source stepping, because gmin stepping ran for minutes on the held ring and failed
    options = "option method=trap" + (" gminsteps=0" if running is None and not gmin_stepping else "")
    override = {node: (nodes[node] if vctrl is None else vctrl) + vctrl_offset for node in vctrl_nodes()}
    delay = (ref_delay - t_start) % REF_PERIOD
    # Enabled, the transconductors are on from the start; off, their enable comes after the run's end
    release_ns = 0 if enabled else length_ns + 100
    body = f"""
.include {ROOT / 'blocks' / 'fvcpll_core.sp'}
{harness(setting, ring['band'], ring['gain'], delay, 0, release_ns)}
{ic_lines(nodes, drop_prefixes=('xcore.xring',), override=override)}
.save v(ref) v(xcore.r4) v(fb4) v(xcore.fb) v(xcore.vctrl) v(clk_out) i(vdd)
.control
set noaskquit
{options}
tran 20p {length_ns}n 0 20p
wrdata {name}.txt v(ref) v(xcore.r4) v(fb4) v(xcore.fb) v(xcore.vctrl) v(clk_out) i(vdd)
wrnodev {name}_end.ic
.endc
"""
    return setting.deck(name, body)


WAVES = ["ref", "r4", "f4", "fb", "vctrl", "clk", "idd"]
START_UP = 10e-9
START_WINDOW = 20e-9
START_TOLERANCE = 2e-3


def align(setting, ring):
    """Run the transistor ring into its regular state at the fit's lock-point V_CTRL.

    The alignment run starts from the preset run's end, with V_CTRL at the
    fit's lock point and both transconductors off, so that it needs nothing
    from the settling run and runs beside it. The ring and its dividers start
    from an operating point with one ring node held. The run checks that the
    ring is periodic at the fit's frequency and that the feedback divider
    counts N; its end state is then taken for the ring and its dividers.
    """
    preset_end, _ = snapshot(setting.folder / "preset.ic")
    ref_delay = (PRESET_REF_DELAY - preset_end) % REF_PERIOD
    cpu = 0.0
    attempts = [(setting.vdd, False), (0.0, False), (0.0, True)]
    for attempt, (hold, gmin_stepping) in enumerate(attempts):
        deck = transistor_deck(setting, ring, ref_delay, setting.folder / "preset.ic", "align", ALIGN_NS, 0.0,
                               hold=hold, gmin_stepping=gmin_stepping, vctrl=ring["v1g"], enabled=False)
        try:
            cpu += ngspice(setting, deck)
            break
        except SimulationError as error:
            if attempt == len(attempts) - 1 or not simulator.operating_point_failed(deck):
                raise
            cpu += error.cpu
            hold, gmin_stepping = attempts[attempt + 1]
            say(f"alignment run: no operating point found, retrying with the ring held at {hold:g} V"
                + (" and gmin stepping" if gmin_stepping else ""))
    waves = measure.read_wrdata(setting.folder / "align.txt", WAVES)
    end, running = snapshot(setting.folder / "align_end.ic")
    half = setting.vdd / 2

    # Check that the ring runs at a steady ratio to the fit before its state is taken
    time = waves["time"]
    fitted = frequency(ring["coeffs"], waves["vctrl"])
    fit_phase = np.concatenate(([0.0], np.cumsum(np.diff(time) * (fitted[1:] + fitted[:-1]) / 2)))
    if not np.all(np.diff(fit_phase) > 0):
        raise SimulationError("the ring fit gives no rising phase over the alignment run's V_CTRL")
    clk = measure.crossings(time, waves["clk"], half)
    ratio, periodic_phase = simulator.periodic_frequency(np.interp(clk, time, fit_phase),
                                                         tolerance_ppm=ALIGN_PERIODIC_PPM)
    periodic = float(np.interp(periodic_phase, fit_phase, time))

    # Check that the divider counts N
    fb = measure.crossings(waves["time"], waves["fb"], half)
    fb = fb[fb > START_UP]
    if fb.size < 2:
        raise SimulationError("the transistor feedback divider gave fewer than two fb edges in the alignment run")
    moduli = [measure.count_edges(clk, a, b) for a, b in zip(fb[:-1], fb[1:])]
    if any(m != N for m in moduli):
        raise SimulationError(f"the transistor feedback divider counted {moduli} in the alignment run, not {N}")

    # Phase of the divider from its last fb/4 edge, a falling edge taken as a rise half a period later
    late = clk[clk > periodic]
    if late.size < 2:
        raise SimulationError("too few output edges after the ring became periodic in the alignment run")
    period4 = 4 * N * float(np.mean(np.diff(late)))
    rises = measure.crossings(waves["time"], waves["f4"], half)
    falls = measure.crossings(waves["time"], waves["f4"], half, rising=False)
    phases = np.concatenate((rises[rises > START_UP], falls[falls > START_UP] + period4 / 2))
    if phases.size < 1:
        raise SimulationError("the transistor feedback divider gave no regular fb/4 edge in the alignment run")
    # Time from the alignment run's end to the transistor divider's next fb/4 edge
    ahead = (float(np.max(phases)) - end) % period4
    say(f"alignment run: ring periodic by {periodic * 1e9:.1f} ns at {(ratio - 1) * 100:+.3f} % from the fit "
        f"at its V_CTRL, fb edges of {moduli} ring cycles")
    return {"running": running, "ahead": ahead, "cpu": cpu}


def choose_start(setting, settle, aligned):
    """The settling run's snapshot whose next fb/4 edge comes when the aligned divider gives its own."""
    shots = snapshots(setting, settle)
    edges = settle["f4_edges"]
    period4 = float(np.mean(np.diff(edges[-4:])))
    ahead = aligned["ahead"] % period4

    def miss(t_k):
        to_next = (edges[-1] - t_k) % period4
        return abs((to_next - ahead + period4 / 2) % period4 - period4 / 2)

    # Keep off the reference's rising edges, where a restart would lose the edge
    clear = [shot for shot in shots
             if ref_clear_of_edges((settle["ref_delay"] - shot[0]) % REF_PERIOD, 0.1e-9, 0.25e-9, falling=False)]
    t_start, start = min(clear or shots, key=lambda shot: miss(shot[0]))
    return start, miss(t_start), ahead


def transistor_run(setting, ring, settle, start, running):
    deck = transistor_deck(setting, ring, settle["ref_delay"], start, "transistor", TRANSISTOR_NS, VCTRL_STEP_V,
                           running)
    cpu = ngspice(setting, deck)
    waves = measure.read_wrdata(setting.folder / "transistor.txt", WAVES)
    return dict(judge_transistor_run(waves, setting.vdd), cpu=cpu)


def judge_transistor_run(waves, vdd):
    """Count, correction, start error, spur and power of the whole transistor run."""
    half = vdd / 2
    time = waves["time"]
    fb = measure.crossings(time, waves["fb"], half)
    clk = measure.crossings(time, waves["clk"], half)

    # Count over ten reference periods placed half a period away from the feedback edges
    # In lock the feedback edges can sit on the reference edges, so a window that starts
    # at a reference edge counts nine or ten by a few picoseconds.
    later = fb[fb >= START_UP + REF_PERIOD / 2]
    if later.size < 1:
        raise SimulationError("no feedback edge after the transistor run's start-up")
    window_start = later[0] - REF_PERIOD / 2
    window_stop = window_start + 10 * REF_PERIOD
    if window_stop > time[-1]:
        raise SimulationError("the transistor run ends before its ten reference cycles")
    count = measure.count_edges(fb, window_start, window_stop)
    in_window = fb[(fb >= window_start) & (fb < window_stop)]
    if in_window.size < 3:
        raise SimulationError("too few feedback edges in the counting window")
    moduli = [measure.count_edges(clk, a, b) for a, b in zip(in_window[:-1], in_window[1:])]
    freq_error = REF_PERIOD / float(np.mean(np.diff(in_window))) - 1

    # Read the ring's frequency over its first cycles, before V_CTRL has moved
    first = clk[(clk >= START_UP) & (clk < START_UP + START_WINDOW)]
    if first.size < 5:
        raise SimulationError("too few output edges at the start of the transistor run")
    start_error = (first.size - 1) / (first[-1] - first[0]) / (N * REF_HZ) - 1

    # Compare V_CTRL over the first and last reference cycles of the window
    def cycle_mean(t0):
        sel = (time >= t0) & (time < t0 + REF_PERIOD)
        return float(np.mean(waves["vctrl"][sel]))

    correction = cycle_mean(window_stop - REF_PERIOD) - cycle_mean(window_start)
    # A ring that starts fast must pull V_CTRL down, a slow one up
    right_sign = bool(start_error != 0 and np.sign(correction) == -np.sign(start_error))
    power = measure.mean_power_mw(time, -waves["idd"], vdd, window_start, window_stop)

    # Fit the output's tones together with the start's drift
    spur, tone = measure.spur_drift_dbc(clk[clk >= START_UP], SPUR_TONES)
    return {"count": count, "moduli": moduli, "freq_error": freq_error,
            "correction": correction, "right_sign": right_sign, "power": power,
            "start_error": start_error, "spur": spur, "tone": tone,
            "f_out": 1 / float(np.mean(np.diff(clk[clk >= window_start])))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--step", default=SETTLE_STEP, help="step cap of the preset and settling runs")
    parser.add_argument("--settle-us", type=float, help="length of the settling run")
    parser.add_argument("--reltol", type=float, default=SETTLE_RELTOL, help="relative tolerance of the settling run")
    parser.add_argument("--pair", action="store_true",
                        help="also measure the FVC pair's offset against the angle and score the model with it")
    parser.add_argument("--stop-after-match", action="store_true",
                        help="stop after the model match, leaving out the alignment and transistor runs")
    args = parser.parse_args(argv)
    setting = Setting(args.corner)
    setting.step = args.step
    setting.tolerance = f"reltol={args.reltol:g}" if args.reltol else ""
    say(f"loop at {setting.corner}, N = {N}, angle code {ANGLE_CODE}, in {setting.folder}")
    inventory = block_inventory(setting)
    fitted = ", ".join(name for name, _, _ in inventory if name in BEHAVIOURAL)
    on_transistors = ", ".join(f"{name} ({cell}, {count} MOSFETs)" for name, cell, count in inventory
                               if name not in BEHAVIOURAL)
    say(f"settling run: {fitted} as the ring model fitted at this corner; on transistors: {on_transistors}")
    say("transistor run, every block on transistors: "
        + ", ".join(f"{name} ({cell}, {count} MOSFETs)" for name, cell, count in inventory))
    if any(count == 0 for _, _, count in inventory):
        raise SimulationError("a block of the core has no MOSFET in the simulated cells")

    say("fitting the ring at this corner")
    ring = choose_band(setting, workers=FIT_WORKERS)
    say(f"band {ring['band']}: {N * REF_HZ / 1e6:.0f} MHz at V_CTRL = {ring['v1g']:.3f} V, K_V = {ring['kv']:.2f} /V, "
        f"preset code {ring['code']} ({ring['cpu']:.0f} CPU-s)")
    say(f"gain code {ring['gain']} by the logic's rule, from {ring['counts'][0]} and {ring['counts'][1]} fb4 edges "
        f"in 1024 reference cycles at vlo and vhi")

    say(f"preset run, {PRESET_CYCLES} reference cycles ({PRESET_NS} ns)")
    cpu_preset, drift = preset_run(setting, ring)
    say(f"over the preset's last {DRIFT_CYCLES} reference cycles V_R moved {drift['vr'] * 1e3:+.2f} mV, "
        f"V_F {drift['vf'] * 1e3:+.2f} mV and vg_ramp {drift['vg_ramp'] * 1e3:+.2f} mV")
    settle_us = args.settle_us or SETTLE_US[setting.corner]
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        aligned = None
        if not args.stop_after_match:
            say(f"alignment run on transistors beside the settling run, {ALIGN_NS} ns from the preset's end "
                f"at V_CTRL = {ring['v1g']:.4f} V with the transconductors off")
            aligned = pool.submit(align, setting, ring)
        say(f"settling run, {settle_us} us at a {setting.step} step cap {setting.tolerance} "
            f"({cpu_preset:.0f} CPU-s so far)")
        settle = settle_run(setting, ring, settle_us)
        say(f"settled {settle['settled']}, angle {settle['theta']:.1f} deg against {theta_set():.1f}, "
            f"V_CTRL {settle['vctrl']:.4f} V ({settle['cpu']:.0f} CPU-s)")
        if aligned is not None:
            aligned = aligned.result()

    # Run the model match's decks beside the transistor run, off the serial path
    say("model match: the stepped model from the settling run's start, beside the transistor run")
    start_nodes = settle["start_nodes"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        matching = pool.submit(modelmatch.compare, setting, ring, settle, start_nodes["xcore.vctrl"], ANGLE_CODE,
                               ring["gain"], start_nodes=start_nodes, pair=args.pair)
        result = None
        if not args.stop_after_match:
            start, miss, ahead = choose_start(setting, settle, aligned)
            cpu_align = aligned["cpu"]
            say(f"start from {start.name} with the running ring's state, next fb/4 edge {ahead * 1e9:.2f} ns ahead, "
                f"{miss * 1e12:.0f} ps from a settled one (alignment run {cpu_align:.0f} CPU-s)")
            say(f"transistor run, {TRANSISTOR_NS} ns, V_CTRL {VCTRL_STEP_V * 1e3:.0f} mV above its settled value")
            result = transistor_run(setting, ring, settle, start, aligned["running"])
            say(f"fb edges in ten reference cycles: {result['count']}, VCO cycles a fb cycle: {result['moduli']}, "
                f"frequency error {result['freq_error'] * 1e6:.0f} ppm, V_CTRL moved "
                f"{result['correction'] * 1e3:.3f} mV ({result['cpu']:.0f} CPU-s)")
        match = matching.result()
    np.savetxt(setting.folder / "model_angle.txt", np.column_stack([match["times"], match["angles"]]),
               header="stepped model from the settling run's start: time (s), lock angle (deg)")
    say(f"model match over {len(settle['times'])} fb/4 edges, {match['cpu_decks']:.0f} CPU-s of decks, "
        f"kept from the corner defaults: {', '.join(match['kept'])}")
    settled_figures = [
        ("lock_us", settle["lock_us"], "settling run"),
        ("theta_final_deg", settle["theta"], "settling run"),
        ("model_error_pct", match["model_error_pct"], "settling run against the stepped model from its start"),
        ("settle_length_us", settle["length_us"], "settling run"),
        ("theta_set_deg", theta_set(), None),
        ("vctrl_lock_v", settle["vctrl"], "settling run"),
    ]
    if match["pair_model_error_pct"] is not None:
        settled_figures.append(("pair_model_error_pct", match["pair_model_error_pct"],
                                "settling run against the stepped model with the FVC pair's measured offset "
                                "against the angle"))
    if args.stop_after_match:
        say("stopping after the model match; the alignment and transistor runs were not run")
        report(settled_figures + [
            ("settled", int(settle["settled"]), "settling run"),
            ("preset_vr_drift_mv", drift["vr"] * 1e3, "preset run"),
            ("preset_vf_drift_mv", drift["vf"] * 1e3, "preset run"),
            ("preset_vg_ramp_drift_mv", drift["vg_ramp"] * 1e3, "preset run"),
            ("cpu_fit_s", ring["cpu"], None),
            ("cpu_preset_s", cpu_preset, None),
            ("cpu_settle_s", settle["cpu"], None),
            ("cpu_model_match_s", match["cpu_decks"] + match["cpu_model"], None),
        ])
        return 0

    expected_error = frequency(ring["coeffs"], settle["vctrl"] + VCTRL_STEP_V) / (N * REF_HZ) - 1
    start_gap = result["start_error"] - expected_error
    say(f"ring at the start {result['start_error'] * 100:+.3f} % from {N * REF_HZ / 1e9:g} GHz, "
        f"{expected_error * 100:+.3f} % expected from the fit and the offset")
    right_count = result["count"] == 10 and all(m == N for m in result["moduli"])
    started_in_lock = abs(start_gap) <= START_TOLERANCE
    locked = int(settle["settled"] and right_count and result["right_sign"] and started_in_lock)
    figures = [
        ("locked", locked, "both runs"),
        *settled_figures,
        ("spur_dbc", result["spur"], "transistor run, output edges fitted with the start's drift"),
        ("spur_tone_mhz", result["tone"] / 1e6, "transistor run"),
        ("spur_ripple_dbc", settle["spur"], "settling run, control ripple through the fitted K_VCO"),
        ("spur_ripple_tone_mhz", settle["tone"] / 1e6, "settling run"),
        ("band", ring["band"], "ring fit"),
        ("kv_per_v", ring["kv"], "ring fit"),
        ("gain_code", ring["gain"], "ring fit, by the logic's rule"),
        ("fb_count", result["count"], "transistor run"),
        ("correction_mv", result["correction"] * 1e3, "transistor run"),
        ("freq_error_ppm", result["freq_error"] * 1e6, "transistor run"),
        ("start_error_ppm", result["start_error"] * 1e6, "transistor run, first 20 ns of output edges"),
        ("start_error_expected_ppm", expected_error * 1e6, "ring fit at the settled V_CTRL plus its offset"),
        ("floor_current_ua", ring["floor_current"] * 1e6, "bias cell's operating point"),
        ("power_mw", result["power"], "transistor run"),
        ("fout_mhz", result["f_out"] / 1e6, "transistor run"),
        ("cpu_fit_s", ring["cpu"], None),
        ("cpu_settle_s", cpu_preset + settle["cpu"], None),
        ("cpu_transistor_s", cpu_align + result["cpu"], None),
        ("cpu_model_match_s", match["cpu_decks"] + match["cpu_model"], None),
    ]
    report(figures)
    return 0


def report(figures):
    for name, value, run in figures:
        if run:
            say(f"{name} comes from the {run}")
        say(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, modelmatch.MatchError, model.ModelError) as err:
        print(f"loop failed: {err}", file=sys.stderr)
        sys.exit(1)
