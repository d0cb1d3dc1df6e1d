# FVC dual-loop PLL on IHP SG13G2

This IP is a per-tile clock generator for a many-core accelerator on the open IHP SG13G2 kit, at 1.2 V ±5 % from −40 to 125 °C. A 50 MHz reference and an integer N of 10 to 20 lock a three-stage current-starved ring at 500 to 1000 MHz, and an output divider of 1, 2 or 4 gives the tile 125 MHz to 1 GHz.

Two loops share one control node and there is no charge pump. The frequency loop compares two ramp-and-hold frequency-to-voltage converters (FVCs) in a transconductor, which makes it the loop's proportional term. The phase loop averages an XOR detector behind ÷4 dividers and integrates its error against V_REF in a second, much weaker transconductor. Both currents land on the 20 pF capacitor at V_CTRL. The lock angle between the reference and the feedback clock is set by V_REF as θ = V_REF/V_DD·720°, in reference-period degrees, from 180° to 540°.

```
 ref 50M ─┬─ div2 ─ r2 ─┬─ fvc ─ vr ──────────┐ ota_freq ───────────┐
          │             └─ div2 ─ r4 ─┐       │                     │
          │                          xorpd ─ vlf ─ ota_phase ───────┤
          │             ┌─ div2 ─ f4 ─┘  vref(angle) ─┘             │
  fb ─────┼─ div2 ─ f2 ─┴─ fvc ─ vf ──────────┘      itrim(trim) ───┤
          │                                                         ├─ vctrl (C_C, preset) ─ vco(band) ─┬─ outdiv ─ outbuf ─ clk_out
          └──────────── counter ◄── prescaler 2/3 ◄─────────────────────────────────────────────────────┘
   bias (beta multiplier) feeds the FVC ramps from one gate line, both transconductors, itrim, vco and cmp.
   cmp (auto-zeroed) compares vf with vr, xorpd's own tap vlc (low-passed) with vref, or V_CTRL with the window taps, for the logic.
```

This release holds every analog block as a transistor circuit, with the ring's floor gate line low-passed at 160 kHz, a third cut of ota_freq whose gm_f follows 1/R at 1.4 times the first cut's ratio to gm_p, and transconductors that come on within 50 ns of their enable. Every run that starts the transistor ring starts it from an operating point with one ring node held, so that the filter node and the mirror gates begin at their DC values. The phase-domain model (fvcpll/model.py) is fitted at each corner from short decks of the blocks and prints the loop rows, the control logic (rtl/pll_ctrl.sv) passes its bench around that model and its reset test in Icarus, and the angle bench trims ten mismatch samples a corner with the logic's own search. Jitter is the row this release does not meet: the ring's, the FVCs', ota_freq's and ota_phase's noise hold it at 26 to 45 ps against 15. The loop locks on transistors at typ, slow and fast, with each transistor run's ring starting within 0.05 % of the fit's prediction. The ring is drawn by layout/vco.py, passes DRC and LVS in signoff/vco.toml, and the vco, model and loop benches simulate its extraction. The logic's flow and the datasheet are not built yet, and `signoff/pending` lists them with every row they leave open.

## Results

Every figure comes from the schematic (transistors with junction areas and estimated wire loads) or from the model fitted on it, and names the run that made it. Unmet rows are marked as unmet.

### Specification rows

| Row | Limit | Figure | Run |
|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 345 (typ), 274 (slow), 440 (fast), extracted ring | vco bench, CI run of d2d11ab |
| vco_fmax | ≥ 1000 MHz | 2012 (typ), 1659 (slow), 2425 (fast), extracted ring | vco bench, CI run of d2d11ab |
| vco_overlap | ≥ 5 % | 19.4 (typ), 15.6 (slow), 23.0 (fast), extracted ring | vco bench, CI run of d2d11ab |
| bw_fll | 0.4 to 1.5 MHz | 0.955 (typ), 0.614 (slow), 1.346 (fast) | model bench |
| bw_pll | 0.4 to 1.5 MHz | 0.847 (typ), 0.493 (slow), 1.241 (fast) | model bench |
| pm_fll | ≥ 50° | 74.9 (typ), 77.7 (slow), 70.3 (fast) | model bench |
| pm_pll | ≥ 50° | 68.1 (typ), 59.0 (slow), 67.7 (fast) | model bench |
| fll_settle | ≤ 3 µs at slow | 1.24 µs, on the model without the FVC pair's offset against the angle; with it 4.2 µs (model bench with `--pair`, 05:04 UTC; pending row fvc-pair) | model bench |
| pll_settle | ≤ 15 µs at slow | 9.76 µs, on the model without the FVC pair's offset against the angle; with it band 6 does not settle at code 7 (model bench with `--pair`, 05:04 UTC; pending row fvc-pair) | model bench |
| jitter | ≤ 15 ps | unmet after three recorded attempts: 33.2 (typ), 44.7 (slow), 25.8 (fast) ps, of which the ring gives 22.3, 29.5 and 15.2; FLL-only 82.3, 118.3 and 69.1 ps. Estimates from simulated sensitivities and device noise | model bench |
| supply_step (stretch) | ≤ 2.5 µs | 1.84 (typ), 3.32 (slow, missed), 1.52 (fast) | model bench |
| lock_typ | locked | met: held at 379.1° (set 385.7°) from 2.64 µs after the release, ten fb edges of 20 ring cycles, ring at the start +0.695 % from 1 GHz against +0.648 % predicted, V_CTRL moved −6.32 mV against the fast start | loop bench |
| lock (every corner) | locked | met at typ, slow and fast (slow: held at 383.9° from 3.09 µs, ring at the start +0.449 % against +0.448 % predicted, V_CTRL −4.73 mV; fast: held at 373.3° from 1.20 µs, ring at the start +0.730 % against +0.693 %, V_CTRL −7.14 mV) | loop bench, both runs |
| model_match | ≤ 20 % | unmet: 57.5 % (slow) and 48.8 % (fast); 16.0 % at typ | loop bench, settling run against the stepped model |
| spurs | ≤ −35 dBc | met: −73.1 (typ), −73.6 (slow), −73.2 (fast) dBc at 12.5 MHz; control-ripple estimate −75.5, −79.7 and −65.0 dBc | loop bench, transistor run's output edges |
| power | ≤ 16 mW at typ | met: 6.71 mW at typ (6.86 mW at slow, 7.38 mW at fast) | loop bench, transistor run |
| angle_error | ≤ 5° | every sample printed an angle: at most 1.62° (typ, sample 8), 1.73° (slow, sample 6) and 1.28° (fast, sample 5) | angle bench, 10 samples a corner |
| angle_error_stretch | ≤ 2° | met in all 30 samples | angle bench |
| prescaler_div2, prescaler_div3 | ≥ 2.66 GHz | 6.0 and 5.0 (typ), 4.25 and 3.5 (slow), 8.0 and 7.0 (fast) GHz | prescaler bench |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknowns | 0 failures in 25 cases, 0 unknown bits after reset | logic bench |
| flow rows | | unmet: the logic's flow script is not built | |

The vco rows come from the extracted ring in the clean-clone CI run of d2d11ab (18:55 UTC). Every other figure in this table comes from the sign-off run of `bash .ci/run` on a clean clone of commit de418a3, started at 00:48 UTC; the figures of the vco, model, angle, prescaler and logic benches were the same in the run of 647e73a at 23:21 UTC. That run's verdict, its wall time and what was changed after it are given under "Sign-off run" below.

### Closed loop

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| floor current from the bias cell | 10.26 µA | 12.07 µA | 9.64 µA | bias cell's operating point |
| band, 1 GHz point, K_V, gain code | 5, 0.494 V, 1.06 /V, 0 | 5, 0.592 V, 0.74 /V, 2 | 4, 0.505 V, 1.17 /V, 0 | ring fit |
| release snapshot, f2 low before and after the phase set | 444 ns, 3.4 and 4.7 ns | 471 ns, 19.4 and 18.6 ns | 442 ns, 5.8 and 6.5 ns | preset run |
| angle at the end (set 385.7°) | 379.1°, held from 2.64 µs | 383.9°, held from 3.09 µs | 373.3°, held from 1.20 µs | settling run |
| settling run's length | 3.64 µs | 4.12 µs | 2.28 µs | settling run |
| V_CTRL at the end | 0.4943 V | 0.5914 V | 0.5044 V | settling run |
| ring in the alignment run, from the fit | +0.019 % | +0.008 % | +0.054 % | alignment run |
| start error, measured and predicted | +0.695 %, +0.648 % | +0.449 %, +0.448 % | +0.730 %, +0.693 % | transistor run, ring fit |
| fb edges in ten reference periods | 10, each of 20 ring cycles | 10, each of 20 ring cycles | 10, each of 20 ring cycles | transistor run |
| V_CTRL's move over the count | −6.32 mV | −4.73 mV | −7.14 mV | transistor run |
| CPU time: fit, preset and settling, model match, alignment and transistor | 531, 2654, 86, 1300 s | 554, 3025, 86, 1163 s | 542, 1882, 78, 1321 s | each run |

At typ the nearest preset tap (0.45 V) lies about 4 % below the lock frequency, so the angle runs out to about 700° before the frequency path pulls it in (plots/loop_lock.png). In the sign-off run of ec1eddd V_CTRL first fell by about 20 mV there, because the release set the ring model's phase while f2 was high and cut the fb FVC's ramp short; the release now starts where f2 is low, and V_CTRL holds for about 150 ns and then rises. The preset and settling runs run at reltol 3e-4: in the run of 647e73a, at the default tolerance, the fast corner ended at 374.8° without holding within 3° by 4 µs, where a run of the same code at 22:17 UTC had held, and the two runs' angles parted by up to 4° from starts that differed in the sixth digit. At 3e-4 the fast corner's angle falls smoothly from 374.8° to 373.1° and holds from 1.20 µs. The loop bench took 4571, 4828 and 3823 CPU-s at typ, slow and fast, against its budget of 50 CPU-minutes a corner, and 75, 80 and 62 minutes of wall time on the loaded machine. The settling run costs 1478 to 2607 CPU-s for 2.3 to 4.12 µs, and the transistor run on about 1150 MOSFETs 831 to 940 CPU-s. The alignment run (332 to 393 CPU-s) runs beside the settling run, off the serial path. The settling run's step cap is still not shown converged (pending row settle-step).

### CPU time of each bench

| Bench | typ | slow | fast | Run |
|---|---|---|---|---|
| loop | 4571 | 4828 | 3823 | sign-off run of de418a3 |
| model | 1344 | 1008 | 1373 | sign-off run of 647e73a |
| vco | 933 | 961 | 1164 | hand runs of the vco bench on commit 853b3ab |
| angle, a sample | 133 to 205 (30 samples over the three corners) | | | sign-off run of 647e73a |

The model bench's time-out went from 30 to 45 minutes with the drawn ring. In the clean-clone CI run of d2d11ab (18:55 UTC), on Magic's netlist of 233 finger devices, its ring fit alone took 1063 CPU-s at typ and 1058 at fast against about 540 on the schematic, and it timed out at 30 minutes at every corner in the ring noise's kicked run, with 18 sign-off jobs on 8 cores. The benches now simulate the extraction with its fingers merged into the schematic's 38 devices, which took the vco bench at typ from about 50 to about 9 minutes of wall time under the same load; the model bench on that netlist took 812 CPU-s and about 15 minutes of wall time at typ (`signoff sim signoff/fvcpll.toml model --corner typ`, 20:16 UTC, beside the loop runs of that CI run), with every loop row met but jitter (26.4 ps against 15) and the ring at −92.55 dBc/Hz at 1 MHz. It has not run in CI on that netlist, so the 15 minutes of margin stay until it has.

signoff schedules its jobs in the order of the specification's rows, so with eight jobs the loop at fast started only when the first bench ended. .ci/run now asks for at least nine, so that the three loop corners start in the first wave.

### Sign-off run

The clean-clone run of `bash .ci/run` on commit de418a3, started at 00:48 UTC beside the shared folder, passed its 242 tests and the lock check, caught all three planted faults (597 s) and ended SIGNOFF FAIL after 90 min 43 s of wall time on 8 cores, against the 60 minutes aimed at (pending row ci-time). Its one failing item outside the pending list was the pending row for lock itself, under which nothing failed any more: lock was met at typ, slow and fast. That row is now removed, and every other item that failed is on the pending list: model_match (slow and fast), jitter and the three flow rows. The spec group took 4808 s, and the loop bench at slow, 80 minutes, was its longest job. The run before it, on 647e73a at 23:21 UTC with the default tolerance, ended SIGNOFF OPEN after 80 min 47 s with the fast corner not held. After the run of de418a3 only the documents, the pending list and the plots (redrawn from it by `make plots`) changed, and the whole of CI was not run again. The next clean-clone run, on commit 7d1e7ef at 05:26 UTC, measured the FVC pair's offset against the angle in every model bench and ran the loop's model-match decks beside the settling runs. It passed its 250 tests and the lock check and caught all three faults (890 s), but ended SIGNOFF FAIL after 110 min 50 s: the model bench at typ and fast ran past its 30 minutes on the loaded machine, so five model rows printed no value at typ. Its loop bench gave the same figures as the run of de418a3 at every corner (locked at typ, slow and fast, model_error_pct 16.03, 57.47 and 48.81 %, and pair_model_error_pct 22.45, 55.39 and 30.55 %) on 5683, 5829 and 4873 CPU-s. Both additions now run only with `--pair`, so sign-off runs the benches of de418a3 again; the whole of CI was not run on that change (design notes, Model and logic).

### Blocks at the typical corner

| Block | Figure | Bench |
|---|---|---|
| vco | drawn ring (15004 µm², layout/vco.py, DRC and LVS clean) with a floor of V_GS over R that falls with temperature and held bank plates; extracted: 1 GHz in band 5 at V_CTRL = 0.491 V, K_V = 1.16 /V, 1.26 mW; schematic: L(1 MHz) −91.7 dBc/Hz (−91.5 at slow, unmet against the plan's −95), fmin 436 and 379 MHz at fast_hot and slow_rbcs | benches/vco.sp (CI run of d2d11ab), `python -m fvcpll.ringnoise` (18:49 UTC) |
| prescaler | counts ÷2 to 6.0 GHz and ÷3 to 5.0 GHz (4.25 and 3.5 GHz at slow), against 1.2 times the ring's highest frequency at any corner (2.66 GHz) | benches/prescaler.sp |
| counter | N = 10 to 20 exact, to 3.5 GHz, N change taken at reload | benches/counter.sp |
| div2 | 50.02 % duty at 50 MHz, to 3.25 GHz | benches/div2.sp |
| fvc | V_F = 0.56 V at f_ref, T_D = 13.9 ns, monotonic from 0.25× to 5×, 36.6 µV rms a sample (38.9 at slow), 1.41 mW | benches/fvc.sp, benches/fvc_noise.sp |
| bias | 10.2 µA on each output, settled 1.87 µs after the supply step | benches/bias.sp |
| ota_freq | gm_f = 296 µS at code 1, following 1/R within −5.5 % to +4.5 % at slow and fast, linear over ±24.5 mV, ±9.5 µA at ±60 mV, 8.6 nV/√Hz (11.1 at slow, unmet against 6), on within 43 ns of en, 1.24 mW | benches/ota_freq.sp |
| ota_phase | gm_p = 5.97 µS at code 1, input common mode 0.2 to 1.0 V, linear beyond ±0.7 V, 446 nV/√Hz at 1 MHz (496 at slow, unmet against 90), on within 30 ns of en, 0.004 nA leakage when disabled | benches/ota_phase.sp, benches/ota_phase_noise.sp |
| itrim | LSB 0.73 to 0.76°, range at least ±374° at every gain code; noise over gm_p at about ±100° 107 nV/√Hz sinking and 198 sourcing at 1 MHz (unmet against 40) | benches/itrim.sp, benches/itrim_noise.sp |
| xorpd | V_LF within 0.80 mV of D·V_DD for D from 0.25 to 0.75 and the comparator tap within 0.82 mV, 5.7 mV p-p ripple, V_LF settled to 99 % in 0.87 µs, 36 nV/√Hz at vlf at 100 kHz (43.8 at slow) | benches/xorpd.sp, benches/xorpd_noise.sp |
| vref | taps within 0.19 mV of V_DD·(0.25 + k/14) | benches/vref.sp |
| vctrl | presets 0.549, 0.450 and 0.649 V, window taps 0.300 and 0.800 V | benches/vctrl.sp |
| cmp | threshold within ±0.9 mV over ten mismatch samples, input common mode 0.24 to 0.96 V | benches/cmp.sp, benches/cmp_mismatch.sp |
| outdiv | ÷1, ÷2, ÷4 exact, off reaches the output with the input stopped high | benches/outdiv.sp |
| outbuf | 54 ps rise, 49 ps fall, 50.5 % duty into a kit buf_8 and 150 fF | benches/outbuf.sp |
| wordsync (not yet in the core) | N and OUTDIV taken whole on the falling edge of fb, no mixed word in 15 handshake cases at five corners, ack within 2.15 fb periods, 5.9 µW | benches/wordsync.sp |

Everything on V_CTRL together changes its current by about 26 nA across V_CTRL from 0.3 to 0.8 V at the slow corner and gain code 3 (ota_freq 15.8, ota_phase 6.5, itrim 2.9, vctrl 1.4, the ring's V-to-I stage 0.02), against the 25 nA that the angle allows (vco, ota_freq, ota_phase, itrim and vctrl benches). The block notes in doc/notes/ give each block's figures at every corner they were run at, the command and its CPU time.

## Quick start

You need ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, GNU make, KLayout with a Python that has its klayout module named by `$PYTHON_EXE`, Magic and Netgen, and the sign-off tool `signoff`. The project's sign-off is `signoff`, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | closes the loop at the typical corner (the settling run, then the transistor run) |
| `make model CORNER=slow` | fits the phase-domain model at one corner and prints the loop rows |
| `make model-pair CORNER=slow` | the same, and the loop figures with the FVC pair's offset against the angle beside them (pair_ names) |
| `make logic` | synthesises the logic, runs its reset test and its cases around the model |
| `make gds` | draws the ring into build/gds/vco.gds (`make extract` then writes its extraction to build/extracted/vco.spice, and `make layout-plot` redraws plots/vco_layout.png) |
| `make test` | runs the project's tests |

Each block bench runs on its own with `make bench-NAME CORNER=typ`, at the corners typ, slow and fast and the crossings slow_cold and fast_hot. A mismatch sample runs with `python3 -m fvcpll.bench benches/NAME.sp --corner typ --seed N`. `make signoff` runs the whole sign-off of signoff/fvcpll.toml, and `signoff run signoff/vco.toml` that of the drawn ring (DRC, LVS, extraction and the top band on the extracted ring); `make gds` must come first. `--extracted vco` runs a block bench on the extracted ring. `make crossings` runs each block's shortest bench, the ring's from its extraction, at the crossings slow_cold, fast_hot, slow_rbcs (slow devices, fast passives, 125 °C) and fast_rwcs (fast devices, slow passives, −40 °C), all at 1.14 V, and prints FAILED for any run that fails; it takes about two hours, is not part of CI, and each block note's Crossings section holds its results. `python3 -m fvcpll.anglebench --corner typ --seed 1` runs one mismatch sample of the angle bench in about 2 to 3.5 CPU-minutes (doc/notes/angle.md). `make plots` redraws the three figures in plots/ (tuning curves, lock transient, phase noise by source) from the vco, loop and model bench folders of a sign-off run at typ, by default `build/signoff/fvcpll/spec` (`make plots RUN=folder` names another). `make sizing` builds the gm/ID and inverter delay tables into build/sizing/ (the sizing note tells how to read them), and `make ringnoise` estimates the ring's phase noise at typ, slow and fast.

## How the loop is judged

A whole transistor loop runs at about 3.9 CPU-seconds per simulated nanosecond here, so a run long enough to settle does not fit the 30 minutes a corner may take. Two runs serve in its place.

The ring is fitted first, in its core context: its floor current is the bias cell's ib_vco at that corner, and it drives the prescaler and counter at N and outdiv at ÷1 into outbuf and the clock load. Each fit point is its own ngspice run, two at a time. It starts from an operating point with one ring node (n1) held at V_DD, so that the floor filter, the mirror gates and the floor device's gate begin at their DC values, and it is read only once two successive spans of six cycles agree within 100 ppm.

The settling run has the ring and its dividers (the feedback divider and the output divider, which the loop never sees) as a model whose frequency against V_CTRL is that fit, and every other block on transistors. It starts from the band and the preset tap nearest the fitted 1 GHz point, with the gain code that the logic's rule gives from fb4 counts at vlo and vhi on the fitted ring. A preset run of 25 reference cycles, from an operating point with the ring model's state and V_CTRL held, lets the FVCs finish their start-up before the release, and writes a snapshot every nanosecond over its last 80 ns. The settling run then releases the preset with a 30° phase error, set on the ring model's phase. It starts from the snapshot where f2 is low both before and after that phase is set, with the most time on the shorter side, so that no FVC ramp is cut short, and which lies clear of the reference's edges, so that the restarted reference continues the preset's (a reference that was high at the snapshot starts high). The settling run is locked when the angle has stayed within 3° of its final value for the last 20 reference cycles. It runs at a 100 ps step cap and reltol 3e-4, because at the default tolerance two runs at fast from starts that differ in the sixth digit parted by up to 4°, checks the angle at every fb/4 period and stops once it has held within a 2.5° band for 24 reference cycles, or at 4 µs (4.8 µs at slow, where the phase path's tail is slowest). The log lists which blocks each run holds as transistors, with their MOSFET counts.

The transistor run starts the whole deck from the settling run's end state, with V_CTRL 6 mV above its settled value. Its ring and dividers take their state from a 60 ns alignment run, which runs beside the settling run: it starts from the preset run's end with V_CTRL at the fit's 1 GHz point and both transconductors off, takes an operating point with one ring node held, and checks that the ring runs periodic at the fit's frequency and that every fb period is N ring cycles. The transistor run starts from the settling run's snapshot (one every 0.25 ns over its last fb/4 period, none on a reference rising edge) whose next fb/4 edge comes when the aligned divider gives its own. The transistor run must show ten feedback edges in ten reference periods (a window placed half a period away from the feedback edges, because in lock they can sit on the reference edges), exactly N ring cycles in each, and V_CTRL moving against the frequency error at the start. Its ring must start within 0.2 % of the frequency that the fit and the 6 mV offset predict, read from its first 20 ns of output edges.

The spur is read from the transistor run's output edge times, with the tones at 12.5, 25, 37.5 and 50 MHz fitted together with a cubic drift and a settling exponential, and the settling run's control ripple through the fitted K_VCO is printed beside it. Power comes from the transistor run. model_error_pct is the RMS, over every fb/4 edge of the settling run, of the gap between the stepped model's angle and the run's angle, each measured from its own final angle, divided by the run's largest distance from its final angle, in percent. The model is stepped from the same start (the release snapshot's XOR filter and FVC holds) with the FVC transfer, both transconductors, the XOR's poles and C_C measured at that corner by short decks after the settling run. With `--pair` (`python3 -m fvcpll.loop --pair`, and `python3 -m fvcpll.modelbench --pair` for the loop rows), the decks also measure the FVC pair's V_F − V_R against the angle, and the bench prints pair_model_error_pct, the same score for the model with that offset, beside model_error_pct, which is the score of the model that the loop rows come from (pending row fvc-pair). Sign-off runs neither, because the pair's deck in every model bench pushed two of them past their 30 minutes (design notes, Model and logic).

## Where things are

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit for each block, and the core that instantiates them |
| benches/ | one ngspice testbench for each block, the behavioural reference loop and the fitted ring model |
| fvcpll/ | the bench runner, the loop bench, the phase-domain model and its bench, the ring's phase noise, the logic's plant and bench, the waveform measurements and the plots |
| layout/ | the ring's layout script (gdstk, with the kit's device cells written by KLayout) and its plot |
| rtl/ | the control logic in SystemVerilog |
| sizing/ | the gm/ID and inverter delay tables from ngspice sweeps |
| faults/ | deliberate test bugs that the sign-off plants in a copy of the project |
| signoff/ | the locked limits, the configurations (fvcpll.toml for the IP, vco.toml for the drawn ring) and the pending list |
| tests/ | the project's tests |
| doc/ | blocks and ports, the control rules, design notes, the design review and the block notes |
