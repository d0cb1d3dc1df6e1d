# Phase detector and angle reference

## xorpd

The XOR compares r4 and f4 (12.5 MHz) and drives a two-pole rppd/cap_cmim averaging filter towards ota_phase and a one-pole tap towards the comparator. Both inputs pass through identical inverters. The gate is an AOI22 in which every series pair is split into two half branches with opposite stacking order, so the cell is unchanged when a and b are swapped. A predriver and a driver of about 70 Ω on either side follow, so that the pull-up and pull-down resistances stay far below the 20 kΩ of the first resistor. Their difference, and any difference between rising and falling delay, shows up as a duty-to-V_LF error that the trim cannot see.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V, shared with vref |
| a | in | r4 from the reference div2 |
| b | in | f4 from the feedback div2 |
| vlf | out | averaged XOR output, D·V_DD, to ota_phase only |
| vlc | out | comparator tap, D·V_DD with one pole, to cmp's phase input |

| Element | Value | Role |
|---|---|---|
| R1, C1 | 20 kΩ, 4.7 pF | first section, 94 ns |
| R2, C2 | 60 kΩ, 1.83 pF | second section, 110 ns |
| R3, C3 | 100 kΩ, 0.94 pF | comparator tap from the driver, 94 ns (1.7 MHz) |

The thermal noise of R1 and R2 sets the noise at vlf below the poles, so R2 is only three times R1. The sections interact, which places the poles at 0.85 and 2.84 MHz at typical (table below). The ripple at 25 MHz depends only on the product of the two time constants, so R2·C2 stays at 110 ns. Note that the source resistance at vlf is 80 kΩ at DC.

vlf must carry nothing but ota_phase's gate and its wiring. The comparator's phase-pair low-pass (212 kΩ into 5 pF in blocks/cmp.sp) is therefore connected to vlc, which is taken from the driver node xo through R3 and C3. On vlf, behind R2, that low-pass added a pole near 0.27 MHz at the loop's zero and a settling tail of τ ≈ 1.7 µs. R3 carries no DC current, so vlc averages to the same D·V_DD as vlf. Its ripple is much larger than at vlf because it has a single pole, and the comparator's own low-pass removes most of it. The ripple current in R3 dissipates about 3.6 µW at D = 0.5 (V_DD²·D(1−D)/R3).

## vref

A string of 28 identical rppd units (2.14 kΩ each, 60 kΩ in total) runs from vdd to vss, so the string draws 20 µA. Code k = c2c1c0 selects tap 7 + 2k through a transmission gate, which gives V_REF = V_DD·(0.25 + k/14). A static 3-to-8 decoder of NAND3 gates and inverters drives the gates. The highest source resistance is about 15 kΩ plus the gate, at codes 3 and 4. This is small against the comparator's 212 kΩ filter resistor, so kickback through that filter reaches vref attenuated by about 15.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V, the XOR supply |
| c0, c1, c2 | in | angle code, full-swing |
| vref | out | V_DD·(0.25 + k/14) |

## Testbenches

You run each bench from the repository root, for example `python3 -m fvcpll.bench benches/xorpd.sp --corner typ`.

benches/xorpd.sp feeds 25 MHz clocks through kit buffers into two div2 cells, so the XOR sees r4 and f4 as in the core. The lag between them gives D = 0.25, 0.5 and 0.75, each with b lagging and then with a lagging. D is taken from the XOR's own input edges at half supply. The filters start at their expected level (.ic). Each case runs for 6 µs, and V_LF, V_LC and the ripple are taken over the last two periods. A separate 10 µs run from an empty filter at D = 0.5 gives the time of V_LF to 63 % and to 99 % of its final value. vlf is loaded with an estimated 50 fF for ota_phase's gate. vlc is loaded with the comparator's low-pass as drawn in cmp (rppd w=1u l=828.8u into cap_cmim w=57.7u l=57.7u), and cmp_ripple_mv_pp is the peak-to-peak ripple on the node between the two. Every measure is preset to an impossible value and checked, and if any of them finds nothing, failed_measures counts it and the figures read nan.

benches/vref.sp solves the operating point at all eight codes and then steps the code from 3 to 4 (all three bits change) into the same load.

## Results

Figures are from the schematic with estimated wire loads. The slow corner runs at 1.14 V and the fast corner at 1.26 V, so the taps scale with the supply.

The xorpd figures below were made with the comparator's low-pass on vlc by `build/venv/bin/python -m fvcpll.bench benches/xorpd.sp --corner CORNER`, one run at a time. The CPU time is the user time of the ngspice run. failed_measures was 0 in every run.

| Figure | typ | slow | fast |
|---|---|---|---|
| vlf_err_mv_max (mV) | 0.80 | 0.93 | 0.87 |
| vlc_err_mv_max (mV) | 0.82 | 0.94 | 0.99 |
| ripple_mv_pp (mV) | 5.7 | 3.6 | 9.2 |
| cmp_ripple_mv_pp (mV) | 0.56 | 0.35 | 0.90 |
| swap_diff_mv_max (mV) | 0.042 | 0.0005 | 0.0004 |
| settle_tau_ns (ns) | 244 | 301 | 190 |
| settle_99pct_ns (ns) | 865 | 1103 | 666 |
| xor_power_uw (µW) | 30.3 | 25.2 | 36.7 |
| CPU time (s) | 318 | 307 | 307 |

benches/xorpd_noise.sp holds the inputs static through 1 kΩ, so that the driver sits in one output state, and runs .noise at vlf with the same loads as benches/xorpd.sp. It then finds the two poles from the transfer xo to vlf at 0.5 and 2 MHz, with the driver high so that xo follows an ac source on the supply. The two states gave the same noise to within 0.03 nV/√Hz, so the table gives state 1 (driver high). You run it with `python3 -m fvcpll.bench benches/xorpd_noise.sp --corner slow`, and it takes under a second.

| Figure | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| state_1_noise_10khz_nv | 36.2 | 44.2 | 30.2 | 33.3 | 40.0 |
| state_1_noise_100khz_nv (≤ 50 at 125 °C) | 36.0 | 43.8 | 30.0 | 33.0 | 39.8 |
| state_1_noise_1000khz_nv (≤ 50 at 125 °C) | 24.8 | 27.2 | 22.8 | 20.9 | 29.8 |
| rc_pole1_mhz | 0.85 | 0.69 | 1.06 | 0.71 | 1.03 |
| rc_pole2_mhz | 2.84 | 2.30 | 3.53 | 2.37 | 3.43 |

The noise is the resistors' own. At 10 kHz the density matches 4kT·(R1 + R2), and the driver adds nothing visible.

With the low-pass on vlf, the same bench read V_LF at 3 µs and gave τ = 379, 461 and 301 ns and 99 % settling in 5627, 6789 and 4387 ns at typ, slow and fast. The 1.7 µs tail of the low-pass set those 99 % times. Without it, V_LF reached 99 % in 0.62 to 0.99 µs with the first R2 and C2, and reaches it in 0.67 to 1.10 µs with the present ones.

The vref figures were made by `python3 -m fvcpll.bench benches/vref.sp --corner CORNER`, which was not run again for this change because vref's load did not change.

| Figure | typ | slow | fast |
|---|---|---|---|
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

xor_power_uw is the bench supply, which also feeds the two div2 cells and their kit buffers, so it is an upper bound for xorpd. The swap difference is zero to within solver noise because the cell is symmetric in a and b. At typ it reaches 0.044 mV because the duty read from the edges differs slightly (a few ps of edge time) between the two runs at D = 0.5. The V_LF errors moved by up to 0.14 mV when the window went from 3 µs to 6 µs, so you should treat them as good to about 0.15 mV. The vref settling times are set by the comparator's filter, whose 5 pF must recharge through 212 kΩ after a code change.

## Crossings

`make crossings` runs benches/xorpd.sp and benches/vref.sp at the four crossings defined in fvcpll/bench.py. Each row below is one run of `build/venv/bin/python -m fvcpll.bench benches/NAME.sp --corner CROSSING` on the present cells. failed_measures was 0 in every xorpd run. The noise bench was not run at the passive crossings.

| xorpd crossing | vlf_err_mv_max (≤ 1) | vlc_err_mv_max | ripple_mv_pp (≤ 10) | cmp_ripple_mv_pp | settle_tau_ns | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.72 | 0.78 | 3.8 | 0.37 | 294 | 392 | yes |
| fast_hot | 1.39 | 1.49 | 7.8 | 0.77 | 199 | 347 | no (V_LF error) |
| slow_rbcs | 0.91 | 0.93 | 7.8 | 0.77 | 199 | 327 | yes |
| fast_rwcs | 0.83 | 0.89 | 3.8 | 0.38 | 293 | 322 | yes |

At fast_hot V_LF lies above D·V_DD by 1.08, 1.39 and 1.36 mV at D = 0.25, 0.5 and 0.75, the same for both input orders. The cause has not been traced. The time constant and the ripple follow the passives alone, so slow_rbcs matches fast_hot and fast_rwcs matches slow_cold in both.

| vref crossing | vref_k0_v | vref_k7_v | vref_err_mv_max | string_current_ua | settle_1mv_ns | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.2850 | 0.8550 | 0.0005 | 17.6 | 3650 | 54 | yes |
| fast_hot | 0.2850 | 0.8550 | 0.029 | 21.0 | 1753 | 54 | yes |
| slow_rbcs | 0.2850 | 0.8550 | 0.028 | 20.9 | 2029 | 53 | yes |
| fast_rwcs | 0.2850 | 0.8550 | 0.0006 | 17.6 | 2516 | 49 | yes |

Every tap lies within 0.03 mV of V_DD·(0.25 + k/14) at 1.14 V. Settling to 1 mV after the code step takes 3.65 µs at slow_cold against 2.75 µs at slow, which carries the same passives. The cause has not been traced.

## Design failures met

The first xorpd bench loaded vlf with 212 kΩ into 5 pF and read V_LF at 2.4 µs. The error came out at −33 to −98 mV and the ripple at 11.6 mV, because the 5 pF behind 212 kΩ and the 120 kΩ source were still charging (τ ≈ 1.7 µs). The bench now starts every filter node at its expected level, and the settling run lasts 10 µs.

With a 16 µm driver PMOS and 2 µm AOI PMOS the error was −1.85 to −2.5 mV. A fit over D gave about −1 mV of constant offset (rising output edges about 33 ps late) and −2.8 mV·D(1−D) from a weak pull-up. The driver PMOS went to 24 µm. The AOI PMOS and the predriver NMOS at 3 µm overshot to +1.45 mV (rising edges 48 ps early), and 2.5 µm brought the error to about 0.5 mV with kit buffers on the inputs.

With the bench's max step tied to a 50 ps print step, each 2.4 µs run took 40 s. The print step is now 0.5 ns and the time-step control follows the edges.

With R2 at 100 kΩ and C2 at 1.1 pF, the noise at vlf was 53.7 nV/√Hz at 100 kHz at slow (125 °C) against 50 nV/√Hz, and 54.1 nV/√Hz at 10 kHz, which is 4kT·R of the 120 kΩ in series. R2 went to 60 kΩ and C2 to 1.83 pF, which keeps R2·C2 and gives 43.8 nV/√Hz. The same bench gave poles of 0.95 and 2.48 MHz at typical (0.78 and 2.01 MHz at slow, 1.18 and 3.08 MHz at fast) before the change, so the lower pole moved down by about 11 % and the upper one up by about 15 %. V_LF's error, the ripple and the comparator tap stayed within 0.03, 0.2 and 0.01 mV of their values before the change, and settling to 99 % took 7 to 12 % longer.

With the comparator's low-pass moved off vlf, the ripple at fast rose from 9.8 to 10.4 mV p-p with C2 at 0.94 pF, above the 10 mV target, because that low-pass had shunted part of it. C2 went to 1.1 pF, which gives 9.0 mV at fast and moves the second pole from 94 to 110 ns.

Once the comparator's low-pass moved to vlc, 3 µs cases gave vlc_err_mv_max of 1.08, 1.02 and 1.15 mV at typ, slow and fast, 0.1 to 0.3 mV above the V_LF error. The 5 pF behind 312 kΩ (τ ≈ 1.6 µs) still held part of its start-up disturbance. In an 8 µs run at typ and D = 0.5, vlc came within 0.05 mV of V_LF, so every case now runs for 6 µs.

## Open points

- The vlf error has not been checked with mismatch samples. The driver resistance difference and the XOR delay difference vary from sample to sample.
- vlf_err_mv_max meets the 1 mV target at every corner, but with little margin (0.80 to 0.92 mV). With div2 cells on the inputs a fit over D at typical gives about +2.9 mV·D(1−D) and 0.05 mV of constant term, against almost none of either with kit buffers, so the input edges matter. The cause has not been found yet.
- The comparator's filtered phase input now carries 0.35 to 0.90 mV p-p of 25 MHz ripple, against about 0.04 mV (estimated) when its low-pass hung on vlf. If the comparator clock is locked to the reference, this ripple is sampled at a fixed phase and reads as an offset of up to half its peak-to-peak value in the angle compare. This has not been simulated with cmp.
- The two poles sit at 0.85 and 2.84 MHz at typical rather than both near 2 MHz, because the sections interact. The loop model should take the poles that benches/xorpd_noise.sp prints at each corner, or the measured settling, not two equal poles.
- vref settles to 1 mV in 1.8 to 2.7 µs after a code change, set by the comparator's filter rather than by the string.
