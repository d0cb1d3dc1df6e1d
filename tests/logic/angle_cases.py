"""Trim search over the eight angle codes"""

import json
import os

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from fvcpll import anglebench, model
from pll_ctrl_cases import (ANGLE, CAL_FAIL, CTRL, ENABLE, LOST, MANUAL_TRIM, PLL, REF_PS, STATE_NAMES, TRIM_HI,
                            TRIM_LIMIT, TRIM_LO, Harness, value)

RUN = STATE_NAMES.index("run")
ANGLE_STEP = STATE_NAMES.index("angle")
FAIL = STATE_NAMES.index("fail")

# Write the codes in this order after the start at code 4, never 0 and 7 in a row
CODE_ORDER = (4, 5, 6, 7, 3, 2, 1, 0)
START_LIMIT_US = 900
STEP_LIMIT_US = 150
SETTLE_US = 4.0
# Stop the hold short of the first tracking step, 12 us after the search ends
HOLD_US = 11.5
POLL_NS = 200


def setup():
    with open(os.environ["ANGLE_SETUP"]) as handle:
        data = json.load(handle)
    offsets = anglebench.Offsets.from_json(data["offsets"])
    return data["corner"], offsets, anglebench.Offsets.from_json(data["forced"])


def save(record):
    with open(os.environ["ANGLE_RESULTS"], "a") as handle:
        handle.write(json.dumps(record) + "\n")


class AngleHarness(Harness):
    """The logic bench's harness with the offsets in its plant."""

    def __init__(self, dut, name, corner, offsets):
        super().__init__(dut, name, corner=corner)
        self.offsets = offsets

    def make_plant(self, n):
        return anglebench.OffsetPlant(self.params, self.offsets, n=n, band=0, angle_deg=self.angle_deg)

    async def wait_state(self, wanted, limit_us):
        """Poll the sequencer until it reaches one of the wanted states; returns it, or None."""
        end = get_sim_time("ns") + limit_us * 1e3
        while get_sim_time("ns") < end:
            state = value(self.dut.state)
            if state in wanted:
                return state
            await Timer(POLL_NS, unit="ns")
        return None

    async def held_error(self, code):
        """Mean angle error over the hold that follows a search, and whether the state stayed put."""
        entered = self.model_time()
        await self.wait_us(HOLD_US)
        start = entered + SETTLE_US * 1e-6
        angles = np.array([entry[5] for entry in self.trace if entry[0] >= start])
        if angles.size == 0:
            return None
        errors = model.wrap_deg(angles - model.theta_set(code))
        return float(np.mean(errors))

    async def restore_trim(self, trim):
        """Write a trim back through the manual bit, then hand the trim to the logic again."""
        word = trim & 0x3FF
        await self.write(CTRL, ENABLE | PLL | MANUAL_TRIM)
        await self.write(TRIM_HI, word >> 8)
        await self.write(TRIM_LO, word & 0xFF)
        await self.write(CTRL, ENABLE | PLL)

    async def record_code(self, code):
        error = await self.held_error(code)
        trim = await self.trim_register()
        status = await self.status()
        self.check(value(self.dut.state) == RUN, f"code {code}: sequencer left the running state")
        self.check(status & (LOST | CAL_FAIL) == 0, f"code {code}: status {status:#04x}")
        self.check(error is not None, f"code {code}: no angle recorded")
        shown = "none" if error is None else f"{error:+.2f} deg"
        print(f"code {code}: trim {trim}, angle error {shown}", flush=True)
        return error, trim


@cocotb.test()
async def sample(dut):
    corner, offsets, _ = setup()
    bench = AngleHarness(dut, "sample", corner, offsets)
    errors, trims = {}, {}

    # Calibrate at code 4
    await bench.start(angle=4)
    reached = await bench.wait_state({RUN, FAIL}, START_LIMIT_US)
    if bench.check(reached == RUN, f"no lock at code 4 within {START_LIMIT_US} us"):
        bench.note("steps entered at (us): " + bench.timeline())

        # Step through the codes, each short search from the code-4 trim as at start-up
        for code in CODE_ORDER:
            if code != 4:
                await bench.restore_trim(trims[4])
                await bench.write(ANGLE, code)
                left = await bench.wait_state({ANGLE_STEP}, 2)
                back = await bench.wait_state({RUN}, STEP_LIMIT_US)
                if not bench.check(left is not None and back is not None, f"code {code}: no short search"):
                    break
            errors[code], trims[code] = await bench.record_code(code)
            if errors[code] is None:
                break

    save(dict(case="sample", passed=not bench.failures and len(errors) == 8,
              errors_deg={str(c): e for c, e in errors.items() if e is not None},
              trims={str(c): t for c, t in trims.items()}))
    bench.finish()


@cocotb.test()
async def forced(dut):
    corner, _, offsets = setup()
    bench = AngleHarness(dut, "forced", corner, offsets)

    # Stop once the full search at code 4 is over, which is all the forced sample asks
    await bench.start(angle=4)
    reached = await bench.wait_state({ANGLE_STEP, FAIL}, START_LIMIT_US)
    trim = await bench.trim_register()
    status = await bench.status()
    full_scale = bool(status & TRIM_LIMIT) or abs(trim) >= anglebench.FULL_SCALE_LSB
    searched = reached == ANGLE_STEP
    if reached == FAIL:
        bench.check(False, f"cal_fail before the trim search, status {status:#04x}; steps: {bench.timeline()}")
    else:
        bench.check(searched, f"no trim search within {START_LIMIT_US} us")
    bench.check(not full_scale, f"trim at full scale ({trim})")

    offset = offsets.frequency_side(4)
    expected = anglebench.balanced_trim(bench.plant.params, offsets, 4)
    print(f"forced {offset * 1e3:+.2f} mV: trim {trim} ({expected:+.1f} balances in closed form), "
          f"searched {int(searched)}, full scale {int(full_scale)}", flush=True)
    save(dict(case="forced", passed=not bench.failures, searched=searched, trim=trim, full_scale=full_scale,
              offset_v=offset))
    bench.finish()
