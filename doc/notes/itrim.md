# itrim

The trim unit comes from V_DD across sixteen rppd segments of 0.5 µm × 46 µm, the same segment that degenerates ota_phase (1.6 times its ten segments), into a 10-unit NMOS diode. The low Vgs of that diode keeps the unit close to V_DD/R, so the trim in degrees (θ_trim = I_TRIM/(gm_p·V_DD)·720°) holds across supply, process and temperature. A switched mirror of 7, 10, 14 or 20 units scales the unit by the gain code exactly as in the OTAs. A 10:2 PMOS mirror then feeds an 80-unit diode, and a binary array of 1 to 256 units of 0.5 µm × 8 µm gives the nine magnitude bits, each switched at its drain onto one summing node. A regulated cascode holds that node, so every bit sees the same drain voltage and the bits add.

The sign bit steers the array's current. With t9 low it is sunk from `out` through an NMOS switch. With t9 high it goes into a 1:1 PMOS mirror with regulated cascodes like the OTAs' own, which sources it into `out`.

| Port | Function |
|---|---|
| t0..t8 | magnitude, t8 the MSB |
| t9 | sign: high sources into `out`, low sinks |
| g0, g1 | gain code, as on the OTAs |
| ib | 10 µA from bias for the boosters, ended in a diode NMOS |
| out | V_CTRL |

The nominal LSB is about 0.75° of angle, so the 511 steps give about ±380°.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The monotonicity sweep over all 1024 codes as operating points ran at about 1.5 s a point | Every operating point restarted with gmin stepping | The testbench measures each bit's weight for both signs (20 operating points) and builds every code from them, which holds because the array's summing node is regulated |
| LSB 1.20° and a non-monotonic array at fast_hot | The 80-unit diode at 51 mV, below saturation, against array drains at 0.10 V | Open. Three boosters that hold the array drains at the diode's voltage were tried on a copy of the cell. A PMOS pair into an NMOS mirror brought the LSB at fast_hot to 0.75 to 0.82°, but full-scale sinking changed by 163 nA over V_CTRL and the array was not monotonic (step_min −20 LSB). The same with longer PMOS inputs and a 40 µm cascode gave 0.79 to 0.98°, 75.5 nA and −23.5 LSB. At ff and 125 °C the cascode would need its gate below ground to pull its source down to 51 mV at the small codes, so the drains stayed high. PMOS followers into an NMOS pair gave 1.48° at fast_hot and 436 nA of full-scale sinking change at typ. None was kept |

## Results

The testbench includes ota_phase with the same gain code and measures gm_p in the same run (±10 mV about 0.6 V through 10 kΩ and 5 kΩ). LSB is the span from full-scale sink to full-scale source over 1022 steps, and range is the smaller of the two full-scale values, both in degrees of angle. Steps are the smallest and largest code-to-code change at gain code 1 in nominal LSBs, over both signs. iout_delta_na is taken at code zero, and the full-scale figures at gain code 3. You can rerun a column with `python3 -m fvcpll.bench benches/itrim.sp --corner typ`.

| itrim | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gm_p code 0, 1, 2, 3 (µS) | 4.18, 5.97, 8.36, 11.94 | 3.70, 5.29, 7.39, 10.56 | 4.76, 6.80, 9.52, 13.60 | 4.00, 5.72, 8.00, 11.43 | 4.66, 6.64, 9.22, 13.12 |
| lsb_c0_deg | 0.764 | 0.816 | 0.780 | 0.625 | 1.201 |
| lsb_c1_deg | 0.756 | 0.788 | 0.773 | 0.620 | 1.046 |
| lsb_c2_deg | 0.744 | 0.764 | 0.763 | 0.613 | 0.944 |
| lsb_c3_deg | 0.731 | 0.742 | 0.752 | 0.605 | 0.857 |
| range_c0_deg | 390 | 417 | 398 | 319 | 613 |
| range_c1_deg | 386 | 402 | 395 | 317 | 534 |
| range_c2_deg | 380 | 390 | 390 | 313 | 482 |
| range_c3_deg | 374 | 379 | 384 | 309 | 438 |
| step_min_lsb, step_max_lsb | 0.65, 1.31 | 0.54, 2.04 | 0.73, 1.14 | 0.59, 1.00 | −0.20, 3.37 |
| monotonic | 1 | 1 | 1 | 1 | 0 |
| iout_delta_na, code zero | 0.03 | 0.48 | 0.11 | 0.003 | 1.1 |
| iout_delta_na, full scale sourcing, sinking | 0.6, 2.1 | 2.3, 2.9 | 1.0, 2.2 | 0.5, 28.2 | 5.1, 18.8 |
| CPU time | 32.0 s | 19.2 s | 49.4 s | 33.8 s | 12.6 s |

The table is from the second cut of ota_phase, whose gm_p is set by ten segments between two follower nodes. The first cut's LSB was 0.744° at typical and 0.789° at slow at gain code 1, so the change of degeneration moved the LSB by less than 2 %.

Every LSB lies in 0.5 to 1° and every range beyond ±250° at typ, slow, fast and slow_cold and all four gain codes. fast_hot misses, as described below. The slow_cold and fast_hot columns come from the same command on the same cell, and the typ, slow and fast columns, run again on the present ota_phase, gave the same figures.

At fast_hot the LSB is 1.20° at gain code 0 and 1.05° at gain code 1, and the array is not monotonic. An operating point at fast_hot with every bit on showed the cause. The 80-unit diode sits at 51 mV, which is its drain voltage too and well below the 4·kT/q (0.14 V) a weak-inversion unit needs for saturation, while the booster holds the array drains at 0.10 V. Each array unit then carries more than a diode unit (bit 8 carried 2.81 µA where 256/80 of the diode's 0.679 µA is 2.17 µA). At typical the diode sits at 0.165 V and the error is 2.6 %.

## Crossings

`make crossings` runs benches/itrim.sp at the four crossings defined in fvcpll/bench.py. Each row below is one run of `build/venv/bin/python -m fvcpll.bench benches/itrim.sp --corner CROSSING` on the cell and the ota_phase described here. The row asks for an LSB of 0.5 to 1° and a range beyond ±250° at every gain code. The noise bench was not run at the passive crossings.

| Crossing | lsb_c0_deg to lsb_c3_deg | range_c3_deg to range_c0_deg | step_min_lsb, step_max_lsb | Monotonic | iout_delta_na, full scale sourcing, sinking | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.625 to 0.605 | 309 to 319 | 0.59, 1.00 | yes | 0.5, 28.2 | 31 | yes |
| fast_hot | 1.201 to 0.857 | 438 to 613 | −0.20, 3.37 | no | 5.1, 18.8 | 12 | no (LSB, monotonic) |
| slow_rbcs | 0.818 to 0.749 | 383 to 418 | 0.48, 1.89 | yes | 3.4, 3.4 | 16 | yes |
| fast_rwcs | 0.720 to 0.696 | 355 to 368 | 0.73, 1.23 | yes | 0.7, 1.3 | 19 | yes |

slow_cold and fast_hot repeat the columns of the results table. The passive crossings meet the row, because the unit and gm_p follow the same rppd segment. fast_rwcs has the same ff devices at −40 °C, and slow_rbcs runs at 125 °C on ss devices, so the fast_hot miss needs ff devices and high temperature together, as the diode's 51 mV there suggests.

## Noise

benches/itrim_noise.sp holds `out` at 0.55 V with a source, reads its current as a voltage through a current-controlled source, and divides the output noise current by gm_p of an ota_phase at the same gain code in the same run. Magnitude 133 (t7, t2 and t0) is about 100° at the nominal LSB. The bench prints each case (gain code, sign, magnitude, the trim in degrees and the noise at 100 kHz and 1 MHz), the figures at 1 MHz and magnitude 133 for each gain code and sign, and the worst of them. You run it with `python3 -m fvcpll.bench benches/itrim_noise.sp --corner slow`.

| Noise over gm_p at 1 MHz, magnitude 133 (nV/√Hz, ≤ 40) | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| trim at gain code 1 (degrees) | ±100.6 | ±104.9 | ±102.9 | ±82.6 | ±140.8 |
| noise_c0_sink_nv, noise_c0_source_nv | 125, 240 | 130, 258 | 126, 230 | 114, 217 | 156, 276 |
| noise_c1_sink_nv, noise_c1_source_nv | 107, 198 | 108, 211 | 108, 189 | 98, 179 | 125, 219 |
| noise_c2_sink_nv, noise_c2_source_nv | 92, 165 | 91, 174 | 94, 157 | 85, 149 | 104, 177 |
| noise_c3_sink_nv, noise_c3_source_nv | 79, 135 | 77, 142 | 80, 129 | 73, 123 | 88, 143 |
| at 100 kHz, gain code 1, sink and source | 203, 270 | 208, 283 | | | |
| CPU time | 31.7 s | 22.8 s | 59.4 s | 39.7 s | 12.9 s |

At magnitude zero the noise over gm_p stays below 16 nV/√Hz at every corner and gain code.

A .noise run at slow, gain code 1 and magnitude 133 with the contribution of each device gave the split below.

| Devices | Sinking | Sourcing |
|---|---|---|
| bit 7 (128 units) | 75 % | 20 % |
| 80-unit diode and the 2-unit PMOS that feeds it | 14 % | 4 % |
| PMOS sign mirror (Xpmd, Xpmo) | | 74 % |
| everything else | 11 % | 2 % |

Each device in the path runs in weak inversion at about 1 µA, so the output noise is close to the shot noise of the trim current, and the sign mirror adds its two devices to the sourced current.

The 40 nV/√Hz target is out of reach at gm_p = 6 µS for any current source on V_CTRL. At 100° and gain code 1 the trim is 100/720·gm_p·V_DD, about 1.0 µA. A source that must hold its current with V_CTRL down to 0.3 V has about 0.2 V for its own devices, so its V_eff stays near 0.1 V, and 4kT·(2/3)·I/V_eff at 125 °C referred through 5.3 µS is 72 nV/√Hz. Even an ideal resistor with 0.25 V across it gives 56 nV/√Hz. The figure falls as 1/√gm_p, which is why gain code 3 reads lower. Filtering the gate lines would remove the diode's and the PMOS feed's share (14 %) but not the array's own. A separate PMOS array for the sourced current would take the sign mirror out of that path and bring sourcing close to sinking.

## Unmet

- Monotonicity is shown on nominal devices only. The MSB carry needs the array matched to about 0.2 %, and no mismatch run has been made.
- The sign change from −0 to +0 is not judged, because both ends carry no current.
- The output noise over gm_p at about ±100° is 98 to 156 nV/√Hz sinking and 179 to 276 nV/√Hz sourcing at 1 MHz, against 40 nV/√Hz. The reason is given above.
- At fast_hot the LSB is 1.05 to 1.20° at gain codes 1 and 0, and the array is not monotonic. At slow_cold full-scale sinking at gain code 3 changes by 28.2 nA over V_CTRL. Neither crossing is a sign-off corner. A fix needs the diode and the array at the same drain voltage with the units in saturation, which means a higher current density in the units (a smaller W/L) or a diode whose drain sits above its gate.
- The unit is not taken from ota_phase's own bias line as the plan suggests. It comes from a matched rppd in this cell. gm_p is about 1.4/R rather than 1/R (see the ota_phase note), but the ratio moves by only ±2.5 % over the five corners, so the unit tracks gm_p within the 0.5 to 1° window at typ, slow, fast and slow_cold.
