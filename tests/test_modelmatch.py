"""Model match figure"""

import dataclasses
import math

import numpy as np
import pytest

from fvcpll import loop, measure, model, modelmatch, simulator

PERIOD4 = 4 / model.REF_HZ


def step_response(count=50, step=30.0, final=385.7, tau=0.6e-6):
    times = 40e-9 + PERIOD4 * np.arange(count)
    return times, final + step * np.exp(-(times - times[0]) / tau)


def typ_params():
    return dataclasses.replace(model.corner_defaults("typ"), sample_noise=False)


def test_same_trajectory_scores_zero():
    times, angles = step_response()
    assert modelmatch.trajectory_error_pct(times, angles, times, angles) == pytest.approx(0.0, abs=1e-12)


def test_static_offset_is_not_counted():
    times, angles = step_response()
    assert modelmatch.trajectory_error_pct(times, angles, times, angles + 7.0) == pytest.approx(0.0, abs=1e-9)


def test_known_gap_gives_known_percentage():
    # Put a 3 degree gap on the first half of the run against a 30 degree step
    times, angles = step_response(count=50, tau=1e-12)
    other = angles.copy()
    other[:25] += 3.0
    expected = 100 * 3.0 * math.sqrt(0.5) / 30.0
    assert modelmatch.trajectory_error_pct(times, angles, times, other) == pytest.approx(expected, rel=1e-9)


def test_model_is_read_at_the_run_edges():
    times, angles = step_response()
    dense = np.linspace(times[0], times[-1], 5000)
    shape = 385.7 + 30.0 * np.exp(-(dense - times[0]) / 0.6e-6)
    assert modelmatch.trajectory_error_pct(times, angles, dense, shape) == pytest.approx(0.0, abs=0.01)


def test_short_model_run_fails():
    times, angles = step_response()
    with pytest.raises(modelmatch.MatchError):
        modelmatch.trajectory_error_pct(times, angles, times[:-5], angles[:-5])


def test_flat_run_fails():
    times = 40e-9 + PERIOD4 * np.arange(10)
    angles = np.full(10, 385.7)
    with pytest.raises(modelmatch.MatchError):
        modelmatch.trajectory_error_pct(times, angles, times, angles)


def test_ring_table_rejects_a_falling_fit():
    with pytest.raises(modelmatch.MatchError):
        modelmatch.ring_table([1.5e9, -0.5e9, 0.0, 0.0])


def test_model_against_its_own_trajectory_scores_zero():
    params = typ_params()
    vctrl = params.lock_vctrl(5, simulator.N * params.f_ref)
    theta = model.theta_set(4) + loop.PHASE_ERROR_DEG
    first = [40e-9, 40e-9 + PERIOD4]
    times, angles = modelmatch.model_trajectory(params, 5, vctrl, first, [theta, theta], 3e-6)
    again, read = modelmatch.model_trajectory(params, 5, vctrl, times, angles, 3e-6)
    keep = (times >= times[0]) & (times <= 2.9e-6)
    error = modelmatch.trajectory_error_pct(times[keep], angles[keep], again, read)
    assert error == pytest.approx(0.0, abs=0.5)


def test_start_at_lock_stays_at_the_set_angle():
    params = typ_params()
    vctrl = params.lock_vctrl(5, simulator.N * params.f_ref)
    theta = model.theta_set(4)
    times, angles = modelmatch.model_trajectory(params, 5, vctrl, [40e-9, 120e-9], [theta, theta], 2e-6)
    assert times[0] < 40e-9 + 1e-12 < times[-1]

    # Allow for the XOR ripple, which starts from its mean rather than its periodic state
    assert np.max(np.abs(angles - theta)) < 5.0
    assert abs(angles[-1] - theta) < 3.0


def test_phase_step_starts_on_the_run_edge_and_returns():
    params = typ_params()
    vctrl = params.lock_vctrl(5, simulator.N * params.f_ref)
    theta = model.theta_set(4) + loop.PHASE_ERROR_DEG
    times, angles = modelmatch.model_trajectory(params, 5, vctrl, [38.7e-9, 118.7e-9], [theta, theta], 6e-6)
    assert float(np.interp(38.7e-9, times, angles)) == pytest.approx(theta, abs=0.5)
    assert abs(angles[-1] - model.theta_set(4)) < 3.0


def start_nodes(params, vlf, mid):
    vr = params.fvc(1.0)
    return {"xcore.xxor.mid": mid, "xcore.vlf": vlf, "xcore.vlc": vlf, "xcore.vr": vr, "xcore.vf": vr}


def test_loaded_filter_drives_ota_phase():
    params = typ_params()
    vctrl = params.lock_vctrl(5, simulator.N * params.f_ref)
    stepped = model.Loop(params, n=simulator.N, band=5, vctrl=vctrl, angle_deg=model.theta_set(4))
    vref = params.vdd * (0.25 + 4 / 14)
    modelmatch.start_state(stepped, start_nodes(params, vref + 0.1, vref - 0.2))
    stepped.en_p = True

    # Half a nanosecond is short against the filter, so vlf stays 0.1 V above V_REF
    dt = 0.5e-9
    stepped.advance(dt)
    gm_p = params.gm_p[1]
    expected = params.i_max_p * math.tanh(gm_p * 0.1 / params.i_max_p) * dt / params.c_c
    assert stepped.vctrl - vctrl == pytest.approx(expected, rel=0.05)


def test_start_without_a_node_fails():
    params = typ_params()
    stepped = model.Loop(params, n=simulator.N, band=5, angle_deg=model.theta_set(4))
    nodes = start_nodes(params, 0.6, 0.6)
    del nodes["xcore.vlf"]
    with pytest.raises(modelmatch.MatchError):
        modelmatch.start_state(stepped, nodes)


@pytest.mark.parametrize("value", [math.nan, 5.0])
def test_start_off_the_supply_fails(value):
    params = typ_params()
    stepped = model.Loop(params, n=simulator.N, band=5, angle_deg=model.theta_set(4))
    with pytest.raises(modelmatch.MatchError):
        modelmatch.start_state(stepped, start_nodes(params, value, 0.6))


def test_loaded_start_changes_the_early_angle_only():
    params = typ_params()
    vctrl = params.lock_vctrl(5, simulator.N * params.f_ref)
    theta = model.theta_set(4) + loop.PHASE_ERROR_DEG
    first = [40e-9, 40e-9 + PERIOD4]
    times, plain = modelmatch.model_trajectory(params, 5, vctrl, first, [theta, theta], 6e-6)
    _, loaded = modelmatch.model_trajectory(params, 5, vctrl, first, [theta, theta], 6e-6,
                                            start_nodes=start_nodes(params, 0.2, 0.2))
    assert np.max(np.abs(loaded - plain)) > 5.0
    assert abs(loaded[-1] - plain[-1]) < 3.0


def ramp_waves(slope_per_period, periods=60, points_per_period=20):
    time = np.arange(periods * points_per_period + 1) * (loop.REF_PERIOD / points_per_period)
    ramp = 0.5 + slope_per_period * time / loop.REF_PERIOD
    return {"time": time, "vr": ramp, "vf": ramp + 0.03, "vg_ramp": np.full(time.size, 0.2)}


def test_fvc_drift_reads_a_known_ramp():
    drift = loop.fvc_drift(ramp_waves(-1e-3), cycles=10)
    assert drift["vr"] == pytest.approx(-10e-3, rel=1e-6)
    assert drift["vf"] == pytest.approx(-10e-3, rel=1e-6)
    assert drift["vg_ramp"] == pytest.approx(0.0, abs=1e-12)


def test_fvc_drift_of_a_short_run_fails():
    with pytest.raises(measure.MeasureError):
        loop.fvc_drift(ramp_waves(1e-3, periods=8), cycles=10)


def test_fvc_drift_of_a_garbled_run_fails():
    waves = ramp_waves(1e-3)
    waves["vf"][-3] = math.nan
    with pytest.raises(measure.MeasureError):
        loop.fvc_drift(waves, cycles=10)
