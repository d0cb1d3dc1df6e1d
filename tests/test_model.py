"""Phase-domain model"""

import dataclasses
import math

import numpy as np
import pytest

from fvcpll import model


def say(text):
    print(text, flush=True)


def flat_ring(kv=0.9, f_1v=1e9, v_lock=0.6):
    """Eight bands with one constant K_V, band b at 1.1^(b-5) of band 5."""
    volts = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
    table = tuple(tuple(f_1v * 1.1 ** (b - 5) * math.exp(kv * (v - v_lock)) for v in volts) for b in range(8))
    return volts, table


def ideal_params(**changes):
    """A loop with an ideal FVC (V = 0.5 V · f_ref/f), a clean ring and no noise but what a test adds."""
    volts, table = flat_ring()
    ratios = (0.5, 0.75, 1.0, 1.25, 2.0, 4.0)
    flat = (np.array([1e3, 1e9]), np.array([0.0, 0.0]))
    base = model.Params(
        corner="test", vdd=1.2, ring_volts=volts, ring_hz=table,
        fvc_ratios=ratios, fvc_volts=tuple(0.5 / r for r in ratios), td=1e-12, fvc_noise_v=0.0,
        gm_f=(140e-6, 200e-6, 280e-6, 400e-6), gm_p=(4.2e-6, 6e-6, 8.4e-6, 12e-6),
        i_max_f=1.0, i_max_p=1.0, rc_poles_hz=(1e12, 2e12), itrim_lsb_a=6e-6 * 1.2 / 720 * 0.75,
        spectra={name: flat for name in ("ota_freq", "ota_phase", "xorpd", "vref", "itrim")}
        | {"ring": (np.array([1e3, 1e9]), np.array([-300.0, -300.0]))},
        sample_noise=False,
    )
    return dataclasses.replace(base, **changes)


def test_fll_crossover_and_margin_in_closed_form():
    p = ideal_params()
    kv = 0.9
    wc = model.omega_c(p, kv, 1)
    assert wc == pytest.approx(kv * 200e-6 * 0.5 / 20e-12, rel=2e-3)
    f_c, pm = model.crossover(p, kv, 1, "fll")
    delay = 0.5 / p.f_ref + p.td + 0.5 * p.t_s
    say(f"fll: f_c {f_c / 1e6:.4f} MHz, pm {pm:.2f} deg")
    assert f_c == pytest.approx(wc / (2 * math.pi), rel=5e-3)
    assert pm == pytest.approx(90 - 360 * f_c * delay, abs=0.3)


def test_pll_crossover_and_margin_in_closed_form():
    p = ideal_params()
    kv = 0.9
    wc = model.omega_c(p, kv, 1)
    wz = model.omega_z(p, 1)
    assert wz == pytest.approx(6e-6 * 1.2 / (2 * 200e-6 * 0.5 / p.f_ref), rel=2e-3)
    delay = 0.5 / p.f_ref + p.td + 0.5 * p.t_s

    # Solve |(wc/jw)(exp(-jw delay) + wz/jw)| = 1, the sampled FVC taken as its mean delay
    def loop_gain(w):
        return wc / (1j * w) * (np.exp(-1j * w * delay) + wz / (1j * w))

    low, high = 1e5, 1e8
    for _ in range(100):
        w = math.sqrt(low * high)
        low, high = (w, high) if abs(loop_gain(w)) > 1 else (low, w)
    expected_pm = 180 + math.degrees(np.angle(loop_gain(w)))
    f_c, pm = model.crossover(p, kv, 1, "pll")
    say(f"pll: f_c {f_c / 1e6:.4f} MHz against {w / 2 / math.pi / 1e6:.4f}, pm {pm:.2f} against {expected_pm:.2f}")
    assert f_c == pytest.approx(w / (2 * math.pi), rel=5e-3)
    assert pm == pytest.approx(expected_pm, abs=0.3)


def test_gain_code_moves_omega_c_and_not_omega_z():
    p = ideal_params()
    assert model.omega_c(p, 0.9, 3) == pytest.approx(2 * model.omega_c(p, 0.9, 1), rel=1e-9)
    assert model.omega_z(p, 3) == pytest.approx(model.omega_z(p, 1), rel=1e-9)


def test_ring_line_of_a_known_spectrum():
    # A loop far too weak to act leaves the ring's own noise at the output
    p = ideal_params(gm_f=(1e-15,) * 4, gm_p=(1e-15,) * 4,
                     spectra=ideal_params().spectra | {"ring": (np.array([1e3, 1e9]), np.array([-100.0, -100.0]))})
    vctrl = p.lock_vctrl(5, 1e9)
    lines, _, _ = model.jitter_lines(p, 5, vctrl, 1, "pll", points=2000)
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    say(f"flat -100 dBc/Hz: {lines['ring'] * 1e12:.3f} ps against {expected * 1e12:.3f}")
    assert lines["ring"] == pytest.approx(expected, rel=0.01)

    # 1/f² at -100 dBc/Hz at 1 MHz
    slope = (np.array([1e3, 1e9]), np.array([-100.0 + 60, -100.0 - 60]))
    p = dataclasses.replace(p, spectra=p.spectra | {"ring": slope})
    lines, _, _ = model.jitter_lines(p, 5, vctrl, 1, "pll", points=4000)
    expected = math.sqrt(2e-10 * 1e12 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9)
    say(f"1/f^2: {lines['ring'] * 1e12:.3f} ps against {expected * 1e12:.3f}")
    assert lines["ring"] == pytest.approx(expected, rel=0.01)


def test_fvc_sampling_line_against_its_closed_form():
    # With omega_c far above omega_z the loop acts as one pole at omega_z on this noise
    sigma = 40e-6
    p = ideal_params(fvc_noise_v=sigma, gm_p=(1.05e-6,) * 4, c_c=5e-12)
    vctrl = p.lock_vctrl(5, 1e9)
    wz = model.omega_z(p, 1)
    assert model.omega_c(p, p.kv(5, vctrl), 1) > 50 * wz
    lines, _, _ = model.jitter_lines(p, 5, vctrl, 1, "pll", points=3000)
    v_f = 0.5
    f_z = wz / (2 * math.pi)
    # One pole at f_z on the held samples' density 2 sigma² T_S, from 10 kHz up
    expected = math.sqrt(2 * sigma ** 2 * p.t_s / v_f ** 2 / wz ** 2 * f_z * (math.pi / 2 - math.atan(10e3 / f_z)))
    say(f"fvc line {lines['fvc_fb'] * 1e12:.3f} ps against {expected * 1e12:.3f}, f_z {wz / 2 / math.pi / 1e3:.1f} kHz")
    assert lines["fvc_fb"] == pytest.approx(expected, rel=0.05)
    assert lines["fvc_ref"] == pytest.approx(lines["fvc_fb"], rel=1e-9)


def test_fll_settling_of_a_first_order_loop():
    # A slow loop, so that the sampling delay is negligible against 1/omega_c
    p = ideal_params(c_c=200e-12)
    band = 5
    vctrl = p.lock_vctrl(band, 18 * p.f_ref)
    kv = p.kv(band, vctrl)
    wc = model.omega_c(p, kv, 1)
    settle, _, _ = model.fll_settle(p, band, 1, t_stop=30e-6)
    # ln f moves as d e/dt = -omega_c (1 - exp(-e)) from e = ln 0.9 to ln 0.999
    steps = np.linspace(math.log(0.9), math.log(0.999), 20001)
    expected = float(np.trapezoid(1 / (wc * (np.exp(-steps) - 1)), steps))
    say(f"fll settle {settle * 1e6:.3f} us against {expected * 1e6:.3f} us")
    assert settle == pytest.approx(expected, rel=0.05)


def test_settle_time_of_an_exponential():
    times = np.linspace(0, 10e-6, 100001)
    values = 1 - 0.1 * np.exp(-times / 1e-6)
    assert model.settle_time(times, values, 1.0, 1e-3) == pytest.approx(1e-6 * math.log(100), rel=1e-3)
    assert math.isinf(model.settle_time(times, np.full_like(times, 2.0), 1.0, 1e-3))


def test_xor_restores_below_the_fold_and_slips_beyond_it():
    p = ideal_params()
    theta = model.theta_set(4)
    fold = 1440 - theta
    vctrl = p.lock_vctrl(5, 20 * p.f_ref)
    results = {}
    for start in (fold - 100, fold + 100):
        _, angles, _ = model.simulate(p, 30e-6, vctrl, start, 5, "pll", 20, angle_code=4)
        results[start] = angles[-1]
        say(f"start {start:.1f} deg: end {angles[-1]:.1f} deg unwrapped")
    assert results[fold - 100] == pytest.approx(theta, abs=3)
    assert results[fold + 100] == pytest.approx(theta + 1440, abs=3)


def test_pll_holds_the_programmed_angle_at_every_code():
    p = ideal_params()
    vctrl = p.lock_vctrl(5, 20 * p.f_ref)
    for code in (0, 7):
        _, angles, _ = model.simulate(p, 20e-6, vctrl, model.theta_set(code) + 30, 5, "pll", 20, angle_code=code)
        assert model.wrap_deg(angles[-1] - model.theta_set(code)) == pytest.approx(0, abs=1)


def test_trim_moves_the_angle_by_its_lsb():
    # 100 LSB of 0.75 degrees sink from V_CTRL, so the phase path sources it back 75 degrees later
    p = ideal_params()
    vctrl = p.lock_vctrl(5, 20 * p.f_ref)
    theta = model.theta_set(4)
    _, plain, _ = model.simulate(p, 30e-6, vctrl, theta, 5, "pll", 20)
    _, trimmed, _ = model.simulate(p, 30e-6, vctrl, theta, 5, "pll", 20, trim=100)
    moved = trimmed[-1] - plain[-1]
    say(f"100 LSB moved the angle by {moved:.2f} deg")
    assert moved == pytest.approx(75.0, rel=0.03)


def sine_pair(amplitude=3e-3, points=16):
    """A pair offset table shaped like the core's: zero at 0° and 360°, −amplitude at 180°."""
    angles = tuple(720.0 * k / points for k in range(points))
    return angles, tuple(-amplitude * math.sin(math.pi * a / 360.0) for a in angles)


def test_pair_offset_interpolates_over_the_half_rate_period():
    angles, offsets = sine_pair()
    p = ideal_params(pair_angles_deg=angles, pair_offsets_v=offsets)
    assert p.pair_offset(180.0) == pytest.approx(-3e-3)
    assert p.pair_offset(180.0 + 720.0) == pytest.approx(-3e-3)
    # between the last point and 720° the table wraps to its first point
    assert p.pair_offset(697.5) == pytest.approx(0.5 * offsets[-1])
    # at a point of the table the slope is the chord's on either side
    assert p.pair_slope(360.0) == pytest.approx(3e-3 * math.sin(math.pi / 8) / 45, rel=1e-9)
    assert ideal_params().pair_offset(200.0) == 0.0


def test_pair_offset_pulls_the_lock_angle_to_the_current_balance():
    # gm_f·pair(θ) + gm_p·V_DD·(θ − θ_set)/720 = 0 at the lock angle
    angles, offsets = sine_pair()
    p = ideal_params(pair_angles_deg=angles, pair_offsets_v=offsets)
    gm_f, gm_p = p.gain(1)
    theta_set = model.theta_set(4)

    def balance(theta):
        return gm_f * p.pair_offset(theta) + gm_p * p.vdd * (theta - theta_set) / 720

    low, high = 360.0, theta_set
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if balance(middle) < 0 else (low, middle)
    vctrl = p.lock_vctrl(5, 20 * p.f_ref)
    _, angles_run, _ = model.simulate(p, 40e-6, vctrl, theta_set, 5, "pll", 20)
    say(f"lock angle {angles_run[-1]:.2f} deg against {low:.2f} in closed form (set {theta_set:.2f})")
    assert angles_run[-1] == pytest.approx(low, abs=0.5)
    assert low < theta_set - 5


@pytest.mark.parametrize("angles, offsets", [((0.0,), (0.0,)), ((0.0, 360.0), (0.0,)), ((0.0, 720.0), (0.0, 0.0)),
                                             ((360.0, 0.0), (0.0, 0.0)), ((0.0, 360.0), (0.0, math.nan))])
def test_garbled_pair_tables_fail(angles, offsets):
    with pytest.raises(model.ModelError):
        ideal_params(pair_angles_deg=angles, pair_offsets_v=offsets)

@pytest.mark.parametrize("lo, hi, code", [
    (200, 253, 0), (200, 252, 1), (200, 238, 1), (200, 237, 2), (200, 227, 2), (200, 226, 3),
    (253, 200, 3), (0, 0, 3), (100, 400, 0),
])
def test_gain_code_thresholds(lo, hi, code):
    assert model.gain_code(lo, hi) == code


def test_gain_counts_pick_code_one_for_the_plan_ring():
    # K_V of 0.87 /V at 1 GHz gives d near 44.6 at V_DD = 1.2 V
    volts, table = flat_ring(kv=0.87, v_lock=0.55)
    p = ideal_params(ring_volts=volts, ring_hz=table)
    lo, hi = model.gain_counts(p, 5, 20)
    assert hi - lo in (44, 45)
    assert model.gain_code(lo, hi) == 1


def test_loop_interface_and_edges():
    p = model.corner_defaults("typ")
    loop = model.Loop(p, n=20, band=5)
    assert loop.vctrl == pytest.approx(0.55, abs=1e-9)
    edges = loop.advance(1e-6)
    assert loop.time == pytest.approx(1e-6)
    # fb4 runs at f/(4N) with the OTAs off
    expected = loop.frequency() / 80 * 1e-6
    assert len(edges) == pytest.approx(expected, abs=1)
    assert all(0 <= e <= 1e-6 for e in edges)
    loop.preset = 3
    loop.advance(3e-6)
    assert loop.vctrl == pytest.approx(13 / 24 * 1.2, abs=1e-3)
    assert loop.compare(2) == 1 and loop.compare(3) == -1
    # Partial steps keep the time exact
    loop.advance(3e-6 + 13e-9)
    assert loop.time == pytest.approx(3e-6 + 13e-9)


def test_ring_scale_changes_the_count():
    p = model.corner_defaults("typ")
    counts = []
    for scale in (1.0, 3.0):
        loop = model.Loop(dataclasses.replace(p, ring_scale=scale), n=20, band=5, angle_deg=0.0)
        counts.append(len(loop.advance(2e-6)))
    assert counts[1] == pytest.approx(3 * counts[0], abs=2)


def test_corner_defaults_cover_every_band():
    for corner in ("typ", "slow", "fast"):
        p = model.corner_defaults(corner)
        assert len(p.ring_hz) == 8
        assert p.ring(0, 0.3) < p.ring(7, 0.8)


def test_missing_or_garbled_inputs_fail():
    good = ideal_params()
    with pytest.raises(model.ModelError):
        dataclasses.replace(good, ring_hz=good.ring_hz[:7])
    with pytest.raises(model.ModelError):
        dataclasses.replace(good, fvc_volts=(0.5, math.nan, 0.4, 0.3, 0.2, 0.1))
    with pytest.raises(model.ModelError):
        dataclasses.replace(good, gm_f=(1e-4, 2e-4, 3e-4))
    with pytest.raises(model.ModelError):
        dataclasses.replace(good, td=-1e-9)
    spectra = dict(good.spectra)
    del spectra["ota_phase"]
    with pytest.raises(model.ModelError):
        model.jitter_lines(dataclasses.replace(good, spectra=spectra), 5, 0.6, 1, "pll")
    with pytest.raises(model.ModelError):
        model.gain_code(200.5, 240)
    with pytest.raises(model.ModelError):
        model.gain_code(-1, 40)
    with pytest.raises(model.ModelError):
        model.corner_defaults("nominal")
    loop = model.Loop(good, n=20, band=5)
    loop.n = 9
    with pytest.raises(model.ModelError):
        loop.advance(1e-7)


def test_worst_band_end_in_both_orders():
    from fvcpll import modelbench
    assert modelbench.worst_in_window([0.3, 1.0], 0.4, 1.5) == 0.3
    assert modelbench.worst_in_window([1.0, 0.3], 0.4, 1.5) == 0.3
    assert modelbench.worst_in_window([0.5, 1.45], 0.4, 1.5) == 1.45
    assert modelbench.worst_in_window([1.45, 0.5], 0.4, 1.5) == 1.45


def test_trim_bits_carry_sign_and_magnitude():
    from fvcpll import modelbench
    bits = modelbench.trim_bits(132)
    assert [k for k in range(9) if bits[f"t{k}"]] == [2, 7] and bits["t9"] == 1
    bits = modelbench.trim_bits(-256)
    assert [k for k in range(9) if bits[f"t{k}"]] == [8] and bits["t9"] == 0


def test_bench_data_files_must_parse(tmp_path):
    from types import SimpleNamespace
    from fvcpll import modelbench
    setting = SimpleNamespace(folder=tmp_path)
    (tmp_path / "good.txt").write_text(" 1e3 2e-16\n 2e3 1e-16\n")
    x, y = modelbench.two_columns(setting, "good.txt")
    assert list(x) == [1e3, 2e3] and list(y) == [2e-16, 1e-16]
    (tmp_path / "garbled.txt").write_text(" 1e3 2e-16\n 2e3 nope\n")
    (tmp_path / "short.txt").write_text(" 1e3 2e-16\n")
    (tmp_path / "wide.txt").write_text(" 1e3 2e-16 3\n 2e3 1e-16 3\n")
    for name in ("garbled.txt", "short.txt", "wide.txt", "missing.txt"):
        with pytest.raises(modelbench.ModelBenchError):
            modelbench.two_columns(setting, name)
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.figure("gm = 1e-4\n", "gm_f_code1")


def test_ring_fit_walks_to_the_bands_that_lock(monkeypatch):
    # A ring 20 % faster than the slow band plan, read through a stand-in for the sweep
    from types import SimpleNamespace
    from fvcpll import modelbench, simulator
    plan = model.corner_defaults("slow")
    calls = []

    def sweep(setting, name, points, workers=2):
        calls.append(len(points))
        return {(b, v): 1.2 * plan.ring(b, v) for b, v in points}, 1.0

    monkeypatch.setattr(simulator, "ring_sweep", sweep)
    ring = modelbench.fit_ring(SimpleNamespace(corner="slow"))
    locking = [b for b in range(8) if 1.2 * plan.ring(b, 0.3) <= 1e9 <= 1.2 * plan.ring(b, 0.8)]
    say(f"sweeps of {calls} points, bands {ring['lockable']} against {locking}")
    assert ring["lockable"] == locking
    assert ring["ends"] == sorted({locking[0], locking[-1]})
    assert sum(calls) <= 16
    for b in locking:
        assert ring["table"][b][modelbench.GRID_V.index(0.55)] == pytest.approx(1.2 * plan.ring(b, 0.55), rel=1e-3)


def test_comparator_follows_the_circuit_sense():
    p = dataclasses.replace(model.corner_defaults("typ"), cmp_noise_v=0.0)
    loop = model.Loop(p, n=20, band=5)
    # the FVC pair decides high with vf above vr, that is with the ring too slow
    loop.vf_held, loop.vr_held = 0.565, 0.560
    assert loop.compare(0) == 1
    loop.vf_held, loop.vr_held = 0.555, 0.560
    assert loop.compare(0) == -1
    # an inverted select flips that decision alone
    flipped = model.Loop(dataclasses.replace(p, cmp_senses=(-1, 1, 1, 1, 1)), n=20, band=5)
    flipped.vf_held, flipped.vr_held = 0.555, 0.560
    assert flipped.compare(0) == 1


def test_positive_trim_sinks_from_vctrl():
    p = dataclasses.replace(model.corner_defaults("typ"), sample_noise=False)
    moves = []
    for trim in (100, -100):
        loop = model.Loop(p, n=20, band=5, vctrl=0.55, angle_deg=0.0)
        loop.trim = trim
        loop.advance(1e-6)
        moves.append(loop.vctrl - 0.55)
    # 100 LSB of about 7.5 nA on 20 pF move V_CTRL by about 37 mV in 1 us
    assert moves[0] == pytest.approx(-0.037, rel=0.2)
    assert moves[1] == pytest.approx(0.037, rel=0.2)


@pytest.mark.parametrize("change", [dict(cmp_senses=(1, 1, 1, 1)), dict(cmp_senses=(1, 0, 1, 1, 1)),
                                    dict(itrim_sign=0), dict(itrim_sign=2)])
def test_garbled_senses_are_refused(change):
    with pytest.raises(model.ModelError):
        dataclasses.replace(model.corner_defaults("typ"), **change)


def one_pole(freqs, pole_hz):
    return tuple(complex(1 / (1 + 1j * f / pole_hz)) for f in freqs)


def test_ota_response_interpolates_a_known_pole():
    freqs = tuple(float(f) for f in np.logspace(3, 9, 121))
    p = ideal_params(ota_ac_hz=freqs, ota_freq_ac=(one_pole(freqs, 5e6),) * 4,
                     ota_phase_ac=(one_pole(freqs, 50e6),) * 4)
    for f in (0.5e6, 1e6, 1.5e6):
        # 20 points a decade, as the bench measures, interpolate to within 0.05°
        assert model.ota_excess_deg(p, "ota_freq", 1, f) == pytest.approx(math.degrees(math.atan(f / 5e6)), abs=0.05)
        assert model.ota_excess_deg(p, "ota_phase", 1, f) == pytest.approx(math.degrees(math.atan(f / 50e6)), abs=0.05)
    assert abs(model.ota_response(p, "ota_freq", 1, 1e6)) == pytest.approx(1 / math.hypot(1, 0.2), rel=1e-3)
    # Beyond the measured span the ends hold, and without a measurement the response is 1
    assert model.ota_response(p, "ota_freq", 1, 10.0) == pytest.approx(one_pole(freqs, 5e6)[0])
    assert model.ota_response(p, "ota_freq", 1, 1e10) == pytest.approx(one_pole(freqs, 5e6)[-1])
    assert model.ota_response(ideal_params(), "ota_freq", 1, 1e6) == 1
    with pytest.raises(model.ModelError):
        model.ota_response(p, "ota_other", 1, 1e6)


def test_ota_delay_takes_its_phase_from_the_margin():
    # A pure delay in ota_freq moves the FLL's crossover nowhere and takes 360·f_c·τ from its margin
    tau = 40e-9
    freqs = tuple(float(f) for f in np.logspace(3, 9, 601))
    delay = tuple(complex(np.exp(-2j * math.pi * f * tau)) for f in freqs)
    flat = tuple((1 + 0j,) * len(freqs) for _ in range(4))
    base = ideal_params()
    delayed = ideal_params(ota_ac_hz=freqs, ota_freq_ac=(delay,) * 4, ota_phase_ac=flat)
    f_c, pm = model.crossover(base, 0.9, 1, "fll")
    f_d, pm_d = model.crossover(delayed, 0.9, 1, "fll")
    say(f"fll: {pm:.2f} deg, with {tau * 1e9:.0f} ns in ota_freq {pm_d:.2f} deg at {f_d / 1e6:.4f} MHz")
    assert f_d == pytest.approx(f_c, rel=1e-3)
    assert pm_d == pytest.approx(pm - 360 * f_c * tau, abs=0.1)
    # The same delay in ota_phase leaves the FLL alone and costs the PLL less than ota_freq's does
    in_phase = ideal_params(ota_ac_hz=freqs, ota_freq_ac=flat, ota_phase_ac=(delay,) * 4)
    assert model.crossover(in_phase, 0.9, 1, "fll")[1] == pytest.approx(pm, abs=1e-6)
    pll = model.crossover(base, 0.9, 1, "pll")[1]
    cost_f = pll - model.crossover(delayed, 0.9, 1, "pll")[1]
    cost_p = pll - model.crossover(in_phase, 0.9, 1, "pll")[1]
    assert 0 < cost_p < cost_f


@pytest.mark.parametrize("change", [
    dict(ota_ac_hz=(1e3, 1e6)),
    dict(ota_ac_hz=(1e6, 1e3), ota_freq_ac=((1, 1),) * 4, ota_phase_ac=((1, 1),) * 4),
    dict(ota_ac_hz=(1e3, 1e6), ota_freq_ac=((1, 1),) * 3, ota_phase_ac=((1, 1),) * 4),
    dict(ota_ac_hz=(1e3, 1e6), ota_freq_ac=((1, 0),) * 4, ota_phase_ac=((1, 1),) * 4),
    dict(ota_ac_hz=(1e3, 1e6), ota_freq_ac=((1, 1, 1),) * 4, ota_phase_ac=((1, 1),) * 4),
    dict(ota_ac_hz=(1e3, 1e6), ota_freq_ac=((1, complex("nan")),) * 4, ota_phase_ac=((1, 1),) * 4),
])
def test_garbled_ota_responses_are_refused(change):
    with pytest.raises(model.ModelError):
        ideal_params(**change)


def test_ota_ac_deck_reads_each_code_over_its_lowest_frequency(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from fvcpll import modelbench
    setting = SimpleNamespace(folder=tmp_path, vdd=1.2)
    freqs = np.logspace(3, 9, 7)

    def write(code, text=None):
        if text is None:
            f_resp = -(code + 1) * 1e-4 / (1 + 1j * freqs / 4e6)
            p_resp = -(code + 1) * 1e-6 / (1 + 1j * freqs / 40e6)
            rows = [f"{f:.8e} {a.real:.8e} {f:.8e} {a.imag:.8e} {f:.8e} {b.real:.8e} {f:.8e} {b.imag:.8e}"
                    for f, a, b in zip(freqs, f_resp, p_resp)]
            text = "\n".join(rows) + "\n"
        (tmp_path / f"model_ota_ac{code}.txt").write_text(text)

    monkeypatch.setattr(modelbench, "run", lambda setting, name, body: "")
    for code in range(4):
        write(code)
    hz, ota_f, ota_p = modelbench.ota_ac_deck(setting)
    assert hz == pytest.approx(tuple(freqs))
    for code in range(4):
        expected = 1 / (1 + 1j * freqs / 4e6) * (1 + 1j * freqs[0] / 4e6)
        assert np.allclose(ota_f[code], expected, rtol=1e-6)
        assert np.allclose(ota_p[code], (1 + 1j * freqs[0] / 40e6) / (1 + 1j * freqs / 40e6), rtol=1e-6)
    write(2, "1e3 1 1e3 nope 1e3 1 1e3 1\n")
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.ota_ac_deck(setting)
    (tmp_path / "model_ota_ac2.txt").unlink()
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.ota_ac_deck(setting)
    write(2)
    write(3, "\n".join(f"{f:.8e} 0 {f:.8e} 0 {f:.8e} 1 {f:.8e} 0" for f in freqs) + "\n")
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.ota_ac_deck(setting)
