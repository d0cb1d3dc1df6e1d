"""Model against the settling run"""

import dataclasses
import math
import resource

import numpy as np

from fvcpll import model, modelbench, simulator

RING_GRID_V = tuple(round(0.25 + 0.025 * k, 3) for k in range(25))


class MatchError(RuntimeError):
    pass


def trajectory_error_pct(times, angles, model_times, model_angles):
    """RMS gap between two angle trajectories, each about its own final angle, over the peak excursion.

    The model's trajectory is read at the settling run's fb/4 edges. The
    divisor is the largest distance of the settling run's angle from its final
    value, which is the initial step when the run starts at the lock frequency.
    """
    times = np.asarray(times, dtype=float)
    angles = np.asarray(angles, dtype=float)
    model_times = np.asarray(model_times, dtype=float)
    model_angles = np.asarray(model_angles, dtype=float)
    if times.size < 3 or times.shape != angles.shape:
        raise MatchError("the settling run needs matching times and angles, three or more")
    if model_times.size < 2 or model_times.shape != model_angles.shape:
        raise MatchError("the model needs matching times and angles, two or more")
    if not (np.all(np.isfinite(angles)) and np.all(np.isfinite(model_angles))):
        raise MatchError("an angle is not finite")
    if model_times[0] > times[0] + 1e-12 or model_times[-1] < times[-1] - 1e-12:
        raise MatchError("the model's run does not cover the settling run")

    # Take each trajectory about its own final angle
    read = np.interp(times, model_times, model_angles)
    own = angles - angles[-1]
    other = read - read[-1]

    peak = float(np.max(np.abs(own)))
    if peak <= 0:
        raise MatchError("the settling run's angle never leaves its final value")
    return 100 * math.sqrt(float(np.mean((other - own) ** 2))) / peak


def ring_table(coeffs):
    """The loop's cubic ring fit on a grid, repeated for every band.

    Only the loop's own band is stepped, and the model's checks need all eight.
    The grid keeps near the fit's points, because the model extends the curve
    beyond its ends on a log-linear slope.
    """
    freqs = np.array([simulator.frequency(coeffs, v) for v in RING_GRID_V])
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise MatchError(f"the ring fit does not rise over {RING_GRID_V[0]} to {RING_GRID_V[-1]} V")
    row = tuple(float(f) for f in freqs)
    return tuple(row for _ in range(model.BANDS))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def measure_params(setting, ring, pair=False):
    """Model parameters at the setting's corner, from short decks through its cells netlist.

    Returns the parameters, the decks' CPU seconds and the names kept from
    the corner defaults.
    """
    started = children_cpu()
    try:
        simulator.say("model match: FVC staircase")
        fvc = modelbench.fvc_transfer(setting)
        simulator.say("model match: both transconductors")
        otas = modelbench.ota_decks(setting)
        simulator.say("model match: XOR averaging poles and C_C")
        xor = modelbench.xorpd_deck(setting)
        c_c = modelbench.vctrl_deck(setting)
        pair_angles, pair_volts = (), ()
        if pair:
            simulator.say("model match: the FVC pair's offset against the angle")
            pair_volts, _ = modelbench.pair_offsets(setting)
            pair_angles = modelbench.PAIR_ANGLES_DEG
    except modelbench.ModelBenchError as err:
        raise MatchError(str(err)) from None
    cpu = children_cpu() - started

    # Take what the settling run never exercises from the corner's first-cut figures
    defaults = model.corner_defaults(setting.corner if setting.corner in model.DEFAULT_CORNERS else "typ")
    kept = ["itrim_lsb_a", "preset_tau", "cmp_offset_v", "cmp_noise_v", "ring_supply", "fvc_supply"]
    params = dataclasses.replace(
        defaults, corner=setting.corner, vdd=setting.vdd, ring_volts=RING_GRID_V, ring_hz=ring_table(ring["coeffs"]),
        fvc_ratios=fvc["ratios"], fvc_volts=fvc["volts"], td=fvc["td"], gm_f=otas["gm_f"], gm_p=otas["gm_p"],
        i_max_f=otas["i_max_f"], i_max_p=otas["i_max_p"], rc_poles_hz=xor["poles"], c_c=c_c,
        pair_angles_deg=pair_angles, pair_offsets_v=pair_volts,
        spectra={}, sample_noise=False, fvc_noise_v=0.0, band_ends=())
    return params, cpu, kept


START_NODES = ("xcore.xxor.mid", "xcore.vlf", "xcore.vlc", "xcore.vr", "xcore.vf")


def start_state(loop_model, nodes):
    """Load the XOR filter and the FVC holds from the settling run's starting node voltages.

    The preset run leaves the XOR filter at the mean of the angle it ran at,
    not at the angle the release sets, and ota_phase sees that for the
    filter's first few hundred nanoseconds.
    """
    values = {}
    for name in START_NODES:
        value = nodes.get(name)
        if value is None:
            raise MatchError(f"the settling run's start holds no {name}")
        if not (math.isfinite(value) and -0.1 <= value <= 1.1 * loop_model.params.vdd):
            raise MatchError(f"{name} starts at {value} V, outside the supply")
        values[name] = float(value)
    state = loop_model.state.copy()
    state[0] = values["xcore.xxor.mid"]
    state[1] = values["xcore.vlf"]
    state[2] = values["xcore.vlc"]
    loop_model.state = state
    loop_model.vr_held = values["xcore.vr"]
    loop_model.vf_held = values["xcore.vf"]


def model_trajectory(params, band, vctrl_start, times, angles, t_stop, angle_code=4, gain_code=1, release=2e-9,
                     start_nodes=None):
    """The stepped model from the settling run's start, with its angle at every fb/4 edge.

    The model's time zero is placed on the ref/4 edge at or before the
    release, found from the first fb/4 edge and its angle. The ring runs at
    the preset V_CTRL from there to that edge, which is how the loop placed it.
    Returns edge times on the settling run's clock and unwrapped angles.
    """
    period = 1 / params.f_ref
    ref4 = 4 * period
    t_first, theta_first = float(times[0]), float(angles[0])
    t_zero = t_first - theta_first / 360 * period
    t_zero -= ref4 * max(0, math.ceil((t_zero - release) / ref4 - 1e-9))

    # Set the ring's cycles so that an fb/4 edge falls on the first edge of the run
    ratio = params.ring(band, vctrl_start) / (simulator.N * params.f_ref)
    angle0 = 360 * (t_first - t_zero) / period * ratio
    stepped = model.Loop(params, n=simulator.N, band=band, vctrl=vctrl_start, angle_deg=angle0)
    stepped.gain_code = gain_code
    stepped.angle_code = angle_code
    if start_nodes is not None:
        start_state(stepped, start_nodes)
    first_cycle = math.floor(stepped.fb_cycles / 4) + 1

    # Hold both transconductors off until the release, as the enables are
    edges = []
    if release > t_zero:
        edges += stepped.advance(release - t_zero)
    stepped.en_f = stepped.en_p = True
    edges += stepped.advance(t_stop - t_zero)
    if len(edges) < 2:
        raise MatchError("the model gave fewer than two fb/4 edges")

    edges = np.array(edges)
    cycles = first_cycle + np.arange(edges.size)
    theta = 360 * edges / period - 1440 * cycles
    model_times = edges + t_zero

    # Put the model on the settling run's branch of the angle at its first edge
    near = int(np.argmin(np.abs(model_times - t_first)))
    theta -= 1440 * round((theta[near] - theta_first) / 1440)
    return model_times, theta


def describe(params, gain_code, cpu_decks):
    """The measured parameters in one line of the log."""
    pair = ""
    if params.pair_angles_deg:
        pair = (f", FVC pair vf - vr every {params.pair_angles_deg[1]:g} deg from 0: "
                + " ".join(f"{v * 1e3:+.2f}" for v in params.pair_offsets_v) + " mV")
    return (f"model match: gm_f {params.gm_f[gain_code] * 1e6:.1f} uS, gm_p {params.gm_p[gain_code] * 1e6:.2f} uS, "
            f"I_max {params.i_max_f * 1e6:.2f} and {params.i_max_p * 1e6:.2f} uA, T_D {params.td * 1e9:.2f} ns, "
            f"poles {params.rc_poles_hz[0] / 1e6:.2f} and {params.rc_poles_hz[1] / 1e6:.2f} MHz, "
            f"C_C {params.c_c * 1e12:.2f} pF{pair} ({cpu_decks:.0f} CPU-s)")


def compare(setting, ring, settle, vctrl_start, angle_code=4, gain_code=1, release=2e-9, start_nodes=None,
            pair=False):
    """Measure the model at this corner, run it from the settling run's start and score it.

    settle holds the settling run's fb/4 edge times and unwrapped angles.
    start_nodes, when given, are the node voltages the run started from, and
    load the model's XOR filter and FVC holds.

    The score is that of the model the loop rows come from, without the FVC
    pair's offset against the angle. pair measures the pair as well and
    scores the same model with it (pair_model_error_pct, else None).
    """
    times = np.asarray(settle["times"], dtype=float)
    angles = np.asarray(settle["angles"], dtype=float)
    with_pair, cpu_decks, kept = measure_params(setting, ring, pair)
    simulator.say(describe(with_pair, gain_code, cpu_decks))
    params = dataclasses.replace(with_pair, pair_angles_deg=(), pair_offsets_v=())

    started = own_cpu()
    stop = times[-1] + 4 / params.f_ref
    model_times, model_angles = model_trajectory(params, ring["band"], vctrl_start, times, angles, stop,
                                                 angle_code, gain_code, release, start_nodes)
    error = trajectory_error_pct(times, angles, model_times, model_angles)
    pair_error = None
    if with_pair.pair_angles_deg:
        pair_times, pair_angles = model_trajectory(with_pair, ring["band"], vctrl_start, times, angles, stop,
                                                   angle_code, gain_code, release, start_nodes)
        pair_error = trajectory_error_pct(times, angles, pair_times, pair_angles)
    cpu_model = own_cpu() - started
    return {"model_error_pct": error, "times": model_times, "angles": model_angles,
            "read": np.interp(times, model_times, model_angles), "params": params, "kept": kept,
            "pair_model_error_pct": pair_error, "cpu_decks": cpu_decks, "cpu_model": cpu_model}
