# Phase-domain model

The model describes the loop in VCO phase, with the frequency path as its proportional term and the phase path as its integral term. fvcpll/model.py holds the equations, a time-stepped loop with the large-signal effects that a linear model misses, and the jitter by source. fvcpll/modelbench.py measures every block at one corner in short decks of its own, fits the model and prints the loop rows of the specification. The loop bench calls the same fit and the stepped loop for its comparison of model and transistors, and the logic's bench drives the stepped loop through its own plant.

## Equations

With K_V = K_VCO/f_VCO at the lock point, S_F the FVC's slope |dV_F/df| at f_ref, g the gain code's multiplier (it scales gm_f and gm_p alike), T_ref = 20 ns and T_S = 40 ns, the open loop is

    L(s) = (ω_c/s)·(H_F(s) + (ω_z/s)·H_RC(s))
    ω_c = K_V·gm_f·g·S_F·f_ref/C_C
    ω_z = gm_p·V_DD·f_ref/(2·gm_f·S_F·f_ref)
    H_F(s) = (1 − e^(−sT_ref))/(sT_ref) · e^(−sT_D) · (1 − e^(−sT_S))/(sT_S)
    H_RC(s) = 1/((1 + s/ω_1)(1 + s/ω_2))

The fb FVC is a sampled block. Its ramp averages the frequency over one fb period, its hold follows T_D after the ramp ends, and it holds for T_S, because the FVC sees every other fb period. For an ideal FVC S_F·f_ref = V_F. The FVC measured here compresses it to 0.69 to 0.80 of V_F at f_ref (see the figures), and the model takes the measured slope. ω_z does not depend on K_V, C_C or the gain code. The bandwidth is the unity-gain frequency of |L|, and the phase margin is 180° plus the phase of L there. FLL-only mode drops the ω_z term.

The lock angle is θ = V_REF/V_DD·720°, in reference-period degrees of fb behind ref. The XOR behind ÷4 gives a duty of θ/720 for θ up to 720° and (1440° − θ)/720 above, so the phase path restores the angle only while it stays below 1440° − θ_set, and a larger excursion slips by 1440°, which leaves the angle unchanged.

Every noise source is turned into a current at V_CTRL and reaches the output timing through

    t(s) = i(s)·K_V/(s²·C_C·(1 + L(s)))

A voltage at ota_freq's input gives i = gm_f·v. The FVC samples are held white samples with the one-sided density 2σ²·T_S·sinc²(f·T_S). A voltage at V_LF gives i = gm_p·v, and itrim's output current enters as it is. The ring's phase noise is shaped by 1/(1 + L), and edge jitter in the feedback dividers by L/(1 + L). The jitter is the square root of the integral of the timing density from 10 kHz to 25 MHz. In FLL-only mode nothing bounds the phase below ω_c, so the FLL-only figure is much larger and is printed beside the PLL figure for the datasheet.

## Stepped loop

`model.Loop` steps the loop in 40 ns steps that begin at r4's edges, so that one step holds exactly one XOR pulse. Within a step the XOR pulse and the hold's update split the step into pieces with constant inputs. The averaging RC, the comparator's tap and the comparator's low-pass are integrated exactly in modal form, V_CTRL integrates the sum of the OTA currents (each a fitted tanh with its own limit), the trim and any drift current, and the ring's phase advances at the frequency of each piece's middle V_CTRL. The fb FVC takes the mean fb frequency of the previous step and switches to it T_D − T_ref/2 into the step, which gives the same mean delay as H_F. Each sample carries its own Gaussian noise from a seeded generator. A preset pulls V_CTRL towards its tap with the preset's time constant.

| Control | Values |
|---|---|
| n | 10 to 20 |
| band | 0 to 7 |
| preset | 0 off, 1 (11/24 of V_DD), 2 vlo (9/24), 3 vhi (13/24) |
| en_f, en_p | bool |
| gain_code | 0 to 3 (×0.7, ×1, ×1.4, ×2) |
| trim | −511 to 511 LSB, positive sources current into V_CTRL |
| angle_code | 0 to 7 |
| ramp_code | 0 to 15, 4 % of ramp current a code, the fitted FVC curve standing for code 8 because the FVC decks still run without the ramp cell, and the tap at 0.55/1.2 of V_DD |
| vdd_scale | 1.0, or 1.05 for a supply step |

`advance(t)` runs to t and returns the fb4 rising edges, `compare(select)` gives one comparator decision with offset and noise (0 vr against vf, 1 the low-passed vlc against vref, 2 and 3 V_CTRL against wlo and whi, 4 vr against the ramp trim's tap), and `vctrl`, `frequency()`, `angle_deg()` and `time` read the state. `simulate()` runs the loop from a given V_CTRL, angle, band, mode, N, angle code and trim and returns the angle and V_CTRL at every step. `corner_defaults()` gives the first-cut figures at typ, slow and fast, with every band of the vco bench, for the logic's bench. A 300 µs stretch steps in about 1.4 s of Python.

The gain code follows the logic's rule. With c_lo and c_hi the fb4 edges over 1024 reference cycles at vlo and vhi, and d = c_hi − c_lo, the code is 0 for d ≥ 53, 1 for 38 ≤ d < 53, 2 for 27 ≤ d < 38 and 3 below 27. The bench takes the counts from the fitted ring at N = 20.

## How each parameter is measured

The model bench runs every deck at its corner through the sign-off header and netlist, or through the project's corner lines and blocks/ when it runs alone. Each deck runs once, single-threaded, and writes no cache.

| Parameter | Deck |
|---|---|
| ring f(band, V_CTRL), K_V | loop.ring_sweep, the ring on the bias cell's floor current driving the prescaler, counter, outdiv and outbuf as in the core. The bands near 1 GHz (picked from the first-cut band plan, or from a sweep of every band at 0.55 V at a corner without one) are read at 0.3, 0.55 and 0.8 V, the search walks one band at a time towards 1 GHz where none of them locks, and every band that locks 1 GHz inside 0.3 to 0.8 V is read at 0.675 V too. A cubic in log f through the four points gives K_V. Bands not measured take a measured band's shape, scaled by the band plan |
| ring supply sensitivity | the highest band that locks, at 0.55 V, with the supply and the bias cell 5 % higher |
| FVC curve, S_F, T_D, supply sensitivity | one FVC on the bias cell's gate line, clocked through 500 Ω and a kit buffer by a staircase of 1, 1.1, 0.9, 0.75, 0.5, 1.5, 2 and 3 × f_ref, and three cycles at f_ref on a supply 5 % higher. Each level is the held output at the step's last rising edge. S_F comes from the 0.9 and 1.1 levels, and T_D from the end of the first ramp at 1.1 × to the output within 2 % of its new level |
| FVC noise a sample, ramp ratio flicker | the FVC noise bench's deck, run on the sign-off netlist |
| gm_f, gm_p at every gain code, their saturation, input noise | both OTAs on the bias cell, DC sweeps of ±80 mV and ±0.6 V fitted as I_max·tanh(gm·v/I_max), ±2 mV and ±20 mV for gm at each code, .noise at code 1 |
| H_RC poles, xorpd output noise | .ac from the XOR's supply to vlf with the output held high, 1/H fitted as 1 + a₁s + a₂s² up to 5 MHz, and .noise at vlf with the output high and low, averaged |
| vref noise | .noise at code 4 into ota_phase's gate and the comparator's low-pass |
| itrim LSB and noise | operating points at ±256 LSB, and .noise of the output current at ±132 LSB (about ±100°), the larger taken |
| C_C | the vctrl cell's admittance at 1 MHz with the preset released, plus 40 fF of wiring |
| divider and buffer jitter | an estimate, not a simulation: kT/C on 10 fF at each of 24 feedback and 8 output stages, over a 50 ps edge |
| ring phase noise | fvcpll.ringnoise once a corner, at the 1 GHz point of the band end nearest the middle of the window, and both band ends take its spectrum |

The preset's time constant and the comparator's offset and noise are not measured, because no row rests on them. They keep the first-cut values of the vctrl and cmp notes.

## Figures

Each column comes from one run of `python3 -m fvcpll.modelbench --corner CORNER --plot build/model/phase_noise_CORNER.png`, run one after another from 02:48 UTC on 2026-12-21, on the blocks as they stood in the working tree at that time (vco, fvc, ota_freq and xorpd were being redesigned in place, so later blocks will give other figures). Each row is the worse of the two band ends, each at the gain code that the rule picks. CPU time is the user time of the whole command.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| bw_fll_mhz | 0.4 to 1.5 | 0.545 | **0.388, unmet** | 1.194 |
| bw_pll_mhz | 0.4 to 1.5 | 0.468 | **0.369, unmet** | 1.052 |
| pm_fll_deg | ≥ 50 | 80.0 | 83.1 | 72.5 |
| pm_pll_deg | ≥ 50 | **48.4, unmet** | **25.6, unmet** | 65.2 |
| fll_settle_us | ≤ 3 at slow | 2.52 | 2.64 | 1.52 |
| pll_settle_us | ≤ 15 at slow | **inf, unmet** | **inf, unmet** | **inf, unmet** |
| jitter_ps (PLL mode) | ≤ 15 | **86.7, unmet** | **133.1, unmet** | **62.0, unmet** |
| jitter_fll_ps (FLL-only) | reported | 103.7 | 140.4 | 78.1 |
| supply_step_us (stretch) | ≤ 2.5 | **4.76, unmet** | **9.48, unmet** | 2.28 |
| CPU time | | 651 s | 766 s | 558 s |

inf means that the angle was still more than 3° from the programmed one at the end of the 60 µs stepped run.

| Fitted figure | typ | slow | fast |
|---|---|---|---|
| bands that lock 1 GHz in 0.3 to 0.8 V | 4, 5 | 4, 5 | 4, 5 |
| 1 GHz point, K_V (lower band) | 0.596 V, 1.053 /V | 0.719 V, 0.688 /V | 0.458 V, 1.369 /V |
| 1 GHz point, K_V (upper band) | 0.459 V, 1.218 /V | 0.510 V, 0.886 /V | 0.363 V, 1.605 /V |
| counts at vlo and vhi, gain code (lower band) | 216, 270, code 0 | 200, 237, code 2 | 261, 334, code 0 |
| counts at vlo and vhi, gain code (upper band) | 253, 315, code 0 | 236, 280, code 1 | 301, 385, code 0 |
| V_F, S_F·f_ref | 0.561 V, 0.451 V | 0.517 V, 0.355 V | 0.646 V, 0.475 V |
| T_D | 13.9 ns | 15.7 ns | 10.8 ns |
| FVC noise a sample, ramp ratio flicker | 24.4 µV, 2.61 ppm | 26.0 µV, 2.70 ppm | 23.8 µV, 2.56 ppm |
| gm_f at codes 0 to 3 (µS) | 144, 206, 289, 413 | 119, 171, 239, 341 | 178, 254, 356, 509 |
| gm_p at codes 0 to 3 (µS) | 4.19, 5.99, 8.38, 11.97 | 3.82, 5.46, 7.63, 10.89 | 4.72, 6.74, 9.43, 13.48 |
| ota_freq output limit at code 1 | 1.51 µA | 1.73 µA | 1.51 µA |
| averaging poles | 0.83, 2.94 MHz | 0.67, 2.41 MHz | 1.04, 3.63 MHz |
| f_z | 0.306 MHz | 0.407 MHz | 0.278 MHz |
| trim LSB at code 1, C_C | 7.52 nA, 20.1 pF | 6.63 nA, 22.1 pF | 9.20 nA, 18.1 pF |
| ring supply sensitivity, FVC supply sensitivity | 0.62, 0.95 | 0.60, 1.13 | 0.63, 1.02 |
| ring L(1 MHz), 1/f³ corner | −76.8 dBc/Hz, 774 kHz (band 4) | −76.4 dBc/Hz, 684 kHz (band 5) | −75.7 dBc/Hz, 690 kHz (band 4) |

### Jitter by source

Every figure below is an estimate from simulated sensitivities and device noise, integrated from 10 kHz to 25 MHz in full PLL mode, in the band end with the larger total. The run that drew plots/phase_noise.png is the typ run above.

| Source (ps) | typ (band 4) | slow (band 5) | fast (band 4) |
|---|---|---|---|
| ring | 83.7 | 128.4 | 59.4 |
| ota_phase | 16.7 | 28.8 | 12.4 |
| itrim over gm_p | 10.3 | 10.8 | 8.3 |
| fvc_ref sampling | 7.1 | 10.5 | 6.3 |
| fvc_fb sampling | 7.1 | 10.5 | 6.3 |
| ota_freq white | 4.5 | 8.2 | 3.2 |
| ramp ratio flicker | 2.1 | 2.4 | 2.3 |
| ota_freq flicker | 2.0 | 3.0 | 1.6 |
| xorpd | 1.0 | 1.8 | 0.7 |
| vref | 0.6 | 1.1 | 0.4 |
| dividers, buffers | 0.04, 0.02 | 0.05, 0.03 | 0.04, 0.02 |
| total | 86.7 | 133.1 | 62.0 |
| total without the ring | 22.7 | 35.4 | 18.0 |

The ring dominates at every corner. Its L(1 MHz) of about −76 dBc/Hz, from the ring noise method, is 20 dB above the −96 dBc/Hz that the ring's own row asks for, and its 1/f³ corner lies near the loop bandwidth, so the loop does not suppress it. Without the ring, ota_phase and itrim lead, ahead of the two FVCs. The bench's own OTA and itrim decks, run alone at typ at 02:07 UTC, read 446 nV/√Hz at 1 MHz for ota_phase (against 90) and 197 nV/√Hz over gm_p at ±132 LSB for itrim (against 40). ota_phase and itrim were not yet redesigned when these runs were made.

## Why the loop rows miss

- **pll_settle.** After N steps from 18 to 20 the phase swings by several hundred degrees and slips. At the outer angle codes (0, 1 and 5 to 7) the XOR's mean output over a slip differs from V_REF by up to 0.3·V_DD, and the frequency path balances that with a steady frequency offset, so the loop keeps slipping instead of capturing, like a driven pendulum that keeps turning. The frequency path sets the loop's damping, and ota_freq's output saturates at about 1.2 µA beyond 10 mV of input at code 1 (1.5 to 1.7 µA in the tanh fit), below ota_phase's current during a slip (gm_p·0.3·V_DD, about 2 µA). A scan of `model.pll_settle` on `corner_defaults("typ")` with band 5 and only `i_max_f` changed gave these settling times over the eight angle codes. At fast, where the fitted K_V is 1.37 to 1.6 /V and the rule picks gain code 0, no angle code captures with the measured limit, while `corner_defaults("fast")` with a 10 µA limit settles every code at gain code 0 in 4.0 to 6.1 µs. ota_freq's output limit must therefore be raised to several times ota_phase's largest current (or ota_phase's current be limited), and ω_z/ω_c be kept low at gain code 0.

| ota_freq limit at code 1 | gain code 0 (µs) | gain code 1 (µs) |
|---|---|---|
| 1.5 µA | inf at codes 0, 5, 6, 7, the others 10.1 to 15.4 | inf at codes 0, 1, 2, 5, 6, 7 |
| 6 µA | 7.5 to 10.0, inf at code 7 | 5.6 to 7.3, inf at code 7 |
| 10 µA | 7.4 to 12.0, inf at code 7 | 5.0 to 7.8 |
| 20 µA | 7.4 to 9.8, inf at code 7 | 5.0 to 7.3 |

- **pm_pll and bw at slow.** The FVC's slope at f_ref is only 0.69 of V_F/f_ref at slow (0.355 V against 0.517 V), below the 0.8 that the plan asks for. A low S_F lowers ω_c and raises ω_z alike, so ω_z/ω_c reaches about 1 and the margin falls to 26°. gm_f at slow (171 µS) also still falls 17 % below typ.
- **pm_pll at typ.** ω_z/ω_c is 0.56 in band 4 at gain code 0, above the 0.45 that the plan allows, because the gain code measures K_V alone and picks ×0.7.
- **supply_step.** The ring moves by about 0.6 % per % of supply, and the loop brings the frequency back within 0.1 % in 4.2 to 9.5 µs, which is as slow as its phase settling.
- **jitter.** See the table above.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| `setplot noise1` found no plot in a deck with two operating points before its .noise | ngspice numbers plots with one counter, so the spectrum of the first .noise was noise2 | every deck takes the spectrum as `setplot previous` right after its .noise |
| The first bench took 376 CPU-s for the ring alone | every band swept at 0.55 V and three bands over five points each, about 17 s a point | the band plan picks the bands, three points each and a fourth in each band that locks, and the search walks one band at a time where the plan misses. The ring noise method runs once a corner, in the band nearest the middle of the window, and both band ends take its spectrum |
| The first-cut defaults set ota_freq's output limit at 11.6 µA | a tanh through its 19.5 mV linear range | the limit is fitted to the DC curve (about 1.5 µA at code 1) |
| A failure inside the ring noise method ended the bench with a traceback | its error class was not caught | it is reported as a bench failure with a non-zero exit |

## Not run or not met

- The model bench was not run at slow_cold and fast_hot. Without a band plan for those crossings it sweeps every band first and takes longer.
- A corner cost 9.3 (fast), 10.9 (typ) and 12.8 (slow) CPU-minutes, against the 10 that the plan allows. The ring sweep (217 to 415 s) and the ring noise method (171 to 263 s) take most of it. At slow the band plan missed the bands of the changed ring and the bench swept every band. The walk from the measured bands towards 1 GHz was added after these runs. A second slow run with it (03:23 UTC) gave every figure of the slow column unchanged in 739 CPU-s, still over the 10 minutes, because it reads four bands at three points.
- The divider and buffer line is an estimate from kT/C, not from a simulation.
- The comparator's offset and noise and the preset's time constant are first-cut values and are not measured here.
- The FVC decks drive one FVC on the bias cell's vg_ramp, which is how the core still connects it. When the ramp cell joins the core, the transfer deck must take it too.
- The stepped loop's settling runs are noiseless. The FVC sample noise is on in the logic's runs and in `simulate()` unless `sample_noise` is off.
