# Phase-domain model

The model describes the loop in VCO phase, with the frequency path as its proportional term and the phase path as its integral term. fvcpll/model.py holds the equations, a time-stepped loop with the large-signal effects that a linear model misses, and the jitter by source. fvcpll/modelbench.py measures every block at one corner in short decks of its own, fits the model and prints the loop rows of the specification. The loop bench calls the same fit and the stepped loop for its comparison of model and transistors, and the logic's bench drives the stepped loop through its own plant.

## Equations

With K_V = K_VCO/f_VCO at the lock point, S_F the FVC's slope |dV_F/df| at f_ref, g the gain code's multiplier (it scales gm_f and gm_p alike), T_ref = 20 ns and T_S = 40 ns, the open loop is

    L(s) = (ω_c/s)·(H_F(s)·Y_F(s) + (ω_z/s)·H_RC(s)·Y_P(s))
    ω_c = K_V·gm_f·g·S_F·f_ref/C_C
    ω_z = gm_p·V_DD·f_ref/(2·gm_f·S_F·f_ref)
    H_F(s) = (1 − e^(−sT_ref))/(sT_ref) · e^(−sT_D) · (1 − e^(−sT_S))/(sT_S)
    H_RC(s) = 1/((1 + s/ω_1)(1 + s/ω_2))
    Y_F(s), Y_P(s) = each transconductor's output current over its DC value, measured

Y_F and Y_P are read from an AC deck at the corner and the gain code, with log magnitude and unwrapped phase interpolated on log f between its points (20 a decade from 1 kHz to 1 GHz). They carry what each cell does beyond its DC gm: ota_freq lags 5.6°, 6.8° and 5.5° at 1 MHz at typ, slow and fast at gain code 1, what its lead network leaves of the mirrors' lag, and ota_phase leads by 7° to 11° at 1 MHz, because a small capacitive path from its input reaches an output whose gm is only 6 µS. The same responses carry each transconductor's input-referred noise and the FVC samples to V_CTRL. The signed-off rows (bw_fll, bw_pll, pm_fll, pm_pll, the settling and jitter rows) take Y_F = Y_P = 1, as they were signed off; the bench prints bandwidth and margins with the measured responses beside them under ota_ names, which the project's rows ota_bw_fll to ota_pm_pll_slow_cold judge.

The fb FVC is a sampled block. Its ramp averages the frequency over one fb period, its hold follows T_D after the ramp ends, and it holds for T_S, because the FVC sees every other fb period. For an ideal FVC S_F·f_ref = V_F. The FVC measured here compresses it to 0.69 to 0.80 of V_F at f_ref (see the figures), and the model takes the measured slope. ω_z does not depend on K_V, C_C or the gain code. The bandwidth is the unity-gain frequency of |L|, and the phase margin is 180° plus the phase of L there. FLL-only mode drops the ω_z term.

The lock angle is θ = V_REF/V_DD·720°, in reference-period degrees of fb behind ref. The XOR behind ÷4 gives a duty of θ/720 for θ up to 720° and (1440° − θ)/720 above, so the phase path restores the angle only while it stays below 1440° − θ_set, and a larger excursion slips by 1440°, which leaves the angle unchanged.

Every noise source is turned into a current at V_CTRL and reaches the output timing through

    t(s) = i(s)·K_V/(s²·C_C·(1 + L(s)))

A voltage at ota_freq's input gives i = gm_f·Y_F·v. The FVC samples are held white samples with the one-sided density 2σ²·T_S·sinc²(f·T_S). A voltage at V_LF gives i = gm_p·Y_P·v, and itrim's output current enters as it is. The ring's phase noise is shaped by 1/(1 + L), and edge jitter in the feedback dividers by L/(1 + L). The jitter is the square root of the integral of the timing density from 10 kHz to 25 MHz. In FLL-only mode nothing bounds the phase below ω_c, so the FLL-only figure is much larger and is printed beside the PLL figure for the datasheet.

## Stepped loop

`model.Loop` steps the loop in 40 ns steps that begin at r4's edges, so that one step holds exactly one XOR pulse. Within a step the XOR pulse and the hold's update split the step into pieces with constant inputs. The averaging RC, the comparator's tap and the comparator's low-pass are integrated exactly in modal form, V_CTRL integrates the sum of the OTA currents (each a fitted tanh with its own limit), the trim and any drift current, and the ring's phase advances at the frequency of each piece's middle V_CTRL. The fb FVC takes the mean fb frequency of the previous step and switches to it T_D − T_ref/2 into the step, which gives the same mean delay as H_F. Each sample carries its own Gaussian noise from a seeded generator. A preset pulls V_CTRL towards its tap with the preset's time constant.

| Control | Values |
|---|---|
| n | 10 to 20 |
| band | 0 to 7 |
| preset | 0 off, 1 (11/24 of V_DD), 2 vlo (9/24), 3 vhi (13/24) |
| en_f, en_p | bool |
| gain_code | 0 to 3 (×0.7, ×1, ×1.4, ×2) |
| trim | −511 to 511 LSB of the TRIM register, a positive value sinking current from V_CTRL as itrim does |
| angle_code | 0 to 7 |
| ramp_code | 0 to 15, 4 % of ramp current a code, the fitted FVC curve standing for code 8 because the FVC decks still run without the ramp cell, and the tap at 0.55/1.2 of V_DD |
| vdd_scale | 1.0, or 1.05 for a supply step |

`advance(t)` runs to t and returns the fb4 rising edges, `compare(select)` gives one comparator decision with offset and noise, high when the first input is above the second as in cmp (0 vf against vr, 1 the low-passed vlc against vref, 2 and 3 V_CTRL against wlo and whi, 4 vr against the ramp trim's tap). The parameters cmp_senses and itrim_sign hold the comparator's sense on each select and the sign of the trim current for a positive TRIM. Their defaults are the circuit's, and the logic bench replaces them with the senses that its transistor deck reads, and `vctrl`, `frequency()`, `angle_deg()` and `time` read the state. `simulate()` runs the loop from a given V_CTRL, angle, band, mode, N, angle code and trim and returns the angle and V_CTRL at every step. `corner_defaults()` gives the blocks' figures at typ, slow and fast from their notes (ota_freq's third cut, the 1:1-mirror ring's bands from the vco bench, the rest first cuts), for the logic's and the angle bench. A 300 µs stretch steps in about 1.4 s of Python.

The gain code follows the logic's rule. With c_lo and c_hi the fb4 edges over 1024 reference cycles at vlo and vhi, and d = c_hi − c_lo, the code is 0 for d ≥ 53, 1 for 38 ≤ d < 53, 2 for 27 ≤ d < 38 and 3 below 27. The bench takes the counts from the fitted ring at N = 20.

## How each parameter is measured

The model bench runs every deck at its corner through the sign-off header and netlist, or through the project's corner lines and blocks/ when it runs alone. Each deck runs once, single-threaded, and writes no cache.

| Parameter | Deck |
|---|---|
| ring f(band, V_CTRL), K_V | loop.ring_sweep, the ring on the bias cell's floor current driving the prescaler, counter, outdiv and outbuf as in the core. The bands near 1 GHz (picked from the first-cut band plan, or from a sweep of every band at 0.55 V at a corner without one) are read at 0.3, 0.55 and 0.8 V, the search walks one band at a time towards 1 GHz where none of them locks, each neighbour of a band that locks is read too, and every band that locks 1 GHz inside 0.3 to 0.8 V is read at 0.675 V as well. At ss and −40 °C the ring's operating point is found only with 1 TΩ from every node to ground, as in the vco bench, so the sweep tries that start last and keeps the start that worked for the later points. A cubic in log f through the four points gives K_V. Bands not measured take a measured band's shape, scaled by the band plan |
| ring supply sensitivity | the highest band that locks, at 0.55 V, with the supply and the bias cell 5 % higher |
| FVC curve, S_F, T_D, supply sensitivity | one FVC on the bias cell's gate line, clocked through 500 Ω and a kit buffer by a staircase of 1, 1.1, 0.9, 0.75, 0.5, 1.5, 2 and 3 × f_ref, and three cycles at f_ref on a supply 5 % higher. Each level is the held output at the step's last rising edge. S_F comes from the 0.9 and 1.1 levels, and T_D from the end of the first ramp at 1.1 × to the output within 2 % of its new level |
| FVC noise a sample, ramp ratio flicker | the FVC noise bench's deck, run on the sign-off netlist |
| gm_f, gm_p at every gain code, their saturation, input noise | both OTAs on the bias cell, DC sweeps of ±80 mV and ±0.6 V fitted as I_max·tanh(gm·v/I_max), ±2 mV and ±20 mV for gm at each code, .noise at code 1 |
| Y_F, Y_P at every gain code | .ac from 1 kHz to 1 GHz of both OTAs on the bias cell, each output held at 0.55 V by a source, the input that moves in the loop (vf, V_LF) driven through 200 Ω and 10 kΩ and the other held through 200 Ω and 5 kΩ, divided by the value at 1 kHz |
| H_RC poles, xorpd output noise | .ac from the XOR's supply to vlf with the output held high, 1/H fitted as 1 + a₁s + a₂s² up to 5 MHz, and .noise at vlf with the output high and low, averaged |
| vref noise | .noise at code 4 into ota_phase's gate and the comparator's low-pass |
| itrim LSB and noise | operating points at ±256 LSB, and .noise of the output current at ±132 LSB (about ±100°), the larger taken |
| C_C | the vctrl cell's admittance at 1 MHz with the preset released, plus 40 fF of wiring |
| divider and buffer jitter | an estimate, not a simulation: kT/C on 10 fF at each of 24 feedback and 8 output stages, over a 50 ps edge |
| ring phase noise | fvcpll.ringnoise once a corner, at the 1 GHz point of the band end nearest the middle of the window, and both band ends take its spectrum |

The preset's time constant and the comparator's offset and noise are not measured, because no row rests on them. They keep the first-cut values of the vctrl and cmp notes.

## Figures

### Present blocks

The signed-off rows at typ, slow and fast come from the clean-clone CI runs named in the datasheet. The columns below come from the model bench of the clean-clone CI run of 36466d7 (07:21 UTC on 2026-12-24), on the drawn ring's merged extraction and ota_freq with its lead network, and `signoff sim` runs of the same tree from 05:41 UTC printed the same figures; the fourth column is the slow run's `at = {temp = [-40]}` case, which is ss, 1.14 V and −40 °C with the slow corner's passives. Each figure is the worst of every band whose 1 GHz point lies inside 0.3 to 0.8 V, at the gain code that the rule picks. The rows with the transconductors at their DC gm are the signed-off ones; the ota_ rows take each transconductor's measured response.

| Figure | typ | slow | fast | ss, 1.14 V, −40 °C |
|---|---|---|---|---|
| bands that lock 1 GHz in the window | 4, 5, 6 | 5, 6 | 3, 4, 5 | 5, 6 |
| pm_fll_deg, pm_pll_deg (DC gm, ≥ 50) | 72.9, 67.8 | 77.8, 58.9 | 69.1, 67.1 | 81.8, **29.3** |
| ota_bw_fll_mhz (0.4 to 1.5) | 1.125 | 0.620 | 1.474 | **0.356, band 6** |
| ota_bw_pll_mhz (0.4 to 1.5) | 1.033 | 0.531 | 1.393 | **0.372, band 6** |
| ota_pm_fll_deg (≥ 50) | 65.8 | 72.6 | 59.1 | 78.1 |
| ota_pm_pll_deg (≥ 50) | 60.4 | 55.1 | 55.6 | **30.3** |
| ota_freq's lag at 1 MHz, gain code 1 | 5.6° | 6.8° | 5.5° | 8.0° |
| ota_phase's lead at 1 MHz, gain code 1 | 10.4° | 8.4° | 11.1° | 7.4° |
| jitter_ps (DC gm, ≤ 15) | 26.4 | 38.1 | 23.3 | 44.7 |

With the measured responses the margins fall by 4° to 12° at typ, slow and fast, from what ota_freq's lead network leaves of its lag, and ota_phase's small lead gives a little back. ota_bw_fll at fast rises to 1.474 MHz, because ota_freq's gain rises by 4 % at 1.5 MHz. At ss, 1.14 V and −40 °C the loop misses its bandwidth and its margin in PLL mode with the transconductors at their DC gm as well: the FVC gives V_F 0.329 V and S_F 0.274 V per f_ref there (0.376 V at slow), because its ramp current follows the bias core (fvc note, crossings), so ω_c falls and f_z rises to 0.30 to 0.33 MHz, and band 6's counts (235, 288) fall on the rule's edge to gain code 0.

### First-cut blocks

Each column comes from one run of `python3 -m fvcpll.modelbench --corner CORNER` at 04:11 UTC on 2026-12-21, on the blocks of commit 8a8cb9b, which are the blocks in the core (the first-cut ota_freq, FVC and ring, xorpd with its 60 kΩ second resistor). The three corners ran side by side, one ngspice thread each. Each row is the worse of the two band ends, each at the gain code that the rule picks. CPU time is the bench's own figure.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| bw_fll_mhz | 0.4 to 1.5 | 0.672 | **0.395, unmet** | 0.985 |
| bw_pll_mhz | 0.4 to 1.5 | 0.554 | **0.376, unmet** | 0.686 |
| pm_fll_deg | ≥ 50 | 79.1 | 83.5 | 75.6 |
| pm_pll_deg | ≥ 50 | 55.3 | **24.4, unmet** | 62.5 |
| fll_settle_us | ≤ 3 at slow | 1.12 | 2.08 | 1.00 |
| pll_settle_us | ≤ 15 at slow | 9.76 | **inf, unmet** | 7.12 |
| jitter_ps (PLL mode) | ≤ 15 | **86.7, unmet** | **184.8, unmet** | **72.4, unmet** |
| jitter_fll_ps (FLL-only) | reported | 127.8 | 212.6 | 111.9 |
| supply_step_us (stretch) | ≤ 2.5 | **3.12, unmet** | **inf, unmet** | 2.20 |
| CPU time | | 522 s | 440 s | 544 s |

inf means that the angle was still more than 3° from the programmed one at the end of the 60 µs stepped run. At slow, angle codes 1 to 6 settle in 15.8 to 18.0 µs and codes 0 and 7 keep slipping.

| Fitted figure | typ | slow | fast |
|---|---|---|---|
| bands that lock 1 GHz in 0.3 to 0.8 V | 5, 6 | 6 | 4, 5 |
| 1 GHz point, K_V (lower band) | 0.626 V, 0.893 /V | 0.335 V, 0.940 /V | 0.609 V, 0.998 /V |
| 1 GHz point, K_V (upper band) | 0.331 V, 1.312 /V | | 0.471 V, 1.240 /V |
| counts at vlo and vhi, gain code (lower band) | 214, 261, code 1 | 277, 317, code 1 | 219, 274, code 0 |
| counts at vlo and vhi, gain code (upper band) | 295, 360, code 0 | | 256, 321, code 0 |
| V_F, S_F·f_ref | 0.558 V, 0.474 V | 0.516 V, 0.376 V | 0.644 V, 0.501 V |
| T_D | 13.9 ns | 15.6 ns | 10.7 ns |
| FVC noise a sample, ramp ratio flicker | 36.6 µV, 3.60 ppm | 38.9 µV, 3.65 ppm | 35.9 µV, 3.34 ppm |
| gm_f at codes 0 to 3 (µS) | 140, 200, 281, 401 | 108, 155, 216, 309 | 179, 256, 359, 512 |
| gm_p at codes 0 to 3 (µS) | 4.19, 5.99, 8.38, 11.97 | 3.82, 5.46, 7.63, 10.89 | 4.72, 6.74, 9.43, 13.48 |
| ota_freq output limit at code 1 | 7.10 µA | 5.77 µA | 8.73 µA |
| averaging poles | 0.83, 2.94 MHz | 0.67, 2.41 MHz | 1.04, 3.63 MHz |
| f_z | 0.301 MHz | 0.424 MHz | 0.261 MHz |
| trim LSB at code 1, C_C | 7.52 nA, 20.1 pF | 6.63 nA, 22.1 pF | 9.20 nA, 18.1 pF |
| ring supply sensitivity, FVC supply sensitivity | 0.65, 0.80 | 0.76, 1.00 | 0.65, 0.84 |
| ring L(1 MHz), 1/f³ corner | −75.8 dBc/Hz, 1112 kHz (band 5) | −73.7 dBc/Hz, 785 kHz (band 6) | −76.0 dBc/Hz, 1146 kHz (band 4) |

### Jitter by source

Every figure below is an estimate from simulated sensitivities and device noise, integrated from 10 kHz to 25 MHz in full PLL mode, in the band end with the larger total, with the transconductors at their DC gm as the jitter row takes them. They come from the model bench of the clean-clone CI run of 94a3f82 (datasheet, Jitter), on the drawn ring's merged extraction with its floor low-pass. The model bench writes the spectra by source into phase_noise.txt in its run folder.

| Source (ps) | typ (band 6) | slow (band 5) | fast (band 3) |
|---|---|---|---|
| ring | 9.9 | 17.8 | 11.4 |
| ota_phase | 13.2 | 18.7 | 10.2 |
| ota_freq white | 9.2 | 14.9 | 7.0 |
| fvc_ref sampling | 10.9 | 14.8 | 10.2 |
| fvc_fb sampling | 10.9 | 14.8 | 10.2 |
| itrim over gm_p | 8.1 | 7.0 | 4.8 |
| ota_freq flicker | 4.9 | 7.5 | 4.2 |
| ramp ratio flicker | 3.4 | 3.8 | 3.7 |
| xorpd | 0.8 | 1.2 | 0.6 |
| vref | 0.4 | 0.7 | 0.3 |
| dividers, buffers | 0.05, 0.02 | 0.05, 0.03 | 0.04, 0.02 |
| total | 26.4 | 38.1 | 23.3 |
| FLL-only total | 76.3 | 111.3 | 66.9 |

ota_phase leads at typ and slow and the ring at fast. The ring's L(1 MHz) is −92.5, −90.8 and −90.1 dBc/Hz in the band the model bench ran (typ band 4, slow band 6, fast band 5), against the −95 dBc/Hz at slow that the plan's section "Jitter at the worst corner" asks for; its filter resistor and the 1:1 mirror give most of that (vco note). ota_phase, the two FVCs, ota_freq and itrim each miss their own noise target. The first-cut figures (86.7, 184.8 and 72.4 ps) and the later attempts are in the pending list's jitter row and in the design notes.

## Why the loop rows miss

- **pm_pll, bw and pll_settle at slow.** The FVC's slope at f_ref is only 0.73 of V_F/f_ref at slow (0.376 V against 0.516 V), below the 0.8 that the plan asks for, and gm_f on its fixed bias falls 23 % below typ. Both lower ω_c and raise ω_z, so f_z (0.42 MHz) passes f_c and the margin falls to 24°. The phase step then rings for about 16 µs, and at the outer codes it keeps slipping.
- **pll_settle and the frequency path's limit.** After N steps from 18 to 20 the phase swings by several hundred degrees. At the outer angle codes the XOR's mean output over a slip differs from V_REF by up to 0.3·V_DD, and the frequency path must outrun ota_phase's current to stop the slip. A scan of `model.pll_settle` on `corner_defaults("typ")` with band 5 and only the ota_freq limit changed gave the settling times below; a second cut of ota_freq whose output rose to only 1.2 to 1.9 µA beyond 10 mV was therefore kept out of the core.

| ota_freq limit at code 1 | gain code 0 (µs) | gain code 1 (µs) |
|---|---|---|
| 1.5 µA | inf at codes 0, 5, 6, 7, the others 10.1 to 15.4 | inf at codes 0, 1, 2, 5, 6, 7 |
| 6 µA | 7.5 to 10.0, inf at code 7 | 5.6 to 7.3, inf at code 7 |
| 10 µA | 7.4 to 12.0, inf at code 7 | 5.0 to 7.8 |
| 20 µA | 7.4 to 9.8, inf at code 7 | 5.0 to 7.3 |

- **supply_step.** The ring moves by 0.65 to 0.76 % per % of supply, and the loop brings the frequency back within 0.1 % in 2.2 to 3.1 µs at typ and fast, and not within the run at slow, where the phase path rings.
- **jitter.** See the table above.

## Against the settling run

`fvcpll.modelmatch.compare()` runs the stepped loop from the start of the loop bench's settling run and scores how closely it follows the run's angle. You pass it the loop's setting, the ring fit, the settling run's fb/4 edge times and unwrapped angles, the preset V_CTRL, the angle code and the gain code. It measures what the loop bench does not already hold with four short decks through the same cells netlist, at the same corner.

| Parameter | Source |
|---|---|
| ring f(V_CTRL) in the loop's band | the loop's own cubic fit, the same curve that drives the fitted ring in the settling run |
| FVC curve and T_D | `modelbench.fvc_transfer` |
| gm_f, gm_p and both output limits | `modelbench.ota_decks` |
| averaging poles | `modelbench.xorpd_deck` |
| C_C | `modelbench.vctrl_deck` |
| trim LSB, preset time constant, comparator offset and noise, ring and FVC supply sensitivity | corner defaults (typ at a crossing), because the settling run holds the trim at 0, releases the preset before the first edge and keeps the supply fixed |
| V_REF | V_DD·(0.25 + code/14), as in the model |

The decks took 78 to 104 CPU-s a corner on the saved runs' cells. The model's sample noise is off.

The model starts on the ref/4 edge at or before the release, with the transconductors off until the release and V_CTRL at the preset value. Its ring phase is set so that an fb/4 edge falls on the settling run's first edge, which is where the loop placed it (the set angle plus 30°). The loop bench passes the preset run's end state as `start_nodes`, so the XOR filter (its first RC node, vlf and vlc) and the FVC holds start where the run's do. The preset run leaves the XOR filter at the mean of the angle it ran at, not at the angle the release sets, and ota_phase sees that for the filter's first few hundred nanoseconds. Without `start_nodes` the filter starts at the mean of the released angle and the holds at the preset frequency.

The settling run is released after a preset run of 50 reference cycles (1 µs), so that both start from settled FVCs. From the preset's operating point the ramp gate line vg_ramp settles with a time constant of about 320 to 350 ns, and V_F − V_R at the preset frequency takes about 500 ns to reach its settled value. After the former 150 ns it was still 4.4 mV short at slow and about 13 mV at fast, and 1 mV of V_F − V_R is about 21° of angle. The model's FVC transfer comes from a settled FVC, so it could not follow that start-up. The table gives the preset runs' FVC outputs, each the mean over one FVC cycle (40 ns) that ends at the given time.

| Preset run | at 150 ns | at 500 ns | at 1000 ns |
|---|---|---|---|
| slow, band 5: V_F − V_R, vg_ramp | −4.55 mV, 0.084 V | −0.74 mV, 0.159 V | −0.18 mV, 0.187 V |
| slow, band 5: V_R | 0.551 V | 0.531 V | 0.518 V |
| fast, band 4: V_F − V_R, vg_ramp | 3.3 mV, 0.347 V | 19.0 mV, 0.421 V | 16.4 mV, 0.449 V |
| fast, band 4: V_R | 0.722 V | 0.675 V | 0.652 V |

The slow column comes from the loop bench's preset run at slow in the hand runs below. The fast column comes from a 1.5 µs copy of the same preset deck at fast, whose first microsecond matches the hand run's preset. V_R and V_F keep falling together by about 3 to 8 mV over the last ten reference cycles of the preset, which the loop prints. Only their difference drives ota_freq, and a common drift of that size changes the FVC's slope by about 1 %. At fast the preset tap leaves the ring about 4 % slow, so the angle beats during the preset and V_F − V_R swings between 14.6 and 25.0 mV with it (vlf from 0.14 to 0.76 V). That swing is a dependence of the FVC pair's offset on the angle, which the model does not carry.

model_error_pct is the RMS over every fb/4 edge of the settling run of the gap between the model's angle and the run's angle, each measured from its own final angle, divided by the largest distance of the run's angle from its final angle and given in percent. Each trajectory is taken about its own final angle because the angle row judges the static offset, and the RMS over every edge weighs the dip, the overshoot and the tail alike rather than the end alone. The divisor is the run's largest excursion rather than the 30° step, because the preset leaves a frequency error of about 2 % at the release that swings the angle several times further than the step, and for a start at the lock frequency the two are the same.

### Figures from the loop bench

These come from hand runs of `python3 -m fvcpll.loop --corner CORNER --stop-after-match` at 16:10 UTC (slow) and 16:16 UTC (fast), side by side, on the code of this note and the blocks of commit 4647ac4. The ring of that commit stood in for the present one, whose fit found no band at fast, and the loop took its cells netlist through SIGNOFF_NETLIST. typ was not run, because its settling run stopped numerically in the clean-clone run of 813f4b2. Neither run went on to the alignment and transistor runs.

| Figure | slow | fast |
|---|---|---|
| band, 1 GHz point, K_V, gain code | 5, 0.619 V, 0.74 /V, 2 | 4, 0.508 V, 1.17 /V, 0 |
| V_R, V_F and vg_ramp over the preset's last 10 reference cycles | −3.25, −3.48, +6.53 mV | −7.70, −6.01, +6.00 mV |
| settled, lock_us, held angle (set 385.7°) | yes, 1.76 µs, 374.1° | yes, 2.80 µs, 380.1° |
| settling run's length, V_CTRL at the end | 3.96 µs, 0.6175 V | 3.96 µs, 0.5073 V |
| model_error_pct, against 20 | **39.2, unmet** (29.7 after the 150 ns preset) | **28.9, unmet** (41.2 after the 150 ns preset) |
| model_error_pct with the XOR filter at the released angle's mean | 37.5 | 16.9 |
| CPU: fit, preset, settling, model match | 381, 681, 2487, 105 s | 371, 785, 2763, 115 s |

The 150 ns figures come from the clean-clone sign-off run of 813f4b2. The loop stays over its 50 CPU-minutes a corner, because the fit, the preset and the settling run alone take 3549 CPU-s at slow and 3919 CPU-s at fast, before the alignment and transistor runs.

At slow the run's angle climbs from 45° to 77° above its final value in the first 0.57 µs, while the model's falls from 31° at once. V_CTRL falls by 5.8 mV in the first 200 ns after the release, although vlf is 65 to 94 mV above V_REF and V_F − V_R lies between −0.3 and +3.7 mV, both of which ask for a rising V_CTRL. A 300 ns restart of the same settling deck with ota_freq held off (a scratch deck, 200 CPU-s) raised V_CTRL by 4.8 mV in those 200 ns instead. So ota_freq delivers about −2 µA, about 400 fC in all, for about 200 ns after its enable where its input asks for about +0.9 µA. The model enables it at once. When the same stepped model holds ota_freq off for 200 ns after the release and sinks 2 µA through the trim meanwhile (a scratch script, not a fix), model_error_pct at slow falls to 11.7 %. The same change at fast raises it to 129 %, because there the ring starts about 4 % slow and the run's V_CTRL rises by 47 mV in the first 0.33 µs, so ota_freq works from the start. Its start-up therefore depends on the corner or on its input, and the model needs it measured, in a short deck of both transconductors enabled at the loop's inputs, before it can carry it.

That reading is withdrawn. The short deck was built: both transconductors on the bias cell, their inputs held at the settling run's starting node voltages and their outputs through 1 kΩ and 13 pF to a source at the starting V_CTRL, enabled at 2 ns and run over the settling run's length, against the operating point with both enabled. On the starting states of the sign-off run of ec1eddd it gave a start-up charge of −20, +49 and −29 fC at typ, slow and fast, and with that current added to the stepped model (a scratch change, not kept) model_error_pct was 32.8, 51.3 and 15.9 % against 33.1, 50.5 and 15.6 %. The fall of V_CTRL after the release came from the bench instead: the release set the ring model's phase while f2 was high, so the fb FVC ramped for a cut phase (design notes, Loop). With the release moved to where f2 is low, and clear of the reference's edges, the figures are in the loop note's figures (model_match).

The loop passes the preset run's end state to the model, because that is the state the settling run starts from. With it the figure is worse at both corners than with the filter at the released angle's mean (39.2 against 37.5 % at slow, 28.9 against 16.9 % at fast). At fast the preset leaves vlf at 0.28 V, 0.45 V below where the released angle puts it, and the model's ota_phase acts on that at once. In the earlier enable decks below, on older transconductors, ota_phase gave less than half its settled current for 500 ns after its enable, so the loaded start may expose ota_phase's start-up too. The better figure at fast is therefore not taken as a match.

### Figures from saved runs

These figures come from settling runs saved by an earlier loop bench on earlier blocks (loopB_typ, loopB_slow and loopB_fast, gain code 1, angle code 4). The decks ran on those runs' own cells netlists with `python build/match/run_saved.py RUN --corner CORNER`, one at a time. Only typ left a settle.txt. The slow and fast runs were stopped at about 3.8 µs, so their angles are the run's own stop checks from its log (one a fb/4 period from 600 ns on), with the first edge rebuilt from the ring's starting phase. Their figures are indicative only, because a 1440° slip in the first 600 ns cannot be seen.

| Corner | Trajectory | Run's excursion | model_error_pct | With the start loaded from preset.ic |
|---|---|---|---|---|
| typ | settle.txt, 50 fb/4 edges to 3.96 µs | 160° | **26.1, unmet** | 51.2 |
| slow | log, 42 points to 3.73 µs | 1248° | **68.3, unmet** | 61.1 |
| fast | log, 43 points to 3.86 µs | 813° | **55.0, unmet** | 52.7 |

### What the comparison showed

At every corner the settling run rings far longer than the model. At typ the run's angle falls from 416° to 217°, overshoots to 474° and is still 8° from the set angle at 3.96 µs, while the model dips to 303°, overshoots to 413° and comes within 3° of its final angle by about 2.9 µs. At fast the run swings between 15° and 824° for the whole 3.86 µs.

The run's start is not the model's start. After the 150 ns preset run, which starts every block from zero, the FVC ramp gate vg_ramp is at 0.89 V against 0.33 V settled, V_R and V_F are at 0.04 V against about 0.55 V, vlf is at 0.09 V and V_REF at 0.594 V against 0.643 V. A copy of the saved typ preset deck run for 900 ns (build/match/preset_long, 410 CPU-s, like every deck of this section a scratch deck that is not kept in the repository) shows vg_ramp still falling through 0.39 V and V_R through 0.49 V at the end. A settling run restarted from that state (build/match/settle_long, typ, 1995 CPU-s) did not settle either. Its angle cycles between 24° and 767° with a period of about 2.4 µs and gives model_error_pct = 60.6 (62.4 with the start loaded).

In both typ runs V_CTRL does not move for the first 160 ns after the release, although the ring is 2 % fast, and then jumps by −8 mV (saved run) and +17 mV (restarted run). A deck that enables both transconductors at 10 ns from their off state with 20 mV on ota_freq (build/match/ota_enable, typ, 7 to 11 CPU-s) points to the cause. The saved runs' ota_freq gives 60 to 90 nA for the first microsecond and reaches its 1.35 µA between 1 and 2 µs. The ota_freq of commit 9b29342 is off for 200 ns and gives its 3.86 µA from 500 ns on. The uncommitted ota_freq in the working tree at 08:29 UTC gives about 1 nA for 1 µs, −6.9 µA at 2 µs and +5.7 µA at 6 µs, against +5.9 µA when it is enabled throughout. In all three sets ota_phase gives less than 0.65 µA for the first 500 ns (at 50 ns the wrong sign in two of them), 1.4 to 1.6 µA at 1 µs and 0.9 to 1.0 µA at 6 µs, against 1.20 µA when it is enabled throughout. Until ota_freq is on, the loop has no frequency path, and the phase path alone is likely what rings. The model enables both transconductors at once, so it cannot follow the first microseconds until either ota_freq turns on within a few reference cycles or the model carries the enable's start-up.

### The FVC pair's offset against the angle, and the transconductors in the loop

Both FVCs take one ramp gate line, and each one's ramp units kick it, so the time average of V_F − V_R at equal frequencies depends on how far f2 trails r2. `modelbench.pair_offsets` measures it: the bias cell and the core's two FVCs on one vg_ramp with its 30 fF of wire, r2 and f2 at f_ref/2 through 500 Ω and kit buffers, f2 delayed by 0° to 675° in 45° steps (four half-rate periods at the first angle, two at each later one, each angle read over its last period), 120 fF on each output, at a 60 ps step cap. The angle bench's pair deck is the same deck at the eight codes' delays. `python3 -m fvcpll.modelbench --pair` and `python3 -m fvcpll.loop --pair` run it; sign-off runs neither (design notes, Model and logic). In the model benches of 05:04 UTC (`signoff sim signoff/fvcpll.toml model --corner C`, one a corner side by side, on the code of commit 7d1e7ef, whose model bench measured the pair at every run as `--pair` does now; the pair deck took about 160 CPU-s of each, and the benches 1529, 1154 and 1569 CPU-s at typ, slow and fast, against 1344, 1008 and 1373 without it) it gave, in mV from 0°:

| Corner | 0° | 90° | 180° | 270° | 360° | 405° | 450° | 540° | 630° |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.00 | −2.33 | −2.92 | −1.78 | 0.00 | +0.67 | +1.77 | +2.84 | +2.36 |
| slow | 0.00 | −1.75 | −1.82 | −1.04 | 0.00 | +0.37 | +1.02 | +1.82 | +1.75 |
| fast | 0.00 | −3.70 | −4.45 | −2.97 | −0.02 | +1.33 | +2.94 | +4.45 | +3.72 |

In the model the table sets `pair_angles_deg` and `pair_offsets_v`. The stepped loop adds the offset at each piece's angle (f2 behind r2, the angle modulo 720°) to ota_freq's input and to the comparator's FVC select, and the open loop adds its slope k at the programmed angle as ω_pair/s = 360·k/(S_F·s) on the FVC's path, in both modes. The product trims the offset at the programmed angle away with the short search at each code, so the loop figures take it out as an exact offset at ota_freq's input (`model.trimmed`); only the change about that angle is left.

Its slope at the code-4 angle is a second phase detector, which at fast is about as strong as ota_phase (7.3 nA/° through gm_f against 8.3 nA/°), and it pulls the untrimmed lock angle towards 360°. The current balance gm_f·pair(θ) = gm_p·V_DD·(θ_set − θ)/720 gives 378.2°, 380.6° and 373.6° at typ, slow and fast, and the settling runs of the sign-off run of de418a3 held at 379.1°, 383.9° and 373.3° (set 385.7°). The model bench computes its rows on the model without the pair, as they were signed off, and with `--pair` prints the same figures with it beside them under pair_ names. With the pair, fll_settle misses at every corner and pll_settle does not settle at slow in band 6 at code 7:

| Model bench, 05:04 UTC | typ | slow | fast |
|---|---|---|---|
| f_pair (ω_pair/2π) | 0.090 MHz | 0.062 MHz | 0.170 MHz |
| pm_fll, without and with the pair | 74.9°, 69.5° | 77.7°, 72.9° | 70.3°, 63.0° |
| pm_pll, without and with the pair | 68.1°, 61.1° | 59.0°, 53.4° | 67.7°, 59.4° |
| fll_settle with the pair (3 µs at most) | 4.4 µs | 4.2 µs | 5.0 µs |
| pll_settle with the pair (15 µs at most) | 6.0 µs | not settled (band 6, code 7) | 5.2 µs |

In FLL-only mode the pair holds the angle where its offset matches the trim, so after an N step the angle slips and each slip moves the frequency by up to the pair's swing over S_F·f_ref, about 0.4 to 0.9 %, until the angle is caught; that is what holds fll_settle out beyond 3 µs. The pair must fall about tenfold before the rows can carry it (design notes, fvc; pending row fvc-pair).

With `--pair` the loop bench scores both models against its settling run: model_error_pct without the pair and pair_model_error_pct with it. The clean-clone sign-off run of 7d1e7ef, whose loop bench scored both, gave 16.03 and 22.45 % at typ, 57.47 and 55.39 % at slow and 48.81 and 30.55 % at fast, on settling runs that ended as in the run of de418a3. The pair explains the fast corner's final angle and part of its swing, but not slow.

The transconductors were then read inside the settling run. A scratch copy of the slow and fast settling decks of that sign-off run, restarted from the same release snapshot for 600 ns with a 0 V source on each block's V_CTRL pin (05:05 UTC, about 8 CPU-minutes each), gave these currents into V_CTRL, averaged over 40 ns windows, against gm_f·(V_F − V_R) and gm_p·(V_LF − V_REF) with the bench's gm and the same windows' node voltages:

| Window after the release | slow: ota_freq, its gm_f·input | fast: ota_freq, its gm_f·input |
|---|---|---|
| 0 to 40 ns | −5.10, −2.72 µA | +2.23, +3.61 µA |
| 120 to 160 ns | −3.71, −0.01 µA | +3.33, +2.90 µA |
| 280 to 320 ns | −2.01, +1.05 µA | +2.92, −0.41 µA |
| 400 to 440 ns | −1.17, +1.71 µA | −0.93, −3.25 µA |
| 520 to 560 ns | −0.42, +1.99 µA | −3.11, −2.75 µA |

ota_phase followed its gm_p·input within 0.1 to 0.9 µA and the trim and the comparator gave under 0.01 µA. At fast ota_freq's output lags its input by about 100 ns. At slow it turns on within 5 ns to −5.3 µA against −3.5 µA from its input, and stays 2.4 to 3.7 µA below its input's current for the first 500 ns. An AC deck of both transconductors on the bias cell with their outputs on a fixed 0.55 V (scratch, 05:14 UTC) gives ota_freq a flat gm to 1 MHz but 16.5° (fast), 18.9° (typ) and 20.6° (slow) of excess phase at 1 MHz, about 46 to 57 ns of delay, and ota_phase a gm that rises by 14 to 27 % at 1 MHz. The model has neither: its gm_f acts at once, so its loop is better damped than the transistors' (the runs overshoot, the model does not). With 50 ns more delay on the FVC path (a scratch scoring, not kept), model_error_pct became 19.1, 54.6 and 39.3 % (24.2 % at fast with the pair). The slow corner's gap is thus mostly ota_freq's slow start after its enable, which the earlier short enable deck (−20 to +49 fC, above) did not show; why that deck and the settling run differ is not found.

What followed: the model bench now measures both transconductors' responses and prints the loop figures with them under ota_ names (Present blocks), and ota_freq's lead network cancels most of its lag; the stepped loop carries neither response nor the enable transient, and the pair's offset waits for its circuit fix.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| `setplot noise1` found no plot in a deck with two operating points before its .noise | ngspice numbers plots with one counter, so the spectrum of the first .noise was noise2 | every deck takes the spectrum as `setplot previous` right after its .noise |
| The first bench took 376 CPU-s for the ring alone | every band swept at 0.55 V and three bands over five points each, about 17 s a point | the band plan picks the bands, three points each and a fourth in each band that locks, and the search walks one band at a time where the plan misses. The ring noise method runs once a corner, in the band nearest the middle of the window, and both band ends take its spectrum |
| The first-cut defaults set ota_freq's output limit at 11.6 µA | a tanh through its 19.5 mV linear range | the limit is fitted to the DC curve; the in-core ota_freq gives 7.1 µA at code 1 at typ, which `corner_defaults` takes |
| A failure inside the ring noise method ended the bench with a traceback | its error class was not caught | it is reported as a bench failure with a non-zero exit |

## Not run or not met

- The model bench runs at ss, 1.14 V and −40 °C for the rows ota_bw_fll_slow_cold to ota_pm_pll_slow_cold, and was not run at fast_hot or the other crossings.
- A corner cost 537 to 639 CPU-s in the runs of Present blocks. At ss and −40 °C the first ring points pay for three starts that find no operating point before the shunted one.
- The divider and buffer line is an estimate from kT/C, not from a simulation.
- The comparator's offset and noise and the preset's time constant are first-cut values and are not measured here.
- The FVC decks drive one FVC on the bias cell's vg_ramp, which is how the core connects it. When a ramp cell joins the core, the transfer deck must take it too.
- The stepped loop's settling runs are noiseless. The FVC sample noise is on in the logic's runs and in `simulate()` unless `sample_noise` is off.
- model_error_pct is unmet (loop note, closed loop). The FVC pair's offset against the angle is measured and carried in the pair_ figures but not in the rows, and ota_freq's delay and its slow start after the enable at slow, read in the settling run, are not in the stepped loop that the comparison runs (section above); the ota_ figures carry the delay. The FVCs' differential drift after the preset (up to 4.8 mV of V_F − V_R over the preset's last ten reference cycles at fast) is not carried either.
