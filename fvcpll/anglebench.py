"""Angle bench"""

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fvcpll import bench, model, modelbench, simulator
from fvcpll.modelbench import bias_lines, cpu_seconds, pair_delay, say
from fvcpll.plant import Plant

ROOT = bench.ROOT
CODES = tuple(range(8))
T_REF = 1 / model.REF_HZ
TEST_MODULE = "angle_cases"
LOGIC = ROOT / "tests" / "logic"
SOURCE = ROOT / "rtl" / "pll_ctrl.sv"

# Run the FVC pair for four half-rate periods at code 0 and two at each later code
FIRST_PERIODS = 4
CODE_PERIODS = 2

# Hold the OTA outputs at mid-window and bracket the comparator within ±1 mV first
VCTRL_HOLD_V = 0.55
CMP_INPUTS_MV = (-0.75, -0.25, 0.25, 0.75)
CMP_WIDE_MV = (-8.0, -4.0, -2.0, 2.0, 4.0, 8.0)

# Clock the comparator as the logic does, at half the reference rate, and vote like its groups
CMP_VOTES = 3

# Force the total at ota_freq's input at code 4 to 4.5 sigma of the spread the architecture allows
PAIR_SIGMA_V = 1.1e-3
FORCED_SIGMAS = 4.5
FULL_SCALE_LSB = 511


class AngleBenchError(RuntimeError):
    pass


# Offsets and their closed forms

@dataclasses.dataclass
class Offsets:
    """Input offsets in the model's sense, in volts.

    pair_v is vf − vr at each code's timing of the two FVCs, ota_freq_v adds
    to vf − vr at ota_freq's input, ota_phase_v adds to V_LF − V_REF at each
    code's common mode, and cmp_v adds to the comparator's input difference.
    When cmp_inputs_v is given, the comparator decides from that table instead
    (cmp_high at each input, the nearest input deciding), and cmp_v is only
    the closed form's threshold.
    """

    pair_v: tuple
    ota_freq_v: float
    ota_phase_v: tuple
    cmp_v: float
    cmp_inputs_v: tuple = ()
    cmp_high: tuple = ()

    def __post_init__(self):
        inputs = self.cmp_inputs_v
        if len(inputs) != len(self.cmp_high):
            raise AngleBenchError(f"{len(inputs)} comparator inputs against {len(self.cmp_high)} decisions")
        if any(b <= a for a, b in zip(inputs, inputs[1:])) or not all(map(math.isfinite, inputs)):
            raise AngleBenchError("the comparator's inputs must be finite and rise")

    def to_json(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_json(cls, data):
        return cls(pair_v=tuple(data["pair_v"]), ota_freq_v=data["ota_freq_v"],
                   ota_phase_v=tuple(data["ota_phase_v"]), cmp_v=data["cmp_v"],
                   cmp_inputs_v=tuple(data.get("cmp_inputs_v", ())),
                   cmp_high=tuple(bool(h) for h in data.get("cmp_high", ())))

    def cmp_edges(self):
        """Inputs halfway between neighbouring table points, where the nearest point changes."""
        inputs = self.cmp_inputs_v
        return tuple(0.5 * (a + b) for a, b in zip(inputs, inputs[1:]))

    def cmp_decides_high(self, x):
        """The comparator's decision at input x (V_LF − V_REF, or the pair of another select)."""
        if not self.cmp_inputs_v:
            return x + self.cmp_v > 0
        index = sum(1 for edge in self.cmp_edges() if x > edge)
        return self.cmp_high[index]

    def frequency_side(self, code):
        """Total offset at ota_freq's input at this code."""
        return self.pair_v[code] + self.ota_freq_v

    def forced(self, target_v, code=4):
        """The same offsets with the pair shifted so that the total at ota_freq's input at code is target_v."""
        shift = target_v - self.frequency_side(code)
        return dataclasses.replace(self, pair_v=tuple(v + shift for v in self.pair_v))


def pair_at(offsets, theta_deg):
    """The pair's offset at any angle, periodic in the 720° of the half-rate clocks."""
    angles = [model.theta_set(code) for code in CODES]
    return float(np.interp(theta_deg % 720.0, angles, offsets.pair_v, period=720.0))


def trim_current(params, trim, code=1):
    """itrim's current into V_CTRL for a TRIM register value."""
    _, gm_p = params.gain(code)
    return params.itrim_sign * trim * params.itrim_lsb_a * gm_p / params.gm_p[1]


def lock_error_deg(params, offsets, code, trim, gain_code=1):
    """Lock angle less the programmed one, from the current balance at V_CTRL."""
    gm_f, gm_p = params.gain(gain_code)
    current = gm_f * offsets.frequency_side(code) + trim_current(params, trim, gain_code)
    lf_minus_ref = -current / gm_p - offsets.ota_phase_v[code]
    return 720.0 * lf_minus_ref / params.vdd


def balanced_trim(params, offsets, code, gain_code=1):
    """Trim, in LSB and not rounded, that brings the comparator's phase pair to its threshold."""
    gm_f, gm_p = params.gain(gain_code)
    needed = -gm_f * offsets.frequency_side(code) - gm_p * (offsets.ota_phase_v[code] - offsets.cmp_v)
    return needed / trim_current(params, 1, gain_code)


def input_referred_v(params, offsets, code, gain_code=1):
    """Untrimmed offset referred to ota_freq's input."""
    gm_f, gm_p = params.gain(gain_code)
    return offsets.frequency_side(code) + gm_p / gm_f * offsets.ota_phase_v[code]


# The loop model with the offsets

class OffsetLoop(model.Loop):
    """model.Loop with the measured offsets on its transconductors and comparator.

    The pair's offset follows the loop's own angle, because it comes from
    the relative timing of the two FVCs. ota_phase's offset enters as the
    current it adds, which is exact while the offset stays well inside
    ota_phase's ±0.3 V linear range.
    """

    def __init__(self, params, offsets, **kwargs):
        self.offsets = offsets
        super().__init__(params, **kwargs)

    def _ota_phase_lsb(self):
        p = self.params
        return p.gm_p[1] * self.offsets.ota_phase_v[self.angle_code] / (p.itrim_sign * p.itrim_lsb_a * self.vdd_scale)

    def _piece(self, dt, edges):
        p = self.params
        p.fvc_offset_v = pair_at(self.offsets, self.angle_deg()) + self.offsets.ota_freq_v
        code_trim = self.trim
        if self.en_p:
            self.trim = code_trim + self._ota_phase_lsb()
        try:
            super()._piece(dt, edges)
        finally:
            self.trim = code_trim

    def compare(self, select):
        # Show the comparator the FVC pair alone, without ota_freq's own offset
        p = self.params
        p.fvc_offset_v = pair_at(self.offsets, self.angle_deg())
        edges = self.offsets.cmp_edges()
        if not self.offsets.cmp_inputs_v:
            return super().compare(select)

        # Locate the model's input among the table's edges, one noise draw for the decision
        # The model keeps its comparator input to itself, so each edge is tried as an offset.
        noise = p.cmp_noise_v * self.rng.standard_normal()
        saved = p.cmp_offset_v, p.cmp_noise_v
        p.cmp_noise_v = 0.0
        index = 0
        try:
            for edge in edges:
                p.cmp_offset_v = noise - edge
                if super().compare(select) < 0:
                    break
                index += 1
        finally:
            p.cmp_offset_v, p.cmp_noise_v = saved
        return 1 if self.offsets.cmp_high[index] else -1


class OffsetPlant(Plant):
    """The logic bench's plant around OffsetLoop."""

    def __init__(self, params, offsets, n=20, band=0, angle_deg=None):
        params = dataclasses.replace(params, cmp_offset_v=offsets.cmp_v)
        super().__init__(params, n=n, band=band, angle_deg=angle_deg)
        self.loop = OffsetLoop(params, offsets, n=n, band=band, angle_deg=angle_deg)


# Transistor decks

def run_deck(setting, name, body):
    deck = setting.deck(f"angle_{name}", body)
    try:
        seconds = simulator.ngspice(setting, deck)
    except simulator.SimulationError as err:
        raise AngleBenchError(str(err)) from None
    return deck.with_suffix(".log").read_text(errors="replace"), seconds


def code_delay(code):
    """f2 behind r2 at a code's lock angle, within one 40 ns period of the half-rate clocks."""
    return pair_delay(model.theta_set(code))


def pair_schedule():
    """Delay of f2 in each half-rate period, codes 0 to 7 in turn, and the period read for each code."""
    return modelbench.pair_schedule([model.theta_set(code) for code in CODES], FIRST_PERIODS, CODE_PERIODS)


def fvc_pair(setting):
    """vf − vr averaged over one period at each code's timing, and the mean of vr at code 4."""
    delays, reads = pair_schedule()
    offsets, v_r, seconds = modelbench.fvc_pair(setting, delays, reads, "angle")
    return tuple(offsets), v_r[4], seconds


def ota_offsets(setting, v_f):
    """Input offsets of ota_freq at the FVC level and of ota_phase at each code's V_REF.

    A DC servo drives each input difference until the output current is zero,
    so one sweep of the common mode gives every code.
    """
    vdd = setting.vdd
    references = [vdd * (0.25 + code / 14) for code in CODES]
    step = vdd / 14
    body = f"""
vdd vdd 0 {vdd}
{bias_lines(vdd, ('ib_of', 'ib_op'))}
vg0 g0 0 dc {vdd}
vg1 g1 0 dc 0

* ota_freq about the FVC level, each input through a hold buffer's 200 Ohm
vcmf cmf 0 dc {v_f:.6f}
epf pf cmf xf 0 0.5
enf nf cmf xf 0 -0.5
rpf pf inpf 200
rnf nf innf 200
vof outf 0 dc {VCTRL_HOLD_V}
xota_f vdd 0 inpf innf en g0 g1 ib_of outf ota_freq

* ota_phase about V_REF, through the averaging filter's and the string's resistance
vcmp cmp 0 dc {references[0]:.6f}
epp pp cmp xp 0 0.5
enp np cmp xp 0 -0.5
rpp pp inpp 10k
rnp np innp 5k
vop outp 0 dc {VCTRL_HOLD_V}
xota_p vdd 0 inpp innp en g0 g1 ib_op outp ota_phase

* drive each input difference until the output current is zero, 1 V for every nA
* The servos are bounded, because an unbounded one at slow met the operating point
* with both inputs tens of kilovolts apart and the output saturated.
hsf sensef 0 vof 1e6
bsf xf 0 v=0.05*tanh(-1000*v(sensef)/0.05)
hsp sensep 0 vop 1e6
bsp xp 0 v=0.4*tanh(-1000*v(sensep)/0.4)
.nodeset v(xf)=0 v(xp)=0

.control
set noaskquit
dc vcmp {references[0]:.6f} {references[-1] + step / 2:.6f} {step:.6f}
let k = 0
while k < 8
  let zero = v(xp)[k]
  echo "zero_phase_$&k = $&zero"
  let k = k + 1
end
let zero = v(xf)[0]
echo "zero_freq = $&zero"
let residual = vecmax(abs(i(vop))) + vecmax(abs(i(vof)))
echo "residual_a = $&residual"
.endc
"""
    log, seconds = run_deck(setting, "otas", body)
    found = bench.figures(log)
    names = ["zero_freq", "residual_a"] + [f"zero_phase_{code}" for code in CODES]
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise AngleBenchError(f"the OTA deck printed no {name}; see angle_otas.log")
    if found["residual_a"] > 1e-10:
        raise AngleBenchError(f"the OTA servos left {found['residual_a'] * 1e9:.2f} nA on an output")
    # zero output current at an input difference x means an offset of −x in the model's sense
    return -found["zero_freq"], tuple(-found[f"zero_phase_{code}"] for code in CODES), seconds


def cmp_votes(setting, inputs_mv, name):
    """High decisions out of CMP_VOTES at each input of the phase pair, each input from its own operating point."""
    vdd = setting.vdd
    v_ref = vdd * (0.25 + 4 / 14)
    t_ref_ns = T_REF * 1e9
    first_rise_ns = 5 + t_ref_ns
    reads_ns = [first_rise_ns + 2 * t_ref_ns * k + t_ref_ns - 1 for k in range(CMP_VOTES)]
    points = " ".join(f"{x:g}" for x in inputs_mv)
    reads = "\n".join(f"  meas tran vote{k} find v(out) at={at:g}n\n  echo \"vote at $x mV, {k}: $&vote{k}\""
                      for k, at in enumerate(reads_ns))
    body = f"""
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
{bias_lines(vdd, ('ib_cmp',))}

* start the clock high, so the operating point is the auto-zero phase, then run it as the logic does
* The logic's cmp_clk is low for one reference cycle and high for the next. Each decision is read
* 1 ns before cmp_clk falls, where the logic samples it.
vck ck 0 pulse({vdd} 0 5n 50p 50p {t_ref_ns - 0.05:g}n {2 * t_ref_ns:g}n)
xbck clk ck vdig 0 sg13g2_buf_2
vsel s0i 0 dc {vdd}
xbs0 s0 s0i vdig 0 sg13g2_buf_2
xbs1 s1 0 vdig 0 sg13g2_buf_2

* phase pair about code 4's V_REF, through xorpd's tap and the string's resistance
vcm cm 0 dc {v_ref:.6f}
vxp xp cm dc 0
vxn xn cm dc 0
rlf xp vlf 10k
rrf xn vref 20k

* FVC pair, window taps and loop node at their lock levels
vfvc fvc 0 dc 0.55
rvr fvc vr 2k
rvf fvc vf 2k
vwl wl 0 dc 0.3
vwh wh 0 dc 0.8
rwl wl wlo 56k
rwh wh whi 67k
vcx cx 0 dc {VCTRL_HOLD_V}
rcx cx vctrl 1meg
ccx vctrl 0 20p

xcmp vdd 0 vr vf vlf vref vctrl wlo whi s0 s1 clk ib_cmp out cmp
xlo lo out vdig 0 sg13g2_buf_2

.save out
.control
set noaskquit
foreach x {points}
  let half = 0.5e-3*($x)
  alter vxp dc = $&half
  let half = -half
  alter vxn dc = $&half
  tran 0.2n {reads_ns[-1] + 1:g}n
{reads}
end
.endc
"""
    log, seconds = run_deck(setting, name, body)
    return parse_votes(log, inputs_mv, vdd, f"angle_{name}.log"), seconds


def parse_votes(log, inputs_mv, vdd, source="the log"):
    """High decisions at each input from the deck's vote lines; every vote must be there and at a rail."""
    found = re.findall(r"^vote at (\S+) mV, (\d+): (\S+)$", log, re.M)
    wanted = {(float(x), k) for x in inputs_mv for k in range(CMP_VOTES)}
    taken = {(float(x), int(k)) for x, k, _ in found}
    if len(found) != len(wanted) or taken != wanted:
        raise AngleBenchError(f"{source} gave {len(taken & wanted)} of the {len(wanted)} comparator decisions")
    votes = {float(x): 0 for x in inputs_mv}
    for x, _, level in found:
        level = float(level)
        if not math.isfinite(level) or 0.1 * vdd < level < 0.9 * vdd:
            raise AngleBenchError(f"the comparator's output at {x} mV sat at {level:.3f} V; see {source}")
        votes[float(x)] += level > vdd / 2
    return votes


def cmp_table(setting):
    """The phase pair's decisions as the logic's vote takes them, at every input that was run.

    Returns the inputs in volts, the decision at each, the threshold in the model's
    sense (from the first change from low to high) with half its grid step, the
    number of changes over the inputs and the CPU seconds.
    """
    votes, seconds = cmp_votes(setting, CMP_INPUTS_MV, "cmp")

    # Widen the table when it holds no single change, so the model need not guess beyond ±0.75 mV
    if vote_table(votes)["changes"] != 1:
        wide, more = cmp_votes(setting, CMP_WIDE_MV, "cmp_wide")
        votes.update(wide)
        seconds += more
    say("comparator votes (high of %d): %s" % (CMP_VOTES, ", ".join(f"{x:+g} mV {votes[x]}" for x in sorted(votes))))
    return dict(vote_table(votes), seconds=seconds)


def vote_table(votes):
    """Decisions, threshold and changes from the high votes at each input in mV, by the logic's majority."""
    inputs = sorted(votes)
    high = [votes[x] > CMP_VOTES // 2 for x in inputs]
    changes = sum(a != b for a, b in zip(high, high[1:]))

    # A table without a rise puts the threshold beyond its last input
    rises = [k for k in range(len(inputs) - 1) if not high[k] and high[k + 1]]
    if rises:
        k = rises[0]
        threshold, half_step = 0.5 * (inputs[k] + inputs[k + 1]), 0.5 * (inputs[k + 1] - inputs[k])
    else:
        threshold, half_step = (inputs[0], 0.0) if high[0] else (inputs[-1], 0.0)
    return dict(inputs_v=tuple(x * 1e-3 for x in inputs), high=tuple(high), cmp_v=-threshold * 1e-3,
                uncertainty_v=half_step * 1e-3, changes=changes)


# The logic around the model

def forced_sample(params, offsets):
    """The forced sample of the sign that asks more of the trim at code 4."""
    target = FORCED_SIGMAS * PAIR_SIGMA_V
    both = [offsets.forced(target), offsets.forced(-target)]
    return max(both, key=lambda sample: abs(balanced_trim(params, sample, 4)))


def run_logic(folder, corner, offsets, forced):
    """Cocotb on Icarus in a child process; returns the records of the angle cases."""
    setup = folder / "angle_setup.json"
    results = folder / "angle_results.jsonl"
    setup.write_text(json.dumps(dict(corner=corner, offsets=offsets.to_json(), forced=forced.to_json())))
    results.unlink(missing_ok=True)
    env = dict(os.environ, ANGLE_SETUP=str(setup), ANGLE_RESULTS=str(results),
               LOGIC_RESULTS=str(folder / "angle_cases.jsonl"), OMP_NUM_THREADS="1",
               PYTHONPATH=os.pathsep.join([str(ROOT), str(LOGIC), os.environ.get("PYTHONPATH", "")]))
    log = folder / "angle_cocotb.log"
    with open(log, "w") as handle:
        process = subprocess.Popen([sys.executable, "-m", "fvcpll.anglebench", "--child", str(folder)],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            handle.write(line)
            if line.startswith(("case ", "code ", "forced ")):
                say(line.rstrip())
        code = process.wait()
    records = []
    if results.exists():
        records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if code != 0 or not records:
        raise AngleBenchError(f"the logic's run failed; see {log}")
    return records


def child(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="pll_ctrl", build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), build_args=["-g2012"], always=True)
    runner.test(hdl_toplevel="pll_ctrl", test_module=TEST_MODULE, build_dir=folder / "sim",
                test_dir=folder, seed=1)


# Figures

def print_figures(params, offsets, cmp, records, cpu):
    sample = next((r for r in records if r["case"] == "sample"), None)
    forced = next((r for r in records if r["case"] == "forced"), None)
    if sample is None or forced is None:
        raise AngleBenchError("the logic's run left no sample or forced record")

    for code in CODES:
        say(f"pair_offset_code{code}_mv = {offsets.pair_v[code] * 1e3:.4f}")
    say(f"ota_freq_offset_mv = {offsets.ota_freq_v * 1e3:.4f}")
    for code in CODES:
        say(f"ota_phase_offset_code{code}_mv = {offsets.ota_phase_v[code] * 1e3:.4f}")
    say(f"cmp_offset_mv = {offsets.cmp_v * 1e3 + 0.0:.4f}")
    say(f"cmp_uncertainty_mv = {cmp['uncertainty_v'] * 1e3:.4f}")
    say(f"cmp_changes = {cmp['changes']}")

    say(f"untrimmed_offset_mv = {input_referred_v(params, offsets, 4) * 1e3:.4f}")
    say(f"untrimmed_offset_deg = {lock_error_deg(params, offsets, 4, 0):.3f}")

    errors = sample["errors_deg"]
    trims = sample["trims"]
    for code in CODES:
        key = str(code)
        if key in errors and key in trims:
            say(f"trim_code{code} = {trims[key]}")
            say(f"error_code{code}_deg = {errors[key]:.3f}")
    worst = max((abs(errors.get(str(code), math.inf)) for code in CODES), default=math.inf)
    if not sample["passed"]:
        worst = math.inf

    say(f"forced_offset_mv = {forced['offset_v'] * 1e3:.4f}")
    say(f"forced_searched = {int(forced['searched'])}")
    say(f"forced_trim_code = {forced['trim']}")
    say(f"forced_full_scale = {int(forced['full_scale'] or not forced['passed'])}")
    say(f"error_deg = {worst:.3f}")
    say(f"cpu_s = {cpu:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int, default=1, help="mismatch sample when the sign-off tool gives none")
    parser.add_argument("--child", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.child:
        child(Path(args.child))
        return 0
    os.nice(simulator.YIELD_NICENESS)

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    seed = int(os.environ.get("SIGNOFF_SEED", args.seed))
    if not os.environ.get("SIGNOFF_DIR"):
        os.environ["SIGNOFF_DIR"] = str(ROOT / "build" / "angle" / f"{corner}_seed{seed}")
    if corner not in model.DEFAULT_CORNERS:
        say(f"no model figures at corner {corner}; known: {', '.join(model.DEFAULT_CORNERS)}")
        return 1
    try:
        setting = simulator.Setting(corner)
        if not os.environ.get("SIGNOFF_HEADER"):
            setting.header = bench.header(corner, seed)
        params = model.corner_defaults(corner)
        say(f"angle bench at {corner}, mismatch seed {seed}, run folder {setting.folder}")

        say("running the FVC pair through the eight codes' timings")
        pair, v_r, seconds = fvc_pair(setting)
        say(f"FVC pair done in {seconds:.1f} CPU-s, vr = {v_r:.4f} V")

        say("running the OTA offset sweeps")
        ota_freq, ota_phase, seconds = ota_offsets(setting, v_r)
        say(f"OTA sweeps done in {seconds:.1f} CPU-s")

        say("running the comparator's phase pair")
        cmp = cmp_table(setting)
        say(f"comparator done in {cmp['seconds']:.1f} CPU-s")

        offsets = Offsets(pair_v=pair, ota_freq_v=ota_freq, ota_phase_v=ota_phase, cmp_v=cmp["cmp_v"],
                          cmp_inputs_v=cmp["inputs_v"], cmp_high=cmp["high"])
        forced = forced_sample(params, offsets)
        say("running the logic's trim search on the model")
        records = run_logic(setting.folder, corner, offsets, forced)
        print_figures(params, offsets, cmp, records, cpu_seconds())
    except (AngleBenchError, modelbench.ModelBenchError, simulator.SimulationError, model.ModelError) as err:
        say(f"angle bench failed: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
