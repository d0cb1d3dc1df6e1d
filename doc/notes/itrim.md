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

## Results

The testbench includes ota_phase with the same gain code and measures gm_p in the same run (±10 mV about 0.6 V through 10 kΩ and 5 kΩ). LSB is the span from full-scale sink to full-scale source over 1022 steps, and range is the smaller of the two full-scale values, both in degrees of angle. Steps are the smallest and largest code-to-code change at gain code 1 in nominal LSBs, over both signs. iout_delta_na is taken at code zero, and the full-scale figures at gain code 3. You can rerun a column with `python3 -m fvcpll.bench benches/itrim.sp --corner typ`.

| itrim | typ | slow | fast |
|---|---|---|---|
| gm_p code 0, 1, 2, 3 (µS) | 4.18, 5.97, 8.36, 11.94 | 3.70, 5.29, 7.39, 10.56 | 4.76, 6.80, 9.52, 13.60 |
| lsb_c0_deg | 0.764 | 0.816 | 0.780 |
| lsb_c1_deg | 0.756 | 0.788 | 0.773 |
| lsb_c2_deg | 0.744 | 0.764 | 0.763 |
| lsb_c3_deg | 0.731 | 0.742 | 0.752 |
| range_c0_deg | 390 | 417 | 398 |
| range_c1_deg | 386 | 402 | 395 |
| range_c2_deg | 380 | 390 | 390 |
| range_c3_deg | 374 | 379 | 384 |
| step_min_lsb, step_max_lsb | 0.65, 1.31 | 0.54, 2.04 | 0.73, 1.14 |
| monotonic | 1 | 1 | 1 |
| iout_delta_na, code zero | 0.03 | 0.48 | 0.11 |
| iout_delta_na, full scale sourcing, sinking | 0.6, 2.1 | 2.3, 2.9 | 1.0, 2.2 |
| CPU time | 32.0 s | 19.2 s | 49.4 s |

The table is from the second cut of ota_phase, whose gm_p is set by ten segments between two follower nodes. The first cut's LSB was 0.744° at typical and 0.789° at slow at gain code 1, so the change of degeneration moved the LSB by less than 2 %.

Every LSB lies in 0.5 to 1° and every range beyond ±250° at the three corners and four gain codes.

## Unmet

- Monotonicity is shown on nominal devices only. The MSB carry needs the array matched to about 0.2 %, and no mismatch run has been made.
- The sign change from −0 to +0 is not judged, because both ends carry no current.
- The unit is not taken from ota_phase's own bias line as the plan suggests. It comes from a matched rppd in this cell, which tracks gm_p within the 0.5 to 1° window shown above.
