# Bias generator

The bias cell is a beta multiplier with a 4:1 NMOS pair and an rppd source resistor (w=1u l=31u), a PMOS mirror of 10u/1u devices, and five cascoded PMOS outputs of 10 µA each. The cascode gate comes from a 10u/1u PMOS diode stacked on a 24 kΩ rppd, which leaves each output mirror about 0.25 V of drain headroom. You must end every output in a diode-connected NMOS to vss, because the cascodes need a load below about vdd − 0.35 V.

The ramp gate line `vg_ramp` comes from one replica of the FVC ramp unit (rppd w=2u l=56u and a PMOS of 8 × 10u/1u), diode-connected and fed with 45 µA from the core. The line leaves the cell through about 2.2 kΩ of rppd, with 2.4 pF of cap_cmim to vdd at the output. Each FVC adds 10 pF of its own decoupling to vdd and the gates of its 16 units, so the line carries about 26 pF in all. The unit is drawn identically in `blocks/fvc.sp`, which repeats it 16 times, so you must change both files together.

| Port | Direction | Use |
|---|---|---|
| en | in | high runs the cell, low clamps both mirrors, the cascodes and `vg_ramp` to their off rails |
| vg_ramp | out | gate line of both FVC ramp sources |
| ib_of, ib_op, ib_tr, ib_vco, ib_cmp | out | 10 µA sourced into the consumer's diode |

A weak 0.5u/20u PMOS pulls the start-up node high while the core is off, which turns on a pull-down on the PMOS gate. Once the NMOS diode conducts, it pulls the start-up node low again. The start-up node is held low while `en` is low.

## Results

The testbench steps the supply through 2 Ω, then ramps it over 10 µs, sweeps it from 1.14 to 1.26 V and finally reads the currents with `en` low. Both FVCs load `vg_ramp`, with their clocks held low. A copy of the 16 ramp units, drain held at 0.3 V, reads the ramp current. You can reproduce each column with `python3 -m fvcpll.bench benches/bias.sp --corner CORNER`.

| Figure | typ | slow | fast |
|---|---|---|---|
| ib_* (µA), every output | 10.24 | 12.04 | 9.61 |
| iramp_ua, ramp current from `vg_ramp` (µA) | 757 | 798 | 783 |
| settle_us after a supply step (1 % band) | 1.87 | 2.01 | 1.59 |
| settle_ramp_us on a 10 µs ramp | 10.37 | 10.45 | 10.25 |
| ib_sens_pct_per_v | 49 | 46 | 49 |
| iramp_sens_pct_per_v | 81 | 83 | 83 |
| ib_off_na, largest output with `en` low | 0.02 | 1.5 | 0.02 |
| iramp_off_na with `en` low | 3.0 | 185 | 1.6 |
| CPU time (s) | 69 | 54 | 61 |

## Crossings

`make crossings` runs benches/bias.sp at the four crossings defined in fvcpll/bench.py. Each row below is one run of `build/venv/bin/python -m fvcpll.bench benches/bias.sp --corner CROSSING` on the present cell. The row asks that the cell start from the supply step and from the 10 µs ramp, and that it settle within the 2 µs bias wait.

| Crossing | ib_* (µA) | iramp_ua | settle_us (≤ 2) | settle_ramp_us | iramp_off_na | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|
| slow_cold | 6.29 | 473 | 2.41 | 10.20 | 0.09 | 40 | no (settling) |
| fast_hot | 16.77 | 1118 | 1.32 | 10.17 | 905 | 33 | yes |
| slow_rbcs | 15.57 | 981 | 1.33 | 10.18 | 185 | 30 | yes |
| fast_rwcs | 7.02 | 565 | 2.22 | 10.51 | 1.3 | 26 | no (settling) |

The cell starts at every crossing, and on the ramp it settles within 0.51 µs of the ramp's end. After the supply step it needs 2.41 µs at slow_cold and 2.22 µs at fast_rwcs, so both miss the bias wait. The outputs spread from 6.3 to 16.8 µA. The passives alone move them from 12.0 µA at slow to 15.6 µA at slow_rbcs, and the ramp current from 798 to 981 µA. With `en` low the ramp units still pass 905 nA at fast_hot.

## Design problems met

- The first source resistor (l=11u) gave 41 µA, because the core runs in moderate inversion where the current falls roughly as 1/R². The resistor was lengthened to 31 µm for 10.2 µA at typical.
- The cascode-gate sink was first one 2u device against a diode made of two, so it carried 5 µA and left the output mirrors almost no headroom. It now has two fingers.
- With trap integration, the ideal ammeters in the testbench flipped by ±7 % from one time point to the next, so the settling time read as the whole run. The testbench sets `xmu=0.45` to damp that ringing.
- The second cut of the FVC put 10 pF of decoupling on the line in each FVC. With the first 10 kΩ line resistor the settling after a supply step grew to 3.22 µs at typical, 3.56 µs at slow and 2.74 µs at fast, over the 2 µs bias wait of the sequencer. The resistor is now about 2.2 kΩ (l=8u). It only has to isolate the replica from the line, because bias noise is common to both FVCs and the line's ripple is set by its capacitance, not by the resistor.

## Open points

- Settling after a supply step is 2.01 µs at slow, just over the 2 µs bias wait. A shorter resistor or a longer wait closes it.
- At the crossings the ramp current leaves its range. The FVC testbench reads 477 µA at slow_cold and 1118 µA at fast_hot against 720 µA, which moves V_F at f_ref to 0.33 V and 0.68 V (see fvc.md). The replica sink follows the core, and an operating point of the cell at each crossing gives 29.8 µA in the sink at slow_cold and 70.9 µA at fast_hot against 47.7 µA at typical, with the sink still in saturation. A beta multiplier's current goes as 1/(µ·R²), so the mobility at the temperature extremes adds to the process shift. The ramp needs a reference that does not follow µ, or a trim of its own.
- The outputs move by about 6 % and the ramp current by about 10 % across 1.14 to 1.26 V. The core has no cascode and the replica sink sees the supply on its drain. Both FVCs move alike, but the ramp current spread also moves V_F, and so ω_c.
- The ramp current spreads by about 5 % over the three signoff corners and is 5 % above the 720 µA target at typical.
- The bias draws about 125 µA, so its share of the power budget is about 0.15 mW, which leaves nothing for V_REF and the trim within their common line.
- No mismatch run has been made. The replica's own mismatch is common to both FVCs and cancels, but that was not shown.
