"""Comparator and trim senses on transistors"""

import re

from fvcpll import model, simulator
from fvcpll.modelbench import bias_lines

# Selects that the cmp cell decodes, with the common level of their first and second inputs as a
# share of V_DD: the FVC pair, V_LF against V_REF at code 4, and V_CTRL against wlo and whi
SELECTS = {0: 0.56 / 1.2, 1: 0.25 + 4 / 14, 2: model.WINDOW_RATIOS[0], 3: model.WINDOW_RATIOS[1]}
PAIRS = {0: ("vf", "vr"), 1: ("vlf", "vref"), 2: ("vctrl", "wlo"), 3: ("vctrl", "whi")}
STEP_MV = 5.0
VOTES = 3
T_REF_NS = 1e9 / model.REF_HZ
TRIM_REGISTER = 256
# itrim at gain code 1 gives about 7.5 nA a LSB, so 256 LSB must give well over this
TRIM_LEAST_A = 0.5e-6


class SenseError(RuntimeError):
    pass


def trim_pins(register):
    """trim[9:0] as the logic drives them: sign on t9, magnitude below."""
    magnitude = abs(register)
    bits = {f"t{k}": (magnitude >> k) & 1 for k in range(9)}
    bits["t9"] = 1 if register < 0 else 0
    return bits


def read_times_ns():
    """Each decision is read 1 ns before cmp_clk falls, where the logic samples it."""
    first_rise = 5 + T_REF_NS
    return [first_rise + 2 * T_REF_NS * k + T_REF_NS - 1 for k in range(VOTES)]


def inputs(select, x_v, vdd):
    """DC levels of every comparator input for one select, its first input x_v above its second."""
    level = SELECTS[select] * vdd
    first, second = PAIRS[select]
    levels = {name: SELECTS[other] * vdd for other, pair in PAIRS.items() for name in pair}
    levels["vctrl"] = 0.55 * vdd / 1.2
    if first == "vctrl":
        levels[second] = level
        levels[first] = level + x_v
    else:
        levels[first] = level + x_v / 2
        levels[second] = level - x_v / 2
    return levels


def deck_body(vdd):
    t_ref = T_REF_NS
    reads = read_times_ns()
    runs = []
    for select in SELECTS:
        for sign in (1, -1):
            x_mv = sign * STEP_MV
            alters = [f"alter vsel0 dc = {vdd * (select & 1)}", f"alter vsel1 dc = {vdd * (select >> 1)}"]
            alters += [f"alter vs_{name} dc = {level:.6f}" for name, level in inputs(select, x_mv * 1e-3, vdd).items()]
            measures = [f"meas tran vote{k} find v(out) at={at:g}n\necho \"select {select} at {x_mv:+g} mV, vote {k}: $&vote{k}\""
                        for k, at in enumerate(reads)]
            runs.append("\n".join(alters + [f"tran 0.2n {reads[-1] + 1:g}n"] + measures))
    trim_sources = "\n".join(f"v{pin} {pin} 0 dc {vdd * bit}" for pin, bit in trim_pins(TRIM_REGISTER).items())
    return f"""
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
{bias_lines(vdd, ('ib_cmp', 'ib_tr'))}

* clock high at the start, the auto-zero phase, then as the logic runs it at 25 MHz
vck ck 0 pulse({vdd} 0 5n 50p 50p {t_ref - 0.05:g}n {2 * t_ref:g}n)
xbck clk ck vdig 0 sg13g2_buf_2
vsel0 s0i 0 dc 0
vsel1 s1i 0 dc 0
xbs0 s0 s0i vdig 0 sg13g2_buf_2
xbs1 s1 s1i vdig 0 sg13g2_buf_2

* inputs through the source resistance of the blocks that drive them in the core
vs_vr svr 0 dc 0
vs_vf svf 0 dc 0
vs_vlf svlf 0 dc 0
vs_vref svref 0 dc 0
vs_vctrl svctrl 0 dc 0
vs_wlo swlo 0 dc 0
vs_whi swhi 0 dc 0
rvr svr vr 2k
rvf svf vf 2k
rlf svlf vlc 10k
rrf svref vref 20k
rcx svctrl vctrl 1k
ccx vctrl 0 20p
rwl swlo wlo 56k
rwh swhi whi 67k
xcmp vdd 0 vr vf vlc vref vctrl wlo whi s0 s1 clk ib_cmp out cmp
xlo lo out vdig 0 sg13g2_buf_2

* itrim at a positive register, gain code 1, out held at mid-window
{trim_sources}
vg0 g0 0 dc {vdd}
vg1 g1 0 dc 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 g0 g1 ib_tr tout itrim
vhold tout 0 dc 0.55

.save out i(vhold)
.control
set noaskquit
op
let isrc = i(vhold)
echo "itrim_current = $&isrc"
{chr(10).join(runs)}
.endc
"""


def parse(log, vdd, source="the log"):
    """Senses from the deck's log: +1 or -1 for each select, and the sign of itrim's current.

    i(vhold) is the current that itrim sources into its output. Every vote
    must be there and at a rail, and each select must decide high at one
    sign of its input and low at the other.
    """
    found = re.findall(r"^select (\d) at ([+-]\S+) mV, vote (\d): (\S+)$", log, re.M)
    wanted = {(select, sign * STEP_MV, k) for select in SELECTS for sign in (1, -1) for k in range(VOTES)}
    taken = {(int(s), float(x), int(k)) for s, x, k, _ in found}
    if len(found) != len(wanted) or taken != wanted:
        raise SenseError(f"{source} gave {len(taken & wanted)} of the {len(wanted)} comparator decisions")
    high = {}
    for select, x, _, level in found:
        level = float(level)
        if not (abs(level) < 0.1 * vdd or abs(level - vdd) < 0.1 * vdd):
            raise SenseError(f"select {select} at {x} mV left the output at {level:.3f} V; see {source}")
        key = (int(select), float(x) > 0)
        high[key] = high.get(key, 0) + (level > vdd / 2)
    senses = []
    for select in SELECTS:
        above, below = high[(select, True)] > VOTES // 2, high[(select, False)] > VOTES // 2
        if above == below:
            raise SenseError(f"select {select} decided {'high' if above else 'low'} at both signs of ±{STEP_MV:g} mV")
        senses.append(1 if above else -1)
    current = re.search(r"^itrim_current = (\S+)$", log, re.M)
    if current is None:
        raise SenseError(f"{source} printed no itrim_current")
    current = float(current.group(1))
    if not abs(current) >= TRIM_LEAST_A:
        raise SenseError(f"itrim gave {current * 1e9:.1f} nA at TRIM = {TRIM_REGISTER}, under {TRIM_LEAST_A * 1e9:.0f}")
    return dict(cmp_senses=tuple(senses), itrim_sign=1 if current > 0 else -1, itrim_current_a=current)


def measure(corner="typ"):
    """Run the sense deck at the corner that signoff gives, or at corner by hand."""
    setting = simulator.Setting(corner)
    deck = setting.deck("senses", deck_body(setting.vdd))
    try:
        seconds = simulator.ngspice(setting, deck)
    except simulator.SimulationError as err:
        raise SenseError(str(err)) from None
    found = parse(deck.with_suffix(".log").read_text(errors="replace"), setting.vdd, str(deck.with_suffix(".log")))
    return dict(found, cpu_s=seconds)


def model_senses(found):
    """The model's selects with the measured ones in place; the ramp select is not in the cmp cell."""
    defaults = model.Params.__dataclass_fields__["cmp_senses"].default
    return tuple(found["cmp_senses"]) + tuple(defaults[len(found["cmp_senses"]):])


def mismatches(found):
    """Selects and the trim whose measured sense differs from the model's default."""
    fields = model.Params.__dataclass_fields__
    cmp_defaults = fields["cmp_senses"].default
    wrong = [f"select {select}" for select, sense in enumerate(found["cmp_senses"]) if sense != cmp_defaults[select]]
    if found["itrim_sign"] != fields["itrim_sign"].default:
        wrong.append("itrim")
    return wrong
