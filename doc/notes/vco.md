# VCO

The VCO is a three-stage single-ended ring of plain inverters whose PMOS sources share one supply node, `vr`. A single PMOS source (`xph`) starves that node, so the ring runs on the current set by the control stage and the frequency follows that current. The control stage turns V_CTRL into current through an NMOS follower (`xnvi`) with a 1 kΩ rppd resistor at its source, and a floor of 21 times the `ib` current is added by `xnmi`, so I = 21·I_ib + (V_CTRL − V_0)/R with V_0 near 0.25 V. Both currents meet in the PMOS diode `xpd`, and `xph` copies that current 1:1 into `vr`. The mirror therefore carries the ring's whole current on both sides, which costs power but keeps the noise of the input side from being multiplied by a mirror ratio. Both mirror devices use L = 1 µm against flicker noise. A 0.9 pF cap_cmim holds `vr` steady within a cycle.

Each ring node carries a fixed 36 fF cap_cmim and three switched cap_cmim capacitors of 44, 70 and 174 fF, each switched to vss by an NMOS. A capacitor is connected while its band bit is low, so code 0 is the lowest band. The weights are not binary. The fixed load narrows the largest band steps, so that band 0 gets below 500 MHz at fast while adjacent bands still overlap by more than 8 % at slow. The output inverter runs from vdd, so it restores the full swing of `n3`, which only reaches `vr`.

Every cell on V_CTRL is a gate, so the block draws no DC current from the control node.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V ±5 % |
| vctrl | input | control voltage, usable from 0.3 to 0.8 V, gate load only |
| b0, b1, b2 | input | band code, full-swing levels, 0 lowest and 7 highest |
| ib | input | floor reference from the bias cell's ib_vco (about 10 µA at typ, 12.07 µA at slow), ended in a diode NMOS |
| out | output | full-swing clock to the prescaler and outdiv (about 25 fF with the route) |

## Tuning

Every figure comes from the schematic with estimated wire loads. The sweep is made with `build/venv/bin/python -m fvcpll.bench benches/vco.sp --corner CORNER`. The testbench takes the floor current from the bias cell, with the cell's other outputs ended in diodes as in the core. It drives V_CTRL through 10 kΩ into 1 pF and loads `out` with the prescaler at ÷2, outdiv's input and 15 fF. The counter and outdiv's running state are left out, because they do not reach the ring and they made the sweep much slower.

| Figure | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ib_vco_ua (floor reference) | 10.26 | 12.07 | 9.64 | 6.30 | 16.82 |
| fmin_mhz (band 0 at 0.3 V) | 399 | 379 | 463 | 213 | 708 |
| fmax_mhz (band 7 at 0.8 V) | 1911 | 1709 | 2214 | 1335 | 2675 |
| band_ratio_min | 1.64 | 1.47 | 1.74 | 2.03 | 1.38 |
| overlap_pct | 29.4 | 13.4 | 40.1 | 56.7 | 11.2 |
| band_1g | 5 | 5 | 4 | 7 | 2 |
| vctrl_1g_v | 0.493 | 0.590 | 0.504 | 0.555 | 0.532 |
| kv_per_v | 1.06 | 0.74 | 1.17 | 1.42 | 0.67 |
| power_1g_mw | 1.29 | 1.39 | 1.47 | 0.91 | 1.87 |

The slow and fast columns were run through a copy of the testbench that included the same netlist with an RC low-pass on the floor gate line that has since been removed (see the design failures). The filter carries no DC current and the bench starts every point from the operating point, so the tuning is the same. The typ, slow_cold and fast_hot columns are from the ring as it stands. A run takes 10 to 17 minutes of wall time.

At typ the tuning of band 5, which holds 1 GHz, is given below.

| V_CTRL (V) | 0.30 | 0.40 | 0.50 | 0.55 | 0.60 | 0.70 | 0.80 |
|---|---|---|---|---|---|---|---|
| f (MHz) | 797 | 901 | 1008 | 1061 | 1113 | 1215 | 1314 |

K_V stays within 0.5 to 1.2 /V at typ, slow and fast. At slow_cold the floor reference falls to 6.3 µA, so the V-to-I part dominates and K_V reaches 1.42 /V. The loop's gain code must cover it if slow_cold is to be locked.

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

The core context runs up to 3 % slower than the vco bench, which moves the 1 GHz points up by at most 0.03 V. In the sweep, band 6 at slow_cold gave no frequency at 0.3 V. Its first output edge after the 16 ns settling time came at 21 ns, so fewer than five periods fell inside the 28 ns run. The sweep starts from uic, and at slow_cold's low current the ring and the large mirror gates on `vpd` take longer than 16 ns to start and settle. The vco bench, which starts from the operating point, gives 507 MHz at that point. Every other point of these sweeps gave a frequency. In the vco bench every band gave a valid frequency at all seven V_CTRL points at all five corners.

## Phase noise

The ring's phase noise is estimated with `build/venv/bin/python -m fvcpll.ringnoise --corner CORNER`, which finds the 1 GHz point with the loop's band fit and then calls `ring_noise()` from `fvcpll/ringnoise.py`. With `--band` and `--vctrl` it skips the search. ngspice has no periodic noise analysis, so every figure in this section is an estimate built from simulated timing sensitivities and .noise densities at frozen points of the cycle. It is not a periodic steady-state result.

### Method

The ring runs in its core context. The bias cell is enabled and its ib_vco output feeds the ring, while its other outputs go into diode loads. The prescaler runs at ÷2, outdiv runs at ÷1 into outbuf and 150 fF, and V_CTRL is held by a source through 10 kΩ on the loop's 20 pF. The 10 kΩ is noiseless, because the noise on V_CTRL is a line of its own in the jitter budget.

One transient at the 1 GHz point gives the impulse sensitivity. After a 30 ns warm-up, 20 charge pulses of 4 ps are injected into n1, five to seven cycles apart and spread over the cycle by a van der Corput sequence. Four more pulses then go into vr, six to eight cycles apart. The pulses alternate in pairs between one and two units (1.5 and 3 fC on n1, 5 and 10 fC on vr). The shift that each pulse leaves is read from n1's rising edges against a grid of the settled period. All shifts are fitted together with a cubic drift, because the period still creeps while the slow nodes settle. The shift per charge is the timing sensitivity h(φ), which is Γ(φ)/(2π f0 q_max). It is fitted with five harmonics. The kicks count as linear when the single and the double pulses give the same scale of that curve within 15 %. The three stages are drawn alike, so n2 and n3 take n1's curve shifted by their measured lag behind n1. This is an approximation for n3, which also drives the output inverter.

The noise sources come from 16 frozen points of one settled cycle. At each point n1, n2, n3 and vr are held by sources at their voltages from the transient, and the rest of the circuit takes its operating point. The .noise output is the sum of the four held currents, each weighted by its node's h at that phase, so a device between two held nodes (a ring PMOS between its node and vr) is weighted by the difference of the two. Each device's contribution is split into its flicker generators and the rest, which is taken as white.

L(f) is (f0/f)²/2 times the sum over devices of the mean over the points of the white part squared, plus the square of the mean over the points of the flicker part. The white noise is thus weighted by the rms of h and the flicker noise by its mean, which gives the 1/f³ region. The 1/f³ corner is the offset where the flicker part equals the white part.

### Results

| Figure | typ | slow | fast |
|---|---|---|---|
| band, V_CTRL (V) | 5, 0.504 | 5, 0.590 | 4, 0.508 |
| f0 (MHz) | 1012.1 | 1000.8 | 1005.5 |
| L(100 kHz) (dBc/Hz) | −52.0 | −53.3 | −52.7 |
| L(1 MHz) (dBc/Hz) | −77.1 | −78.5 | −77.9 |
| white part at 1 MHz (dBc/Hz) | −78.4 | −79.7 | −79.2 |
| L(10 MHz) (dBc/Hz) | −99.7 | −101.5 | −100.3 |
| 1/f³ corner (kHz) | 331 | 334 | 342 |
| h of n1, rms and mean (ps/fC) | 1.13, −0.66 | 1.00, −0.62 | 1.11, −0.74 |
| h of vr, mean (ps/fC) | −1.44 | −1.22 | −1.33 |
| single against double kicks, n1 and vr | 0.2 %, 0.7 % | 1.2 %, 0.3 % | 2.6 %, 0.8 % |
| power at 1 GHz from the vco bench (mW) | 1.29 | 1.39 | 1.47 |
| CPU time of ring_noise() | 230 s | 208 s | 201 s |

The runs used `--band` and `--vctrl` from the vco bench at typ, slow and fast, because the band search alone costs about 5 CPU-minutes more. The ring current at 1 GHz is about 0.55 to 0.6 mA, and the mirror's input side draws the same again.

The ring misses the specification at slow, where L(1 MHz) must be at most −96 dBc/Hz and the 1/f³ corner at most 200 kHz.

The bias cell reaches the ring through the floor and gives 88 to 90 % of the noise at 1 MHz at all three corners (`xm3` about 42 %, `xm4`, `xmo4` and `xrb` about 11 % each), and `xnib` gives 7 to 9 %. The ring's own devices and the 1:1 mirror give less than 5 % together. The attempts below show what each change bought.

### Attempts

Each attempt was run at slow with `--band` and `--vctrl` set from its vco bench at slow and with `SIGNOFF_NETLIST` pointing at a cell netlist that holds the candidate ring. The first cut's row is the earlier run with the band search. Power is power_1g_mw of the vco bench at slow.

| Ring | Change | Band, V_CTRL (V) | f0 (MHz) | L(1 MHz) (dBc/Hz) | 1/f³ corner (kHz) | Power at 1 GHz (mW) |
|---|---|---|---|---|---|---|
| First cut | 7:1 mirror from a 26 µA input, 10 µA floor | 6, 0.336 | 998.8 | −73.6 | 784 | 0.22 |
| 1 | 1:1 mirror at the ring's full current (L = 0.26 µm), floor 14 times I_ib through an RC low-pass, the wide ring and its bank | 4, 0.633 | 1000.4 | −87.7 | 2086 | 0.98 |
| 2 | as 1 with the mirror at L = 1 µm, every current and capacitor 1.5 times larger, the fixed load and the refitted bank | 5, 0.634 | 1033.1 | −91.3 | 1252 | 1.39 |
| 3 (in the tree) | as 2 without the RC low-pass | 5, 0.590 | 1000.8 | −78.5 | 334 | 1.39 |
| 4 | as 3 with a 500 kΩ rhigh and 2 pF low-pass on the floor gate (1 µs, pole at 160 kHz) | 5, 0.590 | 1000.8 | −89.8 | 78 | 1.39 |

Ring 1 moved the largest share from the input side of the mirror to the mirror itself. `xph` and `xpd` then gave 41 % and 36 % at 1 MHz, about two thirds of it flicker, and the ring PMOS 12 %. With L = 1 µm in ring 2 the mirror fell to 36 % together, now mostly white, and the three ring PMOS became the largest group at 44 %, almost all flicker. The filtered floor gave `xnmi` 5 % and the filter resistor 3 %.

Ring 3 is ring 2 without the floor filter, which the loop's uic starts cannot settle. The bias cell then gives 88 % of the noise at 1 MHz through the floor (`xm3` 43 %, `xm4` 12 %, `xmo4` 11 %, `xrb` 10 %), and `xnib` 7 %. The relative noise of the floor is that of ib_vco whatever the mirror ratio, and the floor is about 40 % of the current at lock. The white part alone (−79.7 dBc/Hz at 1 MHz) is 16 dB above the specification. The 1/f³ corner fell to 334 kHz only because the white part rose.

### Limits of the estimate

- The frozen points treat the noise at each phase as that of a circuit at rest, so the device noise is not cyclostationary within a frozen point.
- The shifts are read against a grid of the period, not against an unkicked run, to halve the CPU time. One check at typ on an earlier ring put the grid reading about 0.5 dB optimistic at 1 MHz.
- The kicked run takes its phases from a 1 ns guess of the period. Away from 1 GHz the phases bunch, and the fit of h gets worse.
- The crossings were not run.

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
- An RC low-pass on the floor gate line (500 kΩ rhigh and 8 pF, pole near 40 kHz) gave −91.3 dBc/Hz at slow, 12.8 dB better than the same ring without it. The loop's `ring_sweep()` and its transistor run start the ring with uic, so the 8 pF starts at 0 V and the floor stayed off for microseconds. In a 28 ns sweep band 5 at slow read nothing at 0.3 V and 778 MHz at 0.8 V, against 1146 MHz in the vco bench. The filter was removed.

Ring 4 was run with `python -m fvcpll.ringnoise --corner slow --band 5 --vctrl 0.590` on its own cell netlist. Its 1 µs time constant would settle within the logic's 3.2 µs bias wait. It is not in the tree, because the loop's ring sweep and alignment run start from uic, and an initial condition on the filter node is partly lost to the floor device's gate charge: in a 28 ns sweep at typ the node started 25 mV low and band 5 ran at 963 MHz at 0.55 V instead of about 1.06 GHz.

## Open items

- L(1 MHz) at slow is −78.5 dBc/Hz against −96, and the 1/f³ corner 334 kHz against 200 kHz. The floor filter of ring 4 is worth about 11 dB (−89.8 dBc/Hz, 78 kHz) and can return once the loop's ring sweep and alignment run start the filter node at its DC value with the floor device's gate charged. A lower-noise ib_vco in the bias cell would do the same. The rest then comes from the ring PMOS's flicker and the mirror.
- With the filter back, the ring PMOS flicker sets the next limit (44 % in ring 2). Twice the minimum L on the ring PMOS, with the band plan refitted, was not run.
- K_V at fast is 1.17 /V in the vco bench and in the core context, close to the 1.2 /V limit. At slow_cold it is 1.29 to 1.42 /V.
- fmin at fast_hot is 708 MHz, above 500 MHz, and at slow_cold band 7 holds 1 GHz with no band above it.
- At fast_hot the larger floor puts 1.87 mW into the ring at 1 GHz, close to its 2 mW guide.
- An extracted ring runs at 0.45 to 0.8 of its schematic. fmax at slow (1709 MHz) stays above 1000 MHz only if the extracted ring runs at 0.59 of the schematic or faster, and the 1 GHz points will move up by one or two bands.
- The step response from V_CTRL to frequency was not rerun. The mirror gates on `vpd` are now much larger than in the first cut.
- The sign-off tool (`signoff sim signoff/fvcpll.toml vco`) was not run. Only the bench runner was used.
- The crossings were not run.
