# vctrl

The cell holds the loop capacitor C_C, presets V_CTRL for the band search and the gain measurement, and provides the two window taps for cmp. C_C is 20 pF of cap_cmim, split into four 5 pF plates.

Two rppd strings of 24 equal units run from vss to vdd, so every tap is a fixed fraction of V_DD (50 mV a unit at 1.2 V). The window string (12.5 kΩ units, 300 kΩ) is always on and gives wlo at unit 6 and whi at unit 16. The preset string (1 kΩ units, 24 kΩ) has taps at units 9, 11 and 13 (0.45, 0.55 and 0.65 V) and is powered through a PMOS header and an NMOS footer only while a code is set. A transmission gate from each preset tap drives vctrl.

| Port | Direction | Use |
|---|---|---|
| p0, p1 | in | preset code, full-swing logic levels |
| vctrl | inout | the loop node, C_C to vss |
| wlo | out | window tap at V_DD/4 (0.30 V at 1.2 V), gate load only |
| whi | out | window tap at 2·V_DD/3 (0.80 V at 1.2 V), gate load only |

| p1 p0 | V_CTRL |
|---|---|
| 0 | released |
| 1 | 0.55 V (11/24 of V_DD) |
| 2 | 0.45 V (9/24 of V_DD) |
| 3 | 0.65 V (13/24 of V_DD) |

## Released state

While released, the idle preset string is tied to the window string at the 0.55 V tap alone, so all three preset taps sit at 0.55 V. Every preset switch then has both devices reverse biased (gate-source at least 0.3 V beyond off) for any V_CTRL from 0.3 to 0.8 V, and only junction leakage of the switch drains is left on vctrl. Note that the strings are tied at one tap only. Tying them at all three shunts the window string between 0.45 and 0.65 V when the preset string is off and moves wlo and whi.

## Power

The window string draws 4.0 µA (4.8 µW at typical) at all times. A preset adds the preset string, 54 µA at typical and 63 µA at fast, for as long as a code is set (band search and gain measurement only).

## Results

Each row comes from `python3 -m fvcpll.bench benches/vctrl.sp --corner CORNER` on the schematic with estimated wire loads. The leakage is the spread of the current drawn from vctrl over a DC sweep from 0.3 to 0.8 V with the code released. Settling is the time from the code edge until V_CTRL stays within 1 mV of its final value, starting from 0.8 V for codes 1 and 2 and from 0.3 V for code 3.

| Figure | typ | slow | fast |
|---|---|---|---|
| vpreset_c1_v (V) | 0.5493 | 0.5218 | 0.5772 |
| vpreset_c2_v (V) | 0.4500 | 0.4275 | 0.4728 |
| vpreset_c3_v (V) | 0.6487 | 0.6160 | 0.6816 |
| wlo_v (V) | 0.3000 | 0.2852 | 0.3150 |
| whi_v (V) | 0.8000 | 0.7602 | 0.8400 |
| settle_ns (worst code) | 757 | 954 | 595 |
| ivctrl_delta_na | 0.014 | 1.40 | 0.030 |
| idd_released_ua | 4.00 | 3.40 | 4.71 |
| idd_preset_ua | 53.8 | 45.7 | 63.0 |
| CPU time (s) | 27 | 27 | 27 |

## Crossings

`make crossings` runs benches/vctrl.sp at the four crossings defined in fvcpll/bench.py, all at 1.14 V, where the taps should read 0.4275, 0.5225 and 0.6175 V for the presets and 0.285 and 0.760 V for the window. Each row below is one run of `build/venv/bin/python -m fvcpll.bench benches/vctrl.sp --corner CROSSING` on the present cell.

| Crossing | Presets c2, c1, c3 (V) | wlo, whi (V) | ivctrl_delta_na | settle_ns | idd_released_ua | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.4273, 0.5217, 0.6160 | 0.2850, 0.7600 | 0.002 | 1360 | 3.49 | 12 | yes |
| fast_hot | 0.4282, 0.5225, 0.6168 | 0.2876, 0.7630 | 1.81 | 590 | 4.36 | 10 | yes |
| slow_rbcs | 0.4275, 0.5216, 0.6157 | 0.2851, 0.7602 | 1.40 | 666 | 4.15 | 11 | yes |
| fast_rwcs | 0.4278, 0.5223, 0.6168 | 0.2850, 0.7600 | 0.025 | 876 | 3.49 | 11 | yes |

Every preset and tap stays within 1.8 mV of its fraction of V_DD, except the window at fast_hot, where wlo reads 2.6 mV and whi 3.0 mV high. The cause of that shift was not traced. Settling takes 1.36 µs at slow_cold, beyond the 1 µs that the slow corner just meets.

## Design notes

- The first cut tied the idle preset string to the window string at all three preset taps. wlo read 0.355 V and whi 0.727 V at typical, because the floating preset string's middle shunted the window string. The strings are now tied at t55 only, and the taps read 0.300 V and 0.800 V.
- With `uic`, the `.ic` on vctrl was lost through the series resistance inside cap_cmim, so the settling runs started from 0 V. The testbench now lets the operating point take the `.ic` values.

## Open points

- The taps track V_DD, so at the slow corner (1.14 V) the presets read 0.428, 0.522 and 0.616 V and the window 0.285 to 0.760 V. The gain measurement uses the difference of the two presets, which is 0.188 V there instead of 0.200 V, so the logic must scale K_V by V_DD or accept the 5 % error.
- Code 3 reads 1.3 mV low at typical from the header and footer resistance.
- Settling at slow is 954 ns, just inside the 1 µs target. A faster preset costs preset-string current in proportion.
- Settling at slow_cold is 1.36 µs (see Crossings).
