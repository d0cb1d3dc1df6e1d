Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and again in a second reading of the plan alone. Each finding below is a failing case worked through the plan, with its severity, the fix taken into the design and the test or run that covers it. The last column says whether that test exists now or waits for later work. Where it waits, the item is on ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - FVC noise counted only kT/C at 12 pF, while the ramp source and ota_freq's input pair add as much again, so jitter read 16 to 21 ps against 15 ps.
     - high
     - 24 pF ramp and hold at 720 µA from a degenerated source, ota_freq with a wide input pair and 4:1 current division.
     - ``benches/fvc_noise.sp`` (noise per sample with flicker, typ and slow) and ``benches/ota_freq.sp`` (input noise), now. The jitter row waits for the model.
   * - 2
     - Separate bias sinks for the two ramps mismatch by 0.6 to 1.7 %, which is 100° to 250° of angle and beyond the trim.
     - high
     - One gate line from one replica in bias feeds both ramp sources.
     - ``benches/fvc.sp`` runs both FVCs on one ``vg_ramp`` line, now. The angle bench with mismatch samples waits.
   * - 3
     - The trim ran only in PLL mode, so an FLL-only start with a few mV of FVC offset never passed the lock count.
     - high
     - The trim runs after every band search in both modes.
     - Logic bench, waits.
   * - 4
     - The top band gave exactly 1000 MHz at slow with no margin, and 1 GHz at slow needed V_CTRL = 0.85 V.
     - high
     - Typical span of at most 320 to at least 1600 MHz with wire loads, band ratio of at least 1.55, 1 GHz at slow at V_CTRL of at most 0.7 V.
     - ``benches/vco.sp`` in sign-off at typ, slow and fast, now. The crossings run outside CI (``make crossings``).
   * - 5
     - The bandwidth spread was multiplied wrongly and reached 1.504 MHz.
     - high
     - Superseded by the gain calibration of finding 13.
     - Model rows bw_fll and bw_pll, wait.
   * - 6
     - A transistor loop long enough to settle takes 58 to 94 minutes a corner.
     - high
     - The two-run scheme: a settling run with the ring and feedback divider fitted, then a short run on transistors alone.
     - The loop bench records the CPU time of each run, now.
   * - 7
     - A chopped comparator splits its decisions 8/8 within its own offset, which is 5° to 6.6° of angle.
     - high
     - An auto-zeroed preamplifier, and a matched low-pass on the phase pair.
     - ``benches/cmp.sp`` (±10 mV sweep in 0.5 mV steps at three common modes) and ``benches/cmp_mismatch.sp`` (kit mismatch samples), now.
   * - 8
     - Trimming at the programmed code drives V_LF and V_REF outside the input range of cmp and ota_phase.
     - high
     - The trim runs at code 4, and both inputs take 0.2 to 0.8·V_DD.
     - Common-mode sweeps in ``benches/cmp.sp`` and ``benches/ota_phase.sp``, now. The angle bench at codes 0 and 7 waits.
   * - 9
     - An N step makes the phase swing by up to 665°, and a weak-inversion ota_phase saturates during the slip.
     - high
     - ota_phase degenerated with rppd, linear over ±0.3 V.
     - ``benches/ota_phase.sp`` (linear range and current at ±0.6 V), now. model.pll_settle_us waits.
   * - 10
     - A DVFS hop can leave the band and re-acquire with the output live.
     - medium
     - A window check on V_CTRL after the FLL settles, and the output off during every acquisition.
     - Logic bench hop cases, wait.
   * - 11
     - A trim of sign and 8 bits forced its LSB into 0.98 to 1.0°, which the supply alone moves out.
     - high
     - Sign and 9 bits, with the unit tracking gm_p·V_DD.
     - ``benches/itrim.sp`` (LSB and range in degrees at every gain code), now.
   * - 12
     - Flicker noise had no line in the jitter budget, and reached 22.6 ps from the ramp chains alone.
     - high
     - A flicker line of 5 ps, by device area.
     - ``benches/fvc_noise.sp`` (flicker from 10 kHz, ramp ratio wander), now. The jitter row waits.
   * - 13
     - K_V spreads from 0.36 to 1.24 /V over the corners, so f_c falls to 0.31 MHz at slow.
     - high
     - A measured loop-gain code on both transconductors.
     - ``benches/vco.sp`` prints K_V at the lock point, now. The logic's gain measurement and the model rows wait.
   * - 14
     - A 613-MOSFET deck runs at about 1 CPU-second per simulated nanosecond, so even 3 µs misses 30 minutes.
     - high
     - The two-run scheme at every corner, typical included.
     - The loop bench's log and the loop note give the CPU time of each run, now.
   * - 15
     - 0.5 mV of ripple read as peak gives −32.4 dBc, and FLL-only jitter from 10 kHz reaches 44 ps.
     - medium
     - Ripple budgets per tone, and the jitter row judged in PLL mode.
     - loop.spur_dbc at typ, now. The FLL-only jitter figure waits for the model.
   * - 16
     - Spreads were taken one at a time; combined, PLL settling reaches 14 to 17 µs and PM 48.8°.
     - medium
     - The gain code holds f_c to 0.6 to 1.1 MHz, ω_z/ω_c to 0.2 to 0.4.
     - Model rows at the combined extremes, wait.
   * - 17
     - A trim search that does not wait for the loop ends 50° to 70° off.
     - high
     - Each trim step waits for the loop.
     - Logic bench, waits.
   * - 18
     - A weak XOR driver into the averaging RC maps duty to V_LF with an error the trim cannot see.
     - medium
     - A strong XOR output stage, V_LF within 1 mV of D·V_DD.
     - ``benches/xorpd.sp`` (V_LF − D·V_DD for D from 0.25 to 0.75), now.
   * - 19
     - A single MOS finger wider than 10 µm simulates with a fraction of its current.
     - medium
     - No finger wider than 10 µm.
     - ``tests/test_blocks.py`` reads every block and fails on a wider finger, now.
   * - 20
     - A ring starved through the bare gate has K_V near 8 /V.
     - medium
     - A linear V-to-I stage ahead of the ring, and the angle defined between ref and fb.
     - ``benches/vco.sp`` prints K_V at the lock point, now.
   * - 21
     - At slow, band 7 could not bracket the target, and cal_fail stopped a good part.
     - high
     - The wider band plan, and an end band accepted without bracketing.
     - Logic bench with slow and fast parameters, waits.
   * - 22
     - Two bias sinks mirrored 1:36 mismatch by 3.2 to 7.6 mV against a ±5 mV trim.
     - high
     - One gate line for both ramps, and the total offset held to σ ≤ 1.1 mV.
     - Angle bench with mismatch samples, waits.
   * - 23
     - A cascoded output changed by 60 to 200 nA across V_CTRL at slow, which moves the angle by 7° or more.
     - high
     - 1 GHz at slow at V_CTRL of at most 0.7 V, and at most 25 nA of change for every cell on V_CTRL together.
     - DC sweeps of the current against V_CTRL from 0.3 to 0.8 V in ``benches/vco_dc.sp``, ``benches/ota_freq.sp``, ``benches/ota_phase.sp``, ``benches/itrim.sp`` and ``benches/vctrl.sp``, now.
   * - 24
     - With the ring stopped, TSPC nodes leak and clk_out drifts to mid-rail.
     - medium
     - Resettable dividers, a static force-low gate and OUTDIV reset to off.
     - ``benches/outdiv.sp`` with its input stopped while high, now. The Icarus reset test waits.
   * - 25
     - fb4 counted at 50 MHz aliases, so a ring at three times the target counts 64.
     - medium
     - fb4 counted in its own domain and passed as a Gray count.
     - Logic bench, waits.
   * - 26
     - The band plan came from the sign-off corners alone, and several mode changes were unsafe.
     - medium
     - Crossings checked, OTAs off during the band search, whole-word handshakes, the nearer tap for codes 0 and 7, trim_limit as a status.
     - ``make crossings`` for the blocks, now, run outside CI. Logic cases wait.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A window of 0.45 to 0.65 V on V_CTRL rejects correct lock points after an N step (18 to 20 moves V_CTRL by 0.13 V), so the logic drops a good clock.
     - high
     - The 0.45 and 0.65 V taps serve the gain measurement only. vctrl gives separate window taps at 0.3 and 0.8 V, which cmp compares with V_CTRL.
     - ``benches/vctrl.sp`` prints the window taps, now. The logic rule waits for the logic.
   * - S2
     - Lock asks for balanced comparator decisions, but a correctly locked loop with a static error of a few degrees gives one-sided decisions.
     - high
     - Phase lock is judged by the accumulated fb4 count staying within one of its expected value over many windows; the comparator's sign serves the trim only.
     - Logic bench, waits.
   * - S3
     - A 50 kHz low-pass of about 106 kΩ behind the reference FVC adds about 13 ps of its own noise against 2 ps budgeted.
     - high
     - The low-pass is dropped, and both FVCs are held near 30 µV rms a sample.
     - ``benches/fvc_noise.sp`` at typ and slow, now. The jitter budget is summed again with the model.
   * - S4
     - The trim current does not follow the gain code, so its range halves at code ×2.
     - high
     - itrim takes the gain code and scales its unit by the transconductors' ratios.
     - ``benches/itrim.sp`` at all four gain codes, now.
   * - S5
     - The trim goes stale as the die warms, because the offset current follows gm_f·V_OS,F while the trim follows gm_p·V_DD.
     - medium
     - While locked in PLL mode, a slow trim search follows the offset one LSB at a time.
     - Logic bench and an angle case trimmed at one temperature and measured at both ends, wait.

Findings of the review of the first closed loop
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The first-cut FVCs, ota_freq and ota_phase alone give 15.7 ps of jitter at typical and 18.8 ps at slow, and the phase path's own noise had no target.
     - high
     - Noise targets for the FVC (27 µV a sample), ota_freq (6 nV/√Hz), ota_phase (90 nV/√Hz), xorpd (50 nV/√Hz) and itrim (40 nV/√Hz), with f_z at 0.24 MHz.
     - The model bench prints jitter_ps with each source on its own line at every corner, now; the noise benches of ota_phase, itrim and xorpd, now. Redesigned since: ota_freq (third cut, 11.1 nV/√Hz at slow) and the ring (finding 36); ota_phase, itrim and the FVC still miss their targets, and the jitter row stays unmet after three recorded attempts (pending list).
   * - 28
     - gm_f on a fixed 10 µA spreads −31 % to +35 %, so at slow f_z reaches 0.34 MHz against f_c of 0.49 MHz and the phase margin falls to 41° to 46°.
     - high
     - ota_freq biased so that gm_f follows 1/R like gm_p, and V_F trimmed.
     - The model bench's bandwidth and margin rows at both band ends with the gain code of the logic's rule, now. ota_freq's third cut follows 1/R within −5.5 % to +4.5 % at slow and fast, with its ratio to gm_p raised to 49 so that f_z falls to about 0.2 to 0.25 MHz: pm_pll 54.5° at slow, 69.8° at typ and 67.4° at fast in the model bench runs of 09:34 and 09:58 UTC. The loop bench now takes the gain code by the same rule.
   * - 29
     - The ramp current spreads from 477 µA at slow_cold to 1118 µA at fast_hot, which puts V_F at 0.33 V and at 0.68 V.
     - high
     - A V/R ramp source and a ramp trim of at least 1.7:1 against a supply-ratioed tap.
     - The logic bench's ramp trim case at both ends of the range, now. A V/R ramp cell with a 1.8:1 trim is benched at every corner and crossing but not yet in the core (its slope misses at slow and slow_cold), waits.
   * - 30
     - Lock by counts misses a slow slip of 43° per µs.
     - high
     - In PLL mode f4 is sampled at both edges of r4 in every ÷4 cycle.
     - The logic bench's slip case (lost within 10 µs) and its case of a ring at three times the target, now.
   * - 31
     - A settling run at a 200 ps step cap wandered by ±10° and never held within 3°.
     - high
     - The settling run takes a 100 ps cap and locks at typ. Halving the cap at the default tolerance moved the held angle by 1.1° and 3.0°. At reltol = 10⁻⁴, 100 and 50 ps agree within 0.1°, but that tolerance does not fit CI's CPU budget yet, so the release's angle lies 5.5° from the converged one.
     - Hand runs at 100, 50 and 25 ps, and at 100 and 50 ps with reltol = 10⁻⁴, at typ in the design notes, and the lock_typ row of the sign-off run, now. The converged setting in the sign-off run waits (``settle-step`` on the pending list).
   * - 32
     - The loop bench costs about 65 CPU-minutes a corner once it makes its own fits.
     - medium
     - The settling run stops once the angle has held, and a finer preset shortens the pull-in.
     - The early stop and the CPU of each run in the loop's log and the loop note, now. The preset run starts from an operating point. The finer preset waits, and the slower phase tail at slow takes the settling run there to 4.8 µs.
   * - 33
     - cmp's phase low-pass hangs on vlf behind xorpd's 100 kΩ and adds a pole near 0.27 MHz at f_z, which slows and rings the phase path.
     - medium
     - cmp's phase input comes from its own tap (vlc), taken from the XOR's driver through 100 kΩ and 0.94 pF, and vlf carries ota_phase alone.
     - ``benches/xorpd.sp`` loads vlf with ota_phase's gate and vlc with cmp's low-pass, and gives V_LF's settling at every corner, now. The loop's settling run at typ.
   * - 34
     - The FVC pair's kick offset moves with the angle code by 27° to 52°, and one trim at code 4 leaves it.
     - medium
     - The short trim at each programmed code stays in the sequence.
     - The logic's short trim at each programmed code, now starting at 128 LSB, and its angle-write cases; the angle bench over all eight codes with the FVC pair's timing-dependent offset measured on transistors, now (0.48° to 2.21° in two samples at each corner before the sign-off run).
   * - 35
     - The spur came from the behavioural ring's control ripple, and read from the transistor run's edges with a straight line removed it is −26 dBc.
     - medium
     - The spur from the whole-transistor run's edges with the four tones fitted together with the start's drift.
     - The loop's spur_dbc from the transistor run's output edges, fitted with a cubic drift and a settling exponential, and a measurement test with a known tone on a decaying drift, now. The ripple estimate is printed beside it.
   * - 36
     - The ring's phase noise has not been simulated, and its floor current carries the bias's noise.
     - medium
     - The ring's noise from its ISF and .noise at every corner.
     - ``python -m fvcpll.ringnoise`` and the model's ring line and phase-noise plot, now. The 1:1-mirror ring gives −78.5 dBc/Hz at 1 MHz at slow against −96; a low-pass on the floor gate gives −89.8 but waits for the loop's uic starts to set its node (pending row ring-noise).
   * - 37
     - The power guides of 8.1 mW held the noise back while the row allows 16 mW.
     - low
     - Guides raised to 11 mW and marked as guides.
     - The loop's power figure at typ, now.
   * - 38
     - The ring was fitted on an ideal 10 µA, so at slow the transistor run started 6.1 % fast, and at fast V_CTRL moved the wrong way, which a count of ten edges did not see.
     - high
     - The ring fitted in its core context, and the transistor run's starting frequency error held within 0.2 % of what the V_CTRL offset predicts.
     - The ring fitted on the bias cell's floor current with its core loads, and the 0.2 % condition in locked, now. Hand run I at typ started 0.578 % above 1 GHz where 0.562 % was predicted.

Findings of the review of the model, logic and corners landing
--------------------------------------------------------------

The landing that brought the model, the logic, the angle bench and the corners was read against the plan, with the figures of a clean-clone run of the whole of CI on it. The first nine findings are failing cases of that landing. Findings 48 to 52 came from one further independent reading of the plan's section "Jitter at the worst corner", worked through the model with the blocks rescaled to their targets, and were folded into that section. The noise redesign of that section comes after the ring's layout and the logic's flow, so the rows marked as waiting stay on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Jitter is 69.5 ps at slow against 15. The ring gives 60.7 ps of it, and every other line misses its first target; with every line at those targets and f_z at 0.25 MHz the closed forms still give about 17 ps.
     - high
     - The plan's section "Jitter at the worst corner": the ring at −95 dBc/Hz at slow or better, the FVC at 27 µV a sample on a slope of at least 0.8·V_F, ota_freq at 6 nV/√Hz, the phase path at 150 nV/√Hz RSS, f_z 0.45 to 0.55 MHz and f_c 1.1 to 1.5 MHz.
     - Waits for the noise redesign. The model bench prints each jitter line at every corner, now: 33.2, 44.7 and 25.8 ps at typ, slow and fast in the sign-off run of commit ec1eddd, of which the filtered ring gives 22.3, 29.5 and 15.2 ps (pending row jitter, unmet after three recorded attempts).
   * - 40
     - The bias cell's noise reaches the ring through the 21:1 floor and gives 88 % of its noise at 1 MHz. The floor's low-pass was left out because the loop's uic starts could not settle its node.
     - high
     - The floor gate line is low-passed inside the ring, and every run that starts the ring starts the filter node, the mirror gates and the floor gate at their DC values.
     - The 500 kΩ and 2 pF low-pass is in the ring, now, and the vco bench, the ring sweep, the alignment run and the ring noise start the ring from an operating point with one ring node held. L(1 MHz) is −87.3, −89.9 and −86.3 dBc/Hz at typ, slow and fast (``python -m fvcpll.ringnoise``, commit 853b3ab), about 11 dB better than without the filter and still short of −95 at slow (pending row ring-noise). Twice the minimum L on the ring PMOS was not tried, because the band plan misses fmin at two hot crossings and the ring PMOS now give only 1 to 8 % of the noise.
   * - 41
     - The ring fit read each point before the 1:1 mirror had settled, so at slow the transistor ring started 2.63 % above 1 GHz against 0.52 % predicted, and lock failed at slow and fast.
     - high
     - Fit points from settled bias nodes, read once the ring is periodic, and run side by side so that the fit's CPU does not grow.
     - Each fit point starts from a held operating point and is read once two spans of six cycles agree within 100 ppm, two points at a time, now. In the sign-off run of 647e73a the transistor runs started +0.699 %, +0.393 % and +0.763 % from 1 GHz against +0.654 %, +0.396 % and +0.739 % predicted (typ, slow, fast), and the alignment runs, which now start from the preset's end beside the settling run, ran within 0.06 % of the fit. The fit's CPU grew from about 27 to about 50 CPU-s a point.
   * - 42
     - The settling run at typ stopped at 1.07538 µs with "timestep too small" at the reference buffer's inner node, so the loop printed nothing at typ and lock_typ went back onto the pending list.
     - high
     - The numerical cause is removed, and no settling run may stop on a numerical error.
     - A 15 fF route load on ref removes trap's ringing on the bare reference net, with hand runs R1 (the stop reproduced) and R2 (the same deck past 1.075 µs) in the design notes, now. The settling run at typ then ran to its end and lock_typ was met in the sign-off runs of ec1eddd (held at 377.4°) and 647e73a (376.0°), and no settling run stopped on a numerical error at typ, slow or fast in either.
   * - 43
     - CI took 77.5 minutes on 8 cores, with the loop at slow at 3459 CPU-s, before the drawn ring's configuration and the flow.
     - medium
     - .ci/run within 60 minutes before the layout and the flow, configurations side by side, fit points side by side, the loop within 50 CPU-minutes a corner.
     - .ci/run runs its configurations side by side and starts at least nine sign-off jobs, the fit points run four at a time (two before 3fd3bab), the ring model stands in for the output divider in the settling run (16 % of its CPU), and the alignment run runs beside the settling run, now. Not met: the loop bench took 3989 to 4228 CPU-s a corner in the sign-off run of 647e73a (80 min 47 s) and 3823 to 4828 at reltol 3e-4 in that of de418a3 (90 min 43 s; 123 min 29 s for ec1eddd); with the drawn ring and the flow the clean-clone runs of 94a3f82, 9af2054 and adf7b29 took 75 min 56 s, 68 min 52 s and 72 min 31 s, and that of a343963 47 min 9 s on another host, whose cores ran the same loop decks in about 37 % less CPU time; the settling run's length waits for the noise redesign's faster phase path.
   * - 44
     - model_error_pct is 29.7 % at slow and 41.2 % at fast, because the settling run released the preset while the FVCs were still starting up.
     - medium
     - The stepped model and the settling run start from the same state.
     - The preset runs 25 reference cycles, past V_F − V_R's start-up, and the model starts from the run's XOR filter and FVC holds, now. The release now starts from a preset snapshot where no FVC ramp is cut and the reference continues, now. The loop bench with ``--pair`` measures the FVC pair's offset against the angle and scores the model with it beside the row model (pair_model_error_pct), now. Not met: model_error_pct was 16.0 % at typ, 57.5 % at slow and 48.8 % at fast in the sign-off runs of de418a3 and 7d1e7ef (22.5, 55.4 and 30.5 % with the pair in the latter). Currents read inside that run's settling decks show ota_freq lagging its input by about 100 ns at fast and, at slow, 2.4 to 3.7 µA short of it for 500 ns after its enable, which a short enable deck with held inputs (−20 to +49 fC) had not shown; the model carries neither (model note, pending row model_match).
   * - 45
     - One angle sample at slow printed no angle, because its comparator decided low, low, high and low across four rising thresholds, with 0.35 to 0.90 mV p-p of 25 MHz ripple on its input.
     - medium
     - A single threshold for the comparator, and the angle bench applies what the logic does with any sequence of decisions.
     - The angle bench clocks the comparator on the logic's 25 MHz clock with three votes a level and gives the model the measured decision table, on which the logic's own search runs, so every sample prints an angle, now (at most 1.62°, 1.73° and 1.28° at typ, slow and fast in the sign-off run of ec1eddd, 30 of 30 samples). Slow sample 6 stays in as a test case. The comparator's threshold there is still not single, because its latch decides against 17.8 mV at its inputs and its decision changes with the step cap; the latch waits for a redesign (pending row cmp-latch).
   * - 46
     - The first-cut FVC is still in the core. Its slope at f_ref is 0.73 of V_F/f_ref at slow, and at the crossings its transfer is not monotonic (slow_cold) or locks in the clip (fast_hot).
     - high
     - The V/R FVC with its ramp trim, the core's pins for it and cmp's fifth input go into the core with the noise redesign.
     - Waits for the noise redesign (pending rows fvc-noise, fvc-crossings and fvc-power).
   * - 47
     - fvcpll/loop.py, modelbench.py, modelmatch.py and ringnoise.py imported each other in a circle, and the committed phase-noise plot still showed the first-cut ring.
     - low
     - The simulator harness in a module of its own below the benches, and every committed plot redrawn from the run that the README names.
     - fvcpll/simulator.py holds Setting, the ngspice runner, the ring sweep and the band choice, and no module of fvcpll/ imports one that imports it, now (import graph read from the sources). ``make plots`` redraws the three committed plots from the vco, loop and model bench folders of a sign-off run at typ, and the model bench writes its phase noise by source for it, now.
   * - 48
     - The margin formula left out the FVC's averaging over its ramp and hold, about 30 ns on top of T_D, so f_c 1.1 MHz with f_z 0.5 MHz leaves 47.3° at slow.
     - high
     - T_E = T_D + 30 ns in the equations, f_z near 0.40 MHz with ω_z/ω_c at most 0.36, and T_D at most 16 ns.
     - The model bench's pm_pll_deg and pm_fll_deg at both band ends at every corner, now, on the present loop. The retuned loop waits for the noise redesign.
   * - 49
     - The loop equations used V_F where the loop depends on the FVC's slope S_F, which at slow puts f_z at 0.187 MHz against the printed 0.254 MHz.
     - high
     - ω_c and ω_z written with S_F, and S_F held within 0.9 to 1.0 of V_F at every corner and crossing.
     - The model bench fits the FVC's transfer at each corner, now. S_F/V_F as a printed row of the fvc bench waits for the V/R FVC (finding 46).
   * - 50
     - Inside one band K_V scales as 1/N, so a hop from N = 20 to 16 at slow moves ω_c by 1.21 without a band step or a new gain measurement.
     - high
     - The logic rescales the gain code at every N write by N_cal/N_new.
     - Waits for the noise redesign's logic change and its logic bench case hopping 20 to 16 and back.
   * - 51
     - K_V and R·C_C spread 3.6:1, and a 3-bit gain code in steps of 1.149 leaves 1.40:1 against the 1.36:1 that 1.1 to 1.5 MHz allows.
     - medium
     - The ramp's set voltage taken from the supply, and a 4-bit gain code in steps of about 1.07.
     - Waits for the noise redesign, with logic bench cases at the K_V and R·C extremes.
   * - 52
     - A 20 µV FVC needs about 9.1 mW for the pair and takes the total at typical to about 16.5 mW.
     - medium
     - The FVC stays at 27 µV a sample, and the margin comes from the ring at −97 dBc/Hz.
     - The loop's power_mw at typ, now; the budget itself waits for the noise redesign.

Findings of the review of the relock landing
--------------------------------------------

The relock landing was read against the plan, with the figures of a clean-clone run of the whole of CI on it and an AC deck of ota_freq at three corners. Findings 53 to 58 are failing cases of that landing. Findings 59 to 63 came from one further independent reading of the revised loop placement in the plan's section "Jitter at the worst corner", worked through the model's own functions at slow, and were folded into that section. Findings 53, 54 and 59 to 63 wait for the noise redesign, which follows the logic's flow, and their rows stay on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - ota_freq lags 18.3° (typ), 24.2° (slow) and 15.5° (fast) at 1 MHz beyond its DC sign (τ_F of 43 to 67 ns), while the model's transconductor acts at once. At the fast corner's crossovers that removes about 20° from pm_fll (70.3°) and pm_pll (67.7°), and the transistor settling runs overshoot where the model does not.
     - high
     - T_E = T_D + 30 ns + τ_F with τ_F ≤ 5 ns and T_D ≤ 10 ns. The model carries each transconductor's phase against frequency from an AC deck at its corner, and lands together with the circuit fix, because the model alone would fail the met margin rows at fast.
     - The model bench's ota_ rows with each transconductor's measured response, now, most of them pending (finding 74); the circuit fix and model_match wait for the noise redesign (pending rows model_match and jitter).
   * - 54
     - The FVC pair's V_F − V_R at equal frequencies moves with the angle by ±2.9, ±1.9 and ±4.5 mV (typ, slow, fast), because the ramp units' drains kick the shared gate line. It acts as a second phase detector about as strong as ota_phase at fast, and with it the model gives fll_settle 4.2 to 5.0 µs and pll_settle unsettled at slow.
     - high
     - ω_pair ≤ 0.006·ω_c (about 1 µV/°), by cascoding the ramp units or giving each FVC its own filtered branch from the one diode. The model carries the measured pair curve in its rows once it is within that limit.
     - Waits for the noise redesign. The pair deck runs with ``--pair`` on the model and loop benches (``make model-pair``), outside sign-off (pending row fvc-pair).
   * - 55
     - At fast_hot and slow_rbcs band 0 at 0.3 V ran at 708 and 516 MHz against 500 MHz, because the 21:1 floor copied a bias current that rises to 16.8 and 15.6 µA at 125 °C.
     - medium
     - The floor is a V_GS over a resistor (xnib in weak inversion on ib, held by a follower, and xnmi degenerated by xrfloor), which falls with temperature and at a fast process: 160 µA at fast_hot and 332 µA at slow_cold, where the mirror gave 428 and 204 µA. Bit 2 of the bank grew to 220 fF.
     - The vco bench at all seven conditions on the schematic with estimated wire loads (fmin 436 MHz at fast_hot and 379 MHz at slow_rbcs), and on the extracted ring at the four crossings (445.5 MHz at fast_hot and 386.5 MHz at slow_rbcs, every vco row met, 21:58 UTC), now. The other blocks' benches at the crossings (``make crossings``) were not rerun with the drawn ring.
   * - 56
     - The bank capacitors' bottom plates had no DC path while their switches were off, so the two ring holds left a 0.1 % offset, and in silicon those plates would sit wherever leakage put them.
     - medium
     - A minimum NMOS driven by the band bit holds each off plate on its own ring node, so that the plate swings with the node and carries no charge of its own.
     - The two held starts at slow, band 5, 0.55 V read 856.098 and 856.100 MHz (2.8 ppm) on the schematic, now. The vco bench runs at typ, slow and fast on the extracted ring in sign-off, now.
   * - 57
     - The loop bench picks its band for 1 GHz whatever N is, so no loop run covers N = 10 (500 MHz).
     - low
     - The band and preset are chosen for N·f_ref, and one loop run at N = 10 is recorded for the datasheet.
     - ``make loop-n10 CORNER=slow`` (``FVCPLL_N=10``), now. Its one run (22:42 UTC) chose band 3 at 0.558 V and settled at 382.3°, but stopped in the alignment run, whose 60 ns held too few ring cycles at 500 MHz for the counter's first edge. With a 120 ns alignment run (32d7066) the rerun at 01:31 UTC divided by 10 and settled at 382.3°; and the loop locked at N = 10: held at 382.3° from 3.68 µs, ten fb edges of 10 ring cycles, output 501.75 MHz, ring at the start +0.627 % against +0.587 % predicted, V_CTRL −5.08 mV, spur −74.7 dBc, 6.13 mW, model_error_pct 22.7 %. ``make loop-n10 CORNER=typ`` and ``CORNER=fast`` on 9af2054 (03:39 UTC on 2026-12-23) locked too: band 1 at 0.509 V held at 378.8° from 2.20 µs and band 0 at 0.384 V held at 374.8° from 1.16 µs, output 501.93 and 500.36 MHz, starts +0.693 % and +0.742 % against +0.678 % and +0.822 % predicted (datasheet, Output range).
   * - 58
     - The pending row ci-time and the README's opening still gave figures that the latest clean-clone run had superseded (90 to 124 minutes, and a fast corner that did not hold).
     - low
     - The documents and the pending list follow the latest clean-clone run at each landing.
     - The README's opening and results name the clean-clone runs of 94a3f82 (23:50 UTC) and adf7b29 (04:32 UTC on 2026-12-23, 72 min 31 s, the same row values), now. The pending row ci-time went once the landing CI run of 9af2054 passed in 68 min 52 s.
   * - 59
     - A pair slope of 3 µV/° leaves fll_settle at 5.4 to 8.7 µs, because in FLL-only mode the angle swings 280° to 357° after the N step and the pair's error decays at about 18 kHz.
     - high
     - ω_pair ≤ 0.006·ω_c, about 1 µV/° (finding 54's fix).
     - Waits for the noise redesign: fll_settle with the pair.
   * - 60
     - The gain code's 1.30:1 fills the 1.0 to 1.3 MHz window alone, while S_F/V_F and the 1/N rescale's over-correction take ω_c to 0.93 to 1.40 MHz and f_z to 0.32 to 0.40 MHz, which leaves 51.2° to 52.6° of margin at the worst pairing.
     - high
     - S_F held within 0.95 to 1.0 of V_F, and the margin judged at that worst pairing.
     - Waits for the noise redesign: the model bench at both band ends and both gain-code ends.
   * - 61
     - The fvc row still allowed T_D ≤ 16 ns, which with τ_F = 5 ns gives T_E = 51 ns and 49.0° at the spread's corner. The third cut's T_D is 13.9, 15.6 and 10.7 ns.
     - medium
     - T_D ≤ 10 ns at every corner.
     - Waits for the noise redesign: the fvc bench's T_D at every corner.
   * - 62
     - The block rows (gm_f 210 µS, gm_p 6.0 µS) give f_z 0.276 MHz at slow, not the moved loop's 0.35 MHz, which needs gm_p/gm_f of about 0.036.
     - medium
     - gm_p/gm_f given in the ota_freq row.
     - Waits for the noise redesign: the model bench's f_z at every corner.
   * - 63
     - The xorpd row asked for poles near 2 MHz and at most 10 mV p-p of ripple, while two poles at 3 MHz give 15 to 20 mV p-p and the plan's section 20 to 45 mV.
     - low
     - The xorpd row matches the section.
     - Waits for the noise redesign: the xorpd bench's ripple and the spur row.
   * - 73
     - The band and trim searches had cmp's and itrim's senses reversed, as had the model, so no start locked on the core's senses.
     - high
     - Logic inverted, and the model on the circuit's senses.
     - Rows logic_starts and model_senses, now.
   * - 74
     - With ota_freq's measured lag, pm_pll is 46.6° at slow; a cut halving the lag failed to lock at fast.
     - high
     - Third cut kept; 200 pF across its degeneration cancels the lag, 4 kΩ damps the follower.
     - ota_ rows, now; −40 °C ones pending (FVC).
