"""Analog core at the logic's pins"""

import collections
import math

from fvcpll import model

DIV_OFF = 3
DIVISIONS = {0: 1, 1: 2, 2: 4}


def trim_value(bits):
    """Signed trim from the sign-and-magnitude pins trim[9:0]."""
    magnitude = bits & 0x1FF
    return -magnitude if bits & 0x200 else magnitude


class DividerPort:
    """The divider side of a whole-word handshake.

    The word is taken a few clocks after the request toggles and the
    acknowledge follows. The word may move while no request is open, but a
    word that moves between the request and the capture is a violation,
    because the divider may take any mix of old and new bits.
    """

    def __init__(self, name, word, latency):
        self.name = name
        self.word = word
        self.latency = latency
        self.req = 0
        self.ack = 0
        self.pending = None
        self.violations = []
        self.history = [(0.0, word)]

    def watch(self, time, req, word):
        """Follow the pins at time; returns True when the acknowledge toggles."""
        if self.pending is not None:
            start, offered = self.pending
            if word != offered:
                self.violations.append((time, f"{self.name} moved from {offered} to {word} before its capture"))
                self.pending = (start, word)
            if time - start >= self.latency:
                self.word = word
                self.history.append((time, word))
                self.pending = None
                self.ack ^= 1
                return True
            return False
        if req != self.req:
            self.req = req
            self.pending = (time, word)
        return False


class OutputDivider:
    """outdiv's two-flop select: the old clock stops low, the new one starts on its own falling edge."""

    def __init__(self):
        self.code = DIV_OFF
        self.shortest_ratio = math.inf
        self.switches = []

    def switch(self, time, code, f_vco):
        """Take a new code at time; returns the shortest pulse around the switch over half the faster clock's period."""
        old, self.code = self.code, code
        if old == code:
            return math.inf
        periods = [DIVISIONS[c] / f_vco for c in (old, code) if c != DIV_OFF]
        if not periods:
            return math.inf
        # old clock runs to its second falling edge, low until the new clock's second falling edge
        pulses = [p / 2 for p in periods]
        gap = sum(2 * p for p in periods)
        pulses.append(gap)
        ratio = min(pulses) / (min(periods) / 2)
        self.shortest_ratio = min(self.shortest_ratio, ratio)
        self.switches.append((time, old, code, ratio))
        return ratio

    def frequency(self, f_vco):
        if self.code == DIV_OFF:
            return 0.0
        return f_vco / DIVISIONS[self.code]


class Plant:
    """model.Loop behind the core's pins, with the divider ends of both handshakes.

    Model time runs from an r4 rising edge of the logic, because the core's
    XOR takes the logic's r4. After a reset the logic's r4 may start on
    another reference cycle, and fb4 is then delivered that many reference
    periods late, which is what the XOR and the samples see.
    """

    def __init__(self, params, n=20, band=0, angle_deg=None):
        self.params = params
        self.loop = model.Loop(params, n=n, band=band, angle_deg=angle_deg)
        self.ref_period = 1 / params.f_ref
        self.delay = 0.0
        self.n_port = DividerPort("N", n, latency=3 * self.ref_period)
        self.div_port = DividerPort("OUTDIV", DIV_OFF, latency=3 * self.ref_period)
        self.outdiv = OutputDivider()
        self.phase_path_dead = False
        self.last_rise = None
        self.events = collections.deque()
        self.last_period = 4 * n / 1e9

    def align(self, model_time_of_r4):
        """Delay fb4 so that the logic's r4, rising at this model time, lines up with the model's."""
        cycles = round(model_time_of_r4 * self.params.f_ref) % 4
        self.delay = cycles * self.ref_period

    def apply(self, pins):
        """Set the loop's controls from the logic's pins (a dict of ints)."""
        loop = self.loop
        loop.preset = pins["preset"] if pins["en"] else 1
        loop.en_f = bool(pins["en_f"]) and bool(pins["en"])
        loop.en_p = bool(pins["en_p"]) and bool(pins["en"]) and not self.phase_path_dead
        loop.gain_code = pins["gain"]
        loop.band = pins["band"]
        loop.angle_code = pins["angle"]
        loop.trim = trim_value(pins["trim"])
        loop.ramp_code = pins["ramp"]

    def handshakes(self, time, pins):
        """Divider ends of the N and OUTDIV handshakes; returns the acknowledge bits."""
        if self.n_port.watch(time, pins["n_req"], pins["n"]):
            if 10 <= self.n_port.word <= 20:
                self.loop.n = self.n_port.word
            else:
                self.n_port.violations.append((time, f"N = {self.n_port.word} reached the counter"))
        if self.div_port.watch(time, pins["div_req"], pins["div"]):
            self.outdiv.switch(time, self.div_port.word, self.loop.frequency())
        return self.n_port.ack, self.div_port.ack

    def advance(self, t_until):
        """Run the model to t_until and queue fb4's changes as (time, level) in self.events.

        A fall is placed halfway to the next rise. The last rise's fall is
        guessed from the period before it and moved once the next rise is
        known, which is why the queue stays open past t_until.
        """
        for rise in self.loop.advance(t_until):
            rise += self.delay
            if self.last_rise is not None:
                self.last_period = rise - self.last_rise
                if self.events and self.events[-1][1] == 0 and self.events[-1][0] >= rise - 1e-12:
                    self.events[-1][0] = 0.5 * (self.last_rise + rise)
            self.last_rise = rise
            self.events.append([rise, 1])
            self.events.append([rise + self.last_period / 2, 0])
        return self.events

    def compare(self, select):
        return 1 if self.loop.compare(select) > 0 else 0

    def output_frequency(self):
        return self.outdiv.frequency(self.loop.frequency())
