# VCO

The VCO is a three-stage single-ended ring of plain inverters whose PMOS sources share one supply node, `vr`. A single PMOS source (`xph`) starves that node, so the ring runs on the current set by the control stage and the frequency follows that current. The control stage turns V_CTRL into current through an NMOS follower with a 24 kΩ rppd resistor at its source, and the 10 µA from `ib` is added as a floor, so I = I_ib + (V_CTRL − V_0)/R with V_0 near 0.25 V. Both currents meet in one wide PMOS diode (`xpd`), and `xph` copies seven times that current into `vr`. A 0.3 pF cap_cmim holds `vr` steady within a cycle.

Each ring node carries three cap_cmim capacitors of 11.8, 28.1 and 66.6 fF, each switched to vss by an NMOS. A capacitor is connected while its band bit is low, so code 0 is the lowest band. The weights are not binary. With binary weights the step from band 6 to band 7 would be the largest by far and would close the overlap at the slow corner. The output inverter runs from vdd, so it restores the full swing of `n3`, which only reaches `vr`.

Every cell on V_CTRL is a gate, so the block draws no DC current from the control node.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V ±5 % |
| vctrl | input | control voltage, usable from 0.3 to 0.8 V, gate load only |
| b0, b1, b2 | input | band code, full-swing levels, 0 lowest and 7 highest |
| ib | input | 10 µA sourced into the block, ended in a diode NMOS |
| out | output | full-swing clock to the prescaler and outdiv (about 25 fF with the route) |

## Results

Every figure comes from the schematic with estimated wire loads. The sweep was made with `python3 -m fvcpll.bench benches/vco.sp --corner CORNER`, and the control-node current with `python3 -m fvcpll.bench benches/vco_dc.sp --corner CORNER`. The testbench drives V_CTRL through 10 kΩ into 1 pF and loads `out` with the prescaler cell plus 20 fF. CPU time is the user time of the whole run.

| Figure | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| fmin_mhz (band 0 at 0.3 V) | 301 | 267 | 364 | 194 | 467 |
| fmax_mhz (band 7 at 0.8 V) | 2095 | 1808 | 2427 | 1580 | 2649 |
| band_ratio_min | 1.66 | 1.48 | 1.75 | 1.79 | 1.48 |
| overlap_pct | 20.1 | 5.8 | 28.3 | 26.7 | 8.7 |
| band_1g | 5 | 6 | 4 | 6 | 4 |
| vctrl_1g_v | 0.635 | 0.417 | 0.599 | 0.646 | 0.430 |
| kv_per_v | 0.89 | 0.97 | 1.02 | 1.03 | 0.91 |
| power_1g_mw | 0.30 | 0.22 | 0.34 | 0.23 | 0.29 |
| CPU time | 1 min 54 s | 1 min 52 s | 2 min 2 s | 2 min 4 s | 2 min 25 s |

The current that the block draws from V_CTRL changes by 0.003 nA at typ and 0.001 nA at slow between 0.3 and 0.8 V (ivctrl_delta_na, under 1 s of CPU each). The kit's MOS models carry little gate current, so this figure shows only that nothing else is connected to the node.

The whole tuning table is printed as `f_bB_vVVV_mhz` lines and written to `tuning.txt` in the run folder. At the slow corner the smallest overlaps are between bands 5 and 6 (5.8 %) and between bands 3 and 4 (6.1 %).

## Model for the loop at typ

Band 5 holds 1 GHz at typ. Its tuning is given below.

| V_CTRL (V) | 0.30 | 0.40 | 0.50 | 0.55 | 0.60 | 0.70 | 0.80 |
|---|---|---|---|---|---|---|---|
| f (MHz) | 686 | 781 | 877 | 923 | 969 | 1058 | 1142 |

1 GHz is reached at V_CTRL = 0.635 V, where K_V = 0.89 /V (K_VCO about 890 MHz/V). A 50 mV step of V_CTRL from 0.62 V, driven without source impedance, moves the frequency with a time constant of about 1.6 ns and settles within 4 ns. The lag comes from the `vpd` and `vr` nodes. It adds well under 1° of phase at a loop bandwidth of 1 MHz, so the model can treat it as part of the frequency path's delay. The step was run once with a one-off transient deck that is not kept in the repository.

## Design failures met

- The first V-to-I stage carried I_ib in a sink at the follower's source. V_GS of the follower was about 0.42 V, so at V_CTRL = 0.3 V the source sat at 26 mV and the sink left saturation. The floor current was moved to the summing diode instead.
- With a 4 µm summing diode at L = 0.26 µm, `vpd` fell to within 0.1 V of the follower's source at 0.8 V on the slow corner, and the follower went into triode. The diode is now 8 µm wide.
- The first ring starved every stage through its own PMOS and NMOS devices at the rails. The starving devices were large, and the charge on their inner nodes drove the first part of each edge unstarved, so a band tuned by only 1.25 for a 1.6× change in current. Moving the starving devices next to the output put their drain capacitance on the ring nodes and cut the speed to about 400 MHz.
- With per-stage starving and series switches, band 7 never passed 0.9 GHz, whatever the starving current. The series switch, driven by the previous node's slow edge, set the current. The mirror gate lines also moved by ±50 mV with every edge through C_gd. The ring was rebuilt with one shared source on `vr`, which removed both problems.
- With the ring inverters at L = 0.26 µm, `vr` rose to within 0.13 V of vdd at the top of band 7, and `xph` left saturation, so the band flattened near 1.5 GHz. The inverters now use minimum L. The source that sets the current (`xph` and its diode) keeps 2× the minimum L.
- A binary bank with a total ratio of 5 gave a step of 1.45 between bands 6 and 7, which left 17 % overlap at typ and would have failed 5 % at slow. The weights were set for an equal largest step of about 1.37.
- With 14.5 fF on bit 0, chosen to centre 1 GHz in band 6, the overlap between bands 6 and 7 fell to 4.2 % at slow. The bank was resized and `xph` made 7× the diode, which puts 1 GHz in band 5 at typ.
- At R = 22 kΩ, K_V at the fast corner's lock point was 1.27 /V. R is now 24 kΩ.
- At ss and −40 °C the operating point did not converge, because the ring and the floating bank plates left no path that gmin stepping could use. The testbench sets rshunt = 1e12, which adds 1 pA per volt on every node and lets the operating point converge.
- The testbench's first point in each band sometimes failed its two-period consistency check while `vr` settled. It now waits 4 ns and takes its time step from the previous band's period divided by 75.

## Open items

- The overlap at slow is 5.8 %, just above the 5 % limit of the specification, with little margin for layout. Extraction is expected to slow every band by a similar factor, which would keep the overlap, but this must be checked on the extracted ring.
- fmin at fast_hot is 467 MHz against the 500 MHz limit, and fmax at slow_cold is 1580 MHz. An extracted ring keeps fmax ≥ 1000 MHz at slow only if it runs at 0.55 of the schematic or faster, so the lower end of the expected 0.45 to 0.8 would miss it.
- Ring power at 1 GHz is 0.2 to 0.34 mW, far below the 2 mW budget. Phase noise was not simulated. L(1 MHz) ≤ −96 dBc/Hz is likely to need more power, and the ring can be scaled by widening every device and capacitor together. A first attempt at twice the size failed the testbench's consistency check in the top bands and was not pursued.
- Only `xph` and its diode use 2× the minimum length. The ring inverters are at minimum L, as explained above, so their flicker noise must be checked when the phase-noise bench exists.
- The 25 nA row is judged at the slow corner in the plan. vco_dc.sp was run at typ and slow only.
- The sign-off tool (`signoff sim signoff/fvcpll.toml vco`) was not run. Only the bench runner was used.

## Phase noise

The ring's phase noise is estimated with `python -m fvcpll.ringnoise --corner CORNER`, which finds the 1 GHz point with the loop's band fit and then calls `ring_noise()` from `fvcpll/ringnoise.py`. ngspice has no periodic noise analysis, so every figure in this section is an estimate built from simulated timing sensitivities and .noise densities at frozen points of the cycle. It is not a periodic steady-state result.

### Method

The ring runs in its core context. The bias cell is enabled and its ib_vco output feeds the ring, while its other outputs go into diode loads. The prescaler runs at ÷2, outdiv runs at ÷1 into outbuf and 150 fF, and V_CTRL is held by a source through 10 kΩ on the loop's 20 pF. The 10 kΩ is noiseless, because the noise on V_CTRL is a line of its own in the jitter budget.

One transient at the 1 GHz point gives the impulse sensitivity. After a 30 ns warm-up, 20 charge pulses of 4 ps are injected into n1, five to seven cycles apart and spread over the cycle by a van der Corput sequence. Four more pulses then go into vr, six to eight cycles apart. The pulses alternate in pairs between one and two units (3 and 6 fC on n1, 20 and 40 fC on vr). The shift that each pulse leaves is read from n1's rising edges against a grid of the settled period. All shifts are fitted together with a cubic drift, because the period still creeps by up to 0.1 ps a cycle while the slow nodes settle. The shift per charge is the timing sensitivity h(φ), which is Γ(φ)/(2π f0 q_max) and is given here in ps/fC. It is fitted with five harmonics. The kicks count as linear when the single and the double pulses give the same scale of that curve within 15 %. The three stages are drawn alike, so n2 and n3 take n1's curve shifted by their measured lag behind n1. This is an approximation for n3, which also drives the output inverter.

The noise sources come from 16 frozen points of one settled cycle. At each point n1, n2, n3 and vr are held by sources at their voltages from the transient, and the rest of the circuit takes its operating point. vco_out is held at mid-rail in place of the dividers, whose noise does not reach a ring node. The .noise output is the sum of the four held currents, each weighted by its node's h at that phase, so a device between two held nodes (a ring PMOS between its node and vr) is weighted by the difference of the two. Each device's contribution is split into its flicker generators and the rest, which is taken as white.

L(f) is (f0/f)²/2 times the sum over devices of the mean over the points of the white part squared, plus the square of the mean over the points of the flicker part. The white noise is thus weighted by the rms of h and the flicker noise by its mean, which gives the 1/f³ region. The flicker part keeps its sign over the cycle from the device's held terminals. The 1/f³ corner is the offset where the flicker part equals the white part.

### Results

| Figure | typ | slow | fast |
|---|---|---|---|
| band, V_CTRL (V) | 4, 0.596 | 5, 0.511 | 3, 0.631 |
| f0 (MHz) | 1001.2 | 1002.1 | 1000.9 |
| L(100 kHz) (dBc/Hz) | −49.9 | −49.8 | −50.4 |
| L(1 MHz) (dBc/Hz) | −76.9 | −76.5 | −77.5 |
| white part at 1 MHz (dBc/Hz) | −79.4 | −78.7 | −80.2 |
| L(10 MHz) (dBc/Hz) | −99.9 | −99.6 | −100.6 |
| 1/f³ corner (kHz) | 776 | 686 | 857 |
| h of n1, rms and mean (ps/fC) | 1.64, −0.90 | 1.83, −0.95 | 1.42, −0.80 |
| h of vr, mean (ps/fC) | −1.96 | −2.02 | −1.77 |
| single against double kicks, n1 and vr | 0.3 %, 1.3 % | 1.2 %, 1.5 % | 0.6 %, 2.0 % |
| CPU time of ring_noise() | 250 s | 148 s | 251 s |
| CPU time of the band fit | 330 s | 277 s | 303 s |

The figures in the table were made on a wider ring that is not yet in the core (12 µm and 6 µm ring inverters, a 240 µm `xph` at 12 times `xpd`, an 18 kΩ V-to-I resistor and a 1.15:1 floor), because that ring was in the tree when the runs were made. The ring in the core is still the first cut, whose figure at slow is given below. Of the CPU time, the kicked transient takes all but about 2 s.

The ring misses the specification at slow, where L(1 MHz) must be at most −96 dBc/Hz and the 1/f³ corner at most 200 kHz. L(1 MHz) is 19.5 dB too high and the corner is 3.4 times too high. The white part alone is 17.3 dB too high.

The six inverter devices of the ring together give at most 2.3 % at any offset and corner, a bound that ignores how their flicker changes sign over the cycle. The noise comes from the current that sets the ring's frequency, through vr, where 1 µA of extra current raises the frequency by about 0.2 % at typ. The largest contributors at 1 MHz at slow are listed below, with the part of each that is flicker noise.

| Device | Share at 1 MHz | Flicker part |
|---|---|---|
| `xpd` (summing diode) | 33 % | 65 % |
| bias cell `xm3` | 26 % | 25 % |
| bias cell `xm4` | 7 % | 25 % |
| bias cell `xmo4` | 6 % | 25 % |
| bias cell `xrb` | 6 % | 0 |
| `xnib` | 4 % | 48 % |
| `xnmi` | 4 % | 49 % |
| `xph` | 3 % | 64 % |

At 10 kHz, `xpd` alone gives 53 % and is pure flicker. The bias cell reaches the ring through the 10 µA floor (`xnib` and `xnmi`), and its share is 40 to 50 % at every corner because the mirror ratios do not change the relative noise of the floor current. The relative noise of the current through `xpd` is copied into vr by `xph` whatever the mirror ratio, so a wider ring at the same ratio does not help. The first-cut ring (4 µm and 2 µm inverters, `xph` at 7 times `xpd`) gave −73.6 dBc/Hz at 1 MHz and a 784 kHz corner at slow (band 6 at 0.336 V, with pulses of half the charge), only about 3 dB worse.

### Limits of the estimate

- The frozen points treat the noise at each phase as that of a circuit at rest, so the device noise is not cyclostationary within a frozen point.
- The shifts are read against a grid of the period, not against an unkicked run, to halve the CPU time. One check at typ (band 4 at 0.596 V) repeated the kicked run beside an unkicked run with the same breakpoints, in 431 CPU-s with a one-off script that is not kept. Against the unkicked run, h of n1 had an rms of 1.68 and a mean of −1.01 ps/fC, h of vr a mean of −2.07 ps/fC, and single kicks differed by up to 13 % of the peak of h. L(1 MHz) came out at −76.4 dBc/Hz and the corner at 775 kHz, so the grid reading is about 0.5 dB optimistic at 1 MHz.
- The kicked run takes its phases from a 1 ns guess of the period. Away from 1 GHz the phases bunch, and the fit of h gets worse.
- The crossings were not run.
