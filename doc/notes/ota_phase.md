# ota_phase

ota_phase is the phase loop's weak transconductor. It turns the difference between xorpd's averaged output (inp) and V_REF (inn) into a current on V_CTRL. Its transconductance gm_p is set mostly by ten rppd segments of 0.5 µm × 46 µm between two follower nodes. itrim's unit is built from the same segment, so the trim follows gm_p across corners.

## Design

Each input drives a follower node (sp for inp, sn for inn). An NMOS sink from a 5 µA diode and a wide PMOS source feed the node, and an error amplifier drives the PMOS gate so that the node sits on its input. The error amplifier has an NMOS half and a PMOS half that sum at the PMOS gate, so the node follows from below 0.2 V to above 0.96 V. The degeneration joins sp and sn, so it carries (inp − inn)/R at any common mode, and each PMOS source carries the sink current plus or minus that current. A 1 pF Miller capacitor with about 10 kΩ of rppd in series closes each follower loop near 5 MHz.

A PMOS copy of each follower source feeds a 20-unit cascoded NMOS diode. The output mirrors take 7, 10, 14 or 20 units of 1 µm × 4 µm, so g1 g0 = 00, 01, 10, 11 scale gm_p by ×0.7, ×1, ×1.4 and ×2. The inn side drives the NMOS sink on `out`, and the inp side drives a 1:1 PMOS mirror that sources into `out`, so current leaves `out` when inp is above inn. Every mirror drain is held by a regulated cascode, as in ota_freq. While en is low, a PMOS lifts the source of the NMOS output cascode to vdd, so that the cascode sees a negative Vgs and `out` carries almost no subthreshold leakage.

The follower sinks run from their own 4 µm-long diode, because an L = 1 µm sink with up to 1 V on its drain pulled 40 % more current at slow. The boosters are 3 µm × 2 µm, which holds the mirror drains about 30 mV higher than in ota_freq, because a weak-inversion unit at 125 °C needs about 4·kT/q of drain voltage.

| Port | Function |
|---|---|
| inp | vlf from xorpd |
| inn | vref |
| en | high enables, low pulls every gate line off and leaves `out` at high impedance |
| g0, g1 | gain code |
| ib | 10 µA from bias, ended in a diode NMOS |
| out | V_CTRL |

## Testbenches

Both benches drive inp through 10 kΩ and inn through 5 kΩ (both noiseless), feed ib from an ideal 10 µA and hold `out` at 0.55 V through 1 kΩ beside a 20 pF cap_cmim. You run them from the repository root, for example `python3 -m fvcpll.bench benches/ota_phase.sp --corner slow`.

benches/ota_phase.sp measures gm at each gain code from ±2 mV about 0.6 V of common mode, the output current change over V_CTRL from 0.3 to 0.8 V (iout_delta), the largest current with en low (iout_off), the common-mode range over which gm at gain code 1 stays within 10 % of its value at 0.6 V (a sweep from 0.2 to 1.0 V, so 0.2 and 1.0 mean the ends of the sweep), and the DC curve from −1.1 to +1.1 V. The DC figures are the output current relative to its value at zero input. iout_sat is the largest current of that sweep, and iout_600mv_need is gm_p·0.6 V from the slope at zero. vos_mv is the input offset at gain code 1, the output current at zero input divided by gm. With `--seed N` the same bench runs on the kit's mismatch models.

benches/ota_phase_noise.sp runs .noise at gain codes 1 and 3 and refers the output noise to the differential input through the transfer at each frequency. The flicker corner is the frequency below 1 MHz at which the noise power has doubled from its value at 1 MHz, read on a grid of 20 points a decade.

## Results

The figures come from the schematic with junction areas and estimated wire loads. The CPU time is the user time of the ngspice run.

| benches/ota_phase.sp | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gm_c0_us | 4.18 | 3.70 | 4.76 | 4.00 | 4.66 |
| gm_c1_us (6.0 µS) | 5.97 | 5.29 | 6.80 | 5.72 | 6.64 |
| gm_c2_us | 8.35 | 7.39 | 9.52 | 8.00 | 9.22 |
| gm_c3_us | 11.93 | 10.55 | 13.60 | 11.43 | 13.11 |
| cm_lo_v, cm_hi_v (0.2 to 0.8·V_DD) | 0.2, 1.0 | 0.2, 0.96 | 0.2, 1.0 | 0.2, 1.0 | 0.2, 0.96 |
| diff_lin_mv (≥ 300) | 1005 | 775 | 895 | 800 | 925 |
| iout_delta_na, code 0, 1, 2, 3 | 0.8, 1.2, 1.7, 2.7 | 2.9, 3.8, 5.2, 7.7 | 0.7, 1.0, 1.5, 2.4 | 3.5, 5.3, 8.1, 12.8 | 12.7, 17.3, 24.0, 34.5 |
| iout_off_na | 0.02 | 2.2 | 0.02 | 0.001 | 6.8 |
| power_uw | 75.7 | 68.3 | 86.9 | 62.5 | 79.5 |
| CPU time | 5.9 s | 5.0 s | 5.5 s | 8.8 s | 5.2 s |

The DC curve at gain code 1, in µA, is antisymmetric to within 1 nA up to ±0.6 V and 8 nA in saturation at every corner, so one value serves for both signs.

| Input | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ±0.1 V | ±0.597 | ±0.529 | ±0.680 | ±0.572 | ±0.664 |
| ±0.3 V | ±1.795 | ±1.590 | ±2.046 | ±1.717 | ±1.998 |
| ±0.6 V | ±3.615 | ±3.202 | ±4.120 | ±3.476 | ±4.038 |
| gm_p·0.6 V | 3.582 | 3.173 | 4.082 | 3.430 | 3.983 |
| saturation (±1.1 V) | ±6.97 | ±6.20 | ±8.14 | ±6.05 | ±8.11 |

gm_p is not 1/R alone. An operating point at each corner of the ten segments alone (1 V across them) gives 1/R = 4.26, 3.80, 4.77, 3.91 and 4.63 µS at typ, slow, fast, slow_cold and fast_hot, so gm_c1·R is 1.40, 1.39, 1.43, 1.46 and 1.43. An operating point at typ with 0.1 V of input shows why. The follower sinks carry 7.8 µA, not the 5 µA of their diode, because their drains sit 0.3 to 0.4 V above the diode (0.22 V), and their output conductance (2.9 µS) adds to the current that each follower source must supply. With the copies' own drain-voltage error of about 4 %, `out` then carries (1/R + g_ds/2)·v, about 1.4/R. Because the ratio moves by only ±2.5 % over the five corners, itrim's LSB still lies in its window, but gm_p follows R and the sinks' output conductance together.

### Offset

Ten mismatch samples at typical (`--seed 1` to `--seed 10`, 6 to 8 s each) gave vos_mv of −3.9, 22.3, 40.2, −2.6, 8.2, −24.6, 4.7, −16.5, −5.8 and 24.0 mV. The mean is 4.6 mV and σ is 19.7 mV, which is 11.8° of angle at 1.2 V. gm at gain code 1 stayed within 5.83 to 6.04 µS. Nominal devices give −0.07 mV. The same seeds on the cell before the leakage pull-up was added drew other samples (the added device moves the random sequence) and gave σ = 13.8 mV, so σ over all 20 samples is 17.1 mV.

### Noise

| benches/ota_phase_noise.sp | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| noise_c1_1mhz_nv (≤ 90 at slow) | 446 | 496 | 407 | 414 | 583 |
| noise_c1_100khz_nv | 594 | 674 | 530 | 581 | 734 |
| flicker_corner_c1_khz (≤ 50) | 63 | 71 | 56 | 89 | 45 |
| noise_c3_1mhz_nv | 385 | 432 | 352 | 358 | 538 |
| flicker_corner_c3_khz | 71 | 71 | 63 | 89 | 45 |
| CPU time | 1.7 s | 1.5 s | 2.4 s | 1.5 s | 1.6 s |

The first cut's bench read its 1 MHz figure one grid point high (1.12 MHz, because the grid's 1 MHz point lies a rounding error below 1e6), which gave 432 in place of 446 nV/√Hz at typical and 479 in place of 496 at slow. This bench compares against 0.99999 MHz, and a single-frequency .noise run at 1 MHz gives the same 446 nV/√Hz.

The transfer is not flat at 1 MHz. An .ac run at slow with `out` held by a source gave 5.29 µS at 10 kHz and 6.53 µS with +7.4° of phase at 1 MHz, so the output noise current at 1 MHz is 496 nV/√Hz × 6.53 µS, not × 5.29 µS. The copies pass on the follower nodes' capacitive currents with the resistor's current, which is the likely cause. This was not separated further.

A .noise run at slow, gain code 1 and 1 MHz with the contribution of each device gave the split below, grouped by function and referred to the input.

| Devices | Share of the noise power | Referred to the input |
|---|---|---|
| PMOS output mirror and its cascodes | 29.1 % | 268 nV/√Hz |
| follower sources (Xmfp, Xmfn) | 15.8 % | 197 nV/√Hz |
| PMOS copies (Xcop, Xcon) | 14.9 % | 192 nV/√Hz |
| NMOS output units and switches | 14.4 % | 188 nV/√Hz |
| follower sinks and their diode | 9.5 % | 153 nV/√Hz |
| 20-unit diodes and their cascodes | 7.3 % | 134 nV/√Hz |
| error amplifiers, both followers | 6.2 % | 123 nV/√Hz |
| boosters | 1.6 % | 63 nV/√Hz |
| degeneration | 0.9 % | 46 nV/√Hz |

Every device in the signal path runs in weak inversion at 2.5 to 5 µA, so its noise is close to the shot noise of its current. About a fifth of the noise power at 1 MHz is induced gate noise, mostly of the wide devices.

## Crossings

`make crossings` runs benches/ota_phase.sp at the four crossings defined in fvcpll/bench.py. Each row below is one run of `build/venv/bin/python -m fvcpll.bench benches/ota_phase.sp --corner CROSSING` on the cell described here. The row asks that the output stay linear over ±0.3 V, deliver gm_p·0.6 V at ±0.6 V, and keep gm within 10 % from 0.2 V to 0.8·V_DD of common mode (0.912 V at 1.14 V). The noise bench was not run at the passive crossings.

| Crossing | gm_c1_us | diff_lin_mv (≥ 300) | +0.6 V against gm_p·0.6 V (µA) | cm_lo_v, cm_hi_v | iout_delta_na, code 3 | iout_off_na | power_uw | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 5.72 | 800 | 3.476, 3.430 | 0.2, 1.0 | 12.8 | 0.001 | 62.5 | 8 | yes |
| fast_hot | 6.64 | 925 | 4.038, 3.983 | 0.2, 0.96 | 34.5 | 6.8 | 79.5 | 4 | yes |
| slow_rbcs | 6.14 | 740 | 3.712, 3.684 | 0.2, 0.94 | 7.7 | 2.2 | 68.3 | 5 | yes |
| fast_rwcs | 5.91 | 885 | 3.597, 3.545 | 0.2, 0.92 | 2.4 | 0.02 | 74.1 | 8 | yes |

slow_cold and fast_hot repeat the columns of the results table. gm_p at gain code 1 stays within −4.7 % and +10.7 % of 6.0 µS. The upper common-mode limit comes within 8 mV of 0.8·V_DD at fast_rwcs, the smallest margin of any corner run.

## Why 90 nV/√Hz is out of reach in this form

The stage is class A. To deliver gm_p·0.6 V at ±0.6 V, each output branch must carry at least gm_p·0.3 V (1.8 µA at gain code 1) at zero input. A device carrying I adds a noise current of 4kTγ·I/V_eff, with V_eff = I/gm, and the regulated mirror drains at 0.17 to 0.19 V (needed for V_CTRL down to 0.3 V) leave V_eff at about 0.09 V at best. At 125 °C and 6 µS that is at least 90 nV/√Hz from each output device, or about 128 nV/√Hz from the two output devices alone, before any mirror ahead of them. Lowering R and raising the current lowers the degeneration's own noise but leaves this floor, because it depends on the output current and gm_p only. The error amplifiers add another 123 nV/√Hz.

The target therefore needs one of two things:

- A class-AB stage whose quiescent current is far below its peak. A push-pull follower on the inp side alone, with its sink current set from a copy of its source current (for example I_N = I_0 − k·I_P), mirrored straight onto `out`, and with the inn side kept class A, would leave the resistor, both error amplifiers and four devices at the quiescent current. For four such devices to stay under about 50 nV/√Hz the quiescent current must be near 50 nA, and the error amplifiers need about four times their present 2 µA each. The follower loop must then stay stable over a 70:1 range of source current, and the Miller capacitor's current must be kept out of the copies. The prototypes under Attempts reached 128 to 206 nV/√Hz at typ, slow, fast and slow_cold (257 at fast_hot) with DC figures close to the present cell's at about half the power, but their follower loops peak between 1 and 10 MHz at one corner or another, and their quiescent current moves 12:1 over the corners.
- A larger gm_p with gm_f and C_C scaled together. Class-A noise falls as 1/√gm_p, so at the present structure (496 nV/√Hz at slow) 90 nV/√Hz needs about 30 times the gm_p, which is not practical.

## Attempts

Each attempt is a copy of the cell with the change named, run with both benches at slow, and at the other corners where a row names them. None was kept.

| Attempt | Noise at 1 MHz, code 1 | Other figures | Outcome |
|---|---|---|---|
| Five segments and 10 µA followers (Xpnl doubled, Xmfp and Xmfn 80 µm), the copies at half ratio | 560 nV/√Hz (649 at 100 kHz, corner 32 kHz) | gm_c1 5.00 µS and 5.15 µS at 1 MHz, iout_delta 7.0 nA at code 3, 89 µW | The output noise current fell by 11 % (2.88 against 3.24 pA/√Hz), but the transfer at 1 MHz fell more, and gm_p dropped 5 % |
| PMOS output mirror 4 µm × 4 µm for a lower gm/ID | 503 nV/√Hz, 581 at code 3 | iout_delta 22.0 nA at code 3 | A strong-inversion mirror needs more than the 0.19 V that its regulated drain leaves, which is the likely reason that its noise did not fall and that V_CTRL moved its current |
| The same with every NMOS gain unit and diode at L = 8 µm | 504 nV/√Hz, 604 at code 3 | iout_delta 26.0 nA at code 3 | As above |
| Follower sink diode fed 3 µA in place of 5 µA (Xpnl three units) | 436 nV/√Hz (398 at typ, 369 at fast) | gm_c1 4.81 µS at slow and 5.43 µS at typ, saturation ±4.81 µA at slow against 2.89 µA needed, 49.6 µW | Every device in the path carries about the sink current, so the noise fell with it, but gm_p lost part of the sinks' output conductance and fell 9 %, and restoring it with fewer segments would move itrim's unit too |
| Class AB on the inp side: the follower sink driven from a diode that carries I_0 − k·I_P (I_0 = 5 µA, k = 50, about 0.1 µA each at rest), both currents copied ×1.4 straight onto `out` through the existing regulated cascodes, gain code 1 only, the inn side unchanged | 155 nV/√Hz at typ and 200 at slow, flicker corner 16 and 25 kHz | gm 4.65 µS at zero input, +1.74 and −1.33 µA at ±0.3 V, offset −12 mV at typ and −31 mV at slow, 43 µW | The sink copy carried only 1.08 times the sink in place of 1.4, because its drain sat at 0.22 V against 0.45 V on the sink, and lengthening both to 8 µm changed little |
| The same with the sink behind a regulated cascode like the output's (so both drains sit at 0.22 V) and every original and copy in 10 µm fingers (5 against 7) | 152 nV/√Hz at typ and 200 at slow, flicker corner 16 and 25 kHz | gm 5.85 µS at typ and 5.20 µS at slow, ±3.51 and −3.56 µA at ±0.6 V at typ, diff_lin 775 mV, offset −4.6 mV at typ and −5.5 mV at slow, cm_hi 0.94 V at slow, 44 µW | The DC figures are close to the class-A cell's at half the power, and narrow-width effects in weak inversion had cost 14 % with 8 µm against 10 µm fingers. The follower loop of the class-AB side peaks, though: at slow its transconductance is 10.7 µS with +60° of phase at 1 MHz against 5.2 µS at DC, so its output noise current (2.1 pA/√Hz) is only 1.5 times below the class-A cell's (3.2), and the error amplifier of that side gives 57 % of the noise. A k-path five times faster (0.5 µm long devices) left the 1 MHz figure at 11.0 µS, so the likely cause is the 1 pF Miller capacitor's current, which the source's channel carries and the copy passes on (ωC_C at 1 MHz is 6.3 µS, in quadrature). With C_C at 0.25 pF the transfer was flat to 1 MHz (5.69 µS, +4°) and the noise read 237 nV/√Hz at slow (1.35 pA/√Hz at `out`, 2.4 times below the class-A cell), but the transfer then peaked at 33 µS near 3 MHz, which shows a small phase margin, and 40 or 100 kΩ in series with it did not remove that peak. The compensation has to keep the capacitor's current out of the copies without that peak, and the gain code, the leakage and the corners are still to be done |
| A full class-AB cell on that pattern: units of 3 µm × 1 µm, seven in the source, the sink and its diode, the gain code by 7, 3, 7 and 3 switched units on each side (so gm_p = (10/7)/R at gain code 1), C_C 0.25 pF, the inn side and both error amplifiers unchanged | 149, 206, 129, 128 and 257 nV/√Hz at typ, slow, fast, slow_cold and fast_hot, flicker corner 14 to 20 kHz | gm_c0 to gm_c3 4.23, 6.04, 8.46 and 12.08 µS at typ, iout_delta 0.17 nA at typ and 1.4 nA at slow (code 3), iout_off 2.6 nA at slow and 11.4 nA at fast_hot, offset −2.2 to −6.7 mV, 36 to 50 µW, +0.6 V delivers 95 to 98 % of gm_p·0.6 V at typ, fast and slow_cold | The quiescent current runs from 0.05 µA at slow_cold to 0.62 µA at fast_hot, because the sink's diode sits at 15 mV at fast_hot. The transfer at slow is 5.29 µS at 1 MHz but peaks to 6.9 µS near 3 MHz, and at fast_hot it peaks sharply near 6 MHz. The zero resistor was varied from 10 to 400 kΩ and C_C from 0.12 to 1 pF, and every setting left a peak between 3 and 10 MHz at one corner or another, because the source's gm at rest (and with it the zero that the Miller capacitor leaves) moves with the quiescent current. A stable class-AB cell needs a quiescent current held within a narrow range and a compensation designed for it. The cell was not kept |

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| 162.5 nA on `out` with en low at fast_hot, 22.5 nA at slow | The NMOS output cascode, with its gate at 0 V and its source near 0.08 V, leaked 94 nA at ff and 125 °C, and the gain units below it passed that on | A 1 µm × 1 µm PMOS lifts the cascode's source to vdd while en is low, which gave 6.8 nA at fast_hot and 2.2 nA at slow with no other figure moved by more than 0.15 mV of offset |
| The noise figure read 432 nV/√Hz at typical in the first cut | The 1 MHz point of the grid was missed by a rounding error, so the bench read 1.12 MHz | The bench compares against 0.99999 MHz |

## Unmet

- The input noise is 496 nV/√Hz at slow against 90 nV/√Hz, and the flicker corner is 56 to 89 kHz against 50 kHz except at fast_hot. The reason and the two remedies are given above.
- At fast_hot the output changes by 34.5 nA over V_CTRL at gain code 3. fast_hot is not a sign-off corner. The leakage with en low is now 6.8 nA there (Design failures met).
- gm_p is about 1.4/R rather than 1/R, and about a quarter of it comes from the follower sinks' output conductance, which does not follow R. Cascoded or degenerated sinks would remove it, but the sinks have only 0.2 V of drain voltage at the bottom of the common-mode range.
- The input offset σ is 19.7 mV from ten samples at typical (17.1 mV over 20). No sample was run at the other corners, and the offset's movement with common mode was not measured.
- The follower loops were checked for stability by one ±50 mV step at typical on an intermediate version. No bench has a transient or loop-gain case, so stability at the other corners has not been shown.
- The benches load `out` with a 20 pF capacitor and a holding source, not with the vctrl cell.

## Enable

ota_phase now stays biased whenever ib flows, and en only steers the two output currents. With en high both currents reach `out` as before. With en low the source current goes to vss through a copy of the output switch, the sink current is drawn from an internal node held near the middle of V_CTRL, and `out` is left at high impedance. The steering is described together with ota_freq's in doc/notes/ota.md (Enable), which also lists the off-nominal cases. The port table above still says that en low pulls every gate line off, which no longer holds.

benches/ota_phase.sp now ends with an enable transient. It applies 0.2 V of input at gain code 1, holds `out` at 0.55 V through the 1 kΩ beside the 20 pF, and raises en at 200 ns in 0.5 ns. en_settle_ns is the time from en's 50 % point until the current in the holding source stays within 10 % of its DC value (limit 100 ns), and en_wrong_pct is its largest wrong-sign current over the DC value (limit 5 %).

The rows marked before come from the previous cell through the same testbench (a copy in build/enable/before, run through the runner's own function). The other rows come from `build/venv/bin/python -m fvcpll.bench benches/ota_phase.sp --corner C`, and the noise from `build/venv/bin/python -m fvcpll.bench benches/ota_phase_noise.sp --corner C`.

| ota_phase | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| en_settle_ns, before | 721 | 827 | 585 | 978 | 579 |
| en_settle_ns | 29.7 | 30.4 | 27.0 | 39.5 | 26.4 |
| en_wrong_pct, before | 3.8 | 31.2 | 3.7 | 49.4 | 48.7 |
| en_wrong_pct | < 0.001 | 0 | < 0.001 | < 0.001 | 0 |
| iout_off_na, before | 0.023 | 2.2 | 0.023 | 0.0013 | 6.8 |
| iout_off_na | 0.004 | 0.086 | 0.007 | 0.0004 | 0.14 |
| iout_delta_na, code 0, 1, 2, 3, before | 0.8, 1.2, 1.7, 2.7 | 2.9, 3.8, 5.2, 7.7 | 0.7, 1.0, 1.5, 2.4 | 3.5, 5.3, 8.1, 12.8 | 12.7, 17.3, 24.0, 34.5 |
| iout_delta_na, code 0, 1, 2, 3 | 0.8, 1.1, 1.5, 2.2 | 2.1, 2.9, 4.1, 6.5 | 1.0, 1.2, 1.6, 2.1 | 3.4, 5.3, 8.0, 12.8 | 12.4, 16.7, 23.0, 33.0 |
| vos_mv, before | −0.07 | −0.22 | −0.07 | −0.02 | −0.22 |
| vos_mv | −0.06 | −0.20 | −0.06 | 0.00 | −1.22 |
| power_uw, before | 75.7 | 68.3 | 86.9 | 62.5 | 79.5 |
| power_uw | 106.3 | 95.8 | 121.8 | 88.6 | 110.1 |
| noise_c1_1mhz_nv | 446 | 496 | 407 | 414 | 584 |

gm at every gain code, the common-mode range, the linear range, the DC curve and the noise change by less than 0.3 %. The crossings slow_rbcs and fast_rwcs give en_settle_ns 24.4 and 39.4. The offset at fast_hot moved by 1 mV (about 7 nA at the output), probably from the leakage of the new switches at 125 °C, which was not separated. The dump holder accounts for the extra 31 µW, and it carries 20 µA because at 10 µA a saturated output at gain code 3 took 104 ns to appear at fast.
