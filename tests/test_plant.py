"""Plant behind the logic's pins"""

import math

import pytest

from fvcpll import model
from fvcpll.plant import DIV_OFF, DividerPort, OutputDivider, Plant, trim_value


def pins(**changes):
    base = dict(en=1, preset=0, en_f=1, en_p=1, gain=1, band=5, angle=4, trim=0, ramp=8,
                n=20, n_req=0, div=DIV_OFF, div_req=0)
    base.update(changes)
    return base


@pytest.fixture(scope="module")
def params():
    try:
        return model.corner_defaults("typ")
    except (KeyError, model.ModelError) as error:
        pytest.skip(f"no typ figures in the model: {error}")


def test_trim_pins_are_sign_and_magnitude():
    assert trim_value(0) == 0
    assert trim_value(5) == 5
    assert trim_value(0x200 | 5) == -5
    assert trim_value(0x1FF) == 511
    assert trim_value(0x3FF) == -511


def test_handshake_takes_the_word_after_its_latency():
    port = DividerPort("N", 20, latency=60e-9)
    assert not port.watch(0.0, 0, 18)
    assert not port.watch(40e-9, 1, 18)
    assert port.word == 20
    assert port.watch(120e-9, 1, 18)
    assert (port.word, port.ack) == (18, 1)
    assert not port.violations


def test_handshake_flags_a_word_that_moves_before_capture():
    port = DividerPort("OUTDIV", 3, latency=60e-9)
    port.watch(0.0, 1, 1)
    port.watch(40e-9, 1, 2)
    assert port.violations


def test_output_divider_pulses_are_never_short():
    divider = OutputDivider()
    for code in (0, 1, 2, 0, DIV_OFF, 2):
        ratio = divider.switch(0.0, code, 1e9)
        assert ratio >= 1.0
    assert divider.frequency(1e9) == pytest.approx(0.25e9)
    assert math.isfinite(divider.shortest_ratio)


def test_controls_reach_the_loop(params):
    plant = Plant(params, n=20, band=0, angle_deg=385.7)
    plant.apply(pins(preset=2, en_f=0, en_p=0, gain=3, band=6, angle=2, trim=0x200 | 7, ramp=9))
    loop = plant.loop
    assert (loop.preset, loop.en_f, loop.en_p, loop.gain_code) == (2, False, False, 3)
    assert (loop.band, loop.angle_code, loop.trim, loop.ramp_code) == (6, 2, -7, 9)


def test_disabled_core_holds_the_preset(params):
    plant = Plant(params)
    plant.apply(pins(en=0))
    assert plant.loop.preset == 1
    assert not plant.loop.en_f and not plant.loop.en_p


def test_fb4_alternates_and_follows_the_ring(params):
    plant = Plant(params, n=20, band=5, angle_deg=385.7)
    plant.apply(pins(preset=1, en_f=0, en_p=0))
    plant.advance(4e-6)
    events = list(plant.events)
    levels = [level for _, level in events]
    times = [time for time, _ in events]
    assert levels[0] == 1
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert all(b > a for a, b in zip(times, times[1:]))
    rises = [time for time, level in events if level == 1]
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    assert 1 / period == pytest.approx(plant.loop.frequency() / 80, rel=0.02)


def test_alignment_delays_fb4_by_whole_reference_periods(params):
    plant = Plant(params, n=20, band=5, angle_deg=385.7)
    plant.apply(pins(preset=1, en_f=0, en_p=0))
    plant.align(3 * 20e-9)
    assert plant.delay == pytest.approx(60e-9)
    plant.align(4 * 20e-9)
    assert plant.delay == 0.0


def test_counter_takes_n_through_the_handshake(params):
    plant = Plant(params, n=20, band=5, angle_deg=385.7)
    plant.handshakes(0.0, pins(n=18, n_req=1))
    assert plant.loop.n == 20
    n_ack, _ = plant.handshakes(80e-9, pins(n=18, n_req=1))
    assert (plant.loop.n, n_ack) == (18, 1)
