"""Phase-domain loop model"""

import dataclasses
import math

import numpy as np

REF_HZ = 50e6
GAIN_STEPS = (0.7, 1.0, 1.4, 2.0)
PRESET_RATIOS = {1: 11 / 24, 2: 9 / 24, 3: 13 / 24}
WINDOW_RATIOS = (1 / 4, 2 / 3)
BANDS = 8
JITTER_BAND_HZ = (10e3, 25e6)
SETTLE_TOLERANCE = 1e-3
ANGLE_TOLERANCE_DEG = 3.0


class ModelError(ValueError):
    pass


def ring_frequency(volts, table, band, vctrl):
    """Ring frequency in Hz from a table of bands over volts, log-linear between points and beyond the ends."""
    if not 0 <= band < BANDS:
        raise ModelError(f"band {band} outside 0 to {BANDS - 1}")
    volts = np.asarray(volts, dtype=float)
    logs = np.log(np.asarray(table, dtype=float)[band])
    if vctrl <= volts[0]:
        slope = (logs[1] - logs[0]) / (volts[1] - volts[0])
        return math.exp(logs[0] + slope * (vctrl - volts[0]))
    if vctrl >= volts[-1]:
        slope = (logs[-1] - logs[-2]) / (volts[-1] - volts[-2])
        return math.exp(logs[-1] + slope * (vctrl - volts[-1]))
    return math.exp(float(np.interp(vctrl, volts, logs)))


def lock_vctrl(ring, vdd, band, f_target):
    """V_CTRL at which ring(band, V_CTRL) runs at f_target, by bisection over 0 to V_DD."""
    low, high = 0.0, vdd
    if not ring(band, low) <= f_target <= ring(band, high):
        raise ModelError(f"band {band} does not reach {f_target / 1e6:.1f} MHz between 0 V and V_DD")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ring(band, middle) < f_target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclasses.dataclass
class Params:
    """Fitted or default block figures, in SI units.

    Per-code tuples run over the gain codes 0 to 3. Spectra are one-sided,
    as (frequencies, density) pairs: ota_freq, ota_phase, xorpd and vref in
    V²/Hz at their input or output, itrim in A²/Hz at its output, and the ring
    as L(f) in dBc/Hz at the lock point.
    """

    corner: str
    vdd: float
    ring_volts: tuple
    ring_hz: tuple
    fvc_ratios: tuple
    fvc_volts: tuple
    td: float
    fvc_noise_v: float
    gm_f: tuple
    gm_p: tuple
    i_max_f: float
    i_max_p: float
    rc_poles_hz: tuple
    itrim_lsb_a: float
    spectra: dict
    c_c: float = 20e-12
    f_ref: float = REF_HZ
    ring_supply: float = 0.0
    fvc_supply: float = 0.0
    ramp_flicker_ppm: float = 0.0
    ramp_flicker_top_hz: float = 0.22e6
    tap_pole_hz: float = 1.7e6
    cmp_pole_hz: float = 150e3
    cmp_offset_v: float = 0.0
    cmp_noise_v: float = 0.2e-3
    preset_tau: float = 140e-9
    ramp_step: float = 1.04
    ramp_code_nominal: int = 8
    ramp_codes: int = 16
    vtap_ratio: float = 0.55 / 1.2
    fb_edge_jitter_s: float = 0.0
    out_edge_jitter_s: float = 0.0
    f_out: float = 1e9
    band_ends: tuple = ()
    # Every band whose 1 GHz point lies inside the window, of which band_ends are the ends
    lock_bands: tuple = ()
    # The FVC pair's vf − vr, averaged over a period at equal frequencies, against f2's delay
    # behind r2 in reference-period degrees over the 720° of the half-rate clocks (both FVCs
    # kick their shared ramp gate line, so it moves with the angle); empty where not measured
    pair_angles_deg: tuple = ()
    pair_offsets_v: tuple = ()
    # Decision of each comparator select, +1 where it is high with its first input above its
    # second (vf over vr, V_LF over V_REF, V_CTRL over wlo and over whi, vr over the ramp tap),
    # and the sign of itrim's current into V_CTRL for a positive TRIM register, which sinks
    cmp_senses: tuple = (1, 1, 1, 1, 1)
    itrim_sign: int = -1
    # Each transconductor's output current against frequency with its output held, over its value
    # at the lowest frequency, from an AC deck at the corner: ota_ac_hz rising, and for each of
    # ota_freq and ota_phase one tuple of complex values a gain code; empty where not measured,
    # and then the transconductors pass at their DC gm at every frequency
    ota_ac_hz: tuple = ()
    ota_freq_ac: tuple = ()
    ota_phase_ac: tuple = ()
    # overrides for logic bench cases
    fvc_offset_v: float = 0.0
    drift_a_per_s: float = 0.0
    ring_scale: float = 1.0
    slip_deg_per_s: float = 0.0
    sample_noise: bool = True
    seed: int = 1

    def __post_init__(self):
        self.check()

    def check(self):
        """Refuse a parameter set that the model cannot use."""
        volts = np.asarray(self.ring_volts, dtype=float)
        table = np.asarray(self.ring_hz, dtype=float)
        if volts.ndim != 1 or volts.size < 2 or np.any(np.diff(volts) <= 0):
            raise ModelError("ring_volts must rise, with two points or more")
        if table.shape != (BANDS, volts.size):
            raise ModelError(f"ring_hz must hold {BANDS} bands of {volts.size} points")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ModelError("ring_hz holds a frequency that is not positive and finite")
        ratios = np.asarray(self.fvc_ratios, dtype=float)
        fvc = np.asarray(self.fvc_volts, dtype=float)
        if ratios.shape != fvc.shape or ratios.size < 3 or np.any(np.diff(ratios) <= 0):
            raise ModelError("the FVC curve needs rising ratios and one voltage each")
        if not (ratios[0] < 1 < ratios[-1]):
            raise ModelError("the FVC curve must bracket f_ref")
        if not np.all(np.isfinite(fvc)):
            raise ModelError("the FVC curve holds a voltage that is not finite")
        for name in ("gm_f", "gm_p"):
            values = getattr(self, name)
            if len(values) != 4 or not all(math.isfinite(v) and v > 0 for v in values):
                raise ModelError(f"{name} needs four positive values, one a gain code")
        for name in ("vdd", "td", "i_max_f", "i_max_p", "c_c", "f_ref", "itrim_lsb_a", "preset_tau"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, not {value!r}")
        if self.fvc_noise_v < 0 or not math.isfinite(self.fvc_noise_v):
            raise ModelError("fvc_noise_v must be finite and not negative")
        if len(self.rc_poles_hz) != 2 or not all(p > 0 for p in self.rc_poles_hz):
            raise ModelError("rc_poles_hz needs two positive poles")
        if len(self.cmp_senses) != 5 or any(sense not in (1, -1) for sense in self.cmp_senses):
            raise ModelError("cmp_senses needs +1 or -1 for each of the five selects")
        if self.itrim_sign not in (1, -1):
            raise ModelError(f"itrim_sign must be +1 or -1, not {self.itrim_sign!r}")
        angles = np.asarray(self.pair_angles_deg, dtype=float)
        offsets = np.asarray(self.pair_offsets_v, dtype=float)
        if angles.shape != offsets.shape or angles.ndim != 1 or angles.size == 1:
            raise ModelError("the pair's offsets need one angle each, and two or more")
        if angles.size and (np.any(np.diff(angles) <= 0) or angles[0] < 0 or angles[-1] >= 720
                            or not np.all(np.isfinite(offsets))):
            raise ModelError("the pair's angles must rise within 0 to 720° and its offsets be finite")
        freqs = np.asarray(self.ota_ac_hz, dtype=float)
        if freqs.size or self.ota_freq_ac or self.ota_phase_ac:
            if freqs.ndim != 1 or freqs.size < 2 or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
                raise ModelError("ota_ac_hz must rise from above 0 Hz, with two points or more")
            for name in ("ota_freq_ac", "ota_phase_ac"):
                codes = getattr(self, name)
                if len(codes) != 4:
                    raise ModelError(f"{name} needs one response a gain code")
                for response in codes:
                    values = np.asarray(response, dtype=complex)
                    if values.shape != freqs.shape or not np.all(np.isfinite(values)) or np.any(values == 0):
                        raise ModelError(f"{name} needs one finite, non-zero value at each frequency")
        for name, (freqs, density) in self.spectra.items():
            freqs = np.asarray(freqs, dtype=float)
            density = np.asarray(density, dtype=float)
            if freqs.shape != density.shape or freqs.size < 2 or np.any(np.diff(freqs) <= 0):
                raise ModelError(f"spectrum {name} needs rising frequencies and one value each")
            if not np.all(np.isfinite(density)):
                raise ModelError(f"spectrum {name} holds a value that is not finite")

    @property
    def t_s(self):
        return 2 / self.f_ref

    def ring(self, band, vctrl):
        """Ring frequency in Hz, log-linear between the table's points and beyond its ends."""
        return ring_frequency(self.ring_volts, self.ring_hz, band, vctrl)

    def kv(self, band, vctrl):
        """K_V = (df/dV)/f at vctrl, per volt."""
        dv = 1e-3
        return math.log(self.ring(band, vctrl + dv) / self.ring(band, vctrl - dv)) / (2 * dv)

    def lock_vctrl(self, band, f_target):
        """V_CTRL at which the band runs at f_target, by bisection over 0 to V_DD."""
        return lock_vctrl(self.ring, self.vdd, band, f_target)

    def fvc(self, ratio):
        """FVC output at an input of ratio·f_ref, linear in the input period between points.

        Below the lowest ratio the output holds (the clip), and above the
        highest it follows the period.
        """
        ratios = np.asarray(self.fvc_ratios, dtype=float)
        volts = np.asarray(self.fvc_volts, dtype=float)
        if ratio <= ratios[0]:
            return float(volts[0])
        if ratio >= ratios[-1]:
            return float(volts[-1] * ratios[-1] / ratio)
        periods = 1 / ratios[::-1]
        return float(np.interp(1 / ratio, periods, volts[::-1]))

    def fvc_slope(self):
        """S_F = |dV_F/df| at f_ref, in V/Hz."""
        step = 0.01
        return (self.fvc(1 - step) - self.fvc(1 + step)) / (2 * step * self.f_ref)

    def pair_offset(self, theta_deg):
        """The FVC pair's vf − vr at an angle, periodic in 720°; zero where it was not measured."""
        if not self.pair_angles_deg:
            return 0.0
        return float(np.interp(theta_deg % 720.0, self.pair_angles_deg, self.pair_offsets_v, period=720.0))

    def pair_slope(self, theta_deg, step=1.0):
        """d(vf − vr)/dθ of the pair at theta, in V per reference-period degree."""
        return (self.pair_offset(theta_deg + step) - self.pair_offset(theta_deg - step)) / (2 * step)

    def gain(self, code):
        if code not in (0, 1, 2, 3):
            raise ModelError(f"gain code {code} outside 0 to 3")
        return self.gm_f[code], self.gm_p[code]

    def ramp_scale(self, code):
        if not 0 <= code < self.ramp_codes:
            raise ModelError(f"ramp code {code} outside 0 to {self.ramp_codes - 1}")
        return self.ramp_step ** (code - self.ramp_code_nominal)


def theta_set(code):
    """Programmed lock angle in reference-period degrees."""
    if code not in range(8):
        raise ModelError(f"angle code {code} outside 0 to 7")
    return (0.25 + code / 14) * 720.0


def wrap_deg(angle):
    """Angle folded into -720 to 720, because a 1440° slip leaves the angle unchanged."""
    return (np.asarray(angle, dtype=float) + 720.0) % 1440.0 - 720.0


def gain_code(count_lo, count_hi):
    """Loop gain code from fb4 edge counts over 1024 reference cycles at vlo and vhi."""
    for count in (count_lo, count_hi):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
            raise ModelError(f"edge count {count!r} is not an integer")
        if count < 0:
            raise ModelError(f"edge count {count} is negative")
    d = count_hi - count_lo
    if d >= 53:
        return 0
    if d >= 38:
        return 1
    if d >= 27:
        return 2
    return 3


def gain_counts(params, band, n, vdd_scale=1.0):
    """fb4 edges over 1024 reference cycles with V_CTRL preset to vlo and to vhi."""
    vdd = params.vdd * vdd_scale
    counts = []
    for code in (2, 3):
        f = params.ring_scale * params.ring(band, PRESET_RATIOS[code] * vdd)
        counts.append(int(math.floor(f / (4 * n) * 1024 / params.f_ref)))
    return tuple(counts)


# Frequency domain

def fvc_response(params, s):
    """The fb FVC as a sampled block: one-period window, delay T_D and a hold of T_S."""
    t_ref = 1 / params.f_ref

    def average(t):
        x = s * t
        small = np.abs(x) < 1e-9
        return np.where(small, 1.0, (1 - np.exp(-np.where(small, 1.0, x))) / np.where(small, 1.0, x))

    return average(t_ref) * np.exp(-s * params.td) * average(params.t_s)


def ota_response(params, name, code, f):
    """A transconductor's output current over its DC value at f (Hz), at one gain code.

    Log magnitude and unwrapped phase are interpolated on log f between the
    measured points and held beyond the ends. Without a measurement it is 1.
    """
    f = np.asarray(f, dtype=float)
    if not params.ota_ac_hz:
        return np.ones_like(f, dtype=complex)
    if name not in ("ota_freq", "ota_phase"):
        raise ModelError(f"no transconductor {name!r}")
    if code not in (0, 1, 2, 3):
        raise ModelError(f"gain code {code} outside 0 to 3")
    values = np.asarray(getattr(params, f"{name}_ac")[code], dtype=complex)
    grid = np.log(np.asarray(params.ota_ac_hz, dtype=float))
    at = np.log(np.maximum(f, 1e-30))
    magnitude = np.exp(np.interp(at, grid, np.log(np.abs(values))))
    phase = np.interp(at, grid, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


def ota_excess_deg(params, name, code, f):
    """The transconductor's phase lag beyond its DC value at f, in degrees."""
    return float(-np.degrees(np.angle(ota_response(params, name, code, f))))


def rc_response(params, s):
    p1, p2 = params.rc_poles_hz
    return 1 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def omega_c(params, kv, code):
    gm_f, _ = params.gain(code)
    return kv * gm_f * params.fvc_slope() * params.f_ref / params.c_c


def omega_z(params, code):
    gm_f, gm_p = params.gain(code)
    return gm_p * params.vdd * params.f_ref / (2 * gm_f * params.fvc_slope() * params.f_ref)


def omega_pair(params, angle_code=4):
    """The FVC pair's slope at the programmed angle as a phase path through ota_freq, in rad/s.

    A phase step of φ moves vf − vr by the slope k (V per degree) times
    φ·180/π, against the FLL's S_F·f_ref·δ for a fractional frequency
    step δ, and φ = 2π·f_ref·δ/s, so the pair adds ω_pair/s = 360·k/(S_F·s)
    to the FLL's path, through the FVC's own sampling and delay. It acts in
    FLL-only mode too, where it holds the angle at the trimmed one.
    """
    return 360.0 * params.pair_slope(theta_set(angle_code)) / params.fvc_slope()


def open_loop(params, f, kv, code, mode, angle_code=4):
    """L(j2πf) in VCO phase. mode is 'fll' or 'pll'.

    Each transconductor's measured response, where the parameters carry it,
    multiplies its own path: ota_freq the FVC path, ota_phase the XOR path.
    """
    s = 2j * math.pi * np.asarray(f, dtype=float)
    inner = (fvc_response(params, s) * (1 + omega_pair(params, angle_code) / s)
             * ota_response(params, "ota_freq", code, f))
    if mode == "pll":
        inner = inner + (omega_z(params, code) / s * rc_response(params, s)
                         * ota_response(params, "ota_phase", code, f))
    elif mode != "fll":
        raise ModelError(f"mode {mode!r} is neither fll nor pll")
    return omega_c(params, kv, code) / s * inner


def crossover(params, kv, code, mode, angle_code=4):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    grid = np.logspace(3, 9, 3001)
    magnitude = np.abs(open_loop(params, grid, kv, code, mode, angle_code))
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == grid.size - 1 or magnitude[0] < 1:
        raise ModelError("the open loop has no unity-gain crossing between 1 kHz and 1 GHz")
    k = above[-1]
    low, high = grid[k], grid[k + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(open_loop(params, middle, kv, code, mode, angle_code)) >= 1:
            low = middle
        else:
            high = middle
    f_c = math.sqrt(low * high)
    margin = 180.0 + math.degrees(np.angle(open_loop(params, f_c, kv, code, mode, angle_code)))
    return f_c, margin


# Jitter

def flicker_split(freqs, density, white_hz=1e6):
    """White floor at white_hz and the flicker excess below it."""
    floor = float(np.interp(white_hz, freqs, density))
    return floor, np.maximum(np.asarray(density) - floor, 0.0)


def jitter_lines(params, band, vctrl, code, mode, points=400):
    """Output timing jitter by source, in seconds rms, integrated over JITTER_BAND_HZ.

    Returns (lines, offsets, densities), densities in s²/Hz for each line.
    """
    f = np.logspace(math.log10(JITTER_BAND_HZ[0]), math.log10(JITTER_BAND_HZ[1]), points)
    s = 2j * math.pi * f
    kv = params.kv(band, vctrl)
    f_vco = params.ring(band, vctrl)
    gm_f, gm_p = params.gain(code)
    loop = open_loop(params, f, kv, code, mode)
    sensitivity = 1 / (1 + loop)
    # Input-referred noise of each transconductor reaches V_CTRL through its own response
    through_f = np.abs(ota_response(params, "ota_freq", code, f)) ** 2
    through_p = np.abs(ota_response(params, "ota_phase", code, f)) ** 2
    # Output timing per unit of current at V_CTRL
    current_to_time = np.abs(kv / (s * s * params.c_c) * sensitivity) ** 2

    densities = {}
    hold = np.sinc(f * params.t_s) ** 2
    sample_density = 2 * params.fvc_noise_v ** 2 * params.t_s * hold
    densities["fvc_ref"] = gm_f ** 2 * sample_density * through_f * current_to_time
    densities["fvc_fb"] = gm_f ** 2 * sample_density * through_f * current_to_time

    def spectrum(name):
        if name not in params.spectra:
            raise ModelError(f"no {name} noise spectrum in the parameters")
        freqs, density = params.spectra[name]
        return np.asarray(freqs, dtype=float), np.asarray(density, dtype=float)

    freqs, density = spectrum("ota_freq")
    white, excess = flicker_split(freqs, density)
    densities["ota_freq"] = gm_f ** 2 * white * through_f * current_to_time
    densities["ota_freq_flicker"] = gm_f ** 2 * np.interp(f, freqs, excess) * through_f * current_to_time
    ramp_k = (params.ramp_flicker_ppm * 1e-6) ** 2 / math.log(params.ramp_flicker_top_hz / 10e3)
    v_f = params.fvc(1.0)
    densities["ramp_flicker"] = gm_f ** 2 * v_f ** 2 * ramp_k / f * through_f * current_to_time
    if mode == "pll":
        for name in ("ota_phase", "xorpd", "vref"):
            freqs, density = spectrum(name)
            densities[name] = gm_p ** 2 * np.interp(f, freqs, density) * through_p * current_to_time
        freqs, density = spectrum("itrim")
        densities["itrim"] = np.interp(f, freqs, density) * current_to_time
    freqs, density = spectrum("ring")
    ring_phase = 2 * 10 ** (np.interp(np.log10(f), np.log10(freqs), density) / 10)
    densities["ring"] = ring_phase / (2 * math.pi * f_vco) ** 2 * np.abs(sensitivity) ** 2
    densities["dividers"] = (2 * params.fb_edge_jitter_s ** 2 / params.f_ref
                             * np.abs(loop * sensitivity) ** 2)
    densities["buffers"] = np.full_like(f, 2 * params.out_edge_jitter_s ** 2 / params.f_out)

    lines = {name: math.sqrt(max(np.trapezoid(d, f), 0.0)) for name, d in densities.items()}
    lines["total"] = math.sqrt(sum(v ** 2 for v in lines.values()))
    return lines, f, densities


# Time-stepped loop

class _Filters:
    """XOR averaging RC, the comparator's tap and the comparator's low-pass, in modal form.

    States: first RC node, vlf, vlc, vlc low-passed and vref low-passed.
    Inputs: the XOR output and V_REF.
    """

    def __init__(self, params):
        taus = [1 / (2 * math.pi * p) for p in sorted(params.rc_poles_hz)]
        tau_tap = 1 / (2 * math.pi * params.tap_pole_hz)
        tau_cmp = 1 / (2 * math.pi * params.cmp_pole_hz)
        # Separate equal poles of a chain, which would leave the system without a modal form
        if abs(taus[1] / taus[0] - 1) < 0.02:
            taus[1] = taus[0] * 1.02
        if abs(tau_cmp / tau_tap - 1) < 0.02:
            tau_cmp = tau_tap * 1.02
        a = np.zeros((5, 5))
        b = np.zeros((5, 2))
        a[0, 0] = -1 / taus[0]
        b[0, 0] = 1 / taus[0]
        a[1, 0], a[1, 1] = 1 / taus[1], -1 / taus[1]
        a[2, 2] = -1 / tau_tap
        b[2, 0] = 1 / tau_tap
        a[3, 2], a[3, 3] = 1 / tau_cmp, -1 / tau_cmp
        a[4, 4] = -1 / tau_cmp
        b[4, 1] = 1 / tau_cmp
        rates, vectors = np.linalg.eig(a)
        self.rates = rates.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.b = self.inverse @ b

    def settle(self, xor_mean, vref):
        return -self.vectors @ ((self.b @ np.array([xor_mean, vref])) / self.rates)

    def step(self, state, u, dt):
        """State after dt with inputs u held, and the mean of every state over dt."""
        z = self.inverse @ state
        forced = self.b @ u
        growth = np.exp(self.rates * dt)
        z_end = growth * z + (growth - 1) / self.rates * forced
        integral = (growth - 1) / self.rates * z + ((growth - 1) / self.rates - dt) / self.rates * forced
        return self.vectors @ z_end, (self.vectors @ integral) / dt


class Loop:
    """The loop stepped at the FVC sample rate, 40 ns steps from r4's edges.

    Within a step the XOR pulse, the hold's update and the controls split
    the step into pieces with constant inputs. The filters follow exactly,
    V_CTRL integrates its currents, and the ring's phase advances at the
    frequency of each piece's middle V_CTRL.
    """

    def __init__(self, params, n=20, band=5, vctrl=None, angle_deg=None):
        self.params = params
        self.rng = np.random.default_rng(params.seed)
        self.n = n
        self.band = band
        self.preset = 0
        self.en_f = False
        self.en_p = False
        self.gain_code = 1
        self.trim = 0
        self.angle_code = 4
        self.ramp_code = params.ramp_code_nominal
        self.vdd_scale = 1.0
        self.time = 0.0
        self.vctrl = PRESET_RATIOS[1] * params.vdd if vctrl is None else float(vctrl)
        if angle_deg is None:
            angle_deg = float(self.rng.uniform(0, 1440))
        # theta = 360·(t·f_ref − fb cycles), so fb cycles start at −theta/360
        self.fb_cycles = -angle_deg / 360.0
        self.filters = _Filters(params)
        self._check_controls()
        duty = self._duty(angle_deg)
        self.state = self.filters.settle(duty * self._vdd(), self._vref())
        f = self.frequency()
        self.vr_held = self._fvc_sample(1.0, noise=False)
        self.vf_held = self._fvc_sample(f / (self.n * params.f_ref), noise=False)
        self.vr_next, self.vf_next = self.vr_held, self.vf_held
        self.switch_time = 0.0
        self.step_start = 0.0
        self.step_fb_start = self.fb_cycles
        self.xor_window = (0.0, 0.0)
        self._begin_step()

    # controls and read-outs

    def _vdd(self):
        return self.params.vdd * self.vdd_scale

    def _vref(self):
        return self._vdd() * (0.25 + self.angle_code / 14)

    def _check_controls(self):
        if not 10 <= self.n <= 20:
            raise ModelError(f"N = {self.n} outside 10 to 20")
        if not 0 <= self.band < BANDS:
            raise ModelError(f"band {self.band} outside 0 to 7")
        if self.preset not in (0, 1, 2, 3):
            raise ModelError(f"preset code {self.preset} outside 0 to 3")
        if not -511 <= self.trim <= 511:
            raise ModelError(f"trim {self.trim} outside -511 to 511")
        theta_set(self.angle_code)
        self.params.gain(self.gain_code)
        self.params.ramp_scale(self.ramp_code)

    def frequency(self):
        p = self.params
        supply = 1 + p.ring_supply * (self.vdd_scale - 1)
        v = min(max(self.vctrl, 0.0), self._vdd())
        return p.ring_scale * supply * p.ring(self.band, v)

    def angle_deg(self):
        """Angle of fb behind ref in reference-period degrees, 0 to 1440."""
        return (360.0 * (self.time * self.params.f_ref - self.fb_cycles)) % 1440.0

    def _theta(self, time, fb_cycles):
        return 360.0 * (time * self.params.f_ref - fb_cycles)

    @staticmethod
    def _duty(theta):
        psi = theta % 1440.0
        return psi / 720.0 if psi <= 720.0 else (1440.0 - psi) / 720.0

    def _fvc_sample(self, ratio, noise=True):
        p = self.params
        scale = p.ramp_scale(self.ramp_code) * (1 + p.fvc_supply * (self.vdd_scale - 1))
        value = p.fvc(ratio) * scale
        if noise and p.sample_noise:
            value += p.fvc_noise_v * self.rng.standard_normal()
        return value

    def compare(self, select):
        """One comparator decision, +1 (high) or -1, in the circuit's sense of that select."""
        p = self.params
        vdd = self._vdd()
        vf = self.vf_held + p.fvc_offset_v + p.pair_offset(self.angle_deg())
        if select == 0:
            x = vf - self.vr_held
        elif select == 1:
            x = self.state[3] - self.state[4]
        elif select == 2:
            x = self.vctrl - WINDOW_RATIOS[0] * vdd
        elif select == 3:
            x = self.vctrl - WINDOW_RATIOS[1] * vdd
        elif select == 4:
            x = self.vr_held - p.vtap_ratio * vdd
        else:
            raise ModelError(f"comparator select {select} outside 0 to 4")
        x += p.cmp_offset_v + p.cmp_noise_v * self.rng.standard_normal()
        return p.cmp_senses[select] if x > 0 else -p.cmp_senses[select]

    # stepping

    def _begin_step(self):
        """Take the samples and the XOR window of the step that starts now."""
        p = self.params
        t_ref = 1 / p.f_ref
        elapsed = self.time - self.step_start
        if elapsed > 0:
            fb_rate = (self.fb_cycles - self.step_fb_start) / elapsed
            self.vr_held, self.vf_held = self.vr_next, self.vf_next
            self.vr_next = self._fvc_sample(1.0)
            self.vf_next = self._fvc_sample(fb_rate / p.f_ref)
        self.switch_time = self.time + min(max(p.td - t_ref / 2, 0.0), p.t_s)
        self.step_start = self.time
        self.step_fb_start = self.fb_cycles
        theta = self._theta(self.time, self.fb_cycles) % 1440.0
        toggle = (theta % 720.0) / 720.0 * p.t_s
        if theta < 720.0:
            self.xor_window = (self.time, self.time + toggle)
        else:
            self.xor_window = (self.time + toggle, self.time + p.t_s)

    def _piece(self, dt, edges):
        """Advance every state by dt with the inputs of this piece."""
        p = self.params
        vdd = self._vdd()
        t_mid = self.time + dt / 2
        xor = vdd if self.xor_window[0] <= t_mid < self.xor_window[1] else 0.0
        held = self.vf_next if t_mid >= self.switch_time else self.vf_held
        ref_held = self.vr_next if t_mid >= self.switch_time else self.vr_held
        if t_mid >= self.switch_time:
            self.vr_held, self.vf_held = self.vr_next, self.vf_next
        self.state, mean = self.filters.step(self.state, np.array([xor, self._vref()]), dt)

        gm_f, gm_p = p.gain(self.gain_code)
        scale_f = gm_f / p.gm_f[1]
        scale_p = gm_p / p.gm_p[1]
        current = p.drift_a_per_s * t_mid
        if self.en_f:
            limit = p.i_max_f * scale_f
            pair = p.pair_offset(self._theta(self.time, self.fb_cycles))
            current += limit * math.tanh(gm_f * (held + p.fvc_offset_v + pair - ref_held) / limit)
        if self.en_p:
            limit = p.i_max_p * scale_p
            current += limit * math.tanh(gm_p * (mean[1] - self._vref()) / limit)
        current += p.itrim_sign * self.trim * p.itrim_lsb_a * scale_p * self.vdd_scale

        v_start = self.vctrl
        if self.preset:
            target = PRESET_RATIOS[self.preset] * vdd + current * p.preset_tau / p.c_c
            decay = math.exp(-dt / p.preset_tau)
            self.vctrl = target + (v_start - target) * decay
        else:
            self.vctrl = v_start + current * dt / p.c_c
        self.vctrl = min(max(self.vctrl, 0.0), vdd)
        v_mid = 0.5 * (v_start + self.vctrl)

        supply = 1 + p.ring_supply * (self.vdd_scale - 1)
        f = p.ring_scale * supply * p.ring(self.band, min(max(v_mid, 0.0), vdd))
        rate = f / self.n - p.slip_deg_per_s / 360.0
        before = self.fb_cycles
        self.fb_cycles = before + rate * dt
        # fb4 rises where the fb cycle count passes a multiple of four
        first = math.floor(before / 4) + 1
        last = math.floor(self.fb_cycles / 4)
        for m in range(first, last + 1):
            edges.append(self.time + (4 * m - before) / rate)
        self.time += dt

    def advance(self, t_until):
        """Run to t_until; returns the fb4 rising edge times in that interval."""
        self._check_controls()
        p = self.params
        edges = []
        guard = 0
        while self.time < t_until - 1e-15:
            guard += 1
            if guard > 100_000_000:
                raise ModelError("advance did not reach its end")
            step_end = self.step_start + p.t_s
            stop = min(step_end, t_until)
            marks = sorted(t for t in (self.xor_window[0], self.xor_window[1], self.switch_time)
                           if self.time + 1e-15 < t < stop - 1e-15)
            for mark in marks + [stop]:
                if mark - self.time > 1e-16:
                    self._piece(mark - self.time, edges)
            self.time = stop
            if self.time >= step_end - 1e-15:
                self.time = step_end
                self._begin_step()
        return edges


def simulate(params, t_stop, vctrl, angle_deg, band, mode, n, angle_code=4, trim=0, gain_code=1,
             ramp_code=None, record_every=None):
    """Run the loop from a given start; returns times (s), angles (deg) and V_CTRL (V).

    The angle is read at every 40 ns step as reference-period degrees of fb
    behind ref, unwrapped, as in the transistor runs' lock_angle_deg.
    mode is 'fll' or 'pll'.
    """
    if mode not in ("fll", "pll"):
        raise ModelError(f"mode {mode!r} is neither fll nor pll")
    loop = Loop(params, n=n, band=band, vctrl=vctrl, angle_deg=angle_deg)
    loop.en_f = True
    loop.en_p = mode == "pll"
    loop.angle_code = angle_code
    loop.trim = trim
    loop.gain_code = gain_code
    if ramp_code is not None:
        loop.ramp_code = ramp_code
    step = record_every or params.t_s
    count = int(math.ceil(t_stop / step))
    times = np.empty(count + 1)
    angles = np.empty(count + 1)
    vctrls = np.empty(count + 1)
    times[0], angles[0], vctrls[0] = 0.0, loop.angle_deg(), loop.vctrl
    for k in range(1, count + 1):
        loop.advance(k * step)
        times[k], angles[k], vctrls[k] = loop.time, loop.angle_deg(), loop.vctrl
    angles = np.degrees(np.unwrap(np.radians(angles), period=2 * math.pi * 4))
    return times, angles, vctrls


def settle_time(times, values, target, tolerance):
    """Time after which every value stays within tolerance of target; inf if the last one does not."""
    times = np.asarray(times, dtype=float)
    error = np.abs(np.asarray(values, dtype=float) - target)
    if times.size == 0 or times.shape != error.shape:
        raise ModelError("settle_time needs equal, non-empty vectors")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return math.inf
    return float(times[outside[-1] + 1])


def lock_state(params, band, n, angle_code=4):
    """V_CTRL at lock for N in this band, with the filters at their lock duty."""
    vctrl = params.lock_vctrl(band, n * params.f_ref / params.ring_scale)
    return vctrl, theta_set(angle_code)


def _quiet(params):
    return dataclasses.replace(params, sample_noise=False)


def trimmed(params, angle_code=4):
    """The parameters with the FVC pair's offset at the programmed angle trimmed out.

    The logic's short trim at each programmed code takes that offset, so the
    loop figures of the product see only the pair's change about that angle.
    The trim is taken exactly, as an offset at ota_freq's input.
    """
    return dataclasses.replace(params, fvc_offset_v=params.fvc_offset_v - params.pair_offset(theta_set(angle_code)))


def fll_settle(params, band, code, n_from=18, n_to=20, t_stop=10e-6):
    """FLL-only: time for the frequency to come within 0.1 % of N·f_ref after the N step."""
    quiet = trimmed(_quiet(params))
    vctrl, _ = lock_state(quiet, band, n_from)
    loop = Loop(quiet, n=n_from, band=band, vctrl=vctrl, angle_deg=theta_set(4))
    loop.en_f = True
    loop.gain_code = code
    loop.n = n_to
    target = n_to * params.f_ref
    times, freqs = [], []
    step = quiet.t_s
    for k in range(1, int(t_stop / step) + 1):
        loop.advance(k * step)
        times.append(loop.time)
        freqs.append(loop.frequency())
    freqs = np.array(freqs)
    return settle_time(times, freqs / target, 1.0, SETTLE_TOLERANCE), np.array(times), freqs


def pll_settle(params, band, code, angle_code, n_from=18, n_to=20, t_stop=60e-6):
    """Full PLL: time for the angle to come within 3° of the programmed one, slips folded."""
    quiet = trimmed(_quiet(params), angle_code)
    vctrl, theta = lock_state(quiet, band, n_from, angle_code)
    # Start at the true lock point, which the phase path holds through the FVC's static error
    loop = Loop(quiet, n=n_from, band=band, vctrl=vctrl, angle_deg=theta)
    loop.en_f = loop.en_p = True
    loop.gain_code = code
    loop.angle_code = angle_code
    step = quiet.t_s
    for k in range(1, 101):
        loop.advance(k * step)
    start = loop.time
    loop.n = n_to
    times, angles = [], []
    for k in range(1, int(t_stop / step) + 1):
        loop.advance(start + k * step)
        times.append(loop.time - start)
        angles.append(loop.angle_deg())
    error = wrap_deg(np.array(angles) - theta)
    return settle_time(times, error, 0.0, ANGLE_TOLERANCE_DEG), np.array(times), np.array(angles)


def supply_settle(params, band, code, n=20, step_scale=1.05, t_stop=10e-6):
    """Full PLL: time for the frequency to return within 0.1 % after a supply step."""
    quiet = trimmed(_quiet(params))
    vctrl, theta = lock_state(quiet, band, n)
    loop = Loop(quiet, n=n, band=band, vctrl=vctrl, angle_deg=theta)
    loop.en_f = loop.en_p = True
    loop.gain_code = code
    step = quiet.t_s
    for k in range(1, 101):
        loop.advance(k * step)
    start = loop.time
    loop.vdd_scale = step_scale
    times, freqs = [], []
    for k in range(1, int(t_stop / step) + 1):
        loop.advance(start + k * step)
        times.append(loop.time - start)
        freqs.append(loop.frequency())
    freqs = np.array(freqs)
    return settle_time(times, freqs / (n * params.f_ref), 1.0, SETTLE_TOLERANCE), np.array(times), freqs


# Block figures from the block notes

DEFAULT_CORNERS = ("typ", "slow", "fast")

def _white_flicker(white, corner_hz, low=1e3, high=1e9, points=61):
    freqs = np.logspace(math.log10(low), math.log10(high), points)
    return freqs, white * (1 + corner_hz / freqs)


def _ring_table(corner):
    volts = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
    return volts, _DEFAULT_RING[corner]


def corner_defaults(corner):
    """Block figures at typ, slow or fast, from the block notes (ota_freq from its third cut)."""
    if corner not in _DEFAULT_BLOCKS:
        raise ModelError(f"no block figures for corner {corner!r}; known: {', '.join(_DEFAULT_BLOCKS)}")
    c = _DEFAULT_BLOCKS[corner]
    volts, table = _ring_table(corner)
    spectra = {
        "ota_freq": _white_flicker(c["ota_freq_nv"] ** 2 * 1e-18, c["ota_freq_corner"]),
        "ota_phase": _white_flicker(c["ota_phase_nv"] ** 2 * 1e-18, 50e3),
        "xorpd": _white_flicker(50e-9 ** 2, 0.0),
        "vref": _white_flicker(30e-9 ** 2, 0.0),
        "itrim": _white_flicker((40e-9 * c["gm_p"][1]) ** 2, 50e3),
        "ring": (np.array([1e4, 1e5, 1e6, 1e7, 1e8]), np.array([-46.0, -71.0, -96.0, -116.0, -136.0])),
    }
    return Params(
        corner=corner, vdd=c["vdd"], ring_volts=volts, ring_hz=table,
        fvc_ratios=(0.5, 0.75, 1.0, 1.1, 1.5, 2.0, 3.0, 4.0, 5.0), fvc_volts=c["fvc"],
        td=c["td"], fvc_noise_v=c["fvc_noise"], gm_f=c["gm_f"], gm_p=c["gm_p"],
        # limit from the in-core ota_freq's DC curve at typ (model bench fit, 10.42 µA at 298.2 µS)
        i_max_f=10.42e-6 * c["gm_f"][1] / 298.2e-6, i_max_p=20e-6,
        rc_poles_hz=c["rc_poles"], itrim_lsb_a=c["lsb_deg"] / 720 * c["gm_p"][1] * c["vdd"],
        spectra=spectra, ring_supply=0.5, fvc_supply=0.5, ramp_flicker_ppm=c["flicker_ppm"],
        preset_tau=c["preset_tau"], fb_edge_jitter_s=0.5e-12, out_edge_jitter_s=0.5e-12,
    )


_DEFAULT_BLOCKS = {
    "typ": dict(vdd=1.2, fvc=(0.715, 0.655, 0.559, 0.509, 0.378, 0.281, 0.208, 0.174, 0.151), td=13.9e-9,
                fvc_noise=36.6e-6, gm_f=(190.2e-6, 295.9e-6, 422.5e-6, 612.4e-6),
                gm_p=(4.18e-6, 5.97e-6, 8.35e-6, 11.93e-6), ota_freq_nv=8.62, ota_freq_corner=39.8e3,
                ota_phase_nv=432, rc_poles=(1.1e6, 2.6e6), lsb_deg=0.756,
                flicker_ppm=3.6, preset_tau=137e-9),
    "slow": dict(vdd=1.14, fvc=(0.655, 0.594, 0.516, 0.475, 0.351, 0.261, 0.192, 0.157, 0.136), td=15.6e-9,
                 fvc_noise=38.9e-6, gm_f=(160.0e-6, 248.8e-6, 355.0e-6, 514.4e-6),
                 gm_p=(3.70e-6, 5.29e-6, 7.39e-6, 10.55e-6), ota_freq_nv=11.13, ota_freq_corner=35.5e3,
                 ota_phase_nv=479, rc_poles=(0.87e6, 2.07e6), lsb_deg=0.788,
                 flicker_ppm=3.6, preset_tau=173e-9),
    "fast": dict(vdd=1.26, fvc=(0.791, 0.737, 0.645, 0.591, 0.440, 0.325, 0.223, 0.184, 0.159), td=10.7e-9,
                 fvc_noise=35.9e-6, gm_f=(220.5e-6, 343.0e-6, 489.8e-6, 710.1e-6),
                 gm_p=(4.76e-6, 6.80e-6, 9.52e-6, 13.60e-6), ota_freq_nv=6.95, ota_freq_corner=44.7e3,
                 ota_phase_nv=396, rc_poles=(1.38e6, 3.27e6), lsb_deg=0.773,
                 flicker_ppm=3.3, preset_tau=108e-9),
}

# Band tables at 0.3 to 0.8 V in 0.1 V steps, in Hz, from the vco bench of the 1:1-mirror ring
_DEFAULT_RING = {
    "typ": ((398.8e6, 451.4e6, 505.0e6, 558.0e6, 609.6e6, 659.5e6),
            (441.5e6, 499.5e6, 559.0e6, 617.6e6, 674.7e6, 730.0e6),
            (475.9e6, 538.5e6, 602.5e6, 665.7e6, 727.2e6, 786.7e6),
            (537.6e6, 608.3e6, 680.6e6, 751.9e6, 821.4e6, 888.7e6),
            (669.6e6, 757.3e6, 847.0e6, 935.4e6, 1021.4e6, 1104.7e6),
            (796.7e6, 901.0e6, 1007.6e6, 1112.8e6, 1215.1e6, 1314.2e6),
            (913.4e6, 1032.6e6, 1154.3e6, 1274.3e6, 1391.0e6, 1504.0e6),
            (1162.4e6, 1313.7e6, 1468.1e6, 1620.2e6, 1768.1e6, 1911.2e6)),
    "slow": ((379.4e6, 417.0e6, 454.8e6, 491.7e6, 526.9e6, 559.4e6),
             (421.4e6, 463.1e6, 505.1e6, 546.1e6, 585.2e6, 621.4e6),
             (455.2e6, 500.2e6, 545.6e6, 589.8e6, 632.0e6, 671.2e6),
             (516.5e6, 567.7e6, 619.2e6, 669.6e6, 717.6e6, 762.1e6),
             (648.0e6, 711.9e6, 776.2e6, 838.9e6, 898.7e6, 954.0e6),
             (778.4e6, 855.1e6, 932.4e6, 1007.8e6, 1079.7e6, 1146.2e6),
             (898.6e6, 986.8e6, 1075.5e6, 1162.0e6, 1244.3e6, 1320.5e6),
             (1164.4e6, 1278.3e6, 1392.8e6, 1504.4e6, 1610.5e6, 1708.7e6)),
    "fast": ((463.3e6, 534.5e6, 606.7e6, 677.7e6, 746.6e6, 813.4e6),
             (511.0e6, 589.3e6, 668.9e6, 747.1e6, 823.1e6, 896.7e6),
             (549.5e6, 633.6e6, 719.2e6, 803.2e6, 884.9e6, 964.0e6),
             (617.3e6, 711.8e6, 807.8e6, 902.2e6, 993.9e6, 1082.8e6),
             (761.6e6, 877.8e6, 995.8e6, 1111.7e6, 1224.2e6, 1333.2e6),
             (896.2e6, 1032.8e6, 1171.6e6, 1307.9e6, 1440.2e6, 1568.3e6),
             (1018.3e6, 1173.1e6, 1330.2e6, 1484.5e6, 1634.2e6, 1779.0e6),
             (1269.4e6, 1461.7e6, 1656.9e6, 1848.4e6, 2034.2e6, 2213.9e6)),
}
