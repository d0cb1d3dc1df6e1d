# VCO

The VCO is a three-stage single-ended ring of plain inverters whose PMOS sources share one supply node, `vr`. A single PMOS source (`xph`) starves that node, so the ring runs on the current set by the control stage and the frequency follows that current. The control stage turns V_CTRL into current through an NMOS follower (`xnvi`) with a 1 kΩ rppd resistor at its source, and a floor current is added by `xnmi`, so I = V_GS(xnib)/R_floor + (V_CTRL − V_0)/R with V_0 near 0.25 V. Both currents meet in the PMOS diode `xpd`, and `xph` copies that current 1:1 into `vr`. The mirror carries the ring's whole current on both sides, which costs power but keeps the noise of the input side from being multiplied by a mirror ratio. Both mirror devices use L = 1 µm against flicker noise. A 0.9 pF cap_cmim holds `vr` steady within a cycle.

The floor is set by the gate-source voltage of `xnib`, a wide NMOS that carries the bias cell's ib_vco in weak inversion. `xnib` and the follower `xnfollow` form a loop that holds node `vgs` at the V_GS that `xnib` needs for I_ib, and `xrvgs` takes a tenth of the floor current from it. `xnmi` is ten times `xnfollow` at the same current density, so its source (node `floor`) sits on `vgs` and the floor is V_GS(xnib) over `xrfloor` (740 Ω). V_GS in weak inversion falls with temperature and is lower at a fast process, so the floor falls where the ring is fast. A mirror of ib_vco did the opposite, because a beta multiplier's current rises with temperature. `xnfollow` draws its 17 to 35 µA from vdd, not from `vpd`, because with its drain on `vpd` the ring's operating point with n1 held low found no solution (Design failures met).

| Condition | ib_vco (µA) | floor, earlier 21:1 mirror (µA) | floor, V_GS over R (µA) | ib node (V) |
|---|---|---|---|---|
| typ | 10.26 | 296 | 264 | 0.55 |
| slow | 12.07 | 319 | 200 | 0.49 |
| fast | 9.63 | 299 | 308 | 0.55 |
| slow_cold | 6.29 | 204 | 332 | 0.72 |
| fast_hot | 16.83 | 428 | 160 | 0.32 |
| slow_rbcs | 15.62 | 399 | 262 | 0.53 |
| fast_rwcs | 7.04 | 223 | 241 | 0.52 |

The floor currents come from a DC sweep of the bias cell and the block's current stages at V_CTRL = 0.3 V, one run at each condition of a scratch deck under build/ (the mirror on HEAD 78d4060 at 16:03 UTC, the V_GS floor on the working tree at 18:46 UTC). Note that the earlier mirror gave 29 times I_ib at typ, not the 21 of its width ratio, because the 2 µm diode and the 7 µm fingers of `xnmi` carry different currents per µm. The ib node stays at or below 0.72 V, inside the bias cell's output range (vdd − 0.35 V). In a scratch transient of the same stage, a 10 % step of an ideal ib settled with 5 to 17 % overshoot on `ib` at typ, fast_hot, slow_cold and fast, so the loop needs no compensation capacitor.

The gate line of `xnmi` is low-passed by a 500 kΩ rppd (`xrf`) and a 2 pF cap_cmim (`xcf`) on node `ibf`, a 1 µs time constant with its pole at 160 kHz. The filter sits outside the loop, so it does not enter the loop's stability. It carries no DC current, so `ibf` sits on `ib` at the operating point. From power-up it settles to within 4 % during the logic's 3.2 µs bias wait.

Each ring node carries a fixed 25 fF cap_cmim and three switched cap_cmim capacitors of 44, 70 and 220 fF, each switched to vss by an NMOS. A capacitor is connected while its band bit is low, so code 0 is the lowest band. The weights are not binary. The fixed load narrows the steps between the top bands, and bit 2 places band 0 below 470 MHz at fast_hot. While a bank is off, its bottom plate is held on its own ring node by a minimum NMOS (`xnhold`) gated by the band bit. The plate then follows its node between vss and `vr`, so only the plate's junction charge flows through the hold, and the hold's on-resistance cannot load the ring at any band frequency. The off plates no longer keep the charge of whatever operating point the run started from (see Held starts).

The output inverter runs from vdd and restores the full swing of `n3`, which only reaches `vr`. Its NMOS (4 µm) is stronger than its PMOS (3 µm), because at fast_hot in band 7 at 0.3 V `n3` reaches only 0.65 V. Every cell on V_CTRL is a gate, so the block draws no DC current from the control node.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V ±5 % |
| vctrl | input | control voltage, usable from 0.3 to 0.8 V, gate load only |
| b0, b1, b2 | input | band code, full-swing levels, 0 lowest and 7 highest; they also drive the plate holds |
| ib | input | reference current from the bias cell's ib_vco (6.29 to 16.83 µA over the corners and crossings), sunk by `xnib` at 0.32 to 0.72 V |
| out | output | full-swing clock to the prescaler and outdiv (about 25 fF with the route) |

## Tuning

Every figure in this section comes from the schematic with its estimated wire loads (the `cw` lines), as it stood in the working tree on HEAD 78d4060. Commit d2d11ab took these device lines into the tree and dropped the wire loads, because the drawn cell's extraction now gives them, so the extracted figures are in vco_layout.md. The sweep is made with `build/venv/bin/python -m fvcpll.bench benches/vco.sp --corner CORNER`, which runs in build/bench/vco/CORNER, so each condition has its own folder. The testbench takes the floor current from the bias cell, with the cell's other outputs ended in diodes as in the core. It drives V_CTRL through 10 kΩ into 1 pF and loads `out` with the prescaler at ÷2, outdiv's input and 15 fF. The counter and outdiv's running state are left out, because they do not reach the ring and they made the sweep much slower.

Every point of the sweep starts from an operating point with `n1` held at 0 V, so the floor filter, the mirror gates on `vpd` and the floor device's gate begin at their DC values. A start from uic would leave the 2 pF node at 0 V and the floor off for microseconds, so no run that measures the ring may use it.

The table comes from the vco bench on the working tree on HEAD 78d4060, one run at each condition, started at 18:10 UTC (typ, slow, fast, fast_hot), 18:27 UTC (slow_cold, slow_rbcs) and 18:40 UTC (fast_rwcs). The CPU time is that of the whole run.

| Figure | typ | slow | fast | slow_cold | fast_hot | slow_rbcs | fast_rwcs |
|---|---|---|---|---|---|---|---|
| ib_vco_ua (floor reference) | 10.26 | 12.07 | 9.63 | 6.29 | 16.83 | 15.62 | 7.04 |
| fmin_mhz (band 0 at 0.3 V), ≤ 500 | 342 | 272 | 434 | 281 | 436 | 379 | 306 |
| fmax_mhz (band 7 at 0.8 V), ≥ 1000 | 1952 | 1619 | 2333 | 1654 | 2294 | 1927 | 1897 |
| band_ratio_min | 1.71 | 1.68 | 1.73 | 1.66 | 1.69 | 1.62 | 1.77 |
| overlap_pct, ≥ 5 | 19.6 | 15.8 | 23.2 | 14.0 | 20.6 | 14.4 | 22.3 |
| band_1g | 5 | 6 | 4 | 6 | 4 | 4 | 5 |
| vctrl_1g_v | 0.504 | 0.556 | 0.470 | 0.544 | 0.470 | 0.633 | 0.560 |
| kv_per_v | 1.13 | 1.01 | 1.21 | 1.05 | 1.16 | 0.85 | 1.11 |
| power_1g_mw | 1.28 | 1.12 | 1.47 | 1.22 | 1.19 | 1.50 | 1.21 |
| CPU time (s) | 816 | 756 | 861 | 724 | 1047 | 784 | 632 |

Every row holds at all seven conditions. fmin is at most 436 MHz (fast_hot), fmax at least 1619 MHz (slow), and the smallest overlap is 14.0 % (slow_cold, between bands 3 and 4, the step of bit 2). K_V at the chosen point spreads from 0.85 to 1.21 /V, against 0.67 to 1.42 /V with the mirror floor, because the floor is now largest where the ring is cold and K_V was highest. At fast it is 1.21 /V, just above the 1.2 /V of the band plan. A floor 5 % higher gives 1.19 /V there, but it moves that 1 GHz point to 0.457 V, next to the window's lower edge (scratch run of band 4 at fast).

Every band's 1 GHz point, interpolated from the same runs, is given below. A band missing from a row does not reach 1 GHz inside 0.3 to 0.8 V. At every condition one point lies in the lower half of the loop's window (0.45 to 0.575 V), which leaves room either way for the drawn ring.

| Corner | 1 GHz at V_CTRL (V) |
|---|---|
| typ | band 4 at 0.681, 5 at 0.504, 6 at 0.388 |
| slow | band 5 at 0.720, 6 at 0.556, 7 at 0.327 |
| fast | band 4 at 0.470, 5 at 0.343 |
| slow_cold | band 5 at 0.699, 6 at 0.544, 7 at 0.302 |
| fast_hot | band 4 at 0.470, 5 at 0.340 |
| slow_rbcs | band 4 at 0.633, 5 at 0.459, 6 at 0.345 |
| fast_rwcs | band 4 at 0.751, 5 at 0.560, 6 at 0.438 |

At typ the tuning of band 5, which holds 1 GHz, is given below.

| V_CTRL (V) | 0.30 | 0.40 | 0.50 | 0.55 | 0.60 | 0.70 | 0.80 |
|---|---|---|---|---|---|---|---|
| f (MHz) | 769 | 881 | 995 | 1052 | 1107 | 1216 | 1321 |

The whole tuning table is printed as `f_bB_vVVV_mhz` lines and written to `tuning.txt` in the run folder.

The current that the block draws from V_CTRL changes by 0.025 nA at slow between 0.3 and 0.8 V (ivctrl_delta_na from `build/venv/bin/python -m fvcpll.bench benches/vco_dc.sp --corner slow`, working tree on HEAD 78d4060, 18:45 UTC). The kit's MOS models carry little gate current, so this figure shows only that nothing else is connected to the node.

### Choice of the floor

Two fixes were weighed: a smaller floor share with R refitted to keep fmax, and a floor that falls with temperature. At fast_hot the V-to-I stage alone adds 188 µA at 0.3 V, because V_0 falls with temperature, so a smaller share has to go far. A scratch cut with the mirror at 12 times I_ib (xnmi 16.8 µm) and R = 766 Ω still gave fmin = 531 MHz at fast_hot and fmax = 1301 MHz at slow_cold, and K_V at fast rose to 1.70 /V (band 5, 993 and 1178 MHz at 0.5 and 0.6 V). A smaller share raises K_V everywhere, because K_V is about ε/(R·I_floor + V_CTRL − V_0). The V_GS floor lowers the floor only where the ring runs hot or fast, so it was chosen.

### Held starts

The loop's ring sweep (`ring_sweep()` in fvcpll/simulator.py) and its alignment run hold n1 at V_DD first and at 0 V only when that finds no operating point, while the vco bench and the ring noise hold n1 at 0 V. Both holds must therefore give the same ring. With the bank plates floating they did not: the switched-off plates kept the charge of their start, and on the ring-sweep deck at slow, band 5 and 0.55 V, the plate of bit 0 on n1 sat at 0.383 V over the last 20 ns from the low hold and at 0.204 V from the high one.

| Run (slow, band 5, V_CTRL = 0.55 V, ring-sweep deck) | n1 held at 0 V | n1 held at V_DD | Difference |
|---|---|---|---|
| floating plates, HEAD 78d4060 as committed, at about 104 ns | 970.356 MHz | 969.403 MHz | −983 ppm |
| held plates, working tree, at about 104 ns | 856.098 MHz | 856.100 MHz | +2.8 ppm |
| held plates, working tree, at 25 to 118 ns | | | within 20 ppm |

Each frequency is six cycles of `out` ending at the edge nearest 104 ns, from 120 ns runs of the sweep's own circuit and control options with a fixed length (a scratch script under build/ that takes the circuit from `ring_sweep()`, runs started at 16:44 UTC on the committed ring and at 18:27 UTC on the working tree). The two starts of the new ring are 900 ppm apart at 17 ns and agree within 20 ppm from 25 ns on, while those of the old ring stayed about 1000 ppm apart to the end. Band 5 at slow now runs at 856 MHz, because the band plan changed.

The held operating point of the ring-sweep deck, which feeds ib from an ideal current, converges with n1 at V_DD at typ, slow and fast, and with n1 at 0 V at slow and fast but not at typ, as with the earlier ring. It sits at the edge of convergence: with the output NMOS at 4 µm against a 4 µm PMOS, the start with n1 low at slow failed as well, while 3 µm against 4 µm converges. The vco bench, which feeds ib from the bias cell and sets rshunt, converged at every point.

### Core context

The loop fits the ring in its core context, with the bias cell's ib_vco as an ideal current, the prescaler and counter at N = 20 and outdiv at ÷1 into outbuf and the clock load. The core-context sweeps of the earlier ring (up to 3 % slower than the vco bench) are superseded and have not been repeated on this ring. The cascoded output of the bias cell hardly depends on its load: the vco bench on this input reads the same ib_vco as the earlier bench on a 2 µm diode within 0.01 µA at every condition. Since d2d11ab, `bias_current()` loads the bias cell with a copy of this input.

## Phase noise

The ring's phase noise is estimated with `build/venv/bin/python -m fvcpll.ringnoise --corner CORNER`, which finds the 1 GHz point with the loop's band fit and then calls `ring_noise()` from `fvcpll/ringnoise.py`. With `--band` and `--vctrl` it skips the search. ngspice has no periodic noise analysis, so every figure in this section is an estimate built from simulated timing sensitivities and .noise densities at frozen points of the cycle. It is not a periodic steady-state result.

### Method

The ring runs in its core context. The bias cell is enabled and its ib_vco output feeds the ring, while its other outputs go into diode loads. The prescaler runs at ÷2, outdiv runs at ÷1 into outbuf and 150 fF, and V_CTRL is held by a source through 10 kΩ on the loop's 20 pF. The 10 kΩ is noiseless, because the noise on V_CTRL is a line of its own in the jitter budget.

One transient at the 1 GHz point gives the impulse sensitivity. It starts from an operating point with n1 held at 0 V, never from uic, so the floor filter, the mirror gates and the floor device's gate begin at their DC values. The run is refused if `ibf` starts more than 1 mV from ib_vco or moves more than 1 mV before the first pulse, or if `vpd` starts more than 20 mV from its mean over the settled cycles. After a 30 ns warm-up, 20 charge pulses of 4 ps are injected into n1, five to seven cycles apart and spread over the cycle by a van der Corput sequence. Four more pulses then go into vr, six to eight cycles apart. The pulses alternate in pairs between one and two units (1.5 and 3 fC on n1, 5 and 10 fC on vr). The shift that each pulse leaves is read from n1's rising edges against a grid of the settled period. An edge counts only once n1 has gone a quarter of its swing below and then above mid-level, because a pulse that lands on a falling edge at mid-level can lift it back across the level for a moment. All shifts are fitted together with a cubic drift, because the period still creeps while the slow nodes settle. The shift per charge is the timing sensitivity h(φ), which is Γ(φ)/(2π f0 q_max). It is fitted with five harmonics. The kicks count as linear when the single and the double pulses give the same scale of that curve within 15 %. The three stages are drawn alike, so n2 and n3 take n1's curve shifted by their measured lag behind n1. This is an approximation for n3, which also drives the output inverter.

The noise sources come from 16 frozen points of one settled cycle. At each point n1, n2, n3 and vr are held by sources at their voltages from the transient, and the rest of the circuit takes its operating point. The .noise output is the sum of the four held currents, each weighted by its node's h at that phase, so a device between two held nodes (a ring PMOS between its node and vr) is weighted by the difference of the two. Each device's contribution is split into its flicker generators and the rest, which is taken as white.

L(f) is (f0/f)²/2 times the sum over devices of the mean over the points of the white part squared, plus the square of the mean over the points of the flicker part. The white noise is thus weighted by the rms of h and the flicker noise by its mean, which gives the 1/f³ region. The 1/f³ corner is the offset where the flicker part equals the white part.

### Results on this ring

The ring with the V_GS floor, the held plates and the new bank was run at typ and slow with `SIGNOFF_DIR=build/vco_floor/ringnoise/CORNER build/venv/bin/python -m fvcpll.ringnoise --corner CORNER --band B --vctrl V` at the 1 GHz points of its vco bench (working tree on HEAD 78d4060, 18:49 UTC). Fast and the crossings were not run.

| Figure | typ | slow |
|---|---|---|
| band, V_CTRL (V) | 5, 0.504 | 6, 0.556 |
| f0 (MHz) | 1000.3 | 1000.6 |
| L(100 kHz) (dBc/Hz) | −60.9 | −61.0 |
| L(1 MHz) (dBc/Hz) | −91.7 | −91.5 |
| white part at 1 MHz (dBc/Hz) | −92.6 | −92.5 |
| L(10 MHz) (dBc/Hz) | −113.8 | −113.2 |
| 1/f³ corner (kHz) | 40 | 53 |
| h of n1, rms and mean (ps/fC) | 1.22, −0.76 | 1.31, −0.80 |
| h of vr, mean (ps/fC) | −1.54 | −1.60 |
| single against double kicks, n1 and vr | 1.1 %, 0.5 % | 0.2 %, 0.3 % |
| `ibf` at the start, from ib_vco (µV) | −23.0 | −9.7 |
| CPU time of ring_noise() | 243 s | 237 s |

L(1 MHz) is 4.4 dB lower at typ and 1.6 dB lower at slow than with the mirror floor, and L(100 kHz) about 10 dB lower. The mirror `xph` and `xpd` now gives 62 to 64 % at 1 MHz, the filter resistor `xrf` 19 % (typ) and 12 % (slow) against 53 % and 38 % before, and the ring PMOS 7 to 11 %. The filter resistor's noise now reaches the floor through 1/R_floor instead of the gm of an undegenerated `xnmi`, and the bias cell's noise is compressed by the log of weak inversion before it reaches V_GS. `xrfloor` and `xrv` give 2 % each. The slow corner still misses the plan's −96 dBc/Hz by 4.5 dB.

### Results on the mirror floor

The table below is from the filtered ring before this change, with the 21:1 mirror floor, the 36 fF fixed load and the floating plates (commit f9c986c), run with `--band` and `--vctrl` from the vco bench at the same corner, because the band search alone costs about 5 CPU-minutes more. Typ, slow and fast were run on commit 853b3ab, and the four crossings on commit 0411cea, which added the edge hysteresis described under ring 5. A rerun at typ on commit 053edc7 gave the same L(1 MHz) and corner to four digits.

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

On the mirror floor the filter's own resistor set the largest share. Well above the pole its noise on `ibf` is 4kTR·(f_p/f)², which at a fixed time constant grows with R, so a lower R on a larger capacitor with the same 1 µs takes it down (ring 5 below). At 100 kHz, below the pole, the bias cell (40 to 49 %) and the filter resistor (40 to 50 %) share the noise, and at 10 kHz the bias cell's flicker leads (`xm3` 35 to 40 %, `xnib` 12 to 15 %).

### Attempts

The attempts below were all made on the mirror floor. Each attempt was run at slow with `--band` and `--vctrl` set from its vco bench at slow and with `SIGNOFF_NETLIST` pointing at a cell netlist that holds the candidate ring. The first cut's row is the earlier run with the band search. Power is power_1g_mw of the vco bench at slow.

| Ring | Change | Band, V_CTRL (V) | f0 (MHz) | L(1 MHz) (dBc/Hz) | 1/f³ corner (kHz) | Power at 1 GHz (mW) |
|---|---|---|---|---|---|---|
| First cut | 7:1 mirror from a 26 µA input, 10 µA floor | 6, 0.336 | 998.8 | −73.6 | 784 | 0.22 |
| 1 | 1:1 mirror at the ring's full current (L = 0.26 µm), floor 14 times I_ib through an RC low-pass, the wide ring and its bank | 4, 0.633 | 1000.4 | −87.7 | 2086 | 0.98 |
| 2 | as 1 with the mirror at L = 1 µm, every current and capacitor 1.5 times larger, the fixed load and the refitted bank | 5, 0.634 | 1033.1 | −91.3 | 1252 | 1.39 |
| 3 | as 2 without the RC low-pass | 5, 0.590 | 1000.8 | −78.5 | 334 | 1.39 |
| 4 | as 3 with a 500 kΩ rhigh and 2 pF low-pass on the floor gate (1 µs, pole at 160 kHz) | 5, 0.590 | 1000.8 | −89.8 | 78 | 1.39 |
| 4 (last mirror floor) | as 4 with the 500 kΩ in rppd, on the tree's own cells | 5, 0.590 | 1000.5 | −89.9 | 81 | 1.39 |
| 5 | as 4 with 125 kΩ rppd (w = 0.5 µm, l = 246 µm) and four 2 pF cap_cmim, the same 1 µs | 5, 0.590 | 1000.5 | −91.1 | 203 | 1.39 |

Ring 1 moved the largest share from the input side of the mirror to the mirror itself. `xph` and `xpd` then gave 41 % and 36 % at 1 MHz, about two thirds of it flicker, and the ring PMOS 12 %. With L = 1 µm in ring 2 the mirror fell to 36 % together, now mostly white, and the three ring PMOS became the largest group at 44 %, almost all flicker. Its 8 pF filter (pole near 40 kHz) gave `xnmi` 5 % and the filter resistor 3 %.

Ring 3 is ring 2 without the floor filter. The bias cell then gave 88 % of the noise at 1 MHz through the floor (`xm3` 43 %, `xm4` 12 %, `xmo4` 11 %, `xrb` 10 %), and `xnib` 7 %. The relative noise of the floor is that of ib_vco whatever the mirror ratio, and the floor is about 40 % of the current at lock.

Ring 4 was the last cut with the mirror floor. The pole of its 2 pF filter sits four times higher than ring 2's, so the filter resistor's noise at 1 MHz is sixteen times larger, and the ring PMOS, which gave 44 % in ring 2, now give only 1 to 8 %. For that reason twice the minimum L on the ring PMOS was not tried: at slow it could take at most 0.4 dB off L(1 MHz), and the band plan it would refit already misses fmin at the hot crossings.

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
- At 125 °C band 0 ran at 708 MHz (fast_hot) and 516 MHz (slow_rbcs) at V_CTRL = 0.3 V. The mirror floor copied ib_vco, which rises to 16.8 µA at 125 °C, and the V-to-I stage added another 188 µA at fast_hot because V_0 falls with temperature. The floor is now V_GS of a weak-inversion device over an rppd, which falls with temperature, and band 0 runs at 436 and 379 MHz there.
- A smaller mirror share (12 times I_ib, R = 766 Ω) still left fmin at 531 MHz at fast_hot and raised K_V at fast to 1.70 /V. It was dropped for the V_GS floor.
- With the bank plates floating, the ring-sweep deck at slow (band 5, 0.55 V) read 970.356 MHz from n1 held low and 969.403 MHz from n1 held at V_DD at 104 ns, 983 ppm apart. The off plates kept the charge of their operating point and sat 0.18 V apart. Each off plate is now held on its ring node by a minimum NMOS on the band bit, and the two starts agree within 3 ppm.
- With `xnfollow`'s drain on `vpd`, the ring-sweep deck's operating point with n1 held low at slow found no solution (gmin and source stepping failed at node ib). The drain was moved to vdd, at a cost of 17 to 35 µA.
- With the V_GS floor, band 7 at 0.3 V at fast_hot ran with `n3` reaching only 0.65 V, so `out` fell only to 0.65 V and the testbench read no edges. The output NMOS was widened to 4 µm and the PMOS narrowed to 3 µm, and `out` now falls to 0.09 V there.
- With the output inverter at 4 µm and 4 µm, the ring-sweep deck's operating point with n1 held low at slow found no solution, although the vco bench ran. A 3 µm PMOS with the 4 µm NMOS converges there and at fast, and fails at typ as the earlier ring did.
- A 30 to 90 nA diode from ib to vgs, tried as a DC path for the same operating point, converged in one placement of its netlist line and not in another. It is not in the block.
- In the ring noise's first run of ring 5 at slow, a pulse landed on a falling edge of n1 at mid-level and lifted it back across the level, which read as an extra rising edge and stopped the run. Edges are now counted with a quarter-swing hysteresis.

## Open items

- On the extracted ring the crossings hold every row (vco_layout.md), with the 1 GHz point of band 4 at 0.433 V and K_V at 1.23 /V at fast_hot.
- At fast and fast_hot the 1 GHz point of band 4 lies at 0.470 V, 20 mV inside the window (0.454 V at fast on the extracted ring, vco_layout.md), and band 3 tops out at 980 and 963 MHz.
- At fast and fast_hot 500 MHz (N = 10) lies in band 0 near 0.40 V, below vlo (0.45 V). On the extracted ring the loop at N = 10 locked at fast in band 0 at 0.384 V, 84 mV above wlo (`make loop-n10 CORNER=fast`, 03:39 UTC on 2026-12-23, datasheet, Output range); fast_hot was not run at N = 10.
- K_V at fast is 1.21 /V on this schematic and 1.25 /V on the extracted ring (vco_layout.md), above the 1.2 /V of the band plan, and the loop's bandwidth at fast scales with it.
- The held operating point of the ring-sweep deck with n1 low still fails at typ, and its convergence turned on a 1 µm change of the output inverter. The loop falls back to it only where the start with n1 at V_DD fails.
- The loop's ring fit, its alignment run and the core-context sweeps were not rerun on this ring.
- `xnfollow` and `xnmi` must match in the layout, because their V_GS difference moves the floor (1 mV is about 0.5 % at typ). No mismatch run has been made.
- The off plates swing with their nodes, so the bottom-plate parasitic of each cap_cmim, which extraction adds, loads the node in every band.
- L(1 MHz) at slow is −91.5 dBc/Hz against the plan's −96. The mirror gives about two thirds of it. Fast and the crossings have not been run on this ring.
- The step response from V_CTRL to frequency was not rerun.
- The sign-off tool (`signoff sim signoff/fvcpll.toml vco`) was not run. Only the bench runner was used.
