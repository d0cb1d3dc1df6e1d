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

This release holds every analog block as a transistor circuit, with a ring re-centred on the bias cell's current around a 1:1 mirror, a third cut of ota_freq whose gm_f follows 1/R at 1.4 times the first cut's ratio to gm_p, and transconductors that come on within 50 ns of their enable. The phase-domain model (fvcpll/model.py) is fitted at each corner from short decks of the blocks and prints the loop rows, the control logic (rtl/pll_ctrl.sv) passes its bench around that model and its reset test in Icarus, and the angle bench trims ten mismatch samples a corner with the logic's own search. Jitter is the row this release does not meet: the ring's phase noise and the FVCs', ota_freq's and ota_phase's noise hold it at about 35 to 70 ps against 15. The ring's layout, the logic's flow and the datasheet are not built yet, and `signoff/pending` lists them with every row they leave open.

## Results

Every figure comes from the schematic (transistors with junction areas and estimated wire loads) and names the run that made it. Unmet rows are marked as unmet.

### Specification rows

| Row | Limit | Figure | Run |
|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 399 (typ), 379 (slow), 463 (fast) | vco bench |
| vco_fmax | ≥ 1000 MHz | 1911 (typ), 1709 (slow), 2214 (fast) | vco bench |
| vco_overlap | ≥ 5 % | 29.4 (typ), 13.4 (slow), 40.1 (fast) | vco bench |
| bw_fll | 0.4 to 1.5 MHz | 0.981 (typ), 0.537 (slow), 1.390 (fast) | model bench |
| bw_pll | 0.4 to 1.5 MHz | 0.873 (typ), 0.437 (slow), 1.287 (fast) | model bench |
| pm_fll | ≥ 50° | 74.5 (typ), 79.8 (slow), 69.6 (fast) | model bench |
| pm_pll | ≥ 50° | 68.7 (typ), 54.5 (slow), 67.4 (fast) | model bench |
| fll_settle | ≤ 3 µs at slow | 1.44 µs | model bench |
| pll_settle | ≤ 15 µs at slow | 11.16 µs | model bench |
| jitter | ≤ 15 ps | unmet after three recorded attempts: 46.8 (typ), 69.5 (slow), 35.5 (fast) ps, of which the ring gives 39.9, 60.7 and 29.1; FLL-only 86.0, 125.2, 72.2 ps. Estimates from simulated sensitivities and device noise | model bench |
| supply_step (stretch) | ≤ 2.5 µs | 1.80 (typ), 3.84 (slow, missed), 1.52 (fast) | model bench |
| lock_typ | locked | unmet: the settling run at typ stopped at 1.075 µs with "timestep too small" at the reference buffer's inner node, so the bench printed nothing at typ | loop bench |
| lock (every corner) | locked | unmet: slow and fast settled (371.6° and 381.9°) and counted ten fb edges of 20 ring cycles, but their transistor rings started 2.63 % and 1.05 % above 1 GHz where 0.52 % and 0.69 % were predicted, because the ring fit reads each point before the 1:1 ring has settled (2.2 % at slow, design notes) | loop bench, both runs |
| model_match | ≤ 20 % | unmet: 29.7 % (slow), 41.2 % (fast), none at typ | loop bench, settling run against the stepped model |
| spurs | ≤ −35 dBc | −64.7 (slow), −60.6 (fast), none at typ; control-ripple estimate −81.2 and −55.1 | loop bench, transistor run's output edges |
| power | ≤ 16 mW at typ | none at typ; 6.87 mW at slow and 7.36 mW at fast | loop bench, transistor run |
| angle_error | ≤ 5° | 0.39° to 2.71° in 29 of 30 samples; slow sample 6 printed none (its comparator's decisions were not monotonic in the threshold search) | angle bench, 10 samples a corner |
| angle_error_stretch | ≤ 2° | missed in 4 samples (up to 2.71° at fast) | angle bench |
| prescaler_div2, prescaler_div3 | ≥ 2.66 GHz | 6.0 and 5.0 (typ), 4.25 and 3.5 (slow), 8.0 and 7.0 (fast) GHz | prescaler bench |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknowns | 0 failures in 25 cases, 0 unknown bits after reset | logic bench |
| flow rows | | unmet: the logic's flow script is not built | |

Every figure in this table comes from the sign-off run of `bash .ci/run` on a clean clone of commit c4062ea, started at 10:25 UTC. Its tests passed (190) and the lock check passed. Its spec check passed 14 of 24 items. The items it failed that were not yet on the pending list (lock_typ, spurs, power and angle_error) stand there now with that run's figures, so the same code ends SIGNOFF OPEN. Its planted faults were all caught (3 of 3: the logic's Gray swap, twelve C_C plates against fll_settle at slow, and a prescaler precharge device drawn ten times too long against prescaler_div3), and it took 77 min 30 s of wall time on 8 cores, over the 75 minutes allowed: the three loop corners ran beside the model, vco and angle benches for 69 minutes, with the loop at slow longest (3459 CPU-s), and the faults took 8 minutes after them. The whole of CI has not been run again on the present commit, whose code differs from c4062ea only in the angle bench's reuse of the model bench's helpers (its tests, the logic bench and one angle sample were rerun).

### Closed loop

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| floor current from the bias cell | not reached | 12.07 µA | 9.64 µA | bias cell's operating point |
| band, 1 GHz point, K_V, gain code | 5, 0.504 V, 1.07 /V, 0 | 5, 0.619 V, 0.74 /V, 2 | 4, 0.508 V, 1.17 /V, 0 | ring fit |
| angle at the end (set 385.7°) | settling run stopped at 1.075 µs | 371.6°, held from 3.81 µs | 381.9°, held from 3.33 µs | settling run |
| V_CTRL at the end | | 0.6186 V | 0.5076 V | settling run |
| start error, measured and predicted | | +2.63 %, +0.52 % | +1.05 %, +0.69 % | transistor run, ring fit |
| fb edges in ten reference periods | | 10, each of 20 ring cycles | 10, each of 20 ring cycles | transistor run |
| V_CTRL's move over the count | | −34.8 mV | −21.1 mV | transistor run |
| CPU time: fit, preset and settling, model match, alignment and transistor | | 271 s, 2162 s, 55 s, 971 s | 227 s, 1934 s, 62 s, 1195 s | each run |

The loop bench at slow took 3459 CPU-s, over its 50 CPU-minutes, because the settling run there now runs to 4.8 µs. Earlier hand runs of the same blocks with ten units at ota_freq's gain code 0 (10:20 UTC) held at 374.2° at typ and 381.6° at fast, and at slow had not held at 4 µs. The settling run's tolerance is not yet converged (settle-step on the pending list): at typ on earlier blocks, halving the cap moved the held angle by 1.1° and 3.0°, reltol = 10⁻⁴ at 100 and 50 ps held at 379.6° and 379.7°, and reltol = 3 × 10⁻⁴ at 100 ps at 378.9°.

### Blocks at the typical corner

| Block | Figure | Bench |
|---|---|---|
| vco | 1:1-mirror ring, 1 GHz in band 5 at V_CTRL = 0.493 V, K_V = 1.06 /V, 1.29 mW; L(1 MHz) −77.1 dBc/Hz (−78.5 at slow, unmet against −96) | benches/vco.sp, `python -m fvcpll.ringnoise` |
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

You need ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, GNU make and the sign-off tool `signoff`. The project's sign-off is `signoff`, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | closes the loop at the typical corner (the settling run, then the transistor run) |
| `make model CORNER=slow` | fits the phase-domain model at one corner and prints the loop rows |
| `make logic` | synthesises the logic, runs its reset test and its cases around the model |
| `make test` | runs the project's tests |

Each block bench runs on its own with `make bench-NAME CORNER=typ`, at the corners typ, slow and fast and the crossings slow_cold and fast_hot. A mismatch sample runs with `python3 -m fvcpll.bench benches/NAME.sp --corner typ --seed N`. `make signoff` runs the whole sign-off. `make crossings` runs each block's shortest bench at the crossings slow_cold, fast_hot, slow_rbcs (slow devices, fast passives, 125 °C) and fast_rwcs (fast devices, slow passives, −40 °C), all at 1.14 V, and prints FAILED for any run that fails; it takes about two hours, is not part of CI, and each block note's Crossings section holds its results. `python3 -m fvcpll.anglebench --corner typ --seed 1` runs one mismatch sample of the angle bench in about 2 to 3.5 CPU-minutes (doc/notes/angle.md). `make plots` redraws the three figures in plots/ (tuning curves, lock transient, phase noise by source) from the vco, loop and model bench folders of a sign-off run at typ, by default `build/signoff/fvcpll/spec` (`make plots RUN=folder` names another). `make sizing` builds the gm/ID and inverter delay tables into build/sizing/ (the sizing note tells how to read them), and `make ringnoise` estimates the ring's phase noise at typ, slow and fast.

## How the loop is judged

A whole transistor loop runs at about 3.9 CPU-seconds per simulated nanosecond here, so a run long enough to settle does not fit the 30 minutes a corner may take. Two runs serve in its place.

The ring is fitted first, in its core context: its floor current is the bias cell's ib_vco at that corner, and it drives the prescaler and counter at N and outdiv at ÷1 into outbuf and the clock load. Each fit point is its own ngspice run, four at a time. It starts from an operating point with one ring node (n1) held at V_DD, so that the floor filter, the mirror gates and the floor device's gate begin at their DC values, and it is read only once two successive spans of six cycles agree within 100 ppm.

The settling run has the ring and its dividers (the feedback divider and the output divider, which the loop never sees) as a model whose frequency against V_CTRL is that fit, and every other block on transistors. It starts from the band and the preset tap nearest the fitted 1 GHz point, with the gain code that the logic's rule gives from fb4 counts at vlo and vhi on the fitted ring. A preset run of 25 reference cycles, from an operating point with the ring model's state and V_CTRL held, lets the FVCs finish their start-up before the release. The settling run then releases the preset with a 30° phase error, and is locked when the angle has stayed within 3° of its final value for the last 20 reference cycles. It runs at a 100 ps step cap, checks the angle at every fb/4 period and stops once it has held within a 2.5° band for 40 reference cycles, or at 4 µs (4.8 µs at slow, where the phase path's tail is slowest). The log lists which blocks each run holds as transistors, with their MOSFET counts.

The transistor run starts the whole deck from the settling run's end state, with V_CTRL 6 mV above its settled value. Its ring and dividers take their state from a 60 ns alignment run, which starts them from an operating point with the settled nodes and one ring node held and checks that the ring runs periodic at the fit's frequency and that every fb period is N ring cycles. The transistor run must show ten feedback edges in ten reference periods (a window placed half a period away from the feedback edges, because in lock they can sit on the reference edges), exactly N ring cycles in each, and V_CTRL moving against the frequency error at the start. Its ring must start within 0.2 % of the frequency that the fit and the 6 mV offset predict, read from its first 20 ns of output edges.

The spur is read from the transistor run's output edge times, with the tones at 12.5, 25, 37.5 and 50 MHz fitted together with a cubic drift and a settling exponential, and the settling run's control ripple through the fitted K_VCO is printed beside it. Power comes from the transistor run. model_error_pct is the RMS, over every fb/4 edge of the settling run, of the gap between the stepped model's angle and the run's angle, each measured from its own final angle, divided by the run's largest distance from its final angle, in percent. The model is stepped from the same start (the preset's end state of the XOR filter and the FVC holds) with the FVC transfer, both transconductors, the XOR's poles and C_C measured at that corner by short decks.

## Where things are

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit for each block, and the core that instantiates them |
| benches/ | one ngspice testbench for each block, the behavioural reference loop and the fitted ring model |
| fvcpll/ | the bench runner, the loop bench, the phase-domain model and its bench, the ring's phase noise, the logic's plant and bench, the waveform measurements and the plots |
| rtl/ | the control logic in SystemVerilog |
| sizing/ | the gm/ID and inverter delay tables from ngspice sweeps |
| faults/ | deliberate test bugs that the sign-off plants in a copy of the project |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | the project's tests |
| doc/ | blocks and ports, the control rules, design notes, the design review and the block notes |
