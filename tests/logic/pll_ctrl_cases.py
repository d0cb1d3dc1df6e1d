"""Control logic cases around the loop model"""

import dataclasses
import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from fvcpll import model
from fvcpll.plant import DIV_OFF, Plant

REF_PS = 20_000
CHUNK_PS = 40_000
ANGLE_LIMIT_DEG = 5.0
FLL_ERROR_LIMIT = 1e-3
STEP_US = 2

# register addresses
CTRL, N, OUTDIV, BAND, ANGLE, GAIN, TRIM_LO, TRIM_HI, STATUS, RAMP = range(10)
ENABLE, PLL, START = 1, 2, 4
MANUAL_BAND, MANUAL_GAIN, MANUAL_TRIM, MANUAL_RAMP = 8, 16, 32, 64
LOCKED, LOST, CAL_FAIL, TRIM_LIMIT, BAD_WRITE = 1, 2, 4, 8, 16
STATE_NAMES = ("idle", "bias", "ramp", "band", "fll", "window", "gain_lo", "gain_hi", "fll2", "pll", "trim",
               "angle", "final", "run", "hop", "fail")

RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")
# The comparator's and itrim's senses from the logic bench's transistor run, else the model's
SENSES = json.loads(os.environ.get("LOGIC_SENSES", "{}"))
gain_records = {}


def value(signal):
    return int(signal.value)


def ps_of(seconds):
    return int(round(seconds * 1e12))


def us(microseconds):
    return "never" if microseconds is None else f"{microseconds:.0f}"


def lock_error_deg(angle, code):
    return float(model.wrap_deg(angle - model.theta_set(code)))


class Harness:
    """The logic, its reference and the plant, with the checks of one case."""

    def __init__(self, dut, name, corner="typ", n=20, angle_deg=None, **overrides):
        self.dut = dut
        self.name = name
        params = model.corner_defaults(corner)
        senses = dict(cmp_senses=tuple(SENSES["cmp_senses"]), itrim_sign=SENSES["itrim_sign"]) if SENSES else {}
        self.params = dataclasses.replace(params, **senses, **overrides)
        self.n = n
        self.angle_deg = angle_deg
        self.failures = []
        self.notes = []
        self.trace = []
        self.plant = None
        self.t0 = 0
        self.running = False
        self.preset_with_ota = 0
        self.states = []

    # checks and results

    def check(self, condition, text):
        if not condition:
            self.failures.append(text)
        return condition

    def note(self, text):
        self.notes.append(text)

    def finish(self):
        if self.plant:
            violations = self.plant.n_port.violations + self.plant.div_port.violations
            for time, text in violations[:3]:
                self.failures.append(f"{text} at {time * 1e6:.2f} us")
            self.check(self.preset_with_ota == 0, "an OTA enabled while V_CTRL was preset")
            self.check(self.output_while_off() == 0, "output running while clk_ok was low")
        passed = not self.failures
        record = dict(case=self.name, passed=passed, failures=self.failures, notes=self.notes,
                      sim_us=get_sim_time("us"))
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        detail = "; ".join(self.failures if self.failures else self.notes)
        print(f"case {self.name}: {'pass' if passed else 'FAIL'} ({detail})", flush=True)

    # bus

    async def write(self, address, data):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.wr.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.wr.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        await Timer(1, unit="ns")
        return value(self.dut.rdata)

    async def status(self):
        return await self.read(STATUS)

    async def trim_register(self):
        low = await self.read(TRIM_LO)
        high = await self.read(TRIM_HI)
        word = (high << 8) | low
        return word - 1024 if word & 0x200 else word

    # reset and start

    async def reset(self, hold_ns=100):
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(hold_ns, unit="ns")
        dut.rst_n.value = 1

    def make_plant(self, n):
        return Plant(self.params, n=n, band=0, angle_deg=self.angle_deg)

    async def power_up(self):
        dut = self.dut
        for name in ("addr", "wdata", "wr", "fb4", "cmp_out", "n_ack", "div_ack"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(Clock(dut.clk, REF_PS, unit="ps").start())
        await self.reset()
        await RisingEdge(dut.r4)
        self.t0 = get_sim_time("ps")
        self.plant = self.make_plant(value(dut.n))
        self.running = True
        await Timer(1, unit="ns")
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.comparator())

    async def start(self, mode_pll=True, n=None, outdiv=0, angle=4, extra=0):
        await self.power_up()
        await self.write(N, self.n if n is None else n)
        await self.write(OUTDIV, outdiv)
        await self.write(ANGLE, angle)
        await self.write(CTRL, ENABLE | (PLL if mode_pll else 0) | extra)
        await self.write(CTRL, ENABLE | (PLL if mode_pll else 0) | START | extra)

    # plant

    def model_time(self, ps=None):
        return ((get_sim_time("ps") if ps is None else ps) - self.t0) * 1e-12

    def pins(self):
        dut = self.dut
        return dict(en=value(dut.en), preset=value(dut.preset), en_f=value(dut.en_f), en_p=value(dut.en_p),
                    gain=value(dut.gain), band=value(dut.band), angle=value(dut.angle), trim=value(dut.trim),
                    ramp=value(dut.ramp), n=value(dut.n), n_req=value(dut.n_req), div=value(dut.div),
                    div_req=value(dut.div_req), clk_ok=value(dut.clk_ok), locked=value(dut.locked))

    async def drive(self):
        dut = self.dut
        plant = self.plant
        while self.running:
            now = get_sim_time("ps")
            pins = self.pins()
            if pins["preset"] and (pins["en_f"] or pins["en_p"]):
                self.preset_with_ota += 1
            state = value(dut.state)
            if not self.states or self.states[-1][1] != state:
                self.states.append((self.model_time(now), state))
            plant.apply(pins)
            n_ack, div_ack = plant.handshakes(self.model_time(now), pins)
            dut.n_ack.value = n_ack
            dut.div_ack.value = div_ack
            plant.advance(self.model_time(now + CHUNK_PS))
            loop = plant.loop
            self.trace.append((self.model_time(now), loop.frequency(), plant.output_frequency(),
                               pins["clk_ok"], pins["locked"], loop.angle_deg(), loop.vctrl, loop.n))
            end = now + CHUNK_PS
            while plant.events and self.t0 + ps_of(plant.events[0][0]) < end:
                time, level = plant.events.popleft()
                wait = self.t0 + ps_of(time) - get_sim_time("ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                dut.fb4.value = level
            wait = end - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, unit="ps")

    async def comparator(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.cmp_clk)
            select = value(dut.cmp_sel)
            decision = self.plant.compare(select) if select <= 4 else 0
            await Timer(1, unit="ns")
            dut.cmp_out.value = decision

    async def realign(self):
        """After a reset the logic's r4 may start on another reference cycle."""
        await RisingEdge(self.dut.r4)
        self.plant.align(self.model_time())

    # waits

    async def wait_us(self, microseconds):
        await Timer(int(microseconds * 1e6), unit="ps")

    async def wait_for(self, condition, limit_us):
        """Poll every STEP_US until condition() holds; returns the time taken or None."""
        start = get_sim_time("us")
        for _ in range(int(limit_us / STEP_US) + 1):
            if await condition():
                return get_sim_time("us") - start
            await self.wait_us(STEP_US)
        return None

    async def locked(self):
        return bool(await self.status() & LOCKED) and value(self.dut.clk_ok) == 1

    async def wait_lock(self, limit_us=900):
        taken = await self.wait_for(self.locked, limit_us)
        self.check(taken is not None, f"no lock within {limit_us} us")
        return taken

    # figures from the trace

    def timeline(self):
        """Entry time of each step of the first calibration, in microseconds."""
        entries = {}
        for time, state in self.states:
            entries.setdefault(STATE_NAMES[state], time * 1e6)
        return ", ".join(f"{name} {time:.1f}" for name, time in entries.items())

    def angle_error(self, code):
        return lock_error_deg(self.plant.loop.angle_deg(), code)

    def frequency_error(self, n):
        return self.plant.loop.frequency() / (n * self.params.f_ref) - 1

    def output_above(self, since_s, limits):
        """Largest output frequency over its programmed value after since_s; limits is a list of (time, f)."""
        worst = -math.inf
        for time, _, f_out, *_ in self.trace:
            if time < since_s or f_out == 0:
                continue
            limit = [f for t, f in limits if t <= time][-1]
            worst = max(worst, f_out / limit - 1)
        return worst

    def output_while_off(self, since_s=0.0, grace_s=300e-9):
        """Time with the output running although clk_ok had been low for longer than grace_s."""
        bad = 0.0
        low_since = None
        for time, _, f_out, clk_ok, *_ in self.trace:
            if time < since_s:
                continue
            if clk_ok:
                low_since = None
                continue
            if low_since is None:
                low_since = time
            if f_out > 0 and time - low_since > grace_s:
                bad += CHUNK_PS * 1e-12
        return bad


async def normal_start(dut, name, corner, n, mode_pll=True, angle=4, **overrides):
    bench = Harness(dut, name, corner=corner, n=n, **overrides)
    await bench.start(mode_pll=mode_pll, angle=angle)
    taken = await bench.wait_lock()
    return bench, taken


async def record_start(bench, taken, n, angle=4):
    status = await bench.status()
    band = await bench.read(BAND)
    gain = await bench.read(GAIN)
    ramp = await bench.read(RAMP)
    trim = await bench.trim_register()
    bench.check(status & (CAL_FAIL | LOST) == 0, f"status {status:#04x}")
    if taken is not None:
        error = bench.angle_error(angle)
        frequency = bench.frequency_error(n)
        bench.check(abs(error) <= ANGLE_LIMIT_DEG, f"angle {error:+.1f} deg from the set one")
        bench.check(abs(frequency) < FLL_ERROR_LIMIT, f"frequency error {frequency * 100:+.3f} %")
        bench.note(f"locked at {bench.model_time() * 1e6:.0f} us, band {band}, gain {gain}, ramp {ramp}, "
                   f"trim {trim}, angle {error:+.1f} deg")
    return band, gain


# cases

async def start_case(dut, corner, n, offset=0.0):
    name = f"start_{corner}_n{n}" + (f"_{offset * 1e3:+.0f}mv" if offset else "")
    bench, taken = await normal_start(dut, name, corner, n, fvc_offset_v=offset)
    band, gain = await record_start(bench, taken, n)
    bench.note("steps entered at (us): " + bench.timeline())
    if not offset:
        gain_records[corner] = (bench.params, band, n, gain)
    bench.finish()


@cocotb.test()
async def start_typ_n10(dut):
    await start_case(dut, "typ", 10)


@cocotb.test()
async def start_slow_n10(dut):
    await start_case(dut, "slow", 10)


@cocotb.test()
async def start_fast_n10(dut):
    await start_case(dut, "fast", 10)


# N = 20 last at each corner, so the gain check reads those bands
@cocotb.test()
async def start_typ_n20(dut):
    await start_case(dut, "typ", 20)


@cocotb.test()
async def start_slow_n20(dut):
    await start_case(dut, "slow", 20)


@cocotb.test()
async def start_fast_n20(dut):
    await start_case(dut, "fast", 20)


@cocotb.test()
async def start_typ_n20_offset_plus(dut):
    await start_case(dut, "typ", 20, 3e-3)


@cocotb.test()
async def start_typ_n20_offset_minus(dut):
    await start_case(dut, "typ", 20, -3e-3)


@cocotb.test()
async def gain_code_matches_model(dut):
    bench = Harness(dut, "gain_code")
    for corner in ("typ", "slow", "fast"):
        if not bench.check(corner in gain_records, f"no start at {corner}"):
            continue
        params, band, n, gain = gain_records[corner]
        counts = model.gain_counts(params, band, n)
        expected = model.gain_code(*counts)
        bench.check(gain == expected, f"{corner}: GAIN {gain}, model {expected} from counts {counts}")
        bench.note(f"{corner} band {band}: GAIN {gain}, model {expected}, counts {counts[0]} and {counts[1]}")
    bench.finish()


async def fll_start_case(dut, corner, offset):
    name = f"start_fll_{corner}_n20" + (f"_{offset * 1e3:+.0f}mv" if offset else "")
    bench, taken = await normal_start(dut, name, corner, 20, mode_pll=False, fvc_offset_v=offset)
    if taken is not None:
        locked_at = bench.model_time() * 1e6
        await bench.wait_us(20)
        error = bench.frequency_error(20)
        status = await bench.status()
        bench.check(status & (CAL_FAIL | LOST) == 0, f"status {status:#04x}")
        bench.check(abs(error) < FLL_ERROR_LIMIT, f"frequency error {error * 100:+.3f} %")
        bench.check(value(dut.en_p) == 0, "en_p high in FLL-only mode")
        bench.note(f"locked at {locked_at:.0f} us, band {await bench.read(BAND)}, frequency error "
                   f"{error * 100:+.4f} %, trim {await bench.trim_register()}")
    bench.note("steps entered at (us): " + bench.timeline())
    bench.finish()


@cocotb.test()
async def start_fll_typ(dut):
    await fll_start_case(dut, "typ", 0.0)


@cocotb.test()
async def start_fll_slow(dut):
    await fll_start_case(dut, "slow", 0.0)


@cocotb.test()
async def start_fll_fast(dut):
    await fll_start_case(dut, "fast", 0.0)


@cocotb.test()
async def start_fll_offset_plus(dut):
    await fll_start_case(dut, "typ", 3e-3)


@cocotb.test()
async def start_fll_offset_minus(dut):
    await fll_start_case(dut, "typ", -3e-3)


async def hop_case(dut, name, n_from, n_to, ring_scale):
    bench, taken = await normal_start(dut, name, "typ", n_from, mode_pll=False, ring_scale=ring_scale)
    if taken is None:
        bench.finish()
        return
    band_from = await bench.read(BAND)
    hop_time = bench.model_time()
    await bench.write(N, n_to)
    relock = await bench.wait_lock(400)
    band_to = await bench.read(BAND)
    # the programmed frequency changes when the counter takes the new N
    limits = [(time, word * bench.params.f_ref) for time, word in bench.plant.n_port.history]
    above = bench.output_above(0.0, limits)
    taken_at = [time for time, word in bench.plant.n_port.history if word == n_to and time >= hop_time]
    if bench.check(bool(taken_at), "the counter never took the new N"):
        running = [f_out for time, _, f_out, *_ in bench.trace if abs(time - taken_at[0]) < 50e-9]
        bench.check(not any(running), "output running when the counter took the new N")
    bench.check(above <= 0.002, f"clk_out {above * 100:.2f} % above the programmed frequency")
    bench.check(bench.plant.loop.n == n_to, f"counter at N = {bench.plant.loop.n}")
    if relock is not None:
        error = bench.frequency_error(n_to)
        bench.check(abs(error) < FLL_ERROR_LIMIT, f"frequency error {error * 100:+.3f} % after the hop")
        bench.note(f"band {band_from} to {band_to}, output back {us(relock)} us after the write, "
                   f"highest output {above * 100:+.2f} % of programmed")
    bench.finish()


# ring scales that start each hop from the lower and from the upper of two neighbouring bands

@cocotb.test()
async def hop_up_from_lower_band(dut):
    await hop_case(dut, "hop_18_to_20_ring_x1.00", 18, 20, 1.0)


@cocotb.test()
async def hop_up_from_upper_band(dut):
    await hop_case(dut, "hop_18_to_20_ring_x0.95", 18, 20, 0.95)


@cocotb.test()
async def hop_down_from_upper_band(dut):
    await hop_case(dut, "hop_20_to_18_ring_x1.00", 20, 18, 1.0)


@cocotb.test()
async def hop_down_from_lower_band(dut):
    await hop_case(dut, "hop_20_to_18_ring_x1.12", 20, 18, 1.12)


@cocotb.test()
async def writes_during_calibration(dut):
    bench = Harness(dut, "writes_during_calibration")
    await bench.start()
    await bench.wait_us(20)
    bench.check((await bench.status()) >> 5 in (1, 2), "calibration not running at 20 us")
    written = bench.model_time()
    await bench.write(N, 18)
    await bench.write(ANGLE, 2)
    await bench.wait_us(100)
    n_during = bench.plant.loop.n
    await bench.wait_lock(600)
    above = bench.output_above(written, [(0.0, 18 * bench.params.f_ref)])
    bench.check(above <= 0.002, f"clk_out {above * 100:.2f} % above 18 x 50 MHz after the write")
    bench.check(n_during == 20, f"counter at N = {n_during} during calibration")
    bench.check(bench.plant.loop.n == 18, f"counter at N = {bench.plant.loop.n} at the end")
    bench.check(value(dut.angle) == 2, f"angle pins {value(dut.angle)}")
    error = bench.angle_error(2)
    bench.check(abs(error) <= ANGLE_LIMIT_DEG, f"angle {error:+.1f} deg")
    bench.check(abs(bench.frequency_error(18)) < FLL_ERROR_LIMIT, "frequency off at N = 18")
    bench.note(f"calibrated at N = 20, running at N = 18 by {bench.model_time() * 1e6:.0f} us, "
               f"code 2, angle {error:+.1f} deg")
    bench.finish()


@cocotb.test()
async def output_divider(dut):
    bench, taken = await normal_start(dut, "output_divider", "typ", 20)
    if taken is not None:
        for code in (1, 2, 0, 2, 1):
            await bench.write(OUTDIV, code)
            await bench.wait_us(2)
            bench.check(bench.plant.outdiv.code == code, f"outdiv at {bench.plant.outdiv.code}, not {code}")
        shortest = bench.plant.outdiv.shortest_ratio
        bench.check(shortest >= 1.0, f"shortest pulse {shortest:.2f} of the faster half period")
        bench.note(f"{len(bench.plant.outdiv.switches)} switches, shortest pulse {shortest:.2f} "
                   f"of the faster clock's half period")
    bench.finish()


@cocotb.test()
async def angle_writes(dut):
    bench, taken = await normal_start(dut, "angle_writes", "typ", 20)
    if taken is not None:
        results = []
        for code, expect_pin in ((0, 0), (7, 0), (0, 0), (6, 6), (7, 7), (0, 7)):
            await bench.write(ANGLE, code)
            await bench.wait_us(90)
            pin = value(dut.angle)
            bench.check(pin == expect_pin, f"write {code}: angle pins {pin}, expected {expect_pin}")
            error = bench.angle_error(pin)
            bench.check(abs(error) <= ANGLE_LIMIT_DEG, f"write {code}: angle {error:+.1f} deg off")
            bench.check(await bench.locked(), f"write {code}: not locked")
            results.append(f"{code}->{pin} {error:+.1f}")
        bench.note("code->tap angle error: " + ", ".join(results))
    bench.finish()


async def ramp_case(dut, name, ratio, expected):
    bench = Harness(dut, name, vtap_ratio=ratio)
    await bench.start()
    taken = await bench.wait_for(lambda: _state_at_least(bench, 2), 60)
    ramp = await bench.read(RAMP)
    bench.check(taken is not None, "ramp trim did not finish")
    bench.check(ramp == expected, f"RAMP {ramp}, expected {expected}")
    bench.note(f"RAMP {ramp} with the tap at {ratio:.3f} of V_DD")
    bench.finish()


async def _state_at_least(bench, summary):
    return (await bench.status()) >> 5 >= summary


@cocotb.test()
async def ramp_low_end(dut):
    await ramp_case(dut, "ramp_low_end", 0.30, 0)


@cocotb.test()
async def ramp_high_end(dut):
    await ramp_case(dut, "ramp_high_end", 0.62, 15)


@cocotb.test()
async def manual_settings(dut):
    bench = Harness(dut, "manual_settings")
    await bench.power_up()
    manual = MANUAL_BAND | MANUAL_GAIN | MANUAL_TRIM | MANUAL_RAMP
    await bench.write(CTRL, manual)
    for address, word in ((BAND, 5), (GAIN, 2), (TRIM_LO, 0xF6), (TRIM_HI, 3), (RAMP, 7), (N, 20), (OUTDIV, 0)):
        await bench.write(address, word)
    await bench.write(CTRL, manual | ENABLE | PLL | START)
    taken = await bench.wait_lock(400)
    pins = bench.pins()
    bench.check((pins["band"], pins["gain"], pins["ramp"]) == (5, 2, 7),
                f"band, gain and ramp pins {pins['band']}, {pins['gain']}, {pins['ramp']}")
    bench.check(await bench.trim_register() == -10, f"trim {await bench.trim_register()}")
    trim_pins = bench.plant.loop.trim
    await bench.wait_us(40)
    bench.check(bench.plant.loop.trim == trim_pins == -10, "trim moved in manual mode")
    bench.note(f"locked {us(taken)} us after start with band 5, gain 2, trim -10, ramp 7, "
               f"angle {bench.angle_error(4):+.1f} deg")
    bench.finish()


@cocotb.test()
async def calibration_fails(dut):
    bench = Harness(dut, "cal_fail", ring_scale=0.35)
    await bench.start()
    taken = await bench.wait_for(lambda: _flag(bench, CAL_FAIL), 600)
    bench.check(taken is not None, "cal_fail never set")
    await bench.wait_us(5)
    bench.check(value(dut.clk_ok) == 0, "clk_ok high")
    bench.check(bench.plant.outdiv.code == DIV_OFF, "output divider not off")
    bench.check(not (await bench.status()) & LOCKED, "locked set")
    bench.note(f"cal_fail {us(taken)} us after start, band {await bench.read(BAND)}")
    bench.finish()


async def _flag(bench, mask):
    return bool(await bench.status() & mask)


@cocotb.test()
async def loss_of_lock(dut):
    bench, taken = await normal_start(dut, "loss_of_lock", "typ", 20)
    if taken is not None:
        # kick V_CTRL as a disturbance would
        bench.plant.loop.vctrl += 0.15
        seen = await bench.wait_for(lambda: _flag(bench, LOST), 40)
        bench.check(seen is not None, "lost not set after a 150 mV kick")
        bench.check(value(dut.clk_ok) == 0 or seen is None, "clk_ok stayed high")
        relock = await bench.wait_lock(600)
        bench.check(bool(await bench.status() & LOST), "lost not sticky")
        await bench.write(STATUS, LOST)
        bench.check(not (await bench.status()) & LOST, "lost not cleared by writing one")
        bench.note(f"lost {us(seen)} us after the kick, locked again {us(relock)} us later")
    bench.finish()


@cocotb.test()
async def slipping_loop(dut):
    bench, taken = await normal_start(dut, "slip_43deg_per_us", "typ", 20)
    if taken is not None:
        # ota_phase dead and an FVC offset step: the frequency loop alone holds fb 43 deg/us slow
        params = bench.plant.params
        loop = bench.plant.loop
        fraction = 43e6 / (360 * params.f_ref)
        step = (params.fvc(1.0) - params.fvc(1.0 + fraction)) * params.ramp_scale(loop.ramp_code)
        start = bench.model_time()
        angle_start = loop.angle_deg()
        bench.plant.phase_path_dead = True
        params.fvc_offset_v += step
        await bench.wait_us(4)
        rate = float(model.wrap_deg(loop.angle_deg() - angle_start)) / ((bench.model_time() - start) * 1e6)
        seen = await bench.wait_for(lambda: _flag(bench, LOST), 60)
        bench.check(seen is not None, "slip not detected")
        bench.check(abs(abs(rate) - 43) < 8, f"slip {rate:.0f} deg/us, not 43")
        relocked = await bench.wait_for(bench.locked, 200)
        bench.check(relocked is None, f"locked again after {us(relocked)} us while slipping")
        seen = None if seen is None else seen + 4
        bench.note(f"offset step {step * 1e3:.2f} mV, slip {rate:.0f} deg/us, lost {us(seen)} us after the step, "
                   f"no lock while slipping")
    bench.finish()


@cocotb.test()
async def ring_at_three_times(dut):
    # ring at three times the target with V_CTRL at 0 V in band 0, so fb4 runs at 37.5 MHz
    params = model.corner_defaults("typ")
    scale = 3 * 20 * params.f_ref / params.ring(0, 0.0)
    bench = Harness(dut, "ring_x3", ring_scale=scale)
    await bench.start()
    ever = await bench.wait_for(bench.locked, 300)
    bench.check(ever is None, f"locked at {us(ever)} us with the ring at three times the target")
    status = await bench.status()
    bench.check(bool(status & CAL_FAIL), "cal_fail not set")
    bench.note(f"ring x{scale:.1f}, {bench.plant.loop.frequency() / 1e6:.0f} MHz, status {status:#04x}, "
               f"band {await bench.read(BAND)}")
    bench.finish()


@cocotb.test()
async def bad_writes(dut):
    bench = Harness(dut, "bad_writes")
    await bench.power_up()
    await bench.write(N, 16)
    for word in (9, 21, 31, 0, 255):
        await bench.write(N, word)
        bench.check(await bench.read(N) == 16, f"N = {word} was taken")
        bench.check(bool(await bench.status() & BAD_WRITE), f"N = {word} did not set bad_write")
    await bench.write(STATUS, BAD_WRITE)
    bench.check(not (await bench.status()) & BAD_WRITE, "bad_write not cleared")
    for word in (10, 20):
        await bench.write(N, word)
        bench.check(await bench.read(N) == word, f"N = {word} refused")
    bench.check(not (await bench.status()) & BAD_WRITE, "a good N set bad_write")
    bench.note("N = 9, 21, 31, 0, 255 refused, 10 and 20 taken")
    bench.finish()


@cocotb.test()
async def reset_mid_run(dut):
    bench, taken = await normal_start(dut, "reset_mid_run", "typ", 20)
    if taken is not None:
        await bench.reset(hold_ns=50)
        await Timer(1, unit="ns")
        expected = {CTRL: 0, N: 20, OUTDIV: 3, ANGLE: 4, GAIN: 1, STATUS: 0, RAMP: 8}
        for address, reset_value in expected.items():
            got = await bench.read(address)
            bench.check(got == reset_value, f"register {address} reads {got} after reset")
        bench.check(value(dut.clk_ok) == 0 and value(dut.en_f) == 0 and value(dut.en_p) == 0,
                    "outputs not at reset")
        await bench.realign()
        await bench.write(CTRL, ENABLE | PLL)
        await bench.write(CTRL, ENABLE | PLL | START)
        relock = await bench.wait_lock()
        if relock is not None:
            error = bench.angle_error(4)
            bench.check(abs(error) <= ANGLE_LIMIT_DEG, f"angle {error:+.1f} deg after the restart")
            bench.note(f"locked again {us(relock)} us after the restart, angle {error:+.1f} deg")
    bench.finish()


@cocotb.test()
async def trim_at_full_scale(dut):
    # itrim's unit at a fifth of its value, so a 5 mV FVC offset needs more than full scale
    typ = model.corner_defaults("typ")
    bench, taken = await normal_start(dut, "trim_limit", "typ", 20, fvc_offset_v=-5e-3,
                                      itrim_lsb_a=typ.itrim_lsb_a / 5)
    trim = await bench.trim_register()
    status = await bench.status()
    bench.check(abs(trim) == 511, f"trim {trim}")
    bench.check(bool(status & TRIM_LIMIT), "trim_limit not set")
    bench.check(value(dut.clk_ok) == 1, "output stopped")
    bench.note(f"trim {trim}, status {status:#04x}, clk_ok {value(dut.clk_ok)}, "
               f"angle {bench.angle_error(4):+.0f} deg")
    bench.finish()


@cocotb.test()
async def warming_die(dut):
    # 2e-4 A/s is about 20 degrees a millisecond at typ
    bench, taken = await normal_start(dut, "warming_die", "typ", 20, drift_a_per_s=2e-4)
    if taken is not None:
        trim_start = await bench.trim_register()
        worst = 0.0
        for _ in range(30):
            await bench.wait_us(20)
            worst = max(worst, abs(bench.angle_error(4)))
        trim_end = await bench.trim_register()
        bench.check(worst <= ANGLE_LIMIT_DEG, f"angle {worst:.1f} deg off while warming")
        bench.check(await bench.locked(), "lock lost while warming")
        bench.note(f"trim {trim_start} to {trim_end} over 600 us, worst angle error {worst:.1f} deg")
    bench.finish()
