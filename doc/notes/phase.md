# Phase detector and angle reference

## xorpd

The XOR compares r4 and f4 (12.5 MHz) and drives a two-pole rppd/cap_cmim averaging filter. Both inputs pass through identical inverters. The gate is an AOI22 in which every series pair is split into two half branches with opposite stacking order, so the cell is unchanged when a and b are swapped. A predriver and a driver of about 70 Ω on either side follow, so that the pull-up and pull-down resistances stay far below the 20 kΩ of the first resistor. Their difference, and any difference between rising and falling delay, shows up as a duty-to-V_LF error that the trim cannot see.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V, shared with vref |
| a | in | r4 from the reference div2 |
| b | in | f4 from the feedback div2 |
| vlf | out | averaged XOR output, D·V_DD |

| Element | Value | Role |
|---|---|---|
| R1, C1 | 20 kΩ, 4.7 pF | first pole, 94 ns |
| R2, C2 | 100 kΩ, 0.94 pF | second pole, 94 ns |

R2 is five times R1 to limit the interaction of the two sections, which places the poles near 1.1 and 2.6 MHz. The ripple at 25 MHz depends only on the product of the two time constants. Note that the source resistance at vlf is 120 kΩ at DC.

The comparator's own low-pass on vlf (212 kΩ into 5 pF in blocks/cmp.sp) loads this node. It does not move the DC level, but above about 100 kHz it divides the phase-path gain by 212/(212 + 120), about 0.64, and it adds a tail of τ ≈ 1.7 µs to the settling of V_LF. The loop model must carry this doublet. A comparator filter resistor of 1 MΩ or more would reduce the effect to a few percent.

## vref

A string of 28 identical rppd units (2.14 kΩ each, 60 kΩ in total) runs from vdd to vss, so the string draws 20 µA. Code k = c2c1c0 selects tap 7 + 2k through a transmission gate, which gives V_REF = V_DD·(0.25 + k/14). A static 3-to-8 decoder of NAND3 gates and inverters drives the gates. The highest source resistance is about 15 kΩ plus the gate, at codes 3 and 4. This is small against the comparator's 212 kΩ filter resistor, so kickback through that filter reaches vref attenuated by about 15.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V, the XOR supply |
| c0, c1, c2 | in | angle code, full-swing |
| vref | out | V_DD·(0.25 + k/14) |

## Testbenches

You run each bench from the repository root, for example `python3 -m fvcpll.bench benches/xorpd.sp --corner typ`.

benches/xorpd.sp feeds 25 MHz clocks through kit buffers into two div2 cells, so the XOR sees r4 and f4 as in the core. The lag between them gives D = 0.25, 0.5 and 0.75, each with b lagging and then with a lagging. D is taken from the XOR's own input edges at half supply. The filter starts at its expected level (.ic), and V_LF is averaged over two periods at the end of a 3 µs run. A separate 10 µs run from an empty filter at D = 0.5 gives the time to 63 % and to 99 % of the final value. The load is an estimated 50 fF for ota_phase's gate and the comparator's 212 kΩ and 5 pF low-pass.

benches/vref.sp solves the operating point at all eight codes and then steps the code from 3 to 4 (all three bits change) into the same load.

## Results

Figures are from the schematic with estimated wire loads. Each column was made by `python3 -m fvcpll.bench benches/xorpd.sp --corner CORNER` or the same command on benches/vref.sp, and the CPU time is the user time of that whole command. The slow corner runs at 1.14 V and the fast corner at 1.26 V, so the taps scale with the supply.

| Figure | typ | slow | fast |
|---|---|---|---|
| vlf_err_mv_max (mV) | 0.91 | 0.97 | 0.99 |
| ripple_mv_pp (mV) | 6.1 | 3.8 | 9.8 |
| swap_diff_mv_max (mV) | 0.0004 | 0.0004 | 0.0004 |
| settle_tau_ns (ns) | 379 | 461 | 301 |
| settle_99pct_ns (ns) | 5627 | 6789 | 4387 |
| xor_power_uw (µW) | 26.3 | 22.0 | 32.0 |
| CPU time, xorpd (s) | 252 | 229 | 245 |
| vref_err_mv_max (mV) | 0.188 | 0.038 | 0.029 |
| string_current_ua (µA) | 20.2 | 17.2 | 23.6 |
| settle_1mv_ns (ns) | 2274 | 2745 | 1817 |
| settle_0p1mv_ns (ns) | 4548 | 5017 | 3865 |
| CPU time, vref (s) | 59 | 60 | 72 |


| Code | Ideal at typ (V) | typ (V) | slow (V) | fast (V) |
|---|---|---|---|---|
| 0 (vref_k0_v) | 0.3000 | 0.3000 | 0.2850 | 0.3150 |
| 1 (vref_k1_v) | 0.3857 | 0.3857 | 0.3665 | 0.4050 |
| 2 (vref_k2_v) | 0.4714 | 0.4714 | 0.4479 | 0.4950 |
| 3 (vref_k3_v) | 0.5571 | 0.5571 | 0.5293 | 0.5850 |
| 4 (vref_k4_v) | 0.6429 | 0.6429 | 0.6107 | 0.6750 |
| 5 (vref_k5_v) | 0.7286 | 0.7286 | 0.6922 | 0.7650 |
| 6 (vref_k6_v) | 0.8143 | 0.8143 | 0.7736 | 0.8550 |
| 7 (vref_k7_v) | 0.9000 | 0.9002 | 0.8550 | 0.9450 |

xor_power_uw is the bench supply, which also feeds the two div2 cells and their kit buffers, so it is an upper bound for xorpd. The swap difference is zero to within solver noise because the cell is exactly symmetric in a and b. The vref settling times are set by the comparator's filter, whose 5 pF must recharge through 212 kΩ after a code change.

## Design failures met

The first xorpd bench loaded vlf with 212 kΩ into 5 pF and read V_LF at 2.4 µs. The error came out at −33 to −98 mV and the ripple at 11.6 mV, because the 5 pF behind 212 kΩ and the 120 kΩ source were still charging (τ ≈ 1.7 µs). The bench now starts every filter node at its expected level, and the settling run lasts 10 µs.

With a 16 µm driver PMOS and 2 µm AOI PMOS the error was −1.85 to −2.5 mV. A fit over D gave about −1 mV of constant offset (rising output edges about 33 ps late) and −2.8 mV·D(1−D) from a weak pull-up. The driver PMOS went to 24 µm. The AOI PMOS and the predriver NMOS at 3 µm overshot to +1.45 mV (rising edges 48 ps early), and 2.5 µm brought the error to about 0.5 mV with kit buffers on the inputs.

With the bench's max step tied to a 50 ps print step, each 2.4 µs run took 40 s. The print step is now 0.5 ns and the time-step control follows the edges.

## Open points

- The comparator's phase-pair low-pass (212 kΩ, 5 pF) reduces the phase-path gain by about 36 % above 100 kHz and slows V_LF settling. This belongs to cmp and to the loop model.
- The vlf error has not been checked with mismatch samples. The driver resistance difference and the XOR delay difference vary from sample to sample.
- vlf_err_mv_max meets the 1 mV target at every corner, but with little margin (0.91 to 0.99 mV). With div2 cells on the inputs a fit over D at typical gives about +4 mV·D(1−D) and almost no constant term, against almost none of either with kit buffers, so the input edges matter. The cause has not been found yet.
- The ripple at fast (9.8 mV p-p) is close to the 10 mV target, because both the rppd and the cap_cmim are at their low ends there. Larger capacitors would cost settling and the capacitance budget.
- The two poles sit near 1.1 and 2.6 MHz rather than both near 2 MHz, because the sections interact. The loop model should take the measured settling, not two equal poles.
- vref settles to 1 mV in 1.8 to 2.7 µs after a code change, set by the comparator's filter rather than by the string.
