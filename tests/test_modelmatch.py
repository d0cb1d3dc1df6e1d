"""Model match figure"""

import dataclasses
import math

import numpy as np
import pytest

from fvcpll import loop, model, modelmatch, simulator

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
