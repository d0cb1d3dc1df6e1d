# Frequency-to-voltage converter

The FVC integrates a constant current on C_ramp while `in` (the ÷2 clock) is high, copies the ramp's peak onto C_hold through a buffer while `in` is low, and then resets the ramp. The output is C_hold itself, left unfiltered. At f_ref the ramp lasts 20 ns and 720 µA on 24 pF gives V_F = 0.6 V.

| Port | Direction | Use |
|---|---|---|
| in | in | ÷2 clock, 50 % duty, from div2 |
| vg | in | `vg_ramp` from bias, shared by both FVCs |
| out | out | held ramp peak, loaded by ota_freq (about 100 fF) and cmp |

## Ramp

The ramp source is 16 copies of the bias replica unit, each an rppd of w=2u l=56u (about 0.35 V at 45 µA) under a PMOS of 8 × 10u/1u. The units share the gate line and one drain node (`com`). Two NMOS switches steer `com` into the ramp capacitor while `in` is high and into vss while it is low, so the source current never stops. NMOS steering keeps `com` just above the ramp and leaves the units their headroom. It also sets the clip, because the ramp switch cuts off near 0.8 V, and the output then stays flat below f_ref instead of reversing. A 40 µm NMOS resets the ramp. C_ramp and C_hold are four 63 µm × 63 µm cap_cmim each (23.9 pF at typical).

## Sample and reset timing

Every phase comes from `in` through a chain of 16 long-channel inverters of about 0.14 ns each. Both edges of the ramp pass the same three inverters, so the ramp time equals the high time of `in`.

| Phase | Starts | Ends |
|---|---|---|
| buffer tails on | `in` falls | chain stage 15 |
| sample switch closed | stage 2 (about 0.6 ns) | stage 13 (about 2.1 ns) |
| ramp reset | stage 16 (about 2.6 ns) | `in` rises |

The window has to be this short, because the whole sequence must fit into the 4 ns low phase at 5 × f_ref.

## Hold buffer

The buffer is an NMOS-input and a PMOS-input 5-transistor OTA in parallel on one output, in unity gain. The NMOS pair covers ramp peaks above about 0.5 V and the PMOS pair those below, so the output follows from 0.12 V at 5 × f_ref up to the clip. The tails (2 mA NMOS, 0.6 mA PMOS) are switched on only for about 3 ns a cycle, which costs about 0.2 mW at f_ref. Their bias comes from one more ramp unit on `vg`, through an NMOS and a PMOS mirror (90 µA standing). The sample switch is a transmission gate of 80 µm NMOS and 160 µm PMOS.

## Results

Two FVCs share one `vg_ramp` from the bias cell in `benches/fvc.sp`. FVC A runs a frequency staircase from 5 × down to 0.25 × f_ref, and FVC B stays at f_ref. The clocks come through kit buffers, and each output carries 120 fF for the next stage. `benches/fvc_noise.sp` adds the .noise of the ramp source at mid-swing over the 20 ns window, kT/C of the ramp capacitor, and the hold phase (switch and buffer) from a .noise with the sample phase forced. Bias noise is excluded because it moves both FVCs alike. Run them with `python3 -m fvcpll.bench benches/fvc.sp --corner CORNER` and `python3 -m fvcpll.bench benches/fvc_noise.sp --corner CORNER`.

| Figure | typ | slow | fast |
|---|---|---|---|
| vf_r025_v | 0.760 | 0.701 | 0.832 |
| vf_r05_v | 0.716 | 0.656 | 0.792 |
| vf_r075_v | 0.662 | 0.602 | 0.743 |
| vf_1x_v | 0.572 | 0.533 | 0.651 |
| vf_r15_v | 0.397 | 0.380 | 0.449 |
| vf_r2_v | 0.299 | 0.290 | 0.338 |
| vf_r3_v | 0.210 | 0.204 | 0.229 |
| vf_r4_v | 0.172 | 0.184 | 0.188 |
| vf_r5_v | 0.154 | 0.248 | 0.187 |
| reversing | 0 | 0 | 0 |
| monotonic | 1 | 0 | 1 |
| td_ns, 2 % settling after 1 × to 0.75 × | 427 | 428 | 320 |
| iramp_ua | 760 | 801 | 786 |
| power_mw, one FVC at f_ref | 1.29 | 1.30 | 1.39 |
| ripple_mv, output peak-to-peak at f_ref | 6.1 | 5.2 | 7.0 |
| glitch_fc through gm_f | 0.97 | 1.28 | 0.75 |
| vctrl_ripple_mv from that glitch | 0.05 | 0.06 | 0.04 |
| vg_lock_mv, gate line peak-to-peak, both at f_ref | 55 | 89 | 64 |
| vg_clip_mv, gate line with A at 0.25 × | 285 | 313 | 282 |
| ripple_b_clip_mv, FVC B with A at 0.25 × | 78 | 56 | 98 |
| CPU time of benches/fvc.sp (s) | 393 | 477 | 500 |
| ramp_thermal_uv | 26.7 | 26.5 | 27.7 |
| ktc_ramp_uv | 13.2 | 14.5 | 12.2 |
| hold_eq_uv, hold phase at full settling | 23.2 | 26.0 | 21.6 |
| alpha, fraction of the error removed per sample | 0.40 | 0.28 | 0.56 |
| noise_full_settle_uv | 37.7 | 39.8 | 37.2 |
| noise_uv_per_sample | 54.8 | 71.3 | 46.1 |
| ramp_flicker_uv, from 10 kHz, shown apart | 2.0 | 2.0 | 2.2 |
| flicker_ppm, two ramp sources, 10 kHz to 0.22 MHz | 3.6 | 3.6 | 3.3 |
| CPU time of benches/fvc_noise.sp (s) | 29 | 6 | 5 |

The noise per sample weights the hold-phase noise by (2 − α)/α, because a partial sample carries it over several samples. Note that `offset_mv` in the log is not a mismatch figure. FVC A has not finished settling when it is read.

## Design problems met

- A single PMOS-input buffer at 0.2 mA took only about 15 % of the error per sample, and no single input pair covered ramp peaks from 0.12 V to 0.8 V. The buffer became two complementary OTAs with tails switched on around the sample, which raised α to about 0.4 at typical.
- PMOS steering switches held `com` at 0.70 to 0.80 V, because the PMOS threshold is near 0.5 V. That left the ramp units 0.05 V of drain headroom. NMOS steering replaced them.
- Two inverters and the tail switches first shared device names (`xmen`), which ngspice refused.
- The first noise run read 75 µV and 650 ppm, because it included the bias line's noise. A noiseless filter on a copy of the line removed it. With 1 GΩ in that filter, the gate leakage of the two FVCs at 125 °C dropped the line and starved the ramp to 280 µA, so the filter now uses 1 MΩ.

## Open points

- **T_D.** Settling to 2 % takes 320 to 430 ns against 40 ns. With α = 0.3 to 0.6 per 1.5 ns window, the hold acts as a first-order lag of T_S·(1 − α)/α, which is 27 to 100 ns on top of the window. Meeting 40 ns needs about 60 mS into 24 pF inside the window, or a window that grows at low frequency, which fixed inverter delays cannot give while the 5 × low phase is only 4 ns.
- **Noise.** The total is 37 to 40 µV at full settling and 46 to 71 µV per sample with the present α, against 30 µV. The ramp source alone gives 26.5 µV at 125 °C with 0.35 V of degeneration, so 30 µV cannot be met at 1.14 V with 24 pF even with a perfect hold.
- **Monotonic at slow.** At slow the timing chain is about 30 % slower, so at 5 × f_ref the reset has too little of the 4 ns low phase and the ramp starts from a residue (vf_r5_v 0.248 V above vf_r4_v 0.184 V). At fast the margin is 1 mV. A shorter chain or a reset that starts at stage 12 should fix it, but that was not run.
- **Gate line coupling.** The drains of the ramp units swing with the ramp, and their gate-drain capacitance kicks the shared line by 55 to 89 mV peak-to-peak in lock and by about 300 mV while one FVC clips. One FVC's output then moves the other's by up to 98 mV. In lock the kick pattern depends on the ref-to-fb phase, so it becomes a phase-dependent offset between the FVCs, and 1 mV is already about 21° of angle. A separate RC per FVC does not help, because its resistor's thermal noise on one gate alone gives about 30 ppm of ramp ratio wander. The fix is a cascode that holds the unit drains still, which needs about 0.1 V more headroom than 1.14 V leaves with 0.35 V of degeneration.
- **V_F spread.** V_F at f_ref is 0.572 V at typical and spans 0.533 to 0.651 V over the corners, which moves ω_c with it.
- **Power.** One FVC draws 1.29 mW at f_ref against 1.23 mW for its ramp and hold buffer.
- The sampling glitch through gm_f is about 1 fC, well inside the 46 fC budget, and the output ripple of 5 to 7 mV peak-to-peak lasts about a nanosecond.
- No mismatch run, no run at the crossings and no layout were made.
