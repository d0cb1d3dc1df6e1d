# ota_freq

ota_freq is a folded transconductor whose input pair runs at the current density of the bias cell's own beta-multiplier devices, so that gm_f follows 1/R of the rppd like gm_p of ota_phase. The pair is large and its signal current is divided down by about 16.3 in NMOS unit mirrors, which keeps the output devices' current, and with it their noise, small. The output stage, the gain code and the enable are those of the first cut (see the note on ota_freq and ota_phase), with new unit sizes.

## Design

**Bias.** `ib` (10 µA from the bias cell's `ib_of`) ends in an NMOS diode of 20 µm × 2 µm, which is the unit of every NMOS source in the cell. The tail carries 32 × ib, and each pair device is 512 µm × 2 µm, so the pair has 16 times the W/L and 16 times the current of the core's K device (xm2, 16 µm × 1 µm at 10 µA). Its gm therefore follows the core's, and the core's gm is set by its resistor. The pair sits in weak to moderate inversion at about 0.63 µA per square.

**Fold.** Each pair drain (`ap`, `an`) is fed by a PMOS top source of 144 µm × 2 µm on about 0.6 kΩ of rppd, and the difference between the top current and the half tail is the fold current (9.3 µA a side at typ). It flows through a PMOS cascode into a 163-unit NMOS diode. The fold is a small difference of two large currents (about 179 µA against 170 µA at typ), so the top sources are not mirrored from `ib` directly. A replica half (a tail and a pair at one sixteenth, a top source at one eighth) carries the tail's drain-voltage dependence on the input common mode into the top gate line `pt`. The replica fold is regulated like the main ones, and its current is copied through a small NMOS and PMOS mirror onto `pt` against a 1.5 µA sink, so `pt` settles where the replica fold carries that sink's current. The top gates (about 4 pF) on `pt` set the dominant pole of this loop.

**Regulated fold nodes.** A PMOS common-source booster (20 µm × 2 µm at 10 µA) holds each fold node about 0.5 V below vdd by driving the fold cascode's gate. Without it the pair's drain conductance took 17 % to 28 % of the signal from the fold (see the failures below). The replica fold node `ar` has an identical booster, so it sits within 1 mV of `ap` at every corner.

**Division and output.** The sink path mirrors the `ap`-side diode to 7, 10, 14 or 20 units of 0.2 µm × 4 µm on `out`, so gm_f at gain code 1 is gm of a pair device times 10/163. The source path mirrors the `an`-side diode with four times as many units (28, 40, 56, 80) into a 4:1 PMOS mirror, so the PMOS diode's noise enters at a quarter. Every mirror drain is held by the first cut's regulated cascodes. The OTA sources current into `out` when `inp` is above `inn`.

**Enable.** With `en` low the `ib` line, both NMOS mirror gates and the sink cascode gate are pulled to vss, and the top gate line, the booster load line, the PMOS mirror and both PMOS cascode gates are pulled to vdd.

| Port | Function |
|---|---|
| inp, inn | vf and vr, from the FVC hold buffers |
| en | high enables, low leaves `out` at high impedance |
| g0, g1 | gain code, ×0.7, ×1, ×1.4, ×2 for g1 g0 = 00, 01, 10, 11 |
| ib | 10 µA from the bias cell's `ib_of`, ended in a diode NMOS |
| out | V_CTRL |

## Testbenches

`benches/ota_freq.sp` takes `ib` from an instance of the bias cell, whose other outputs end in 2 µm × 1 µm diodes. The inputs are driven through 200 Ω (noiseless) about 0.6 V, and `out` is held at 0.55 V through 1 kΩ beside a 20 pF cap_cmim. A reference rppd of the bias resistor's size (1 µm × 31 µm) carries an ideal 10 µA, and `rsheet_ratio` is its value divided by its value at typ (8.0344 kΩ). `gmr_c1` is gm_f at code 1 times that resistance, so it stays constant where gm_f follows 1/R, and `gm_c1_rtyp_us` is gm_f scaled to the typical sheet. The common-mode range is where gm at code 1 stays within 10 % of its value at 0.6 V, the linear range (`diff_lin_mv`) is where the incremental gm stays above 90 % of its value at zero, and `iout_delta` is the largest change of output current over V_CTRL from 0.3 to 0.8 V. `vos_mv` is the differential input that gives zero output current. The DC curve splits the input symmetrically about 0.6 V, and `isat` is taken at ±400 mV. `cm_step` is the output current's response to a 100 mV common-mode step with 1 ns edges, and `en_settle_us` and `en_charge_fc` give the settling to 1 nA and the charge delivered to `out` after `en` rises.

The main testbench's noise sweep has 50 points a decade. `benches/ota_freq_noise.sp` runs .noise at 1 MHz and 10 kHz and refers the noise of each device group to the input. Run either deck with `python3 -m fvcpll.bench DECK --corner CORNER`, and add `--seed N` for a mismatch sample. The CPU time below is ngspice's user and system time for the whole deck.

## Results

`python3 -m fvcpll.bench benches/ota_freq.sp --corner CORNER`:

| Figure | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ib_ua, from the bias cell | 10.27 | 12.07 | 9.64 | 6.30 | 16.83 |
| fold_ua | 9.26 | 10.89 | 8.72 | 5.20 | 15.59 |
| gm_c0_us | 146.7 | 120.9 | 181.3 | 119.6 | 172.5 |
| gm_c1_us (210 µS at typ) | 209.7 | 172.7 | 259.2 | 171.0 | 245.6 |
| gm_c2_us | 293.9 | 241.8 | 363.2 | 239.5 | 341.6 |
| gm_c3_us | 420.3 | 345.6 | 519.2 | 342.4 | 485.2 |
| rsheet_ratio | 1 | 1.121 | 0.893 | 1.089 | 0.918 |
| gmr_c1 | 1.685 | 1.555 | 1.860 | 1.496 | 1.812 |
| gmr_c1 against typ | 0 | −7.7 % | +10.3 % | −11.2 % | +7.5 % |
| noise_1mhz_nv (≤ 6 at slow) | 4.30 | 5.70 | 3.33 | 4.12 | 5.25 |
| flicker_corner_khz (≤ 50) | 43.7 | 43.7 | 43.7 | 36.3 | 50.1 |
| noise_10khz_nv | 10.29 | 13.69 | 8.00 | 9.07 | 13.52 |
| cm_lo_v, cm_hi_v (0.4 to 0.75 V) | 0.36, 0.94 | 0.36, 0.78 | 0.36, 0.96 | 0.40, 0.86 | 0.30, 0.78 |
| diff_lin_mv | 5 | 7.5 | 4 | 3.5 | 6.5 |
| iout_delta_na, code 0, 1, 2, 3 | 0.10, 0.16, 0.27, 0.50 | 0.83, 1.07, 1.53, 2.52 | 0.08, 0.13, 0.23, 0.43 | 0.07, 0.11, 0.18, 0.32 | 3.8, 5.1, 7.5, 11.6 |
| iout_off_na, en low | 0.385 | 4.37 | 0.0112 | 0.000647 | 90.7 |
| vos_mv, no mismatch | −0.002 | 0.000 | −0.003 | −0.001 | 0.065 |
| gm_bw_mhz (−3 dB) | 15.8 | 15.8 | 14.1 | 15.8 | 14.1 |
| gm_phase_1mhz_deg | −6.1 | −7.0 | −6.7 | −6.7 | −7.9 |
| cin_pf, at `inp` | 3.43 | 3.63 | 3.44 | 3.03 | 4.03 |
| cm_step_peak_na | 494 | 305 | 534 | 499 | 297 |
| cm_step_settle_us, to 1 nA | 0.24 | 0.32 | 0.28 | 0.39 | 0.35 |
| en_settle_us, to 1 nA | 1.63 | 1.73 | 1.51 | 2.18 | 1.48 |
| en_charge_fc | −16.2 | −49.0 | 2.2 | −59.2 | −19.7 |
| power_uw, without ib | 524 | 582 | 526 | 282 | 849 |
| CPU time | 26.1 s | 23.4 s | 25.2 s | 28.5 s | 26.2 s |

The code ratios at typ are 0.699, 1, 1.401 and 2.004. The AC response shows no peaking at any corner (`gm_peaking` = 1). With gain code 3 at slow, ota_freq now changes its output by 2.5 nA over V_CTRL, against 5.7 nA in the first cut, so the V_CTRL total of the README falls from 17.7 nA to about 14.5 nA.

### DC curve

The current in µA at gain code 1 against the differential input, from the same runs. The curve is linear to about ±5 mV. Beyond that one fold empties, and the other side alone goes on rising slowly until the pair has switched completely. The positive end is set by the PMOS output branch, so the saturation is not symmetric.

| Input | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| +5 mV, −5 mV | 1.035, −1.032 | 0.859, −0.859 | 1.093, −1.089 | 0.654, −0.653 | 1.198, −1.237 |
| +10 mV, −10 mV | 1.208, −1.204 | 1.394, −1.395 | 1.176, −1.171 | 0.701, −0.700 | 2.108, −2.164 |
| +20 mV, −20 mV | 1.307, −1.302 | 1.499, −1.500 | 1.286, −1.281 | 0.767, −0.765 | 2.475, −2.550 |
| +50 mV, −50 mV | 1.514, −1.508 | 1.696, −1.699 | 1.518, −1.510 | 0.939, −0.937 | 2.765, −2.867 |
| +100 mV, −100 mV | 1.921, −1.911 | 2.059, −2.070 | 1.989, −1.978 | 1.294, −1.289 | 3.050, −3.396 |
| isat_p_ua, isat_n_ua (±400 mV) | 3.08, −5.04 | 2.68, −5.35 | 3.25, −5.25 | 2.58, −3.64 | 3.26, −7.00 |

### Noise by device group

Input-referred noise in nV/√Hz from `python3 -m fvcpll.bench benches/ota_freq_noise.sp --corner CORNER` (CPU time 1.5 to 2.5 s). The groups add in power. The sink path is the gain-code-1 sink units and their diode, the source path is the source-path units, their diode and the PMOS mirror.

| Group, at 1 MHz | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| total | 4.30 | 5.70 | 3.33 | 4.12 | 5.25 |
| input pair | 2.64 | 3.36 | 2.09 | 2.51 | 2.94 |
| top sources and their resistors | 1.65 | 2.17 | 1.26 | 1.65 | 1.84 |
| sink path | 1.68 | 2.21 | 1.29 | 1.60 | 2.00 |
| source path | 2.09 | 2.79 | 1.60 | 2.00 | 2.33 |
| fold-node boosters and their loads | 0.93 | 1.51 | 0.60 | 0.78 | 1.96 |
| everything else | 0.84 | 1.25 | 0.73 | 0.87 | 1.48 |

At 10 kHz the total is 10.3, 13.7, 8.0, 9.1 and 13.5 nV/√Hz, and the pair (5.4 to 8.7) and the top sources (3.8 to 6.7) lead. At fast_hot the boosters' flicker (6.1 nV/√Hz at 10 kHz) puts the corner at 50.1 kHz.

### Mismatch

Ten samples at typ, `python3 -m fvcpll.bench benches/ota_freq.sp --corner typ --seed N` for N = 1 to 10 (the kit's mismatch models in the bias cell and the OTA, 298 s of CPU in all), gave these offsets in mV: 0.257, −0.028, −0.150, −0.067, 0.371, −0.007, −0.041, −0.223, −0.030 and 0.539. Their standard deviation is 0.24 mV against the 0.5 mV allowed for the pair. gm_c1 ranged from 197.6 to 214.1 µS (σ 5.8 µS, 2.8 %), and the noise at 1 MHz from 4.23 to 4.56 nV/√Hz.

## Design failures met

Each row is a state of the second cut, in order. Its figures come from the two testbenches above run on that state (typ, slow and fast, and the crossings where named), and the current splits from operating-point and .noise runs of the same state. Those states are not kept.

| Failure | Cause | Change |
|---|---|---|
| gm_f 157 µS at typ where the pair's gm (2.56 mS) and a 10/120 division promised 213 µS (pair of 192 µm × 1 µm at 12 × the K device, operating point at typ) | The fold cascode's input resistance (about 2.7 kΩ at 14 µA) is not small against the pair's drain resistance, so about a quarter of the signal stayed in the pair's drain conductance | More output units first (10/84), which gave 216 µS but a gm_f·R spread of −13 % (slow) to +17 % (fast), 8.2 nV/√Hz at slow and an 80 kHz flicker corner, because the lost fraction changes with the corner |
| The same spread with an L = 2 µm pair | The fold cascode's input resistance still took 21 % of the signal at typ, 28 % at slow and 17 % at fast | A PMOS common-source booster on each fold node. The pair then delivers 101 % of gm/2 to the fold at typ, slow and fast |
| 8.1 nV/√Hz at slow with 1 µA boosters | The booster's own noise moves the fold node, and the pair's drain conductance turns that into fold current (2.7 nV/√Hz a booster, 1.9 a load) | Boosters at 10 µA, and the pair and tail raised from 24 × ib to 32 × ib with a 166-unit division (5.78 nV/√Hz at slow) |
| Fold current 8.3 µA at slow against 12 µA at typ | The boosters held the fold nodes 0.38 V below vdd at slow, which left the top sources near triode | A narrower booster (fold nodes about 0.5 V below vdd) |
| gm_f fell to 150 µS at slow | The lower fold node pushed the fold cascode's gate to 0.12 V, and the booster loads went into triode | Fold cascodes of 40 µm × 0.5 µm for a lower Vsg |
| 6.09 nV/√Hz at slow | The PMOS output device (2 µm × 4 µm) was the largest single source | 1 µm × 4 µm, 5.95 nV/√Hz. 1 µm × 8 µm together with a 2 µA replica sink ran out of headroom (8.6 nV/√Hz and 1.4 µA of positive saturation at slow) |
| Upper common mode 0.72 V at fast_hot, where the fold fell from 12.8 to 4.8 µA at 0.78 V | The first replica closed its loop through an NMOS follower, whose Vgs falls with temperature while the top resistor drop rises with ib, so the replica's drain sat 0.17 V below the fold nodes and its pair lost its drain voltage first | The replica fold regulated like the main ones and copied onto `pt` by a current mirror, which put `ar` within 1 mV of `ap` and gave 0.78 V |
| A 1 µm pair with the boosters spread −12.3 % (slow_cold) to +10 % and had a 63 to 89 kHz flicker corner | The tracking error is the pair's own, not its length's, and the smaller area doubles the flicker | The 2 µm pair kept |
| A larger fold (2 µA sink, 14.3 µA at typ) gave 6.25 nV/√Hz at slow, and 1.75 µA gave 5.97 | The output devices' noise grows with their current | The 1.5 µA sink kept (9.3 µA fold, 5.75 nV/√Hz at slow) at the cost of the linear range. The division then went from 166 to 163 units for 209.7 µS at typ |
| Flicker corner 50.1 kHz at fast_hot | The boosters' flicker (6.1 nV/√Hz at 10 kHz referred to the input) moves the fold nodes | Boosters of 40 µm × 4 µm gave 45.7 kHz, but their gate capacitance on the fold nodes made the booster loops ring (gm peaking of 1.9 to 4.0 and a common-mode step still ringing after 2 µs), so the 20 µm × 2 µm boosters were kept |

## Unmet

- gm_f·R spreads from −11.2 % (slow_cold) to +10.3 % (fast) of typ, against about ±10 %. An operating point of the bias cell alone at each corner gives gm·R of the core's K device from −6.6 % (slow) to +8.8 % (fast) and −3.6 % at slow_cold, and `ib_of` 6 % below the core's current at slow_cold (6.30 against 6.69 µA, against 2.6 % at typ), which the pair inherits.
- The linear range is only ±3.5 mV (slow_cold) to ±7.5 mV (slow), against ±19.5 mV in the first cut, because the fold was cut to meet the noise. gm_f is 10 % down at those inputs, which lie inside the 4.5σ FVC offset (about 5 mV) that lock can leave at the input. The phase-domain model should fit the DC curve above with a knee, not with a tanh of the first cut's width.
- The lower common mode is exactly 0.40 V at slow_cold.
- The flicker corner is 50.1 kHz at fast_hot, against 50 kHz (43.7 kHz at slow).
- At fast_hot the output changes by 11.6 nA at code 3 and leaks 90.7 nA with en low (first cut 30.4 and 166 nA). fast_hot is not a signoff corner.
- The input capacitance at `inp` is 3.0 to 4.0 pF, and the pair's gate area is ten times the first cut's, so the FVC hold buffers drive more load.
- The OTA draws 0.52 mW at typ (0.85 mW at fast_hot), against 0.16 mW in the first cut. Both OTAs together draw about 0.60 mW at typ, on the plan's 0.6 mW guide.
- The gm response lags by 6.1° to 7.9° at 1 MHz, mostly from the source path's NMOS diode and PMOS mirror, and the loop model should carry it.
- The booster loops have no compensation of their own. The AC response shows no peaking and the common-mode step settles at every corner, but a booster of four times the gate area made them ring, so their margin is small and any change at the fold nodes must be checked with `gm_peaking` and `cm_step_settle_us`.
- The mismatch run covers typ only, ten samples.
- The testbenches load `out` with a 20 pF capacitor and a holding source, not with the vctrl cell.
