# Control logic

pll_ctrl (rtl/pll_ctrl.sv) is the PLL's control logic. It holds the registers, runs the start-up calibration, judges lock by counting fb4 edges and, in PLL mode, by sampling f4 at both edges of r4, and tracks the angle trim while locked. It is synthesisable SystemVerilog clocked by the 50 MHz reference. Its reset is asserted asynchronously and released on a reference edge, so every output is known even while the reference is absent.

## Ports

| Port | Direction | Use |
|---|---|---|
| clk | in | reference, 50 MHz |
| rst_n | in | reset, low active, asserted at once, released after two reference edges |
| addr[3:0], wdata[7:0], wr | in | register bus, a write is taken on the rising edge of clk while wr is high |
| rdata[7:0] | out | register at addr, combinational |
| fb4 | in | feedback ÷4 from the core, counted in its own clock domain |
| cmp_out | in | comparator decision, sampled one reference cycle after cmp_clk rises |
| n_ack, div_ack | in | acknowledges of the N and OUTDIV handshakes, from the divider side |
| en | out | bias enable |
| preset[1:0] | out | V_CTRL preset: 0 off, 1 0.55 V, 2 vlo, 3 vhi (at V_DD = 1.2 V) |
| en_f, en_p | out | ota_freq and ota_phase enables, low whenever the preset is on |
| gain[1:0] | out | loop gain code of both OTAs and itrim |
| band[2:0] | out | ring band, 0 lowest |
| n[4:0], n_req | out | N towards the counter, with its request toggle |
| div[1:0], div_req | out | output divider code towards outdiv, with its request toggle |
| angle[2:0] | out | vref tap |
| trim[9:0] | out | itrim code, sign in bit 9 and magnitude in bits 8 to 0 |
| cmp_clk | out | comparator clock, 25 MHz while decisions are taken, low otherwise |
| cmp_sel[2:0] | out | comparator select: 0 FVC pair, 1 phase pair, 2 V_CTRL against wlo, 3 V_CTRL against whi, 4 vr against the ramp tap |
| ramp[3:0] | out | ramp trim code of both FVCs |
| r4 | out | reference ÷4, the XOR's r4 |
| clk_ok | out | high while the output runs |

## Registers

Reads return the register at addr at once. Sticky bits clear when written with one. A write to BAND, GAIN, TRIM or RAMP is taken only while its manual bit in CTRL is set, so you set the manual bit first. Such a write made during calibration waits until the calibration is over, and so do N and ANGLE. An N written during calibration reaches the counter by a hop (see Running) before the output first runs, and an ANGLE written then is taken at the angle step.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 mode (0 FLL-only, 1 PLL), 2 start (self-clearing, reads 0), 3 manual band, 4 manual gain, 5 manual trim, 6 manual ramp | 0x00 |
| 1 | N | 4 to 0; a value outside 10 to 20 is refused and sets bad_write | 20 |
| 2 | OUTDIV | 1 to 0: 0 ÷1, 1 ÷2, 2 ÷4, 3 off | 3 |
| 3 | BAND | 2 to 0, found by the band search or written in manual mode | 0 |
| 4 | ANGLE | 2 to 0, angle code | 4 |
| 5 | GAIN | 1 to 0, found by the gain measurement or written in manual mode | 1 |
| 6 | TRIM low | trim bits 7 to 0 | 0 |
| 7 | TRIM high | trim bits 9 and 8; the trim is a two's complement number from −511 to 511 (−512 is taken as −511) | 0 |
| 8 | STATUS | 0 locked, 1 lost (sticky), 2 cal_fail, 3 trim_limit, 4 bad_write (sticky), 7 to 5 state | 0x00 |
| 9 | RAMP | 3 to 0, found by the ramp trim or written in manual mode | 8 |

The state field reads 0 idle, 1 bias wait, ramp trim or band search, 2 FLL acquisition, window check or gain measurement, 3 phase acquisition, trim search or angle step, 4 final lock, 5 running, 6 N step, and 7 failed. cal_fail clears at the next start. trim_limit is high while the trim sits at ±511.

## Start-up

You write N, OUTDIV, ANGLE and CTRL with enable and mode, and then CTRL again with start. The sequence below follows. The times are the steps' entry times in the bench's typical start (case start_typ_n20, N = 20, PLL mode, in the run of section Cases and results), counted from the first r4 edge after the reset release, with start written at 0.2 µs. Every comparator decision group discards its first eight decisions after a change of cmp_sel and then takes 16 decisions, two reference cycles apart, and a majority.

| Step | What the logic does | Entered at (µs) |
|---|---|---|
| bias wait | en high, preset 1, OTAs off, for 160 cycles (3.2 µs; the bias settles in 2.01 µs at slow) | 0.2 |
| ramp trim | binary search of ramp[3:0] from 8, MSB first, on cmp select 4, with 16 cycles of wait after each code. A bit is cleared when vr lies above the tap. | 3.4 |
| band search | preset 1, OTAs off, binary search of the band from 4 on cmp select 0, with decisions from 160 ns after each band switch. A bit is cleared when the decision is low, that is with vf below vr (the ring too fast). The end bands are accepted without bracketing. | 7.9 |
| FLL acquisition | preset released and en_f high in the same cycle, until four good count windows or eight windows | 10.9 |
| window check | V_CTRL against wlo (select 2) and whi (select 3). Outside the window the band steps once towards it and the frequency is acquired again. A second miss, or a miss at an end band, sets cal_fail. | 31.4 |
| gain measurement | OTAs off, preset 2 and then 3, each with 32 cycles of settling and fb4 edges counted over 1024 cycles. With d = c_hi − c_lo the code is 0 for d ≥ 53, 1 for d ≥ 38, 2 for d ≥ 27 and 3 below. | 33.5 |
| second FLL acquisition | as before, at the new gain code | 75.8 |
| phase acquisition | en_p high at angle code 4, until four good windows with the phase samples, or cal_fail after 24 windows | 96.3 |
| trim search | from 0 in steps of 256 down to 1 on cmp select 1, each step after 600 cycles (12 µs) of settling. The step is subtracted when V_LF lies above V_REF, because a positive TRIM sinks from V_CTRL and a lower TRIM leaves ota_phase less to source. | 121.9 |
| angle step | the programmed code, 12 µs of settling and a short search in steps of 128 down to 1 | 236.8 |
| final lock | en_p low in FLL-only mode, four good windows, then locked and clk_ok high and OUTDIV passed to outdiv | 338.5, running from 359.0 |

A restart after loss of lock runs the band search again, keeps the ramp trim and the trim, and uses the short trim search at code 4. The trim is thus searched after every band search in both modes and kept through restarts. The settling wait of the trim search covers the loop at the slow end of the spread (about 11 µs) and five time constants of cmp's 150 kHz low-pass (5.3 µs).

## Lock detection

fb4 clocks a 12-bit counter in its own domain, which is passed to the reference domain as a Gray code through two flops. A fb4 sampled at 50 MHz would alias above 25 MHz, and a ring at three times the target would count exactly 64. The Gray count is exact while fb4 stays below 50 MHz. Above that (a ring faster than 4·N·50 MHz) two increments can fall between samples and a sample can read a wrong code, which lands within one of 64 only by chance.

A window is 256 reference cycles. It is good when the count lies from 63 to 65 and, in PLL mode, when every ÷4 cycle read f4 low at the rising edge of r4 and high at its falling edge. At every angle code that holds with 180° to spare, and any slip flips a sample, whereas one slip is exactly one fb4 edge in the count. Four good windows in a row mean lock. Comparator decisions are never used for lock.

While running, a bad window, or V_CTRL outside wlo and whi in the window check that follows every tracking step, sets lost, drops clk_ok and restarts acquisition. cal_fail is set when the window check fails at an end band or after a band step, or when phase acquisition or final lock finds no lock within 24 windows. cal_fail keeps the output off.

## Running

In PLL mode with the trim automatic, the logic takes one decision group on the phase pair every 600 cycles and moves the trim by one LSB towards V_LF = V_REF, because the FVC offset current follows gm_f·V_OS,F while the trim follows gm_p·V_DD and the die warms. The window check follows each step. In FLL-only mode only the window check runs.

An N write while running is a hop. The logic turns the output off (OUTDIV to off through its handshake), then passes N to the counter, waits 1000 cycles (20 µs), checks V_CTRL against the window and then waits for four good windows before the output runs again. V_CTRL outside the window after the hop sets lost and restarts with a band search. The output is thus off whenever the ring changes frequency, so clk_out never runs above the programmed frequency, and the output only runs at the new frequency after a fresh lock.

An ANGLE write in PLL mode sets the new tap and repeats the short trim search, with the output running. A write from code 0 to 7 or back keeps the present tap, because the two angles are one reference period apart and the move would change nothing. The register reads the written code. A mode change while running reacquires in the new mode with the output off.

## Handshakes towards the dividers

N and OUTDIV cross as whole words. The logic changes n or div only while its request equals the synchronized acknowledge, and toggles the request one cycle after the word. The divider side takes the word when it sees the request toggle and answers by toggling the acknowledge, so the word never moves while the divider may be taking it. OUTDIV follows the register only while clk_ok is high and is off otherwise.

## Connection to the core

The logic needs these connections that the core's port list does not have yet: n_ack and div_ack from the counter and outdiv (each a toggle echoed through the divider's own two-flop synchronizer after it has taken the word), cmp_sel[2] with select 4 (vr against the ramp tap), ramp[3:0], and r4 from the logic into xorpd in place of the core's own reference ÷4. With a ÷4 of its own, the core's r4 and the logic's r4 may differ by one to three reference periods after reset, and the phase samples would then judge a different angle from the XOR's. The bench gives the XOR the logic's r4.

## Testbench

`python3 -m fvcpll.logicbench` runs four things and prints the figures `cases`, `failures`, `start_cases`, `start_failures`, `sense_mismatches`, `reset_unknowns` and `cpu_s`. It exits non-zero when a tool is missing, a simulation crashes or a case leaves no result. The run folder is $SIGNOFF_DIR when the sign-off tool runs the bench and build/logic/bench/ otherwise, and `--case NAME` runs one case (gain_code_matches_model reads the N = 20 start at each corner, so it fails when run alone).

- The senses (fvcpll/senses.py): one transistor deck of the core's cmp and itrim on the bias cell, at the corner that the sign-off tool gives (typ). cmp is clocked at 25 MHz as the logic clocks it, and three decisions are read on each of selects 0 to 3 with the first input 5 mV above and then 5 mV below the second. itrim is held at 0.55 V with TRIM = +256 at gain code 1. The bench stops when a select decides alike at both signs or an output sits between the rails. It hands each select's sense and the trim's sign to the plant, and `sense_mismatches` counts those that differ from the model's defaults. Select 4 (vr against the ramp tap) is not in the cmp cell, so the plant keeps the model's sense for it.
- Synthesis: `yosys -p "read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl"`, which must finish without errors and without latches.
- The reset test (tests/logic/reset_tb.sv) in Icarus: reset asserted from power-up and the reference held off for 1 µs, every output bit and every register read back checked for x and z at 11 ns and at 1 µs.
- The cases (tests/logic/pll_ctrl_cases.py) in cocotb on Icarus, with the logic's loops closed around the loop model through fvcpll/plant.py.

The plant is model.Loop with the measured senses. It sets the loop's controls from the logic's pins every 40 ns and runs the model 40 ns ahead, and the testbench drives fb4 from the model's edges. A fall of fb4 is placed halfway between two rises. A comparator decision is taken from the model at each rising edge of cmp_clk and appears on cmp_out 1 ns later. The plant also holds the divider ends of both handshakes (the word taken three reference periods after the request, and any move of the word before that is a failure) and outdiv's two-flop select. Every case also fails if an OTA is enabled while V_CTRL is preset, or if the output runs more than 300 ns after clk_ok falls.

## Cases and results

Every figure below comes from one run of `signoff sim signoff/fvcpll.toml logic --corner typ` on the working tree that was committed as a3872ba (20:27 UTC on 2026-12-23), which took 153 CPU-s. The loop is the model with its first-cut figures (model.corner_defaults) at typ unless the case names another corner, and with the senses that the bench's transistor deck read: cmp high with its first input above its second on selects 0 to 3, and 1.926 µA sunk from V_CTRL at TRIM = +256. Each case starts from reset, and its times count from the first r4 edge after the reset release. The start cases, whose names begin with start_, give the figure `start_failures`.

| Case | What it sets up | Checks | Result |
|---|---|---|---|
| synthesis | Yosys, read_slang and synth | no error, no latch | pass, 2210 cells |
| reset test | reset from power-up, reference off for 1 µs | no x or z on any output or register | pass, reset_unknowns = 0 |
| start_typ_n20, start_slow_n20, start_fast_n20 | normal PLL start at N = 20 at each corner's figures | lock, angle within 5° of the set one, frequency within 0.1 %, no lost or cal_fail | pass: running from 359.0, 353.9 and 353.9 µs, bands 4, 5 and 3, angle +0.1°, +0.9° and +0.8° |
| start_typ_n10, start_slow_n10, start_fast_n10 | the same at N = 10 | the same | pass: running from 359.0, 359.0 and 364.2 µs, band 0, angle +0.1° |
| start_typ_n20_+3mv, start_typ_n20_-3mv | PLL start with ±3 mV at ota_freq's input | the same | pass: running from 359.0 and 353.9 µs, trim +118 and −118, angle +0.3° and +0.5° |
| start_fll_typ_n20, start_fll_slow_n20, start_fll_fast_n20 | FLL-only start at N = 20 | frequency error below 0.1 % 20 µs after lock, en_p low, no lost or cal_fail | pass: running from 359.0, 353.9 and 353.9 µs, +0.0055 %, +0.0068 % and +0.0049 % |
| start_fll_typ_n20_+3mv, start_fll_typ_n20_-3mv | FLL-only start with ±3 mV at ota_freq's input | the same | pass: +0.0030 % and +0.0067 %, trim +118 and −118 |
| gain_code | the N = 20 starts above | GAIN equals model.gain_code of model.gain_counts | pass: counts 205 and 250 (typ, code 1), 224 and 261 (slow, code 2), 199 and 250 (fast, code 1) |
| hop_18_to_20 (ring ×1.00 and ×0.95), hop_20_to_18 (ring ×1.00 and ×1.12) | FLL-only lock, then an N write; the ring scales start each hop from the lower and from the upper of two neighbouring bands | clk_out never above N·50 MHz of the counter's N, output off when the counter takes the new N, frequency within 0.1 % after | pass: every hop stayed in band 4 and ran again 44 µs after the write, highest output +0.01 % |
| writes_during_calibration | N = 18 and ANGLE = 2 written 20 µs into a start at N = 20 | counter at N = 20 until calibration ends, output never above 900 MHz after the write, lock at N = 18 and code 2 within 5° | pass: running at N = 18 by 403 µs, −0.4° |
| output_divider | OUTDIV written 1, 2, 0, 2, 1 while locked | no move of div during a handshake, outdiv at each code, shortest pulse at least half the faster clock's period | pass: 6 switches, shortest pulse 1.00 of the faster half period |
| angle_writes | ANGLE written 0, 7, 0, 6, 7, 0 while locked | tap kept for 0 to 7 and back, angle within 5° of the tap's, still locked | pass: taps 0, 0, 0, 6, 7, 7, errors within 2.3° |
| ramp_low_end, ramp_high_end | ramp tap at 0.30 and 0.62 of V_DD | RAMP at 0 and at 15 | pass |
| manual_settings | manual band 5, gain 2, trim −10, ramp 7 | pins as written, trim not moved while running | pass, locked 89 µs after start |
| cal_fail | ring at 0.35 of its curve, so no band reaches 1 GHz | cal_fail, clk_ok low, outdiv off, not locked | pass, cal_fail 55 µs after start in band 7 |
| loss_of_lock | V_CTRL kicked by 150 mV while locked | lost set, clk_ok low, lock again, lost sticky and cleared by a one | pass, lost 6 µs after the kick, locked again 337 µs later |
| slip_43deg_per_us | ota_phase made dead and an FVC offset step of 1.26 mV while locked, so the frequency loop alone holds fb 43°/µs off | lost set, never locked while slipping | pass: slip −42°/µs, lost within 10 µs, no lock over the next 200 µs |
| ring_x3 | ring scaled so that band 0 at V_CTRL = 0 V runs at 3 GHz, three times the target | never locked, cal_fail | pass, status 0xe4 |
| bad_writes | N written 9, 21, 31, 0 and 255, then 10 and 20 | refused with bad_write, N kept, bad_write cleared by a one, 10 and 20 taken | pass |
| reset_mid_run | reset for 50 ns while locked, then a new start | registers at their reset values, outputs off, lock again within 5° | pass, locked again 360 µs after the restart at +0.5° |
| trim_limit | itrim's unit at a fifth and −5 mV of FVC offset, more than full scale | trim at ±511, trim_limit set, output running | pass: trim −511, angle +71° |
| warming_die | offset current drifting by 0.2 µA/ms from power-up (about 20° a millisecond) | angle within 5° for 600 µs after lock, still locked | pass: trim 6 to 25, worst error 2.3° |

With the logic as it was before a3872ba, whose band search and trim search had the opposite senses, the bench on the measured senses failed all 13 start cases and 26 of the 32 cases (`python3 -m fvcpll.logicbench` in a worktree of 180752f with this bench and model, 20:05 UTC, 262 CPU-s).

The slip case needs a loop that cannot hold its phase. The model's slip_deg_per_s adds a frequency offset after the ring, which both of the model's loops remove, so the case uses the model's FVC offset with ota_phase disabled in the plant instead.

## Limits

A start acquires only while the FVC offset stays within what ota_phase can pull in from the frequency error it leaves. In one run of the bench's harness outside the bench (a start at typ with −12 mV of offset and itrim's unit halved), the frequency loop settled 4 % fast, phase acquisition found no lock within 24 windows, and the start ended in cal_fail. A start with −5 mV locked (trim_limit case). The offset budget of about 5 mV (4.5σ) lies inside that range, but the limit between 5 and 12 mV has not been searched.
