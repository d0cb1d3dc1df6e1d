# Dividers

The feedback path divides the VCO output by N in a TSPC 2/3 prescaler followed by a program and swallow counter, whose output fb runs at 50 MHz in lock. Two div2 stages then give f2 (25 MHz, to the feedback FVC) and f4 (12.5 MHz, to the XOR detector and to the logic as fb4). The reference takes two div2 stages of the same cell to r2 and r4, so the two paths differ only by the prescaler and counter delay.

## Prescaler

The prescaler holds two dynamic TSPC states, A and B, each stored inverted on the output node of its flop (ab, bb). The next A is NOR(A, B) and the next B is A while mc is high, else 0. With mc low, B stays at 0 and A toggles, which divides by 2. With mc high, the states run 00, 10, 01, so it divides by 3. Each NOR and AND is merged into the first stage of its flop as a NAND with a clocked pull-up, so only one inverter (ab to a) sits in the modulus path.

`out` rises when A falls. That is the input edge at which the next modulus decision is taken, so the counter has two full input periods to move mc before the following decision. Every node is dynamic, so the prescaler must be clocked. It is never used with the ring stopped.

## Counter

The counter is built of static master-slave flops (transmission-gate latches with clocked-inverter keepers) on one local two-phase clock. A 4-bit down counter (c3..c0) runs from P to 1 on the rising edge of the prescaler output. The terminal count tc is registered one cycle ahead, when the count is 2, which keeps the 4-input compare out of the reload path. While tc is high the reload mux loads P = n4..n1, and the swallow flop loads mc = tc AND n0.

mc is high for the first prescaler cycle after reload when S = n0 is 1, and the prescaler stretches the following cycle to three input periods. A frame is therefore P prescaler cycles with exactly S of them at ÷3, which is N = 2P + S input periods. The n inputs are read only at the reload edge, both P and S at the same edge, so N can change at any time and the frame in progress still completes with the old value. The inputs must be stable around the reload edge, which the logic's whole-word handshake provides.

`out` is tc buffered, high for one prescaler cycle (two or three VCO periods) once a frame, and its rising edge is a clocked flop edge. Every count state leads to reload within 16 cycles, so the counter needs no reset.

## div2

div2 is a static master-slave flop of the same style with its own toggle feedback. The master samples an inverter driven from `out`, never the slave storage node, to avoid charge sharing between two storage nodes when the master opens. Both output edges come from the same rising input edge through the same output inverter, so the duty is 50 % to within the inverter's rise and fall mismatch. The flop is fully static, so it holds its state with the input stopped and the FVC ramp timing does not rest on dynamic nodes.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| prescaler | in | input | VCO output |
| prescaler | mc | input | modulus control, ÷3 while high |
| prescaler | out | output | rises once a prescaler cycle, when A falls, to the counter clock |
| counter | clk | input | prescaler `out` |
| counter | n0..n4 | input | N in binary, 10 to 20, taken at reload |
| counter | mc | output | to prescaler `mc` |
| counter | out | output | fb, one pulse a frame |
| div2 | in | input | clock, divided on the rising edge |
| div2 | out | output | in ÷ 2, 50 % duty |

Every cell also has vdd and vss as its first two ports.

## Delays for the behavioural model

The settling run replaces the ring and these dividers by a model. These delays were measured at typ, from the 50 % crossing of the edge that causes each output edge.

| Path | Delay (ps) | Testbench |
|---|---|---|
| VCO out (prescaler `in`) to fb rising | 600 | counter |
| fb rising to f2 | 198 | counter |
| fb rising to f4 | 396 | counter |
| ref to r2 | 181 | div2 |
| ref to r4 | 384 | div2 |

fb to f2 is 17 ps longer than ref to r2 at typ, because fb comes from the counter's output inverter and ref from a kit buffer. The fb path also carries the prescaler and counter delay that the reference path does not have. At 18° of lock angle per ns, the 0.6 ns at typ moves the angle by about 11°, which the trim absorbs. From fast to slow it spans 442 to 837 ps, about 7° of angle, and the trim search at each start-up takes it out with the rest of the offset.

## Results

Each row was made with `python3 -m fvcpll.bench benches/NAME.sp --corner CORNER` from the repository root. CPU time is the user time of that whole command, with the machine shared by several runs.

| Testbench | Figure | typ | slow | fast | fast_hot | Need |
|---|---|---|---|---|---|---|
| prescaler | fmax_div2_ghz | 6.0 | 4.25 | ≥ 8.0 (sweep end) | | 1.2× VCO maximum |
| prescaler | fmax_div3_ghz | 5.0 | 3.5 | 7.0 | | 1.2× VCO maximum |
| prescaler | power_uw_div2_1ghz | 56.7 | 50.5 | 63.7 | | |
| prescaler | power_uw_div3_1ghz | 52.8 | 47.0 | 59.3 | | |
| prescaler | CPU time (s) | 160 | 136 | 168 | | |
| counter | n10 to n20 | all exact | all exact | all exact | | 10 to 20 |
| counter | n_errors | 0 | 0 | 0 | | 0 |
| counter | n_runts | 0 | 0 | 0 | | 0 |
| counter | fb_min_width_ps | 1960 | 1939 | 1970 | | taken by div2 |
| counter | fmax_ghz | 3.50 | 2.41 | 4.91 | | 1.2× VCO maximum |
| counter | vco_to_fb_ps | 600 | 837 | 442 | | |
| counter | fb_to_f2_ps | 198 | 287 | 142 | | |
| counter | fb_to_f4_ps | 396 | 554 | 290 | | |
| counter | power_uw_1ghz (prescaler and counter) | 128 | 113 | 145 | | 1200 |
| counter | CPU time (s) | 772 | 876 | 696 | | |
| div2 | duty_pct_50mhz | 50.02 | 50.03 | 50.01 | 50.01 | 50 |
| div2 | duty_pct_250mhz | 50.17 | 50.21 | 50.10 | 50.07 | 50 |
| div2 | fmax_mhz | 3250 | 2250 | 4500 | 3750 | 250 |
| div2 | tpd_ps (ref to r2) | 181 | 259 | 136 | 170 | |
| div2 | ref_to_r4_ps | 384 | 543 | 287 | 356 | |
| div2 | CPU time (s) | 91 | 68 | 96 | 68 | |

The n moduli read within 0.0002 of the integer at every corner, which is the time resolution of the measurement. The fmax sweeps of the prescaler stop at 8 GHz.

The counter testbench applies every N from 10 to 20 in one run at 1 GHz, changing the n inputs at arbitrary points in the frame, and reports the measured modulus of the first whole frame after each change (n10 to n20). The last change is 18 to 20, which moves two bits at once. n_runts counts fb pulses narrower than 1.5 input periods and fb periods that are not a whole number of input periods from 10 to 20, over the whole run. fmax_ghz is the highest input frequency at which both N = 10 and N = 20 count right, found by five bisection steps between 1 and 6 GHz, so it is resolved to about 160 MHz. The prescaler and div2 sweeps step by 250 MHz from 0.5 GHz and 250 MHz until the first failure. A step passes when the output swings from below 10 % to above 90 % of the supply and its mean period over 8 to 12 cycles is within 1 % of the expected ratio.

## Crossings

`make crossings` runs benches/prescaler.sp, benches/counter.sp and benches/div2.sp at the four crossings defined in fvcpll/bench.py. Each row below is one run of `build/venv/bin/python -m fvcpll.bench benches/NAME.sp --corner CROSSING` on the present cells, and the CPU time is the user and system time of that command.

The prescaler and the counter must count to 1.2 times the ring's highest frequency (band 7 at 0.8 V) at the same crossing. On the drawn ring's extraction the vco bench gives 1761, 2482, 2062 and 2042 MHz at slow_cold, fast_hot, slow_rbcs and fast_rwcs (vco_layout.md, Crossings on the extracted ring), so the need is 2.11, 2.98, 2.47 and 2.45 GHz. The prescaler rows of signoff/fvcpll.toml take 1.2 times the highest of the sign-off corners, 2524 MHz at fast, as one bar of 3.03 GHz.

| Prescaler crossing | fmax_div2_ghz | fmax_div3_ghz | Need (GHz) | power_uw_div3_1ghz | CPU time (s) | Row met |
|---|---|---|---|---|---|---|
| slow_cold | 4.0 | 3.5 | 2.11 | 46.1 | 77 | yes |
| fast_hot | 6.5 | 5.75 | 2.98 | 50.3 | 108 | yes |
| slow_rbcs | 4.25 | 3.5 | 2.47 | 47.0 | 74 | yes |
| fast_rwcs | 6.5 | 5.5 | 2.45 | 48.6 | 115 | yes |

At slow_cold benches/counter.sp first found no operating point: gmin and source stepping both failed, and the transient stopped with a time step too small at the clock buffer (`xbuf`). The testbench has carried `rshunt=1e12` on its `.option` line since commit 0a5fc16, the remedy the vco testbench already used at ss and −40 °C, and the slow_cold row below comes from a copy that added it.

| Counter crossing | n10 to n20 | n_errors, n_runts | fb_min_width_ps | fmax_ghz | vco_to_fb_ps | power_uw_1ghz | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|---|
| slow_cold, testbench without rshunt | no operating point | | | | | | 80 | no run |
| slow_cold, copy with rshunt | all exact | 0, 0 | 1951 | 2.41 | 820 | 111 | 489 | yes |
| fast_hot | all exact | 0, 0 | 1957 | 3.97 | 549 | 123 | 481 | yes |
| slow_rbcs | all exact | 0, 0 | 1939 | 2.41 | 837 | 113 | 465 | yes |
| fast_rwcs | all exact | 0, 0 | 1965 | 3.97 | 534 | 118 | 485 | yes |

The counter's fmax_ghz covers 1.2 times the extracted ring at slow_cold, fast_hot and fast_rwcs. At slow_rbcs its five bisection steps, 156 MHz apart at the end, left 2.41 GHz against the 2.47 GHz needed. A copy of the testbench without its N sequence bisected on from 2.406 to 2.5625 GHz in four more steps (`python -m fvcpll.bench` on that copy at slow_rbcs, 2026-12-23 06:37 UTC, 124 CPU-s): the pair counts N = 10 and 20 right at 2.484 GHz and fails at 2.494 GHz, so it covers 1.205 times the ring's 2062 MHz there, the thinnest margin of the crossings. Each counter run takes about 8 minutes of CPU time.

| div2 crossing | duty_pct_50mhz | duty_pct_250mhz | fmax_mhz (≥ 250) | tpd_ps | ref_to_r4_ps | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|
| slow_cold | 50.05 | 50.29 | 2250 | 251 | 531 | 41 | yes |
| fast_hot | 50.01 | 50.07 | 3750 | 170 | 356 | 52 | yes |
| slow_rbcs | 50.03 | 50.21 | 2250 | 259 | 543 | 38 | yes |
| fast_rwcs | 50.02 | 50.12 | 3750 | 163 | 352 | 60 | yes |

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| The runner reported the first fmax sweep as an ngspice failure | A `.meas` that finds no edge logs an error line, which the runner treats as a failed run | Every sweep step counts the output edges from the saved vectors first and measures only when enough edges exist |
| Figures were lost after the first sweep step | Each `reset` and `tran` opens a new plot, and vectors of the old plot are no longer visible | Results and loop state are kept in the const plot |
| A prescaler sweep step with the real counter as load took over a minute | The 210-device counter dominated each step | The prescaler testbench loads `out` with 6 fF, the counter's clock inverter and its route. The counter testbench runs the real pair |

No circuit change was needed after the first simulation.

## Open items

- The prescaler testbench loads the prescaler with a capacitor in place of the counter cell. The counter testbench covers the real pair, but its fmax_ghz is for the pair and not for each modulus.
- The clock source in every sweep is a kit sg13g2_buf_2 with 50 ps edges. Above about 4 GHz the figure may describe the buffer as much as the divider, but that is well above every need.
- The stopped-clock hold of div2 at ff/125 °C was not simulated. The cell is static, so no droop is expected.
- The counter and div2 have no reset, so the phase of f2 and f4 relative to fb after start-up is arbitrary. This was not checked in a loop run.
