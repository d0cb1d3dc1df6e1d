# Closed loop

The loop bench (`python3 -m fvcpll.loop`, the bench `loop` of signoff/fvcpll.toml) shows that the loop reaches and holds lock with every analog block on transistors. A whole transistor loop runs at about 3.9 CPU-seconds per simulated nanosecond, so a run long enough to settle does not fit the 30 minutes a corner may take. Two runs serve in its place. A settling run holds the ring and its dividers as a model fitted at that corner and every other block as transistors, and a transistor run of ten reference cycles, started in lock, holds everything as transistors.

## How the loop is judged

### Ring fit

The ring is fitted first, in its core context. Its floor current is the bias cell's ib_vco at that corner, and it drives the prescaler and counter at N and outdiv at ÷1 into outbuf and the clock load. Each fit point is its own ngspice run, and the points run four at a time, because the fit lies on the bench's serial path. A point starts from an operating point with one ring node (n1) held at V_DD, so that the floor filter, the mirror gates and the floor device's gate begin at their DC values. It is read once two successive spans of six cycles agree within 100 ppm, and the frequency is taken from the pair of spans that ngspice's own check accepted, because a second check in Python on the written waveform can read the same pair a little differently.

### Settling run

The settling run has the ring and its dividers (the feedback divider and the output divider, which the loop never sees) as a model whose frequency against V_CTRL is the fit, and every other block on transistors. It starts from the band and the preset tap nearest the fitted 1 GHz point, with the gain code that the logic's rule gives from fb4 counts at vlo and vhi on the fitted ring.

A preset run of 25 reference cycles, from an operating point with the ring model's state and V_CTRL held, lets the FVCs finish their start-up before the release. It writes a snapshot every nanosecond over its last 80 ns. The settling run then releases the preset with a 30° phase error, set on the ring model's phase. It starts from the snapshot where f2 is low both before and after that phase is set, with the most time on the shorter side, so that no FVC ramp is cut short. That snapshot must also lie clear of the reference's edges, so that the restarted reference continues the preset's (a reference that was high at the snapshot starts high).

The settling run is locked when the angle has stayed within 3° of its final value for the last 20 reference cycles. It runs at a 100 ps step cap and reltol 3e-4, because at the default tolerance two runs at fast from starts that differ in the sixth digit parted by up to 4°. It checks the angle at every fb/4 period and stops once the angle has held within a 2.5° band for 24 reference cycles, or at 4 µs (4.8 µs at slow, where the phase path's tail is slowest). The log lists which blocks each run holds as transistors, with their MOSFET counts.

### Transistor run

The transistor run starts the whole deck from the settling run's end state, with V_CTRL 6 mV above its settled value. Its ring and dividers take their state from a 60 ns alignment run, which runs beside the settling run. The alignment run starts from the preset run's end with V_CTRL at the fit's 1 GHz point and both transconductors off, takes an operating point with one ring node held, and checks that the ring runs periodic at the fit's frequency and that every fb period is N ring cycles. The transistor run starts from the settling run's snapshot (one every 0.25 ns over its last fb/4 period, none on a reference rising edge) whose next fb/4 edge comes when the aligned divider gives its own.

The transistor run must show the following:

- ten feedback edges in ten reference periods, counted in a window placed half a period away from the feedback edges, because in lock they can sit on the reference edges
- exactly N ring cycles in each feedback period
- V_CTRL moving against the frequency error at the start
- a ring that starts within 0.2 % of the frequency that the fit and the 6 mV offset predict, read from its first 20 ns of output edges

### Spur, power and model match

The spur is read from the transistor run's output edge times, with the tones at 12.5, 25, 37.5 and 50 MHz fitted together with a cubic drift and a settling exponential. The settling run's control ripple through the fitted K_VCO is printed beside it. Power comes from the transistor run.

model_error_pct is the RMS, over every fb/4 edge of the settling run, of the gap between the stepped model's angle and the run's angle, each measured from its own final angle, divided by the run's largest distance from its final angle, in percent. The model is stepped from the same start (the release snapshot's XOR filter and FVC holds) with the FVC transfer, both transconductors, the XOR's poles and C_C measured at that corner by short decks. Those decks run beside the transistor run, off the serial path.

With `--pair` (`python3 -m fvcpll.loop --pair`, and `python3 -m fvcpll.modelbench --pair` for the loop rows), the decks also measure the FVC pair's V_F − V_R against the angle. The bench then prints pair_model_error_pct, the same score for the model with that offset, beside model_error_pct, which scores the model that the loop rows come from (pending row fvc-pair). Sign-off runs neither, because the pair's deck in every model bench pushed two of them past their 30 minutes in the clean-clone run of 7d1e7ef.

## Figures at each corner

Every figure in this table comes from the loop bench of the clean-clone run of `bash .ci/run` on commit 36466d7, started at 07:21 UTC on 2026-12-24, on the merged extraction of the drawn ring, with ota_freq's lead network.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| floor current from the bias cell | 10.26 µA | 12.07 µA | 9.63 µA | bias cell's operating point |
| band, 1 GHz point, K_V, gain code, preset code | 4, 0.640 V, 0.96 /V, 1, 3 | 6, 0.513 V, 1.08 /V, 1, 1 | 4, 0.436 V, 1.26 /V, 0, 2 | ring fit |
| release snapshot, f2 low before and after the phase set | 472 ns, 16.0 and 17.0 ns | 472 ns, 16.8 and 17.3 ns | 484 ns, 6.5 and 6.3 ns | preset run |
| angle at the end (set 385.7°) | 379.4°, held from 2.13 µs | 385.2°, held from 2.61 µs | 375.1°, held from 1.24 µs | settling run |
| settling run's length | 2.76 µs | 3.32 µs | 1.96 µs | settling run |
| V_CTRL at the end | 0.6399 V | 0.5127 V | 0.4356 V | settling run |
| ring in the alignment run, from the fit | −0.012 % | +0.026 % | −0.015 % | alignment run |
| start error, measured and predicted | +0.608 %, +0.581 % | +0.730 %, +0.683 % | +0.795 %, +0.780 % | transistor run, ring fit |
| fb edges in ten reference periods | 10, each of 20 ring cycles | 10, each of 20 ring cycles | 10, each of 20 ring cycles | transistor run |
| V_CTRL's move over the count | −6.89 mV | −6.37 mV | −6.97 mV | transistor run |
| spur at 12.5 MHz, control-ripple estimate | −57.4 dBc, −63.9 dBc | −59.7 dBc, −68.8 dBc | −59.7 dBc, −59.1 dBc | transistor run, settling run |
| power | 6.94 mW | 6.50 mW | 7.31 mW | transistor run |
| model_error_pct | 55.8 % | 63.0 % | 19.9 % | settling run against the stepped model |
| CPU time: fit, preset and settling, alignment and transistor, model match | 648, 2309, 1224, 77 s | 686, 2657, 1068, 86 s | 615, 1919, 1452, 76 s | each run |

Each transistor run starts within 0.06 % of the fit's prediction. At typ the fit takes band 4, whose 1 GHz point lies 10 mV from the 0.65 V preset tap, so the angle swings out to about 470° and back (plots/loop_lock.png, with the stepped model beside it). The settling run's step cap is not yet shown converged at reltol 3e-4 (pending row settle-step).

model_error_pct stays above its 20 % limit at typ and slow (pending row model_match). Without ota_freq's lead network the run of 94a3f82 gave 52.1, 60.8 and 30.1 %, and spurs near −69 dBc. The spur rose by about 10 dB with the lead network, which raises ota_freq's gain above 3 MHz; its cause has not been traced further. On the schematic ring in the sign-off run of de418a3 (00:48 UTC), where typ locked in band 5 from the 0.45 V tap with a swing to about 700°, it was 16.0, 57.5 and 48.8 %, and the clean-clone run of 7d1e7ef (05:26 UTC), the only sign-off run with the FVC pair in its model match, gave pair_model_error_pct 22.45, 55.39 and 30.55 % beside the same model_error_pct.

## Loop on the extracted ring

The loop at slow ran twice on the merged extracted ring with `signoff sim signoff/fvcpll.toml loop --corner slow`, first on commit 6bffb19 (started 21:53 UTC, 67 minutes of wall time) and then on commit 3fd3bab, with the 24-cycle stop, the fit four points at a time and the model match beside the transistor run (started 23:01 UTC, 47.5 minutes). Both locked.

| Figure at slow, extracted ring | 6bffb19, 40-cycle stop | 3fd3bab, 24-cycle stop |
|---|---|---|
| band, 1 GHz point, K_V, gain code | 6, 0.513 V, 1.08 /V, 1 | 6, 0.513 V, 1.08 /V, 1 |
| alignment run, ring from the fit | +0.026 % | +0.026 % |
| angle at the end (set 385.7°), held from | 383.69°, 2.93 µs | 384.75°, 2.37 µs |
| settling run's length | 3.96 µs | 3.16 µs |
| V_CTRL at the end | 0.5124 V | 0.5128 V |
| start error, measured and predicted | +0.689 %, +0.647 % | +0.744 %, +0.693 % |
| fb edges in ten reference periods, V_CTRL's move | 10 of 20 ring cycles, −5.26 mV | 10 of 20 ring cycles, −6.04 mV |
| spur (transistor run), control-ripple estimate | −71.2 dBc, −80.1 dBc | −69.6 dBc, −81.0 dBc |
| power | 6.51 mW | 6.51 mW |
| model_error_pct (unmet, ≤ 20) | 52.3 % | 60.8 % |
| CPU: fit, preset and settling, alignment and transistor, model match | 486, 2639, 1031, 87 s | 534, 1968, 893, 66 s |

The shorter stop ends the settling run at the top of the angle's last overshoot. In the run with the 40-cycle stop the angle went on from 385.5° at 3.08 µs down to 383.2° and back to 383.7°, within 3° of that value, so the lock that the 24-cycle run reports held in the longer run too. model_error_pct rises, most likely because the score's normalising swing stays and fewer settled edges enter its RMS.

## Model bench on the extracted ring

The model bench at slow on the extracted ring ran whole with `signoff sim signoff/fvcpll.toml model --corner slow` at 22:07 UTC in 10.3 minutes. With its ring noise beside its block decks it ran again at 22:38 UTC in 7.8 minutes (876 CPU-s, from that run's log) and gave the same figures. Each row is the worst of bands 5 and 6, both of which lock 1 GHz inside the window.

| Row | slow, extracted ring |
|---|---|
| bw_fll | 0.612 MHz |
| bw_pll | 0.491 MHz |
| pm_fll | 77.8° |
| pm_pll | 58.9° |
| fll_settle | 1.24 µs |
| pll_settle | 10.72 µs |
| supply_step | 1.88 µs |
| jitter | 38.07 ps, unmet against 15 ps |
| jitter, FLL-only | 111.3 ps |
| ring L(1 MHz) | −90.8 dBc/Hz, band 6 |

At typ the same bench on the extracted ring (`signoff sim signoff/fvcpll.toml model --corner typ`, 20:16 UTC, beside the loop runs of the CI run of d2d11ab) took 812 CPU-s and about 15 minutes of wall time. Every loop row was met but jitter (26.4 ps against 15), and the ring gave −92.55 dBc/Hz at 1 MHz.

## Loop at N = 10

`make loop-n10 CORNER=...` runs the loop bench with FVCPLL_N=10: the ring fit picks the band and preset for 500 MHz, and the alignment run spans 120 ns, about 60 ring cycles. On the extracted ring it locked at all three corners: slow on commit 32d7066 (01:31 UTC on 2026-12-23, 56 minutes alone), typ and fast on commit 9af2054 (03:39 UTC, side by side, about 51 minutes each; CPU-s fit, settling and transistor runs 507, 2227 and 1146 at typ, 689, 1549 and 1357 at fast). Held at 378.8°, 382.3° and 374.8° (typ, slow, fast) in bands 1, 3 and 0; each transistor ring started within 0.08 % of the fit's prediction. The figures of each corner are in the datasheet's section Output range. The make target exits non-zero, because model_match (65.7, 22.7 and 56.9 %) misses at N = 10 as at N = 20.

## CPU time of each bench

| Bench | typ | slow | fast | Run |
|---|---|---|---|---|
| loop, extracted ring | 4464 | 4496 | 4078 | CI run of 94a3f82 |
| loop, extracted ring | 2788 | 2858 | 2566 | CI run of a343963, another host |
| loop, extracted ring | 4258 | 4497 | 4062 | CI run of 36466d7 |
| model, schematic ring | 1344 | 1008 | 1373 | sign-off run of 647e73a |
| model, extracted ring | 812 | 876 | | 20:16 UTC (typ) and 22:38 UTC (slow) runs above |
| vco | 933 | 961 | 1164 | hand runs of the vco bench on commit 853b3ab |
| angle, a sample | 133 to 205 (30 samples over the three corners) | | | sign-off run of 647e73a |

The clean-clone run of 36466d7 took 75 min 57 s of wall time on 8 cores, 57 s over the 75 minutes that CI must stay under, with loop decks whose CPU time lies within 5 % of the 94a3f82 run's; the clean-clone run of 56e4494, with ota_freq before its lead network, took 34 min 20 s on the same day, so the host sets most of the spread, and the serial path (the loop at slow) has not been shortened. In the CI run of 94a3f82 the loop bench at slow took about 66 minutes of wall time on the loaded machine, against 47.5 minutes alone (23:01 UTC run above), because its settling run's ngspice held about 80 % of a core beside the niceness-5 benches. The alignment run runs beside the settling run and the model match beside the transistor run, off the serial path.

The benches simulate the drawn ring's extraction with its parallel fingers merged into the schematic's 38 devices (`make extract`, fvcpll/fingers.py). On Magic's netlist of 233 finger devices, in the clean-clone CI run of d2d11ab (18:55 UTC), the model bench's ring fit alone took 1063 CPU-s at typ and 1058 at fast against about 540 on the schematic. The bench then timed out at 30 minutes at every corner in the ring noise's kicked run, with 18 sign-off jobs on 8 cores. The merged netlist took the vco bench at typ from about 50 to about 9 minutes of wall time under the same load. The model bench's time-out went from 30 to 45 minutes with the drawn ring, and it keeps that margin until a whole CI run has timed the bench on the merged netlist at every corner.

signoff schedules its jobs in the order of the specification's rows, so with eight jobs the loop at fast started only when the first bench ended. .ci/run therefore asks for at least nine, so that the three loop corners start in the first wave. Since commit 3fd3bab the model and angle benches run at niceness 5, so that in a sign-off run the loop bench's runs keep their cores. The model bench also runs its ring noise beside its block decks and its ring fit four points at a time.

ngspice's KLU solver (`option klu`) was tried as a way to shorten the loop's serial path, on copies of two decks written by a loop bench run at typ on commit dc0d9a0 (06:33 UTC on 2026-12-23, stopped once its preset deck was written), each pair side by side: the preset deck cut to 60 ns took 52.0 CPU-s with KLU against 46.3 with Sparse 1.3, and a band deck of the ring fit 24.5 against 25.3 CPU-s, with the same V_CTRL to six digits and the same period. The PSP device evaluations, not the matrix solve, set the time, so the benches keep Sparse 1.3.

## Sign-off runs

The clean-clone run of `bash .ci/run` on commit 94a3f82, started at 23:50 UTC on 2026-12-22, was green in 75 min 56 s on 8 cores. It passed 275 tests and the lock check. signoff/fvcpll.toml ended SIGNOFF OPEN with only jitter and model_match failing, both on the pending list, and caught its three planted faults (492 s after the spec group's 4022 s). signoff/vco.toml ended SIGNOFF PASS and caught its layout fault. The README's results come from this run. The landing CI run of 9af2054, the same benches at N = 20, passed in 68 min 52 s (4132 s); only its result and wall time are on record, not its log. The clean-clone run of adf7b29, started at 04:32 UTC on 2026-12-23 with nothing else running, was green in 72 min 31 s: 275 tests, the spec group in 3874 s with the same value for every row as the run of 94a3f82, the three planted faults caught in 434 s, and signoff/vco.toml SIGNOFF PASS. The clean-clone run of a343963, started at 06:41 UTC with the prescaler rows at 3.03 GHz, was green in 47 min 9 s with the same value for every row: the spec group in 2543 s, the faults in 251 s. Its loop bench took 361, 1562, 805 and 60 CPU-s at typ (fit, preset and settling, alignment and transistor, model match), 384, 1667, 754 and 53 at slow and 349, 1150, 1010 and 57 at fast, about 37 % less than the same decks in the 94a3f82 run, on another host of 8 cores; the wall time follows the host.

| Check, signoff/vco.toml (94a3f82 run) | Result |
|---|---|
| DRC | clean |
| LVS | match, 56 devices and 8 ports |
| top band on the extracted ring | met at typ, slow and fast |
| planted layout fault | caught by LVS |
| area | 15004 µm² |

The earlier clean-clone runs are superseded by these; the design failures they showed are rows of the design notes, with their causes and fixes.

## Current on V_CTRL

Everything on V_CTRL together changes its current by about 26 nA across V_CTRL from 0.3 to 0.8 V at the slow corner and gain code 3, against the 25 nA that the angle allows. The parts are ota_freq 15.8 nA, ota_phase 6.5, itrim 2.9, vctrl 1.4 and the ring's V-to-I stage 0.02, each from its own block bench (vco, ota_freq, ota_phase, itrim and vctrl).
