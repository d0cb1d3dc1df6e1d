# ota_freq and ota_phase

## ota_freq

Each input is copied onto a follower node by its own error amplifier, so sp sits on inp and sn on inn, and a 214 Ω rppd (xrd, 12 µm × 9.6 µm) between the two nodes carries (inp − inn)/R. Each follower node has a fixed 127 µA NMOS sink and a PMOS source whose gate is the error amplifier's output, so the source carries 127 µA plus or minus the resistor current. A quarter-size PMOS copy of each source feeds a cascoded NMOS diode of 96 units (1.4 µm × 7 µm). The inn side's diode is mirrored to an NMOS sink on `out`, and the inp side's diode drives four times the units into a 4:1 PMOS mirror that sources into `out`, so the OTA sources current into `out` when inp is above inn. Gain code 1 takes 14 units against the 96-unit diode, which divides the resistor current by about 27.4, and the codes take 9, 14, 20 and 29 units (×0.64, ×1, ×1.43, ×2.07). Code 0 sits below ×0.7, because at fast the band whose 1 GHz point lies near 0.38 V has K_V of 1.43 /V, and with 10 units the FLL bandwidth there was 1.54 MHz against 1.5 (model bench at fast). The division was first 38.4 (10 units at code 1, gm_f = 211 µS); it was cut to 27.4 so that gm_f/gm_p rises from about 33 to 49, which brings f_z down to about 0.2 MHz and gives the phase margin in PLL mode at slow (model bench: 24° with the first cut, 54° to 61° now).

Because the signal current is set by the resistor and divided by fixed mirror ratios, gm_f follows 1/R at every corner and does not depend on ib. The follower loop gain is only about 6, so gm_f is about 0.86 of 2/(27.4·R), and this factor moves by a few percent between corners. Each error amplifier is an NMOS pair at 163 µA a side (gm/ID 21, 3.4 mS) with a PMOS mirror load. Its noise enters directly at the input, so the pair and load set most of the power.

The output is class A. Each PMOS source can swing from 0 to twice 127 µA, so the output current saturates at about ±6.6 µA at gain code 1 and stays flat out to ±200 mV. gm stays within 10 % of its small-signal value up to ±23.5 to ±28 mV at every gain code (±19.5 mV at fast_hot).

Every mirror drain is held by a regulated cascode. On the NMOS side a common-source booster of 2 µm × 2 µm at 0.5 µA holds the drains at 0.21 V at slow, 0.24 V at typical, 0.25 V at fast and 0.30 V at slow_cold. On the PMOS side an NMOS follower and a PMOS common-source booster hold the drains 0.25 V below vdd at slow, 0.20 V at typical and 0.16 V at fast. Each booster output carries 2.4 pF of cap_cmim. This keeps the booster loops below 1 MHz, because with a faster loop their noise appeared in the output near 1 MHz. The main sources and the quarter copies have plain cascodes on one gate line (vcp), which holds all their drains about 0.2 V below vdd.

The follower loop needs its own compensation. The follower nodes are low-impedance for a differential signal (R/2) but high-impedance for a common-mode signal, so the common-mode loop has two integrating poles. Each error amplifier output (gp, gn) carries 7.4 pF to vdd, and each follower node carries 500 Ω in series with 30 pF to vss. Together with the booster capacitors this is about 89 pF of cap_cmim.

The copies, the 96-unit diodes and the 4:1 PMOS mirror are slow, because their long units (L = 6 and 7 µm) run at a fraction of a µA each. On their own they make the output lag its DC value by about 50 ns, 18°, 21° and 16° at 1 MHz at typ, slow and fast, and that lag sits in the loop's proportional path. Two 100 pF cap_cmim across xrd (xcdp and xcdn, one each way round so that each follower node carries one bottom plate) make the degeneration's admittance 1/R + s·200 pF. Its zero lies at about 3.7 MHz at typ and cancels most of the lag below 1.5 MHz. The caps also give the differential follower loop a second pole near its first, which with a loop gain of 6 would leave it ringing near 4 MHz. 4 kΩ of rppd in series with each 7.4 pF on gp and gn (xrzp, xrzn) adds a zero near 5 MHz to that loop and damps it. What is left of the lag is in the results below, and the output's magnitude peaks at up to 1.32 times its DC value near 3 MHz (slow_cold). The lead network adds 200 pF of cap_cmim, so ota_freq carries about 289 pF in all.

## ota_phase

The input stage is a pair of followers joined by ten rppd segments of 0.5 µm × 46 µm (about 177 kΩ at typical). Each follower node (sp, sn) is fed by a 5 µA NMOS sink and a wide PMOS source whose gate is driven by an error amplifier, which forces the node onto its input. The error amplifier has an NMOS half and a PMOS half that sum at the PMOS gate, so the node follows its input from below 0.2 V to above 0.96 V and only the amplifier's loop gain changes over that range. The resistor then carries (inp − inn)/R whatever the common mode, and the PMOS source carries 5 µA plus or minus that current. A 1 pF Miller capacitor with a 10 kΩ rppd in series closes each follower loop near 5 MHz.

A PMOS copy of each follower source feeds a 20-unit cascoded NMOS diode, and from there the output stage is the one of ota_freq's first cut (1 µm × 4 µm units). The inn side's copy drives the sink path and the inp side's copy drives the source path through the PMOS mirror. The output mirror takes 7, 10, 14 or 20 units, so gm_p = 1/R at gain code 1 apart from the copy's drain-voltage error of about 4 %. itrim's unit resistor is built from the same segment, so its unit follows R across corners.

The follower sinks run from their own 4 µm-long diode because an L = 1 µm sink with up to 1 V on its drain pulled 40 % more current at slow and starved the error amplifier. The boosters of ota_phase are 3 µm × 2 µm, which puts the mirror drains about 30 mV higher than in ota_freq's first cut, because at 125 °C a weak-inversion unit needs about 4·kT/q (0.14 V) of drain voltage.

| Port | Function |
|---|---|
| inp, inn | ota_freq: vf and vr. ota_phase: vlf and vref |
| en | high connects both output currents to `out`. Low steers them into dump and leaves `out` at high impedance. The cell stays biased whenever ib flows |
| g0, g1 | gain code |
| ib | 10 µA from bias, ended in a diode NMOS |
| out | V_CTRL |

## Enable

Both transconductors stay biased whenever ib flows, and the bias cell supplies ib from the start of the bias wait. en only steers the two output currents, so every follower loop, booster and mirror keeps running while en is low. The source cascode's drain (node source) feeds a pair of thick-oxide PMOS switches with equal sizes. Xqop passes the current to `out` when en is high, and Xqdp passes it to vss when en is low. Because both switches carry the same current from the same node, source sits at the same voltage in both states whenever V_CTRL is below about 0.75 V (0.79 V at fast). The sink cascode's drain (node sink) reaches `out` through an NMOS switch, Xson, and while en is low it draws its current from an internal node, dump, through a small complementary switch. dump is an NMOS diode in strong inversion fed from the PMOS bias line, so it sits at 0.51 V (fast) to 0.66 V (slow), inside the V_CTRL range. When en rises only the sink node moves, from dump to V_CTRL, and the output current appears within the 20 ns of the testbench's 1 kΩ and 20 pF.

| Device | ota_freq | ota_phase | Reason |
|---|---|---|---|
| Xson, lv NMOS | 16 µm × 0.13 µm | 16 µm × 0.13 µm | wide for a drop of about 1 mV at V_CTRL = 0.3 V, where the sink cascode is at the edge of saturation at slow_cold |
| Xqop and Xqdp, hv PMOS | 80 µm × 0.45 µm | 40 µm × 0.45 µm | thick oxide, because the gate current of a thin-oxide switch of this width changes with V_CTRL |
| Xsdn, Xsdp, lv | 1 µm × 0.13 µm | 1 µm × 0.13 µm | dump switch, carries the sink current only while en is low |
| Xhd, Xdd (dump holder) | 40 µA, diode 4 µm × 2 µm | 20 µA, diode 2 µm × 2 µm | more than the sink path draws at gain code 3 in saturation (19 and 14 µA) |
| xckc, cap_cmim | 1.5 µm × 1.5 µm | none | returns the charge that Xqop's gate edge takes from `out` |
| Xinvp, Xinvn | 8 µm and 4 µm | 8 µm and 4 µm | sized for the gate load of the hv switches, so that enb falls close behind en |

The sink path needs only the NMOS switch, because near the top of V_CTRL, where that switch is weak, the sink cascode has headroom to spare. The same holds for the PMOS switch of the source path near the bottom. With en low both output switches have their gates at the rails and both terminals between 0.3 and 0.8 V, so they are reverse biased and `out` leaks less than 0.25 nA at every corner.

In ota_freq the falling edge of enb on the 80 µm Xqop takes about 8 fC from `out` (about 4 % of the DC value in the testbench at fast). The 3.4 fF MIM capacitor from en to `out` puts it back. ota_phase needs no such capacitor, because its charges already balance for a positive input, and a 6 fF capacitor moved the error to the other sign of input.

Note that the cell now draws its full power from the start of the bias wait, and the dump holder adds 40 µW to ota_freq (1.24 mW at typ) and 31 µW to ota_phase (106 µW at typ).

### Enable transient

Each testbench ends with an enable transient at gain code 1. It applies a fixed input (20 mV for ota_freq, 0.2 V for ota_phase), holds `out` at 0.55 V through the 1 kΩ beside the 20 pF, starts from en low and raises en at 200 ns in 0.5 ns, and runs for 5 µs. The current is read in the holding source, so it includes the 20 ns time constant of the 1 kΩ and 20 pF. The DC value comes from an operating point with en high.

| Figure | Meaning | Limit |
|---|---|---|
| en_settle_ns | time from en's 50 % point to the last point outside ±10 % of the DC value | ≤ 100 |
| en_wrong_pct | largest current of the wrong sign, in percent of the DC value | ≤ 5 |
| iout_en_dc_ua, iout_en_end_ua | DC value and the last point of the run | |
| iout_off_na | largest current with en low over V_CTRL from 0.3 to 0.8 V | ≤ 10 |

### ota_freq results

The rows marked before come from the cell as it was before the enable steering (the third cut with the 1.4 times larger division), run through the same testbench with a 15 µs window. A copy of the testbench in build/enable/before made these runs through the runner's own function. Every other figure comes from `build/venv/bin/python -m fvcpll.bench benches/ota_freq.sp --corner C`.

| ota_freq | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| en_settle_ns, before | 5453 | 5420 | 4968 | 7294 | 2867 |
| en_settle_ns | 43.4 | 48.1 | 40.0 | 48.3 | 39.5 |
| en_wrong_pct, before | 155.7 | 171.5 | 143.3 | 126.8 | 161.7 |
| en_wrong_pct | 0.00 | 0 | 1.36 | 0.00 | 0 |
| iout_off_na, before | 0.005 | 0.83 | 0.011 | 0.0006 | 1.18 |
| iout_off_na | 0.004 | 0.17 | 0.007 | 0.0004 | 0.24 |
| iout_delta_na at code 3, before | 6.29 | 15.62 | 6.14 | 73.86 | 29.26 |
| iout_delta_na at code 3 | 3.70 | 15.77 | 3.17 | 74.38 | 26.20 |
| power_uw, before | 1202 | 1142 | 1275 | 1093 | 1190 |
| power_uw | 1242 | 1181 | 1317 | 1126 | 1233 |

gm at every gain code, gmf_r_rel, the noise, the flicker corner, the common-mode range, the linear range and the large-signal output change by less than 0.3 %. The crossings slow_rbcs and fast_rwcs give en_settle_ns 38.1 and 49.4 and en_wrong_pct 0 and 0.78.

### Off-nominal enable

A copy of the transient with V_CTRL, the input and the gain code as parameters (build/enable/exp/m_ota_freq_f.sp and m_ota_phase_f.sp, run by matrix2.py there through the runner's own function) was run at typ, slow, fast, slow_cold and fast_hot. It covers V_CTRL of 0.3, 0.55 and 0.8 V, gain codes 1 and 3, and both signs of a small and a saturating input (±20 and ±100 mV for ota_freq, ±0.2 and ±1 V for ota_phase). Every case of ota_freq settled within 75 ns and every case of ota_phase within 98 ns. The wrong-sign figure depends on the sign of the input and on V_CTRL, as below.

| Case (worst corner) | ota_freq | ota_phase |
|---|---|---|
| positive input, V_CTRL 0.3 or 0.55 V | 1.4 % | 0 % |
| negative input, V_CTRL 0.55 V | 5.6 % (slow_cold) | 43 % (slow) |
| negative input, V_CTRL 0.3 V | 13 % (slow) | 94 % (slow) |
| positive input, V_CTRL 0.8 V | 33 % (fast_hot) | 68 % (fast_hot) |
| negative input, V_CTRL 0.8 V | 5.6 % (slow) | 16 % (slow_cold) |

The wrong-sign part is a short pair of opposite kicks, from the switch gates and from the sink node moving between dump and V_CTRL. Its charge is small. With −0.2 V of input, ota_phase gives 2.0 fC of wrong-sign charge at 0.55 V and 7.9 fC at 0.3 V at typ (2.4 and 9.8 fC at slow), which is at most 0.5 mV on 20 pF. These charges come from build/enable/exp/kq.sp, run with the gear method at V_CTRL of 0.3 and 0.55 V.

### Attempts

Each attempt was a copy of the cell in build/enable/exp, run with the transient copy above or with a DC sweep of `out` at gain code 3.

| Attempt | Result | Kept |
|---|---|---|
| Complementary 2 µm switches from both cascode drains to `out` and to a dump fed 20 µA (ota_freq) | settled in 39 to 49 ns with no wrong sign, but iout_delta at code 3 rose from 73.9 to 109 nA at slow_cold because the sink cascode lost a few mV of headroom at 0.3 V | No |
| The same switches at 8 and 32 µm | the drop fell below 2 mV, but iout_delta at slow still rose by 2 to 4 nA. A sweep with the switches bypassed showed the switches themselves as the cause, and the change was the same at fast (−40 °C), which points to gate tunnelling rather than junction leakage | No |
| Single switches to `out`, lv NMOS for the sink and hv PMOS for the source | iout_delta at or below the earlier values at every corner except slow at code 3 (19.9 against 15.6 nA) | Yes |
| Xqop at 80 µm in ota_freq | 15.8 nA at slow, 74.4 nA at slow_cold | Yes |
| Both currents into dump at 20 µA, saturated output at gain code 3 | the enable took about 1 µs at slow with 100 mV of input, because dump rose far enough to push the PMOS cascode out of saturation. 40 µA gave 37 ns | 40 µA |
| ota_phase's dump at 10 µA | with −1 V at gain code 3 and V_CTRL at 0.3 V the enable took 104 ns at fast, because the sink path drew 14 µA from dump. 20 µA gave 42 ns | 20 µA |
| Dummy switches on `out` against charge injection (ota_phase) | wrong-sign figures rose (59 to 76 % at typ with −0.2 V) | No |
| Enable inverter 8 µm and 4 µm in place of minimum size | wrong sign with −0.2 V at 0.55 V fell from 59 to 42 % (ota_phase, typ) | Yes |
| Source current steered to vss through a copy of Xqop in place of dump | ota_freq with +20 mV at 0.8 V fell from 21.8 to 8.8 % (typ), ota_phase with +0.2 V at 0.8 V from 38 to 4.6 % (typ), but the testbench case of ota_freq rose to 4.2 % at fast | Yes |
| 3.4 and 6 fF from en to `out` in ota_freq | 3.4 fF gave at most 1.4 % in the testbench case and about 5 % for −20 mV at 0.55 V | 3.4 fF |
| 6 and 9.4 fF from enb to `out` in ota_phase | the testbench case rose to 4.9 and 21.6 % at fast | No |

## Results

Every figure comes from the schematic with junction areas and estimated wire loads. The testbench feeds ib with an ideal 10 µA, holds `out` at 0.55 V through 1 kΩ beside a 20 pF cap_cmim, and drives ota_freq through 200 Ω (noiseless) and ota_phase through 10 kΩ and 5 kΩ. The common-mode range is where gm at gain code 1 stays within 10 % of its value at 0.6 V, over a sweep from 0.2 to 1.0 V (so 0.2 and 1.0 mean the ends of the sweep). The linear-range sweep stops at ±0.7 V. Power is the vdd pin alone, without the 10 µA of ib. iout_delta is the largest change of output current over V_CTRL from 0.3 to 0.8 V, and iout_off is the largest current with en low. The CPU time is the user time of the whole command, for example `python3 -m fvcpll.bench benches/ota_phase.sp --corner slow_cold` (corners typ, slow, fast, slow_cold, fast_hot).

| ota_freq (third cut, lead network) | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gm_c0_us (slow_cold and fast_hot with the earlier 10 units at code 0) | 190.2 | 160.0 | 220.5 | 201.7 | 209.8 |
| gm_c1_us (294 µS·R_typ/R) | 295.9 | 248.8 | 343.0 | 282.5 | 293.4 |
| gm_c2_us | 422.5 | 355.0 | 489.8 | 403.3 | 417.3 |
| gm_c3_us | 612.4 | 514.4 | 710.1 | 584.4 | 603.3 |
| rdeg_ohm | 213.6 | 238.6 | 191.4 | 232.6 | 196.1 |
| gmf_r_rel (1 ± 0.1) | 1.006 | 0.945 | 1.045 | 1.046 | 0.916 |
| cm_lo_v, cm_hi_v (0.4 to 0.75 V) | 0.2, 0.96 | 0.2, 0.86 | 0.2, 1.0 | 0.2, 0.92 | 0.2, 0.88 |
| diff_lin_mv (≥ 20) | 24.5 | 25.5 | 23.5 | 28 | 19.5 |
| iout_p60_ua, iout_m60_ua (≥ 6) | 9.50, −9.31 | 9.32, −9.15 | 9.70, −9.48 | 9.40, −9.18 | 9.45, −9.27 |
| iout_reversals to ±200 mV | 0 | 0 | 0 | 0 | 0 |
| noise_1mhz_nv (≤ 6) | 8.35 | 10.70 | 6.79 | 7.48 | 10.29 |
| flicker_corner_khz (≤ 50) | 44.7 | 39.8 | 50.1 | 56.2 | 50.1 |
| lag at 1 MHz beyond the DC value, code 1 (model bench's AC deck, held output) | 5.6° | 6.8° | 5.5° | 8.0° | 10.5° |
| power_uw | 1242 | 1181 | 1317 | 1126 | 1233 |
| iout_delta_na, code 0, 1, 2, 3 | 1.1, 1.5, 2.3, 3.7 | 2.0, 3.0, 5.8, 15.8 | 1.2, 1.5, 2.1, 3.2 | 23.8, 33.8, 49.2, 74.4 | 7.8, 10.8, 16.2, 26.2 |
| iout_off_na (≤ 10) | 0.004 | 0.17 | 0.007 | 0.0004 | 0.24 |
| en_settle_ns (≤ 100) | 43.4 | 48.1 | 40.0 | 48.3 | 39.5 |
| en_wrong_pct (≤ 5) | 0.00 | 0 | 1.36 | 0.00 | 0 |

Every ota_freq figure above comes from `build/venv/bin/python -m fvcpll.bench benches/ota_freq.sp --corner C`. rdeg_ohm is a separate rppd of the degeneration's size in the testbench, and gmf_r_rel is gm_c1_us·rdeg_ohm/(294 µS·213.63 Ω), so 1 means 294 µS at the typical resistance. The linear range was also run at gain codes 0 and 3 at typ, slow, fast and fast_hot with a copy of the testbench in the run folder, and it equals the code-1 value at each of them. If you change the size of xrd, change the testbench's rppd and rtyp with it. The lead network lowers the input-referred noise at 1 MHz and above, because the output's gain rises there, and leaves it unchanged up to 100 kHz (16.0 and 25.3 nV/√Hz at 10 kHz at fast and slow, with and without it, scratch .noise runs at 06:00 UTC). The flicker corner is read against the 1 MHz figure, so it rose with the lead network although the flicker noise itself did not. iout_reversals counts steps down of more than 1 nA in a 5 mV sweep of the input from −200 to +200 mV. At slow_cold the NMOS boosters hold xs at 0.30 V, so the output cascode leaves saturation below V_CTRL = 0.32 V. That accounts for the 74.4 nA at gain code 3. The whole bench takes 9.4 s of CPU time at typ and 13.4 s at slow_cold.

The class-A limits follow ib, while gm_f follows it only through the loop gain. With copies of the testbench that feed 8 µA and 12 µA in place of 10 µA (the bias cell gives about 12.0 µA at slow and 9.6 µA at fast), the results were as below.

| ib | slow: gmf_r_rel, diff_lin_mv, iout_p60_ua, power_uw | fast: gmf_r_rel, diff_lin_mv, iout_p60_ua, power_uw |
|---|---|---|
| 8 µA | 0.903, 19.5, 5.44, 921 | 1.030, 18, 5.66, 1025 |
| 12 µA | 0.971, 31.5, 7.87, 1347 | 1.057, 28.5, 8.17, 1506 |

A transient run of the same circuit (a 10 mV differential step, then a 50 mV common-mode step, each in 1 ns, inputs through 200 Ω, `out` held at 0.55 V, scratch deck at 06:05 UTC on 2026-12-24) was made at typ, slow, fast, slow_cold and fast_hot. After the differential step the output reaches 90 % in 38 to 60 ns, overshoots by 8 to 28 % through the lead network's zero, and settles to 2 % within 104 to 228 ns (slow_cold). Without the lead network the same deck gave 84 to 123 ns to 90 %, no overshoot, and 125 to 201 ns to 2 %. After the common-mode step the output moves by at most 3.2 µA (fast_hot) and returns within 0.03 µA in 163 to 240 ns, as without the lead network (167 to 210 ns). This run is not part of the testbench.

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

At slow, gm_p at gain code 1 stays within 5.16 to 5.62 µS from 0.24 to 0.92 V of common mode (−3 % to +6 % of its value at 0.6 V), and at typical within 5.71 to 6.07 µS. Both OTAs together take 1.27 mW at typical. With gain code 3 at slow, ota_freq, ota_phase and itrim at full scale change their current by 8.6 + 7.7 + 2.9 = 19.2 nA over V_CTRL 0.3 to 0.8 V, and 20.6 nA with vctrl's 1.4 nA.

## Where the noise of ota_freq comes from

A .noise run of the testbench circuit at slow, with the contributions per device, gave the split below at 1 MHz for the third cut before its lead network (11.84 nV/√Hz in that run). The lead network adds no noise source of its own beyond its two 4 kΩ resistors, and lowers the input-referred figure at 1 MHz by a few percent, because it raises the gain there. It was made with a copy of the testbench in the run folder, not with the bench itself. The output devices are referred to the input through gm_f because they sit behind the division, and the error amplifiers' noise enters at the input directly.

| Devices | Share at slow | nV/√Hz |
|---|---|---|
| error amplifier loads (Xdp, Xlp, Xdn, Xln) | 25 % | 6.0 |
| PMOS output mirror (Xpmo, Xpmd) | 23 % | 5.7 |
| error amplifier pairs (Xap, Xbp, Xan, Xbn) | 18 % | 5.1 |
| sink units (Xk0s to Xk3s) | 15 % | 4.5 |
| quarter copies (Xop, Xon) | 6 % | 3.0 |
| source-path units, NMOS diodes, xrd, main sources and sinks | 12 % | 4.1 |

The output stage (copies, diodes, units and PMOS mirror) gives about 8.4 nV/√Hz at slow. Its quiescent current cannot go down, because the class-A output saturates at twice that current and must deliver 6 µA at ±60 mV, which needs at least 3 µA at gain code 1 (3.3 µA here). Its gm/ID cannot go down much either, because the regulated drains leave the output units about 0.2 V at slow. The error amplifiers add about 7.8 nV/√Hz with 0.66 mA between them, and halving their share would take about twice that current. Reaching 6 nV/√Hz at slow with the ±20 mV linear range and the 6 µA output therefore needs a class-AB output stage whose quiescent current is well below its peak current.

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
| ota_freq lagged its DC value by 16° to 22° at 1 MHz, which took the loop's margin in PLL mode to 41.6° to 47.6° in the model with the measured responses | The copies, diodes and PMOS mirror of L = 6 and 7 µm, at a fraction of a µA a unit | 200 pF across xrd for a zero near 3.7 MHz |
| With 200 pF across xrd a 5 mV step overshot by 41 to 49 % and rang near 4 MHz | The caps put the differential follower loop's second pole near its first, at a loop gain of 6 | 4 kΩ in series with each 7.4 pF on gp and gn |

## ota_freq attempts

The first cut (in the core until this third cut) was the folded NMOS pair described in the review, and the second cut is the constant-gm design recorded in signoff/pending. The third-cut rows were run with copies of the testbench in the run folder (build/otaf), through the same runner function, unless the row says otherwise.

| Attempt | Change | Result | Kept |
|---|---|---|---|
| First cut | Folded NMOS pair at 40 µA a side on a fixed 10 µA, 5 µA fold, 4:1 division | typ, slow, fast: gm_c1 196.9, 136.6, 265.0 µS; noise 10.85, 14.67, 8.70 nV/√Hz; cm_hi 0.82, 0.72, 0.94 V; diff_lin 19.5, 19, 19.5 mV; iout_off 166 nA at fast_hot | No |
| Second cut | Pair at 16 times the bias core's device, 16.3:1 division | 5.70 nV/√Hz at slow, gm_f·R within −11 % to +10 %, linear only ±3.5 to ±7.5 mV, 1.2 to 1.9 µA at 10 to 100 mV | No |
| 3.1 | Follower loops on a 266 Ω rppd, 1/12 copies, plain cascodes, sinks and tails at L = 2 µm | typ: gm_c1 170.7 µS, codes ×0.73, ×1, ×1.28, ×1.55, 11.45 nV/√Hz, 674 nA over V_CTRL at code 3, 1440 µW. The L = 2 µm sources ran 26 to 40 % above their ratio | No |
| 3.2 | Sources at L = 4 µm, main PMOS sources in weak inversion | typ, slow, fast gm_c1 177.9, 154.9, 204.4 µS (gm_f·R −2.6 %, +2.8 %), 11.3 and 14.6 nV/√Hz at typ and slow, 375 to 654 nA over V_CTRL. The PMOS output units sat in triode | Sources |
| 3.3 | Regulated cascodes on every mirror drain, quarter copies | typ: codes ×0.70, ×1, ×1.40, ×1.99, 10.8 nV/√Hz, 15.2 nA at code 3 | Yes |
| 3.4 | 2.4 pF on the PMOS booster outputs | typ 10.5 to 9.0 nV/√Hz. The booster loops had peaked near 1 MHz | Yes |
| 3.5 | Denser error amplifier loads (160 µm × 4 µm) | slow: load diodes at 0.43 V starved the sense devices, gm_c1 260 µS, cm range 0.6 to 0.6 V, diff_lin 9.5 mV | No |
| 3.6 | Testbench copy with a transient step, 5 pF on each follower node | Common-mode limit cycle near 7 MHz at typ, slow and fast, ±3 µA at the output after a 10 mV step | No |
| 3.7 | 15 pF Miller capacitors with 510 Ω from gp to sp | Differential step settled, common-mode step started a large limit cycle | No |
| 3.8 | 7.4 pF from gp and gn to vdd, 500 Ω and 30 pF from each follower node to vss | Settles at typ, slow, fast and slow_cold | Yes |
| 3.9 | Error amplifier 960 µm × 2 µm, or main sources at L = 2 µm | Common-mode ringing after the step | No |
| 3.10 | PMOS booster follower 2 µm wide (L = 1 and 4 µm) | With the 2 µm × 4 µm follower the PMOS drains sat 0.1 V below vdd at fast, where the output units' drain conductance passes the booster noise. Flicker corner 79 to 89 kHz at typ and 224 kHz at fast | No |
| 3.11 | Plain NMOS cascodes on a resistor-referenced line | 75 to 128 nA over V_CTRL at code 3 | No |
| 3.12 | NMOS booster 8 µm × 2 µm, 4 µm × 2 µm, 2 µm × 2 µm (DC sweeps of `out` at code 3) | Change of 29, 13.8, 8.9 nA at slow, 6.0, 7.7, 53 nA at slow_cold and 110, 43, 20 nA at fast_hot | 2 µm × 2 µm |
| 3.13 | PMOS booster follower 6 µm × 4 µm, booster 4 µm × 8 µm | PMOS drains 0.25 V below vdd at slow and 0.16 V at fast, 8.6 nA at code 3 at slow, flicker corner 32 to 40 kHz | Yes (final) |

### A fourth cut against the excess phase, not taken

Without the lead network the output lags its DC value by 18.0°, 21.1° and 16.0° at 1 MHz at typ, slow and fast at gain code 1 (model bench's AC deck), and the source path's PMOS mirror diode node (zq) alone lags 21.7° at typ. With that lag in the model, the margin in PLL mode is 46.6° at slow. Before the lead network, a fourth cut took the source path straight from PMOS copies of the follower source, each unit 1/384 of it, into the regulated output cascode, which halved the lag, but it failed in the closed loop and was left out. Each attempt was a copy of the cell run through the block bench and scratch AC and step decks (`out` held at 0.55 V, inputs through 200 Ω, the bias cell's ib_of). Lags are at 1 MHz in the order typ, slow, fast, slow_cold, fast_hot.

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 4.1 | PMOS copies of Xmp at L = 1 µm straight into the output cascode | lag 7.8, 9.4, 6.4, 11.4, 8.1°, but gm +5.8 % at typ, offset up to 1.3 mV and flicker corner 56 to 79 kHz, because Xmp ran with 0.137 V across it while the copies sat at 0.20 V | No |
| 4.2 | Xmp, Xmn, Xon and the copies at L = 2 µm, 7.4 pF on gp and gn kept | flicker corner back under 50 kHz, but lag 11.8° at typ and 18.2° at slow_cold, because Xmp's gate capacitance rose from 2.3 to 9.4 pF | No |
| 4.3 to 4.10 | 0.3 to 2.4 pF on gp and gn, a 135 kΩ cascode line that puts the follower drains level with the copies', narrower sink units, a filter capacitor on yo | best (1 pF): lag 8.5, 9.9, 7.4, 10.5, 9.3°, every block bench figure met, noise at 1 MHz 2 % lower, offset at most 0.41 mV; the output noise from 10 kHz to 25 MHz rose 16 to 37 %, and the model bench's jitter with the measured responses still fell (26.1, 37.2 and 23.2 ps at typ, slow and fast against 26.9, 38.1 and 24.1 ps for the third cut in the same model; runs of 22:40 to 23:02 UTC on 2026-12-23 and 01:22 UTC on 2026-12-24) | Into the loop |
| 4.11 | 4.10 in the clean-clone CI run of its commit | pm_pll 58.1°, 53.2° and 54.3° with the measured responses, but at fast the settling run's angle ran from 419° past the XOR's fold to 1047° and did not lock, and model_error_pct rose from 60.8 to 70.4 % at slow. A ±40 mV input step of 300 ns then left the output ringing near 8 MHz in common mode by up to ±0.8 µA for about 1 µs (the third cut returns smoothly) | No |
| 4.12 | 4.11 with 250 Ω or 1 kΩ in series with the follower nodes' 30 pF, or 2 to 4 pF on gp and gn | 250 Ω and 1 kΩ left the common-mode loop oscillating; 4 pF halved the ringing at 0.9° more lag | No |
| 4.13 | 4.11 with 60 pF behind the 500 Ω | ringing after 0.8 µs below 0.15 µA, lag 7.5, 8.6, 6.6, 9.1, 8.5°; pm_pll 53.9° at slow and 55.3° at fast with the measured responses (model bench, started about 00:57 UTC on 2026-12-24; its run folder was not kept); the loop locked at typ and slow (model_error_pct 61.8 % at slow) but at fast its angle again ran to 1039° (loop bench, 00:56 UTC on 2026-12-24). V_CTRL fell from the 0.473 V preset to 0.403 V, 32 mV below its lock value, over 0.6 µs, and the phase path, past the fold, then held it there. Why the third cut does not undershoot so far has not been traced | No |

### Lead network

The lead network keeps the third cut's structure and cancels its lag with a zero instead. Each attempt was a copy of the cell run through the model bench's AC deck circuit (bias cell, inputs through 200 Ω, `out` held at 0.55 V) and a step deck of the same circuit, at 05:30 to 06:10 UTC on 2026-12-24. Lags are at 1 MHz at gain code 1, and peaks are the largest magnitude against the DC value.

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 5.1 | 100, 200 and 300 pF across xrd | lag 11.7°, 5.6° and 0.0° at typ; with 200 pF 5.6°, 6.8° and 5.5° at typ, slow and fast, but peaks of 1.22 to 1.54 near 3 MHz, and a 5 mV step overshot by 41 to 49 % and rang near 4 MHz | 200 pF |
| 5.2 | 50, 100 or 200 Ω in series with 150, 200 or 250 pF across xrd | the peak near 3 MHz at slow stayed at 1.25 to 1.72 while the lag rose | No |
| 5.3 | 20 to 45 pF from sp to fp and from sn to fn, in place of 5.1 | lag 25° to 50°, because each cap loads its diode node more than it feeds it | No |
| 5.4 | 5.1 with 3.8, 2 or 0.04 pF in place of the 7.4 pF on gp and gn, or 2 pF between gp and gn | the peak moved to 10 MHz and rose to 1.75 to 2.33 at fast; the cap between gp and gn gave 9.2° at slow | No |
| 5.5 | 5.1 with 2, 4 or 8 kΩ in series with each 7.4 pF on gp and gn | with 4 kΩ of rppd the peak is 1.26 near 3 MHz at slow and 1.12 near 10 MHz at fast, the lag as in 5.1, a 10 mV step overshoots 8 to 28 % and settles to 2 % within 104 to 228 ns, and the common-mode step is as before; 8 kΩ raised the peak at fast to 1.44 | 4 kΩ |

With 5.5 in the model bench (`signoff sim signoff/fvcpll.toml model --corner C`, typ, slow and fast from 05:41 UTC on 2026-12-24) ota_pm_pll is 60.4°, 55.1° and 55.6° and ota_pm_fll 65.8°, 72.6° and 59.1°, against 47.6°, 46.6°, 41.6° and 54.0°, 62.3°, 46.9° for the third cut alone. ota_bw_fll rises to 1.474 MHz at fast. The signed-off rows do not change, because they take the DC gm. The jitter with both transconductors' measured responses (a scratch line added to copies of the bench for these runs, not a bench figure) is 26.2, 37.2 and 23.3 ps, against 26.9, 38.1 and 24.1 ps for the third cut alone in the same model (runs of attempts 4.3 to 4.10).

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

- ota_freq's input noise is 11.83 nV/√Hz at slow, 9.22 at typical and 7.47 at fast, against 6 nV/√Hz at slow. The cause is given above.
- ota_freq draws 1.24 mW at typical (1.32 mW at fast) against the guide of about 1 mW, and carries about 289 pF of cap_cmim: 200 pF in its lead network and the rest for its loop compensation and booster filters.
- At slow_cold ota_freq changes its output by 74.4 nA at gain code 3, because the NMOS boosters hold the drains at 0.30 V there. The booster sizes trade this against slow and fast_hot (attempt 3.12).
- At fast_hot ota_freq's linear range is ±19.5 mV, its output change 18.6 nA at gain code 3 and gmf_r_rel 0.920. ota_phase still changes its output by 34.5 nA at gain code 3 and leaks 6.8 nA there. fast_hot is not a signoff corner.
- ota_freq has not been run on the bias cell. Its gm_f should not depend on ib, but no run shows it.
- ota_freq's follower loops were checked by one transient run per corner outside the testbench. The testbench has an enable transient but no loop-gain case.
- No mismatch run has been made, so the offsets are not known. ota_freq's offset now includes the offsets of both error amplifiers, and ota_phase's moves where its error amplifier passes from one half to the other.
- The follower loops of ota_phase were checked for stability by one ±50 mV step at typical on an intermediate version (0.5 % overshoot, no ringing).
- The testbenches load `out` with a 20 pF capacitor and a holding source, not with the vctrl cell.
- The enable meets its limits in the testbench's case (positive input, V_CTRL at 0.55 V). With a negative input, or with V_CTRL at 0.3 or 0.8 V, the wrong-sign figure reaches 33 % in ota_freq and 94 % in ota_phase (Off-nominal enable), about 10 fC at most. A dump node that follows V_CTRL would remove the part that comes from the sink node, and the rest needs the gate charges of the NMOS and PMOS switches balanced at every corner.
- The dump holder and the steering were run with an ideal 10 µA on ib, not with the bias cell, and not in the closed loop. Whether the loop's 2.4 µs ringing is gone has not been shown.
