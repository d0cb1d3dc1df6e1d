# VCO

The VCO is a three-stage single-ended ring of plain inverters whose PMOS sources share one supply node, `vr`. A single PMOS source (`xph`) starves that node, so the ring runs on the current set by the control stage and the frequency follows that current. The control stage turns V_CTRL into current through an NMOS follower (`xnvi`) with a 1 kΩ rppd resistor at its source, and a floor of 21 times the `ib` current is added by `xnmi`, so I = 21·I_ib + (V_CTRL − V_0)/R with V_0 near 0.25 V. Both currents meet in the PMOS diode `xpd`, and `xph` copies that current 1:1 into `vr`. The mirror therefore carries the ring's whole current on both sides, which costs power but keeps the noise of the input side from being multiplied by a mirror ratio. Both mirror devices use L = 1 µm against flicker noise. A 0.9 pF cap_cmim holds `vr` steady within a cycle.

The gate line of `xnmi` is low-passed inside the block by a 500 kΩ rppd (`xrf`) and a 2 pF cap_cmim (`xcf`) on node `ibf`, a 1 µs time constant with its pole at 160 kHz. Without it the bias cell's noise reached the ring through the 21:1 floor and set 88 % of its phase noise at 1 MHz. The filter carries no DC current, so `ibf` sits on `ib` at the operating point. From power-up it settles to within 4 % during the logic's 3.2 µs bias wait.

Each ring node carries a fixed 36 fF cap_cmim and three switched cap_cmim capacitors of 44, 70 and 174 fF, each switched to vss by an NMOS. A capacitor is connected while its band bit is low, so code 0 is the lowest band. The weights are not binary. The fixed load narrows the largest band steps, so that band 0 gets below 500 MHz at fast while adjacent bands still overlap by more than 8 % at slow. The output inverter runs from vdd, so it restores the full swing of `n3`, which only reaches `vr`.

Every cell on V_CTRL is a gate, so the block draws no DC current from the control node.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V ±5 % |
| vctrl | input | control voltage, usable from 0.3 to 0.8 V, gate load only |
| b0, b1, b2 | input | band code, full-swing levels, 0 lowest and 7 highest |
| ib | input | floor reference from the bias cell's ib_vco (10.26 µA at typ, 6.30 to 16.82 µA over the corners and crossings), ended in a diode NMOS |
| out | output | full-swing clock to the prescaler and outdiv (about 25 fF with the route) |

## Tuning

Every figure comes from the schematic with estimated wire loads. The sweep is made with `build/venv/bin/python -m fvcpll.bench benches/vco.sp --corner CORNER`. The testbench takes the floor current from the bias cell, with the cell's other outputs ended in diodes as in the core. It drives V_CTRL through 10 kΩ into 1 pF and loads `out` with the prescaler at ÷2, outdiv's input and 15 fF. The counter and outdiv's running state are left out, because they do not reach the ring and they made the sweep much slower.

Every point of the sweep starts from an operating point with `n1` held at 0 V, so the floor filter, the mirror gates on `vpd` and the floor device's gate begin at their DC values. A scratch run of the bench's own deck at typ, with its control block cut to one 10 ns transient in band 0 at 0.3 V, showed `ibf` 22 µV below `ib` at the start and `vpd` within 0.1 mV of its mean over the oscillating cycles. A start from uic would leave the 2 pF node at 0 V and the floor off for microseconds, so no run that measures the ring may use it.

The table comes from the vco bench on commit 853b3ab (the filtered ring of f9c986c), one run at each corner and crossing. The CPU time is that of the whole run.

| Figure | typ | slow | fast | slow_cold | fast_hot | slow_rbcs | fast_rwcs |
|---|---|---|---|---|---|---|---|
| ib_vco_ua (floor reference) | 10.26 | 12.07 | 9.64 | 6.30 | 16.82 | 15.62 | 7.04 |
| fmin_mhz (band 0 at 0.3 V), ≤ 500 | 399 | 379 | 463 | 213 | **708** | **516** | 318 |
| fmax_mhz (band 7 at 0.8 V), ≥ 1000 | 1911 | 1709 | 2214 | 1335 | 2674 | 2004 | 1755 |
| band_ratio_min | 1.64 | 1.47 | 1.74 | 2.03 | 1.38 | 1.41 | 1.81 |
| overlap_pct, ≥ 5 | 29.4 | 13.4 | 40.1 | 56.7 | 11.2 | 12.8 | 40.2 |
| band_1g | 5 | 5 | 4 | 7 | 2 | 4 | 6 |
| vctrl_1g_v | 0.493 | 0.590 | 0.504 | 0.555 | 0.532 | 0.492 | 0.499 |
| kv_per_v | 1.06 | 0.74 | 1.17 | 1.42 | 0.67 | 0.77 | 1.25 |
| power_1g_mw | 1.29 | 1.39 | 1.47 | 0.91 | 1.87 | 1.52 | 1.03 |
| CPU time (s) | 933 | 961 | 1164 | 690 | 1281 | 864 | 804 |

The tuning matches that of the ring before the filter within 1 MHz at typ, slow, fast, slow_cold and fast_hot, because the filter carries no DC current.

The band plan misses fmin at the two hot crossings. At 125 °C the bias cell gives 16.82 µA (fast_hot) and 15.62 µA (slow_rbcs), so 21 times that floor alone runs band 0 at 708 and 516 MHz at V_CTRL = 0.3 V. Every other row holds at all seven conditions, and the smallest overlap is 11.2 % at fast_hot.

Every band's 1 GHz point, interpolated from the same runs, is given below. A band missing from a row does not reach 1 GHz inside 0.3 to 0.8 V. The 1 GHz point lies inside the loop's window (0.45 to 0.70 V) in some band at every corner and crossing.

| Corner | 1 GHz at V_CTRL (V) |
|---|---|
| typ | band 4 at 0.675, 5 at 0.493, 6 at 0.373 |
| slow | band 5 at 0.590, 6 at 0.415 |
| fast | band 3 at 0.707, 4 at 0.504, 5 at 0.376 |
| slow_cold | band 6 at 0.770, 7 at 0.555 |
| fast_hot | band 1 at 0.646, 2 at 0.532, 3 at 0.370 |
| slow_rbcs | band 4 at 0.492 (band 5 starts at 1002 MHz) |
| fast_rwcs | band 5 at 0.623, 6 at 0.499, 7 at 0.318 |

At slow_rbcs only band 4 holds 1 GHz, because band 5 starts at 1002 MHz. In the core context, which runs up to 3 % slower (see below), band 4's point moves up by about 0.03 V and stays inside the window.

At typ the tuning of band 5, which holds 1 GHz, is given below.

| V_CTRL (V) | 0.30 | 0.40 | 0.50 | 0.55 | 0.60 | 0.70 | 0.80 |
|---|---|---|---|---|---|---|---|
| f (MHz) | 797 | 901 | 1008 | 1061 | 1113 | 1215 | 1314 |

K_V stays within 0.5 to 1.2 /V at typ, slow and fast. At the cold crossings the floor reference falls to 6.3 µA (slow_cold) and 7.0 µA (fast_rwcs), so the V-to-I part dominates and K_V reaches 1.42 and 1.25 /V. The loop's gain code must cover them if the cold crossings are to be locked.

The whole tuning table is printed as `f_bB_vVVV_mhz` lines and written to `tuning.txt` in the run folder. At slow the smallest overlap is between bands 6 and 7 (13.4 %), and band 0 at fast runs at 463 MHz.

The current that the block draws from V_CTRL changes by 0.024 nA at slow between 0.3 and 0.8 V (ivctrl_delta_na from `build/venv/bin/python -m fvcpll.bench benches/vco_dc.sp --corner slow`). The kit's MOS models carry little gate current, so this figure shows only that nothing else is connected to the node.

### Core context

The loop fits the ring in its core context, with the bias cell's ib_vco as the floor, the prescaler and counter at N = 20, and outdiv running at ÷1 into outbuf and the clock load (`ring_sweep()` in fvcpll/loop.py). The table gives each band's 1 GHz point from that sweep at V_CTRL = 0.3, 0.425, 0.55, 0.675 and 0.8 V, run with `ring_sweep()` from a scratch script on the bands named, one sweep at each corner. The 1 GHz point must lie between 0.45 and 0.70 V in some band at every corner, so that the window check of the logic and the preset taps have room.

| Corner | Floor (µA) | Band, 1 GHz at V_CTRL (V), K_V (/V) | Neighbouring bands, 1 GHz at (V) |
|---|---|---|---|
| typ | 10.26 | 5, 0.504, 1.07 | 4 at 0.685, 6 at 0.390 |
| slow | 12.07 | 5, 0.619, 0.74 | 6 at 0.454 |
| fast | 9.64 | 4, 0.508, 1.17 | 3 at 0.711 |
| slow_cold | 6.30 | 7, 0.576, 1.29 | 6 does not reach 1 GHz |
| fast_hot | 16.82 | 2, 0.543, 0.68 | 1 at 0.658, 3 at 0.384 |

These sweeps were run on the ring before the floor filter. From uic the filtered ring starts with its floor off, so the sweep must start from an operating point before it is repeated. The core context runs up to 3 % slower than the vco bench, which moves the 1 GHz points up by at most 0.03 V. In the sweep, band 6 at slow_cold gave no frequency at 0.3 V. Its first output edge after the 16 ns settling time came at 21 ns, so fewer than five periods fell inside the 28 ns run. The sweep starts from uic, and at slow_cold's low current the ring and the large mirror gates on `vpd` take longer than 16 ns to start and settle. The vco bench, which starts from the operating point, gives 507 MHz at that point. Every other point of these sweeps gave a frequency. In the vco bench every band gave a valid frequency at all seven V_CTRL points at all seven conditions.

## Phase noise

The ring's phase noise is estimated with `build/venv/bin/python -m fvcpll.ringnoise --corner CORNER`, which finds the 1 GHz point with the loop's band fit and then calls `ring_noise()` from `fvcpll/ringnoise.py`. With `--band` and `--vctrl` it skips the search. ngspice has no periodic noise analysis, so every figure in this section is an estimate built from simulated timing sensitivities and .noise densities at frozen points of the cycle. It is not a periodic steady-state result.

### Method

The ring runs in its core context. The bias cell is enabled and its ib_vco output feeds the ring, while its other outputs go into diode loads. The prescaler runs at ÷2, outdiv runs at ÷1 into outbuf and 150 fF, and V_CTRL is held by a source through 10 kΩ on the loop's 20 pF. The 10 kΩ is noiseless, because the noise on V_CTRL is a line of its own in the jitter budget.

One transient at the 1 GHz point gives the impulse sensitivity. It starts from an operating point with n1 held at 0 V, never from uic, so the floor filter, the mirror gates and the floor device's gate begin at their DC values. The run is refused if `ibf` starts more than 1 mV from ib_vco or moves more than 1 mV before the first pulse, or if `vpd` starts more than 20 mV from its mean over the settled cycles. After a 30 ns warm-up, 20 charge pulses of 4 ps are injected into n1, five to seven cycles apart and spread over the cycle by a van der Corput sequence. Four more pulses then go into vr, six to eight cycles apart. The pulses alternate in pairs between one and two units (1.5 and 3 fC on n1, 5 and 10 fC on vr). The shift that each pulse leaves is read from n1's rising edges against a grid of the settled period. An edge counts only once n1 has gone a quarter of its swing below and then above mid-level, because a pulse that lands on a falling edge at mid-level can lift it back across the level for a moment. All shifts are fitted together with a cubic drift, because the period still creeps while the slow nodes settle. The shift per charge is the timing sensitivity h(φ), which is Γ(φ)/(2π f0 q_max). It is fitted with five harmonics. The kicks count as linear when the single and the double pulses give the same scale of that curve within 15 %. The three stages are drawn alike, so n2 and n3 take n1's curve shifted by their measured lag behind n1. This is an approximation for n3, which also drives the output inverter.

The noise sources come from 16 frozen points of one settled cycle. At each point n1, n2, n3 and vr are held by sources at their voltages from the transient, and the rest of the circuit takes its operating point. The .noise output is the sum of the four held currents, each weighted by its node's h at that phase, so a device between two held nodes (a ring PMOS between its node and vr) is weighted by the difference of the two. Each device's contribution is split into its flicker generators and the rest, which is taken as white.

L(f) is (f0/f)²/2 times the sum over devices of the mean over the points of the white part squared, plus the square of the mean over the points of the flicker part. The white noise is thus weighted by the rms of h and the flicker noise by its mean, which gives the 1/f³ region. The 1/f³ corner is the offset where the flicker part equals the white part.

### Results

The table is from the filtered ring in the tree (commit f9c986c), run with `--band` and `--vctrl` from the vco bench at the same corner, because the band search alone costs about 5 CPU-minutes more. Typ, slow and fast were run on commit 853b3ab, and the four crossings on commit 0411cea, which added the edge hysteresis described under ring 5. A rerun at typ on commit 053edc7 gave the same L(1 MHz) and corner to four digits.

| Figure | typ | slow | fast | slow_cold | fast_hot | slow_rbcs | fast_rwcs |
|---|---|---|---|---|---|---|---|
| band, V_CTRL (V) | 5, 0.493 | 5, 0.590 | 4, 0.504 | 7, 0.555 | 2, 0.532 | 4, 0.492 | 6, 0.499 |
| f0 (MHz) | 1000.2 | 1000.5 | 1000.2 | 1000.1 | 1000.4 | 1000.6 | 1000.0 |
| L(100 kHz) (dBc/Hz) | −51.1 | −53.6 | −50.8 | −50.0 | −53.9 | −54.0 | −50.9 |
| L(1 MHz) (dBc/Hz) | −87.3 | −89.9 | −86.3 | −86.6 | −89.6 | −89.9 | −87.3 |
| white part at 1 MHz (dBc/Hz) | −87.9 | −90.9 | −86.8 | −87.2 | −90.4 | −90.8 | −87.8 |
| L(10 MHz) (dBc/Hz) | −113.8 | −114.8 | −114.4 | −112.3 | −116.2 | −116.6 | −113.2 |
| 1/f³ corner (kHz) | 67 | 81 | 62 | 59 | 91 | 105 | 48 |
| h of n1, rms and mean (ps/fC) | 1.14, −0.70 | 0.99, −0.59 | 1.07, −0.68 | 1.58, −0.95 | 0.74, −0.45 | 0.81, −0.34 | 1.32, −0.77 |
| h of vr, mean (ps/fC) | −1.46 | −1.21 | −1.37 | −2.08 | −0.88 | −0.91 | −1.77 |
| single against double kicks, n1 and vr | 1.7 %, 0.2 % | 1.7 %, 0.9 % | 1.7 %, 1.6 % | 1.8 %, 2.9 % | 0.3 %, 1.3 % | 3.1 %, 12.9 % | 0.1 %, 2.8 % |
| `ibf` at the start, from ib_vco (µV) | −22.5 | −16.9 | −32.3 | −6.2 | −152.6 | −18.8 | −30.6 |
| power at 1 GHz from the vco bench (mW) | 1.29 | 1.39 | 1.47 | 0.91 | 1.87 | 1.52 | 1.03 |
| CPU time of ring_noise() | 296 s | 274 s | 364 s | 331 s | 352 s | 334 s | 341 s |

Fast (−86.3 dBc/Hz) and slow_cold (−86.6 dBc/Hz) are the worst at 1 MHz. At slow_cold the ring runs on the least current (0.91 mW), so its h is the largest. At slow_rbcs the double kicks on vr read 12.9 % off the single ones, close to the 15 % limit of linearity. The filter gains 10.2, 11.4 and 8.4 dB at 1 MHz at typ, slow and fast against the ring without it (−77.1, −78.5 and −77.9 dBc/Hz), and the 1/f³ corner falls from over 330 kHz to 62 to 81 kHz. The ring still misses the plan's −96 dBc/Hz at slow by 6.1 dB. The ring current at 1 GHz is about 0.55 to 0.6 mA, and the mirror's input side draws the same again.

The shares at 1 MHz by group are given below, computed from the noise files of the same runs.

| Group | typ | slow | fast | slow_cold | fast_hot | slow_rbcs | fast_rwcs |
|---|---|---|---|---|---|---|---|
| filter resistor `xrf` (thermal) | 53 % | 38 % | 62 % | 50 % | 48 % | 46 % | 53 % |
| mirror `xpd` and `xph` | 21 % | 30 % | 15 % | 26 % | 19 % | 19 % | 25 % |
| bias cell through the filter (`xm3` 7 to 10 %) | 16 % | 14 % | 16 % | 15 % | 18 % | 20 % | 13 % |
| floor device `xnmi` | 4 % | 5 % | 3 % | 5 % | 3 % | 3 % | 5 % |
| ring PMOS `xpi1` to `xpi3` | 3 % | 8 % | 2 % | 2 % | 8 % | 3 % | 1 % |
| ring NMOS `xni1` to `xni3` | 3 % | 4 % | 2 % | 2 % | 4 % | 8 % | 3 % |
| `xnib`, `xnvi` and `xrv` | 2 % | 2 % | 2 % | 2 % | 2 % | 2 % | 2 % |

The filter's own resistor now sets the largest share. Well above the pole its noise on `ibf` is 4kTR·(f_p/f)², which at a fixed time constant grows with R, so a lower R on a larger capacitor with the same 1 µs takes it down (ring 5 below). At 100 kHz, below the pole, the bias cell (40 to 49 %) and the filter resistor (40 to 50 %) share the noise, and at 10 kHz the bias cell's flicker leads (`xm3` 35 to 40 %, `xnib` 12 to 15 %).

### Attempts

Each attempt was run at slow with `--band` and `--vctrl` set from its vco bench at slow and with `SIGNOFF_NETLIST` pointing at a cell netlist that holds the candidate ring. The first cut's row is the earlier run with the band search. Power is power_1g_mw of the vco bench at slow.

| Ring | Change | Band, V_CTRL (V) | f0 (MHz) | L(1 MHz) (dBc/Hz) | 1/f³ corner (kHz) | Power at 1 GHz (mW) |
|---|---|---|---|---|---|---|
| First cut | 7:1 mirror from a 26 µA input, 10 µA floor | 6, 0.336 | 998.8 | −73.6 | 784 | 0.22 |
| 1 | 1:1 mirror at the ring's full current (L = 0.26 µm), floor 14 times I_ib through an RC low-pass, the wide ring and its bank | 4, 0.633 | 1000.4 | −87.7 | 2086 | 0.98 |
| 2 | as 1 with the mirror at L = 1 µm, every current and capacitor 1.5 times larger, the fixed load and the refitted bank | 5, 0.634 | 1033.1 | −91.3 | 1252 | 1.39 |
| 3 | as 2 without the RC low-pass | 5, 0.590 | 1000.8 | −78.5 | 334 | 1.39 |
| 4 | as 3 with a 500 kΩ rhigh and 2 pF low-pass on the floor gate (1 µs, pole at 160 kHz) | 5, 0.590 | 1000.8 | −89.8 | 78 | 1.39 |
| 4 (in the tree) | as 4 with the 500 kΩ in rppd, on the tree's own cells | 5, 0.590 | 1000.5 | −89.9 | 81 | 1.39 |
| 5 | as 4 with 125 kΩ rppd (w = 0.5 µm, l = 246 µm) and four 2 pF cap_cmim, the same 1 µs | 5, 0.590 | 1000.5 | −91.1 | 203 | 1.39 |

Ring 1 moved the largest share from the input side of the mirror to the mirror itself. `xph` and `xpd` then gave 41 % and 36 % at 1 MHz, about two thirds of it flicker, and the ring PMOS 12 %. With L = 1 µm in ring 2 the mirror fell to 36 % together, now mostly white, and the three ring PMOS became the largest group at 44 %, almost all flicker. Its 8 pF filter (pole near 40 kHz) gave `xnmi` 5 % and the filter resistor 3 %.

Ring 3 is ring 2 without the floor filter. The bias cell then gave 88 % of the noise at 1 MHz through the floor (`xm3` 43 %, `xm4` 12 %, `xmo4` 11 %, `xrb` 10 %), and `xnib` 7 %. The relative noise of the floor is that of ib_vco whatever the mirror ratio, and the floor is about 40 % of the current at lock.

Ring 4 is in the tree. The pole of its 2 pF filter sits four times higher than ring 2's, so the filter resistor's noise at 1 MHz is sixteen times larger, and the ring PMOS, which gave 44 % in ring 2, now give only 1 to 8 %. For that reason twice the minimum L on the ring PMOS was not tried: at slow it could take at most 0.4 dB off L(1 MHz), and the band plan it would refit already misses fmin at the hot crossings.

Ring 5 keeps the filter's 1 µs and cuts its resistor to a quarter. It gave −89.2 dBc/Hz at typ (171 kHz) and −91.1 dBc/Hz at slow (203 kHz), 1.9 and 1.2 dB better than ring 4, and −88.5 dBc/Hz at fast (163 kHz), 2.2 dB better. L falls at every offset (−55.0 against −53.6 dBc/Hz at 100 kHz at slow), and the 1/f³ corner rises only because the white part falls faster than the flicker part. The filter carries no DC current, and the vco bench at slow on ring 5 (a copy of the bench on ring 5's cells, 1052 CPU-s) gave the same tuning as ring 4 within 0.05 MHz at every point (fmin 379.4 MHz, fmax 1708.7 MHz, overlap 13.4 %, 1 GHz in band 5 at 0.590 V, K_V 0.74 /V). It costs 6 pF more of cap_cmim. It is not in the tree, because its 1/f³ corner at slow lies just above the plan's 200 kHz although its L is lower at every offset, and the vco bench ran only at slow. The runs were `python -m fvcpll.ringnoise --corner CORNER --band B --vctrl V` with `SIGNOFF_NETLIST` on ring 5's cell netlist, at the 1 GHz points of the tree's vco bench. The first run at slow stopped on a pulse that lifted a falling edge back across mid-level, which read as a whole period of shift. The edge reading was given its hysteresis, and the run was repeated. Reading the tree's typ and slow runs again with the hysteresis gives the same h to four digits.

### Limits of the estimate

- The frozen points treat the noise at each phase as that of a circuit at rest, so the device noise is not cyclostationary within a frozen point.
- The shifts are read against a grid of the period, not against an unkicked run, to halve the CPU time. One check at typ on an earlier ring put the grid reading about 0.5 dB optimistic at 1 MHz.
- The kicked run takes its phases from a 1 ns guess of the period. Away from 1 GHz the phases bunch, and the fit of h gets worse.
- Every source other than flicker is taken as white. A source behind a low-pass (the floor filter, the mirror gates) has no noise near the harmonics of f0, so it should be weighted by the mean of h and not by its rms. The sources that reach the ring through `vr` see the fitted h of vr, which is nearly flat, and in the typ run the two weightings agree within 0.1 dB for each of the six largest.

## Design failures met

- The first V-to-I stage carried I_ib in a sink at the follower's source. V_GS of the follower was about 0.42 V, so at V_CTRL = 0.3 V the source sat at 26 mV and the sink left saturation. The floor current was moved to the summing diode instead.
- With a 4 µm summing diode at L = 0.26 µm, `vpd` fell to within 0.1 V of the follower's source at 0.8 V on the slow corner, and the follower went into triode. The diode was widened.
- The first ring starved every stage through its own PMOS and NMOS devices at the rails. The charge on their inner nodes drove the first part of each edge unstarved, so a band tuned by only 1.25 for a 1.6× change in current. With per-stage starving and series switches, band 7 never passed 0.9 GHz, and the mirror gate lines moved by ±50 mV with every edge through C_gd. The ring was rebuilt with one shared source on `vr`.
- With the ring inverters at L = 0.26 µm, `vr` rose to within 0.13 V of vdd at the top of band 7, and `xph` left saturation, so the band flattened near 1.5 GHz. The inverters use minimum L.
- A binary bank with a total ratio of 5 gave a step of 1.45 between bands 6 and 7, which would have failed the overlap at slow. The weights are not binary.
- At ss and −40 °C the operating point did not converge, because the ring and the floating bank plates left no path that gmin stepping could use. The testbench sets rshunt = 1e12, which lets the operating point converge.
- At R = 22 kΩ in the first cut, K_V at the fast corner's lock point was 1.27 /V. R was raised.
- The testbench's first point in each band sometimes failed its two-period consistency check while `vr` settled. It now waits 8 ns and takes its time step from the previous band's period divided by 75.
- The first cut was fitted on an ideal 10 µA. On the bias cell's 12.07 µA at slow no band reached 1 GHz with V_CTRL inside 0.45 to 0.8 V (band 5 topped out at 968 MHz at 0.8 V, band 6 reached 1 GHz at 0.336 V). The band plan was redone on the bias cell's current at every corner.
- The wide ring with a 12:1 mirror (1 GHz at 0.51 to 0.63 V at typ, slow and fast) gave no valid output in bands 6 and 7 at fast at V_CTRL = 0.3 V. The cause was not traced. The 1:1 ring gives a valid output there (1018 and 1269 MHz).
- The first cut gave L(1 MHz) = −73.6 dBc/Hz at slow. Its noise was the control current's, from `xpd`, the floor (`xnib`, `xnmi` and the bias cell behind them) and `xph`, all multiplied by the 7:1 mirror. The mirror is now 1:1 at the ring's full current and uses L = 1 µm.
- With the 1:1 mirror at 14 times I_ib and the wide ring's bank, band 0 ran at 531 MHz at fast and 0.3 V, above the 500 MHz limit. The bank alone could not reach 500 MHz at fast and keep 8 % overlap at slow, because the band ratio at slow is only 1.47. A fixed 36 fF on each node narrows the steps, and the bank was refitted around it.
- An RC low-pass on the floor gate line (500 kΩ rhigh and 8 pF, pole near 40 kHz) gave −91.3 dBc/Hz at slow, 12.8 dB better than the same ring without it. The loop's `ring_sweep()` and its transistor run start the ring with uic, so the 8 pF starts at 0 V and the floor stayed off for microseconds. In a 28 ns sweep band 5 at slow read nothing at 0.3 V and 778 MHz at 0.8 V, against 1146 MHz in the vco bench. The filter was removed, and a 2 pF version was later put back into the ring (ring 4). An initial condition on the filter node is partly lost to the floor device's gate charge (25 mV low at typ), so every run that measures the ring starts from an operating point with the ring held instead.
- With the 2 pF filter in the ring, its own 500 kΩ gave 38 to 62 % of the noise at 1 MHz. The pole moved up four times from the 8 pF version, so the resistor's noise above the pole rose sixteen times. A 125 kΩ and 8 pF filter with the same 1 µs (ring 5) gains 1.2 to 2.2 dB. It is not in the tree.
- At 125 °C the floor alone runs band 0 above 500 MHz at V_CTRL = 0.3 V: 708 MHz at fast_hot (16.82 µA from the bias cell) and 516 MHz at slow_rbcs (15.62 µA). The band plan then misses fmin at both hot crossings. It is open.
- In the ring noise's first run of ring 5 at slow, a pulse landed on a falling edge of n1 at mid-level and lifted it back across the level, which read as an extra rising edge and stopped the run. Edges are now counted with a quarter-swing hysteresis.

## Open items

- L(1 MHz) at slow is −89.9 dBc/Hz against the plan's −96 (−97 in the jitter budget), with the 1/f³ corner at 81 kHz. The filter resistor and the mirror give two thirds of it at 1 MHz. Ring 5's filter (125 kΩ, 8 pF, the same 1 µs) is worth 1.2 to 2.2 dB and has its vco bench at slow only. Whether a corner above 200 kHz with a lower L at every offset is acceptable is for the jitter budget to decide. A lower-noise ib_vco and a mirror with more current or less white noise are the next levers.
- Twice the minimum L on the ring PMOS was not run, because the ring PMOS give only 1 to 8 % at 1 MHz with the 2 pF filter and the band plan misses fmin at the hot crossings.
- fmin at the hot crossings is 708 MHz (fast_hot) and 516 MHz (slow_rbcs) against 500 MHz. The floor follows ib_vco, which rises to 16.82 µA at 125 °C. A floor that does not rise with temperature, or a lower floor ratio with R refitted for K_V, would mend it. Either one moves every band.
- K_V at fast is 1.17 /V, close to 1.2 /V. At the cold crossings it is 1.42 /V (slow_cold) and 1.25 /V (fast_rwcs) in the vco bench.
- At slow_cold band 7 holds 1 GHz with no band above it, and at slow_rbcs only band 4 holds it.
- At fast_hot the larger floor puts 1.87 mW into the ring at 1 GHz, close to its 2 mW guide.
- An extracted ring runs at 0.45 to 0.8 of its schematic. fmax at slow (1709 MHz) stays above 1000 MHz only if the extracted ring runs at 0.59 of the schematic or faster, and the 1 GHz points will move up by one or two bands.
- The step response from V_CTRL to frequency was not rerun. The mirror gates on `vpd` are now much larger than in the first cut, and the floor now follows ib_vco through a 1 µs filter.
- The loop's ring sweep and alignment run must start the filter node, the mirror gates and the floor device's gate at their DC values. That change is not part of this note's runs.
- The sign-off tool (`signoff sim signoff/fvcpll.toml vco`) was not run. Only the bench runner was used.
