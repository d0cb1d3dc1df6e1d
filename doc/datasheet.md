# FVC dual-loop PLL datasheet

The IP is a per-tile clock generator on IHP SG13G2 for 1.2 V ±5 % from −40 to 125 °C. A 50 MHz reference and an integer N of 10 to 20 lock a three-stage current-starved ring at 500 to 1000 MHz, and an output divider of 1, 2 or 4 gives the tile 125 MHz to 1 GHz. There is no charge pump. Two ramp-and-hold frequency-to-voltage converters (FVCs) and a transconductor form the frequency loop, the proportional term. An XOR detector behind ÷4 dividers and a much weaker transconductor form the phase loop, which integrates against V_REF. Both currents land on 20 pF at V_CTRL. The control logic pll_ctrl calibrates the ring band, the loop gain, the FVC ramp and the angle trim, judges lock and holds the registers.

## Modes

You select the mode with CTRL.mode.

| Mode | Loops | What is held | Use |
|---|---|---|---|
| FLL-only (0) | frequency loop alone | frequency, with the trim kept against the FVC offset | DVFS hops |
| full PLL (1) | both loops | frequency and the angle θ = V_REF/V_DD·720° between ref and fb | fixed phase to the reference |

Both modes run the same calibration, trim search included, and FLL-only mode turns ota_phase off at its last step. Nothing then holds the phase below the loop bandwidth, so the jitter is about three times that of PLL mode. A mode change while running reacquires with the output off.

## Pins

The core (fvcpll_core) and the logic (pll_ctrl) connect as below, with full-swing 1.2 V digital levels.

| Core pin | pll_ctrl port | From, to | Function |
|---|---|---|---|
| vdd, vss | | supply | 1.2 V and ground |
| ref | clk | pad to both | 50 MHz reference |
| clk_out | | core to tile | output clock |
| fb4 | fb4 | core to logic | feedback ÷4 |
| cmp_out | cmp_out | core to logic | comparator, high when the first input is higher |
| en | en | logic to core | bias enable |
| preset0, preset1 | preset[1:0] | logic to core | V_CTRL preset, 0 off, 1 0.55 V, 2 0.45 V, 3 0.65 V |
| en_f, en_p | en_f, en_p | logic to core | ota_freq and ota_phase enables |
| gain0, gain1 | gain[1:0] | logic to core | ×0.7, ×1, ×1.4, ×2 on gm_f, gm_p and the trim unit |
| band0 to band2 | band[2:0] | logic to core | ring band, 0 lowest |
| n0 to n4 | n[4:0] | logic to core | feedback N, 10 to 20 |
| div0, div1 | div[1:0] | logic to core | 0 ÷1, 1 ÷2, 2 ÷4, 3 off |
| angle0 to angle2 | angle[2:0] | logic to core | vref tap |
| trim0 to trim9 | trim[9:0] | logic to core | itrim, bit 9 sign (high sources), bits 8 to 0 magnitude |
| cmp_clk | cmp_clk | logic to core | comparator clock, 25 MHz while deciding |
| cmp_sel0, cmp_sel1 | cmp_sel[1:0] | logic to core | 0 vf to vr, 1 phase tap to vref, 2 V_CTRL to wlo (0.3 V), 3 V_CTRL to whi (0.8 V) |
| none | cmp_sel[2], ramp[3:0] | logic | select 4 (vr against the ramp tap), FVC ramp trim |
| none | n_req, n_ack, div_req, div_ack | logic | whole-word handshakes for N and OUTDIV |
| none (own ÷4) | r4 | logic | reference ÷4 for the XOR |
| | clk_ok | logic to tile | high while clk_out runs |
| | rst_n | pad to logic | reset, low active, released on the second reference edge |
| | addr[3:0], wdata[7:0], wr, rdata[7:0] | bus | registers, written on the rising edge of clk |

Here the two views still differ. pll_ctrl drives n_req, div_req, cmp_sel2 and ramp0 to ramp3 and reads n_ack and div_ack, which the core netlist does not have yet. The handshake receiver (wordsync) is built and benched at five corners but not placed in the core, so n0 to n4, div0 and div1 reach the counter and outdiv directly. The core has no ramp trim cell, and it makes its own r4 where the logic expects to drive the XOR. The logic bench closes all of these in its plant.

## Registers

Reads are combinational, and addresses 10 to 15 read 0. The reset values are those of the logic's reset branch.

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 mode, 2 start, 3 manual band, 4 manual gain, 5 manual trim, 6 manual ramp | read/write, start self-clears | 0x00 |
| 1 | N | 4:0, 10 to 20 | read/write, other values refused with bad_write | 0x14 (20) |
| 2 | OUTDIV | 1:0, 0 ÷1, 1 ÷2, 2 ÷4, 3 off | read/write | 0x03 |
| 3 | BAND | 2:0 | read, write with manual band | 0x00 |
| 4 | ANGLE | 2:0, angle code | read/write | 0x04 |
| 5 | GAIN | 1:0 | read, write with manual gain | 0x01 |
| 6 | TRIM low | 7:0, trim bits 7 to 0 | read, write with manual trim | 0x00 |
| 7 | TRIM high | 1:0, trim bits 9 and 8 | read, write with manual trim | 0x00 |
| 8 | STATUS | 0 locked, 1 lost, 2 cal_fail, 3 trim_limit, 4 bad_write, 7:5 state | read, a one written to bit 1 or 4 clears it | 0x00 |
| 9 | RAMP | 3:0 | read, write with manual ramp | 0x08 |

TRIM is two's complement from −511 to 511 (−512 is taken as −511), and a positive value sinks current from V_CTRL. trim_limit is high while it sits at ±511, and the output keeps running. The state field reads 0 idle, 1 bias wait, ramp trim or band search, 2 FLL acquisition, window check or gain measurement, 3 phase acquisition, trim search or angle step, 4 final lock, 5 running, 6 N step and 7 failed.

A write to BAND, GAIN, TRIM or RAMP waits for the end of calibration and is taken only if its manual bit is set then, so set the manual bit first. OUTDIV reaches the divider only while clk_ok is high. An N write while running is a hop. An ANGLE write in PLL mode repeats the short trim search with the output running, and a write from code 0 to 7 or back keeps the tap, because those angles are one reference period apart.

## Start-up

You write N, OUTDIV and ANGLE, then CTRL with enable and mode, then CTRL again with start added. clk_ok rises when the output runs. Lock means four windows of 256 reference cycles in a row with 63 to 65 fb4 edges and, in PLL mode, no flipped f4 sample at the edges of r4. cal_fail is set and the output stays off when the window check fails twice or at an end band, or when no lock comes within 24 windows.

The times come from the logic bench's PLL-mode starts in run L1 (section Runs). They are counted from the first r4 edge after the reset release, with start written at 0.2 µs. The logic bench's loop is the phase-domain model with each corner's block-note figures, not a fit, and with the comparator's and itrim's senses read from the core's cells on transistors.

| Step | typ, N = 20 (µs) | slow, N = 20 (µs) | fast, N = 10 (µs) |
|---|---|---|---|
| bias wait (3.2 µs), ramp trim, band search | 0.2, 3.4, 7.9 | the same | the same |
| FLL acquisition, window check | 10.9, 31.4 | the same | the same |
| gain measurement at vlo and vhi, second FLL acquisition | 33.5, 54.6, 75.8 | the same | the same |
| phase acquisition at code 4 | 96.3 | 96.3 | 101.4 |
| trim search (12 µs a step) | 121.9 | 116.8 | 127.0 |
| angle step | 236.8 | 231.6 | 241.9 |
| final lock | 338.5 | 333.4 | 343.6 |
| clk_ok high | 359.0 | 353.9 | 364.2 |

In FLL-only mode the same steps run, and clk_ok rose at 359.0, 353.9 and 353.9 µs at typ, slow and fast at N = 20 (run L1). At N = 10 clk_ok rose at 359.0 µs at typ and slow. The 30 starts of the angle bench (runs A1 and A2) gave clk_ok at 353.9, 359.0 or 364.2 µs. A start on the model fitted at each corner is not measured, and would need the model bench's fit in the logic bench's plant. No start runs on transistors.

In the four hop cases of run L1 the output ran again 44 µs after the N write and never above 100.01 % of the programmed frequency, because it is off while the ring moves. The ring's own overshoot in a hop is not measured, because no run prints it.

## Lock angle

The angle is measured between ref and fb in reference-period degrees. At ÷1 it is clk_out's phase. At ÷2 and ÷4 the output divider runs free, so clk_out's phase to ref is known only to one VCO period, and not at all where N is not a multiple of the division.

| ANGLE | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| V_REF/V_DD | 0.250 | 0.321 | 0.393 | 0.464 | 0.536 | 0.607 | 0.679 | 0.750 |
| θ (°) | 180.0 | 231.4 | 282.9 | 334.3 | 385.7 | 437.1 | 488.6 | 540.0 |

Untrimmed at code 4 on nominal devices the loop bench's settling runs (36466d7 run) ended at 379.4°, 385.2° and 375.1° at typ, slow and fast (−6.4°, −0.6° and −10.6°). With mismatch, the untrimmed offset at code 4 in the angle bench's ten samples a corner (36466d7 run) spans −135.2° to +50.7° at typ, −150.7° to +52.8° at slow and −162.8° to +25.9° at fast (rms 53.4°, 60.3° and 59.6°). Referred to ota_freq's input that is −1.78 to +5.65 mV over all 30 samples. After the trim the worst error over the eight codes is 1.93° at typ, 1.62° at slow and 1.82° at fast (row angle_error), so the stretch row's 2° is met in all 30 samples. The trims used lie from −225 to +335 LSB, inside ±511. With the offset at ota_freq's input forced to ±4.95 mV (4.5σ) in the same runs, every sample's trim search ended inside full scale, at −205 to +205 LSB. The largest FVC offset from which a start still acquires lies between 5 and 12 mV at typ (Control logic, section Limits) and has not been searched.

## Output range

| OUTDIV | N = 10 | N = 20 | Step in N |
|---|---|---|---|
| 0, ÷1 | 500 MHz | 1000 MHz | 50 MHz |
| 1, ÷2 | 250 MHz | 500 MHz | 25 MHz |
| 2, ÷4 | 125 MHz | 250 MHz | 12.5 MHz |
| 3, off | low | low | |

The loop at N = 10 (500 MHz from 50 MHz) ran on the extracted ring at each corner with `make loop-n10 CORNER=...`: slow on commit 32d7066 (01:31 UTC on 2026-12-23, run N10-slow), typ and fast on commit 9af2054 (03:39 UTC, runs N10-typ and N10-fast, side by side). The ring fit chose the band and preset for 500 MHz. It locked at every corner, with the transistor feedback counter dividing by 10:

| N = 10, extracted ring | typ | slow | fast |
|---|---|---|---|
| band, V_CTRL at lock (V), K_V (/V), gain code | 1, 0.509, 1.13, 0 | 3, 0.558, 1.02, 1 | 0, 0.384, 1.36, 0 |
| held at (°, set 385.7°), from (µs) | 378.8, 2.20 | 382.3, 3.68 | 374.8, 1.16 |
| ring at the transistor run's start, against the fit's prediction (%) | +0.693, +0.678 | +0.627, +0.587 | +0.742, +0.822 |
| output over the 230 ns transistor run (MHz) | 501.93 | 501.75 | 500.36 |
| spur at 12.5 MHz (dBc), ≤ −35 | −80.3 | −74.7 | −68.6 |
| power (mW), ≤ 16 at typ | 6.21 | 6.13 | 6.65 |
| model_error_pct, ≤ 20 (unmet as at N = 20) | 65.7 | 22.7 | 56.9 |

At fast 500 MHz lies in band 0 at 0.384 V, below vlo (0.45 V) and 84 mV above the loss-of-lock tap wlo (0.3 V). The first run at slow (22:42 UTC on 2026-12-22) stopped in its alignment run, whose 60 ns held too few ring cycles at 500 MHz for the counter's first fb edge; the alignment run now spans 60·20/N ns (design notes, Loop). On the schematic (run H) the ÷1 output has a duty of 49.0 to 51.0 % and a shortest pulse of 484 to 493 ps against 500 ps over typ, slow, fast and fast_hot, which stays open. Into a kit sg13g2_buf_8 and 150 fF it rises in 54.4, 75.9 and 39.5 ps at typ, slow and fast.

## Jitter

Every figure is an estimate from simulated sensitivities and device noise, integrated from 10 kHz to 25 MHz in the model, because no transient here carries device noise. All three columns come from the model bench of the 36466d7 run, fitted on the extracted ring. Of the two end bands that lock 1 GHz at each corner, the table shows the one with the larger total, which is band 6 at typ, band 5 at slow and band 3 at fast.

| Source, PLL mode (ps) | typ | slow | fast |
|---|---|---|---|
| ring | 9.9 | 17.8 | 11.4 |
| ota_phase | 13.2 | 18.7 | 10.2 |
| FVC sampling, ref and fb, each | 10.9 | 14.8 | 10.2 |
| ota_freq white | 8.9 | 14.4 | 6.9 |
| itrim over gm_p | 8.1 | 7.0 | 4.8 |
| ota_freq flicker | 5.3 | 8.3 | 4.4 |
| ramp ratio flicker | 3.4 | 3.8 | 3.7 |
| xorpd, vref | 0.8, 0.4 | 1.2, 0.7 | 0.6, 0.3 |
| dividers, buffers | 0.05, 0.02 | 0.05, 0.03 | 0.04, 0.02 |
| total, PLL mode (limit 15) | 26.4, unmet | 38.1, unmet | 23.3, unmet |
| total, FLL-only mode | 76.3 | 111.3 | 66.9 |
| ring L(1 MHz) | −92.5 dBc/Hz | −90.8 dBc/Hz | −90.1 dBc/Hz |

## Specification rows

Every figure in this table comes from the clean-clone CI run of 36466d7 (07:21 UTC on 2026-12-24, 75 min 57 s on 8 cores), ota_freq with its lead network. Its vco, model and loop benches simulate the drawn ring's extraction with its fingers merged and every other block from its schematic, and the model is fitted on those runs. The drawn ring's own sign-off simulates Magic's netlist of its layout. Margin is the distance to the limit at the worst corner shown, negative when the row is missed.

| Row | Limit | typ | slow | fast | Margin | Source | Status |
|---|---|---|---|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 348.3 | 275.9 | 443.4 | 56.6 MHz | extracted layout | met |
| vco_fmax | ≥ 1000 MHz | 2093.5 | 1725.8 | 2524.4 | 725.8 MHz | extracted layout | met |
| vco_overlap | ≥ 5 % | 18.2 | 14.4 | 21.7 | 9.4 % | extracted layout | met |
| vco_fmax, drawn ring's sign-off | ≥ 1000 MHz | 2011.6 | 1659.3 | 2424.6 | 659.3 MHz | extracted layout, Magic's netlist | met |
| bw_fll | 0.4 to 1.5 MHz | 1.085 | 0.612 | 1.427 | 0.073 MHz | model | met at typ, slow and fast, fails at ff and 125 °C (FVC transfer, pending) |
| bw_pll | 0.4 to 1.5 MHz | 0.980 | 0.491 | 1.325 | 0.091 MHz | model | met |
| pm_fll | ≥ 50° | 72.9 | 77.8 | 69.1 | 19.1° | model | met |
| pm_pll | ≥ 50° | 67.8 | 58.9 | 67.1 | 8.9° | model | met at typ, slow and fast, fails at ff and 125 °C (FVC transfer, pending) |
| ota_bw_fll, ota_bw_pll | 0.4 to 1.5 MHz | 1.125, 1.033 | 0.620, 0.531 | 1.474, 1.393 | 0.026 MHz | model with measured transconductors | met |
| ota_pm_fll | ≥ 50° | 65.8 | 72.6 | 59.1 | 9.1° | model with measured transconductors | met |
| ota_pm_pll | ≥ 50° | 60.4 | 55.1 | 55.6 | 5.1° | model with measured transconductors | met |
| ota_ rows at ss, 1.14 V and −40 °C | as above | | bw 0.356 and 0.372 MHz, pm 78.1° and 30.3° | | −19.7° | model with measured transconductors | bandwidth and PLL margin unmet, pending (FVC transfer) |
| fll_settle | ≤ 3 µs at slow | | 1.24 | | 1.76 µs | model | met, see below |
| pll_settle | ≤ 15 µs at slow | | 10.72 | | 4.28 µs | model | met, see below |
| jitter | ≤ 15 ps | 26.4 | 38.1 | 23.3 | −23.1 ps | model | unmet, pending |
| lock_typ | locked | locked, 379.4° from 2.13 µs | | | | extracted layout | met |
| lock | locked | locked | 385.2° from 2.61 µs | 375.1° from 1.24 µs | | extracted layout | met |
| model_match | ≤ 20 % | 55.8 | 63.0 | 19.9 | −43.0 % | extracted layout | unmet at typ and slow, pending |
| spurs | ≤ −35 dBc | −57.4 | −59.7 | −59.7 | 22.4 dB | extracted layout | met |
| power | ≤ 16 mW at typ | 6.94 | | | 9.06 mW | extracted layout | met |
| angle_error | ≤ 5° | 1.930 | 1.619 | 1.821 | 3.070° | schematic offsets, model trim | met |
| angle_error_stretch | ≤ 2° | 1.930 | 1.619 | 1.821 | 0.070° | schematic offsets, model trim | met (stretch, gates nothing) |
| supply_step | ≤ 2.5 µs | 1.28 | 1.88 | 0.80 | 0.62 µs | model | met (stretch) |
| prescaler_div2 | ≥ 3.03 GHz | 6.0 | 4.25 | 8.0 | 1.22 GHz | schematic | met |
| prescaler_div3 | ≥ 3.03 GHz | 5.0 | 3.5 | 7.0 | 0.47 GHz | schematic | met |
| logic_bench, logic_cases, logic_reset | 0, ≥ 6, 0 | 0 failures, 33 cases, 0 unknown bits | | | | logic bench around the model | met |
| logic_starts, model_senses | 0, 0 | 0 of 13 starts failed, no sense unlike the core's cells | | | | logic bench, senses of cmp and itrim on transistors at typ | met |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | 5.635 ns (slow), 0.110 ns (fast), 0 | | | 5.635 ns, 0.110 ns, 0 | routed logic, flow bench | met |

The ota_ rows are the project's own: the same bandwidth and margins with each transconductor's output current against frequency, measured at each corner and gain code, in place of its DC gm, at typ, slow and fast and at ss, 1.14 V and −40 °C with the slow corner's passives. The signed-off bw and pm rows keep the DC gm, as the model was signed off. ota_freq's lead network leaves 5.5° to 8.0° of lag at 1 MHz, which takes 4° to 12° from the margins. At −40 °C the loop misses its bandwidth and its margin in PLL mode with the DC gm as well, because the FVC gives V_F 0.329 V there. Every bandwidth and margin row is the worst of every band whose 1 GHz point lies inside 0.3 to 0.8 V. logic_starts and model_senses are the project's own rows. The first counts the logic bench's start cases that fail with the comparator's and itrim's senses as read from the core's cells, and the second the senses in which the model differs from those cells. prescaler_div2 and prescaler_div3 are the project's own rows as well: the prescaler must divide at 1.2 times the ring's highest frequency at any sign-off corner, 2524 MHz (band 7 at 0.8 V at fast on the extraction), so their bar is 3.03 GHz. The counter's own margin is in doc/notes/dividers.md: 1.205 times the ring at slow_rbcs, the thinnest of the crossings.

The loop bench's ring fit chose band 4, 6 and 4 at typ, slow and fast, with preset codes 3, 1 and 2 and gain codes 1, 1 and 0. Its transistor runs started +0.611, +0.744 and +0.781 % from 1 GHz against +0.587, +0.693 and +0.774 % predicted by the fit.

The spur row is the 12.5 MHz tone of the transistor run's output edges. The settling run's control-ripple estimate at 25 MHz, which the row does not take, is −71.7, −81.0 and −64.4 dBc at typ, slow and fast. The power row is judged at typ, and the transistor runs drew 6.51 mW at slow and 7.31 mW at fast.

The model leaves out the FVC pair's offset against the angle, with which (run G, schematic ring) fll_settle is 4.2 µs at slow and band 6 does not settle at code 7. On the schematic ring (run B) supply_step was missed at slow with 3.32 µs.

On the merged extraction the ring also covers its range at the four crossings, all at 1.14 V (run F). At ff and 125 °C the loop's margin in PLL mode and its bandwidth in FLL-only mode fail, because the FVC locks in its clip there.

| Ring, extracted | slow_cold | fast_hot | slow_rbcs | fast_rwcs |
|---|---|---|---|---|
| fmin (MHz), ≤ 500 | 285.0 | 445.5 | 386.5 | 311.7 |
| fmax (MHz), ≥ 1000 | 1761 | 2482 | 2062 | 2042 |
| overlap (%), ≥ 5 | 12.7 | 19.1 | 13.0 | 20.8 |

Area is reported only. The drawn ring takes 15004 µm² in the 36466d7 run, where it is DRC clean and its LVS matches 56 devices and 8 ports. The other blocks are not drawn, so the area of the IP is not measured.

## Runs

| Run | Command and time (UTC) | What it gives |
|---|---|---|
| 36466d7 | `bash .ci/run`, clean clone of 36466d7, 07:21 on 2026-12-24, 75 min 57 s on 8 cores | every specification and ota_ row (SIGNOFF OPEN on jitter, model_match and the three ota_ rows at −40 °C), the drawn ring's sign-off (SIGNOFF PASS) and area, the untrimmed angles and the jitter figures, and all four planted faults caught |
| L1 | `signoff sim signoff/fvcpll.toml logic --corner typ`, working tree committed as a3872ba, 20:27 on 2026-12-23 | start-up and hop figures, logic rows |
| A1, A2 | `signoff sim signoff/fvcpll.toml angle --corner typ` (20:16) and `--corner slow,fast` (20:20), the same working tree, 2026-12-23 | angle rows and trims, 10 samples a corner |
| N10-slow | `make loop-n10 CORNER=slow`, clone of 32d7066, 01:31 on 2026-12-23 | loop at N = 10, slow |
| N10-typ, N10-fast | `make loop-n10 CORNER=typ` and `CORNER=fast`, clones of 9af2054, 03:39 on 2026-12-23 | loop at N = 10, typ and fast |
| B | `bash .ci/run`, clean clone of de418a3, 00:48 on 2026-12-22 | supply_step on the schematic ring |
| F | `build/venv/bin/python -m fvcpll.bench benches/vco.sp --corner CORNER --extracted vco`, working tree of 6bffb19, 21:58 on 2026-12-22 | ring at the crossings |
| G | `python3 -m fvcpll.modelbench --pair`, 05:04 on 2026-12-22 | loop rows with the FVC pair's offset |
| H | `python3 -m fvcpll.bench benches/outdiv.sp` and outbuf.sp, time not recorded | output divider and buffer |
