# ota_freq and ota_phase

## ota_freq

An NMOS input pair is folded through PMOS common-gate devices into two cascoded NMOS diodes, and each diode is mirrored to the output in units of 1 µm × 4 µm. The unit count on the output side sets the gain code (7, 10, 14 or 20 units against a 40-unit diode), so g1 g0 scales the gain by ×0.7, ×1, ×1.4 and ×2. The input side's diode is mirrored to an NMOS sink on `out`, and the other side's diode drives a 1:1 PMOS mirror that sources into `out`, so current leaves `out` when inp is above inn.

The pair runs at 40 µA a side in weak inversion (gm near 4·gm_f), and the fold carries 5 µA, so the output branches carry 1.25 µA at gain code 1. The small fold is the current division. It keeps the output quiescent current low, which makes the output resistance easy to reach, but it also limits the linear range to about ±20 mV. The two top PMOS sources and their diode sit on rppd resistors of about 1.5 kΩ (70 mV at 45 µA), which takes most of their noise out of the input-referred figure.

Every mirror drain is held by a regulated cascode. On the NMOS side a common-source booster holds the drains near 0.17 V (typical), which leaves the cascode in saturation at V_CTRL = 0.3 V. On the PMOS side an NMOS follower shifts the drain down and a PMOS common-source stage drives the cascode gate, which holds the drain one PMOS Vsg less one NMOS Vgs below vdd (about 0.19 V). Diode and output units get identical boosters, so they see the same drain voltage and the ratios hold at every gain code.

## ota_phase

The input stage is a pair of followers joined by ten rppd segments of 0.5 µm × 46 µm (about 177 kΩ at typical). Each follower node (sp, sn) is fed by a 5 µA NMOS sink and a wide PMOS source whose gate is driven by an error amplifier, which forces the node onto its input. The error amplifier has an NMOS half and a PMOS half that sum at the PMOS gate, so the node follows its input from below 0.2 V to above 0.96 V and only the amplifier's loop gain changes over that range. The resistor then carries (inp − inn)/R whatever the common mode, and the PMOS source carries 5 µA plus or minus that current. A 1 pF Miller capacitor with a 10 kΩ rppd in series closes each follower loop near 5 MHz.

A PMOS copy of each follower source feeds a 20-unit cascoded NMOS diode, and from there the output stage is the one of ota_freq. The inn side's copy drives the sink path and the inp side's copy drives the source path through the PMOS mirror. The output mirror takes 7, 10, 14 or 20 units, so gm_p = 1/R at gain code 1 apart from the copy's drain-voltage error of about 4 %. itrim's unit resistor is built from the same segment, so its unit follows R across corners.

The follower sinks run from their own 4 µm-long diode because an L = 1 µm sink with up to 1 V on its drain pulled 40 % more current at slow and starved the error amplifier. The boosters of ota_phase are 3 µm × 2 µm, which puts the mirror drains about 30 mV higher than in ota_freq, because at 125 °C a weak-inversion unit needs about 4·kT/q (0.14 V) of drain voltage.

| Port | Function |
|---|---|
| inp, inn | ota_freq: vf and vr. ota_phase: vlf and vref |
| en | high enables. Low pulls every gate line off and leaves `out` at high impedance |
| g0, g1 | gain code |
| ib | 10 µA from bias, ended in a diode NMOS |
| out | V_CTRL |

## Results

Every figure comes from the schematic with junction areas and estimated wire loads. The testbench feeds ib with an ideal 10 µA, holds `out` at 0.55 V through 1 kΩ beside a 20 pF cap_cmim, and drives ota_freq through 200 Ω (noiseless) and ota_phase through 10 kΩ and 5 kΩ. The common-mode range is where gm at gain code 1 stays within 10 % of its value at 0.6 V, over a sweep from 0.2 to 1.0 V (so 0.2 and 1.0 mean the ends of the sweep). The linear-range sweep stops at ±0.7 V. Power is the vdd pin alone, without the 10 µA of ib. iout_delta is the largest change of output current over V_CTRL from 0.3 to 0.8 V, and iout_off is the largest current with en low. The CPU time is the user time of the whole command, for example `python3 -m fvcpll.bench benches/ota_phase.sp --corner slow_cold` (corners typ, slow, fast, slow_cold, fast_hot).

| ota_freq | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gm_c0_us | 137.9 | 95.7 | 185.5 | 160.3 | 114.4 |
| gm_c1_us (210 µS) | 196.9 | 136.6 | 265.0 | 229.0 | 162.6 |
| gm_c2_us | 275.6 | 191.0 | 371.0 | 320.5 | 225.7 |
| gm_c3_us | 393.7 | 272.6 | 529.9 | 457.8 | 320.3 |
| cm_lo_v, cm_hi_v (0.4 to 0.75 V) | 0.32, 0.82 | 0.24, 0.72 | 0.34, 0.94 | 0.40, 0.82 | 0.40, 0.68 |
| diff_lin_mv | 19.5 | 19 | 19.5 | 15.5 | 19.5 |
| noise_1mhz_nv (≤ 6) | 10.85 | 14.67 | 8.70 | 8.72 | 15.3 |
| flicker_corner_khz (≤ 50) | 44.7 | 39.8 | 50.1 | 50.1 | 39.8 |
| power_uw | 158 | 142 | 181 | 134 | 158 |
| iout_delta_na, code 0, 1, 2, 3 | 0.7, 1.1, 1.8, 3.3 | 2.2, 2.8, 3.7, 5.7 | 0.7, 1.3, 2.4, 4.7 | 3.8, 5.7, 8.5, 13.7 | 13.5, 16.7, 21.7, 30.4 |
| iout_off_na | 1.6 | 23.3 | 0.02 | 0.001 | 166 |
| CPU time | 5.9 s | 4.6 s | 7.6 s | 6.9 s | 4.6 s |

| ota_phase | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gm_c0_us | 4.18 | 3.70 | 4.76 | 4.00 | 4.66 |
| gm_c1_us (6.0 µS) | 5.97 | 5.29 | 6.80 | 5.72 | 6.64 |
| gm_c2_us | 8.35 | 7.39 | 9.52 | 8.00 | 9.22 |
| gm_c3_us | 11.93 | 10.55 | 13.60 | 11.43 | 13.11 |
| cm_lo_v, cm_hi_v (0.2 to 0.8·V_DD) | 0.2, 1.0 | 0.2, 0.96 | 0.2, 1.0 | 0.2, 1.0 | 0.2, 0.96 |
| diff_lin_mv (≥ 300) | ≥ 700 | ≥ 700 | ≥ 700 | ≥ 700 | ≥ 700 |
| iout at ±0.6 V against gm_p·0.6 V, µA | 3.62 of 3.58 | 3.20 of 3.17 | 4.12 of 4.08 | 3.48 of 3.43 | 4.04 of 3.98 |
| noise_1mhz_nv | 432 | 479 | 396 | 399 | 568 |
| power_uw | 76 | 68 | 87 | 63 | 80 |
| iout_delta_na, code 0, 1, 2, 3 | 0.8, 1.2, 1.7, 2.7 | 2.9, 3.8, 5.2, 7.7 | 0.7, 1.0, 1.5, 2.4 | 3.5, 5.3, 8.1, 12.8 | 12.7, 17.3, 24.0, 34.5 |
| iout_off_na | 1.5 | 22.5 | 0.02 | 0.001 | 163 |
| CPU time | 9.0 s | 9.1 s | 12.0 s | 12.2 s | 6.9 s |

At slow, gm_p at gain code 1 stays within 5.16 to 5.62 µS from 0.24 to 0.92 V of common mode (−3 % to +6 % of its value at 0.6 V), and at typical within 5.71 to 6.07 µS. Both OTAs together take 234 µW at typical, within the 0.25 mW budget. With gain code 3 at slow, ota_freq, ota_phase and itrim at full scale change their current by 5.7 + 7.7 + 2.9 = 16.3 nA over V_CTRL 0.3 to 0.8 V, and 17.7 nA with vctrl's 1.4 nA.

## Where the noise of ota_freq comes from

A .noise run at typical with the contributions per device gave the split below at 1 MHz, before and after the top sources were degenerated. The pair alone gives about 4.3 nV/√Hz in theory (5.2 nV/√Hz simulated), so 6 nV/√Hz leaves about 3 nV/√Hz for everything else. The output mirrors are referred to the input through gm_f, not through the pair's gm, because they sit behind the current division.

| Devices | First cut | Second cut |
|---|---|---|
| PMOS output mirror (Xpmd, Xpmo) | 27 % | 32 % |
| NMOS gain units and diodes | 30 % | 33 % |
| input pair | 19 % | 24 % |
| top sources | 19 % | 3 % |
| total | 12.0 nV/√Hz | 10.6 to 10.9 nV/√Hz |

The output devices carry 1.25 µA at gain code 1, and their noise current follows that current and their gm/ID. Their gm/ID cannot be lowered much, because the regulated drains leave them only 0.17 to 0.19 V. A smaller fold current would cut their share, but the tail current rises by several µA with the input common mode (drain-induced barrier lowering at L = 1 µm), and a 2.5 µA fold emptied at 0.75 V at slow. Reaching 6 nV/√Hz therefore needs a longer or cascoded tail with a fold near 2 µA, or about twice the pair current (another 80 µA, 100 µW), which the 0.25 mW budget does not allow.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Output current changed by 160 nA over V_CTRL 0.3 to 0.8 V (typical) | Plain cascodes with a fixed gate line, and the sink mirror drains at 0.37 V, above the low end of V_CTRL | Regulated cascodes on both output devices |
| PMOS output drain stuck at vdd | The first PMOS booster was a common-gate stage, which does not invert, so the loop was positive | NMOS level-shift follower into a PMOS common-source booster |
| 4.4 µA sourced with en low | With the follower sinks off, the PMOS mirror gate and the booster output floated and turned the PMOS output on | PMOS pull-ups on the mirror gate and both PMOS cascode gates while en is low |
| ota_phase sourced 1.28 µA at zero input (about 200 mV referred to the input) | The diode-side cascodes ran from a fixed line and the output side was regulated, so the mirror drains differed by up to 80 mV | Identical boosters on every mirror drain, diode side included |
| ota_phase drew 96 µW and changed by 79 nA at gain code 3 | Top sources sized at twice the intended current, which put 17 µA through the fold | Top sources at 11 µA (5 µA fold) |
| 79 nA change at gain code 3 in ota_phase after that fix | The sink cascode left saturation at V_CTRL = 0.3 V with the mirror drains at 0.24 V | Wider booster for a lower drain voltage (0.17 V) and wider cascodes, which gave 2 nA |
| ota_freq input noise 12 nV/√Hz against 6 nV/√Hz | The top PMOS sources carry 45 µA at gm/ID near 11 with only 0.3 V of headroom, and the fold and output devices add to that. A longer top device (20 µm × 4 µm) reached 10.7 nV/√Hz but cut the fold current and gm_f by 18 %, so it was taken back | Open, see below |
| ota_phase's common-mode range was 0.34 to 1.0 V at typical and 0.36 to 0.82 V at slow | An NMOS pair alone runs out of tail headroom at the low end, and at slow its drains limit the top | Second cut: follower nodes forced onto the inputs by an error amplifier with NMOS and PMOS halves, the degeneration between the follower nodes |
| The new ota_phase gave 7.5 µS in place of 6.0 µS with the old eight segments | The followers remove the pair's 1/gm from the degeneration, so R alone sets gm_p | Ten segments |
| gm_p fell by 12 % at 0.92 V of common mode at slow, and rose by 30 % at 0.2 V | The L = 1 µm follower sinks carried 8.4 µA in place of 6 µA at a high drain voltage, which lowered the PMOS gate below the NMOS half's drain, and in triode at a low common mode their conductance added to gm_p | Follower sinks 40 µm × 4 µm from their own long diode, and a narrower NMOS half for a lower source node |
| ota_phase's output changed by 35 nA at gain code 3 at slow | The copies ran near 7.6 µA, and at 125 °C the gain units need more drain voltage than the 0.12 V the boosters held | Follower current 5 µA, wider PMOS output mirror, and boosters of 3 µm × 2 µm that hold the drains about 30 mV higher, which gave 7.7 nA |
| ota_phase leaked about 10 nA more with en low at slow | The 40 µm PMOS copies leak into the diodes and the NMOS mirrors pass it on | NMOS pull-downs on both diode gate lines while en is low |
| ota_freq lost 10 % of gm and its common mode reached only 0.68 V at slow with a 3 kΩ resistor under each top source, and a 2.5 µA fold emptied at 0.75 V | The resistor drop comes out of the fold-node headroom, and the tail current rises with the common mode | 1.5 kΩ (70 mV) and the fold kept at 5 µA |
| The 3 µm × 2 µm boosters in ota_freq gave 124 nA of output change at slow_cold | The higher drain voltage at −40 °C pushes the output cascode out of saturation at V_CTRL = 0.3 V | ota_freq keeps its 8 µm × 1 µm boosters |

## First cut

The first cut of ota_phase was an NMOS pair with its own 6 µA tails and eight segments between the sources, folded into the same output stage. Its results are kept here for comparison.

| ota_freq | typ | slow | fast |
|---|---|---|---|
| gm_c0_us | 141.8 | 103.9 | 189.3 |
| gm_c1_us (210 µS) | 202.6 | 148.2 | 270.4 |
| gm_c2_us | 283.6 | 206.7 | 378.4 |
| gm_c3_us | 405.0 | 294.6 | 540.5 |
| cm_lo_v, cm_hi_v (0.4 to 0.75 V) | 0.30, 0.90 | 0.24, 0.78 | 0.32, 1.00 |
| diff_lin_mv | 24 | 25.5 | 23 |
| noise_1mhz_nv (≤ 6) | 12.0 | 16.3 | 9.8 |
| flicker_corner_khz (≤ 50) | 45 | 40 | 63 |
| power_uw | 164 | 148 | 186 |
| iout_delta_na, code 1 | 1.4 | 6.3 | 1.7 |
| iout_delta_na, worst code (3) | 4.8 | 14.8 | 6.2 |
| iout_off_na, en low | 1.6 | 23.3 | 0.02 |
| CPU time | 7.8 s | 6.4 s | 8.9 s |

| ota_phase | typ | slow | fast |
|---|---|---|---|
| gm_c0_us | 4.24 | 3.70 | 4.85 |
| gm_c1_us (6.0 µS) | 6.06 | 5.28 | 6.92 |
| gm_c2_us | 8.49 | 7.37 | 9.69 |
| gm_c3_us | 12.12 | 10.50 | 13.84 |
| cm_lo_v, cm_hi_v (0.2 to 0.8·V_DD) | 0.34, 1.00 | 0.36, 0.82 | 0.32, 1.00 |
| diff_lin_mv (≥ 300) | ≥ 700 | 480 | ≥ 700 |
| iout at ±0.6 V against gm_p·0.6 V, µA | 3.60 of 3.64 | 3.01 of 3.17 | 4.09 of 4.15 |
| noise_1mhz_nv | 377 | 453 | 330 |
| power_uw | 54 | 49 | 61 |
| iout_delta_na, code 1 | 0.8 | 5.0 | 0.7 |
| iout_delta_na, worst code (3) | 2.1 | 10.0 | 2.1 |
| iout_off_na, en low | 1.6 | 23.3 | 0.02 |
| CPU time | 8.5 s | 5.9 s | 7.9 s |



## Unmet

- ota_freq's input noise is 10.85 nV/√Hz at typical and 15.3 nV/√Hz at fast_hot, against 6 nV/√Hz. The cause and the cost of the remedy are given above.
- ota_freq's common mode reaches 0.72 V at slow and 0.68 V at fast_hot against 0.75 V, because the top resistors take 70 mV of the fold-node headroom. Without them it reached 0.78 V at slow.
- ota_freq's gm_f is 197 µS at typical against 210 µS, and spreads from 137 µS (slow) to 265 µS (fast) with a fixed 10 µA, because the pair is in weak inversion. This is −31 % to +35 % of the typical value, beyond the ±19 % that the gain calibration absorbs at the ends. A constant-gm bias from the beta multiplier would cancel most of it and has not been run together with bias.
- ota_freq's flicker corner is 50.1 kHz at fast and slow_cold, on the 50 kHz limit.
- At fast_hot both OTAs change their output by 30 to 35 nA at gain code 3 and leak about 165 nA with en low. Junction and subthreshold leakage on `out` dominates there. fast_hot is not a signoff corner.
- No mismatch run has been made, so the offsets are not known. ota_phase's offset now includes the offsets of both error amplifiers, and it moves where the error amplifier passes from one half to the other.
- The follower loops of ota_phase were checked for stability by one ±50 mV step at typical on an intermediate version (0.5 % overshoot, no ringing). The testbench has no transient or loop-gain case, so stability at the other corners has not been shown.
- The testbenches load `out` with a 20 pF capacitor and a holding source, not with the vctrl cell.
