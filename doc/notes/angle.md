# Angle bench

The angle bench judges the lock angle after trim, which the rows angle_error (at most 5°) and angle_error_stretch (at most 2°) hold over the eight angle codes. One run is one mismatch sample at one corner. It measures the offsets that the trim must cancel on transistors with the kit's mismatch models, puts them into the loop model, and lets the logic (rtl/pll_ctrl.sv in Icarus) search the trim at code 4 and then at each programmed code. The figure `error_deg` is the largest angle error that remains over the eight codes.

In lock the currents at V_CTRL balance, gm_f·V_OS,F + gm_p·(V_LF − V_REF + V_OS,P) + I_TRIM = 0. The trim search brings the comparator's phase pair to its threshold, so after a complete search V_LF − V_REF equals minus the comparator's offset, and the error left is that offset, half a trim LSB and whatever the search cannot reach. The FVC pair's offset contains a part that depends on the relative timing of the two FVCs, which the angle code sets, and ota_phase's offset moves with its common mode, which is V_REF. Both make the trim depend on the code, and the short search at each programmed code must take up the difference.

## Offsets on transistors

Each deck includes `$SIGNOFF_HEADER` (the sample's mismatch) and `$SIGNOFF_NETLIST`. Run alone, the bench writes the header with the kit's mismatch libraries itself and takes the blocks from blocks/. Every offset is stated in the sense in which the model adds it.

| Deck | Circuit | Figure | Added in the model to |
|---|---|---|---|
| angle_pair | bias cell, both FVCs on one vg_ramp, r2 and f2 through 500 Ω and kit buffers, 120 fF on each output | `pair_offset_codeK_mv`, vf − vr averaged over one clock period at code K's timing | vf − vr, at ota_freq and at the comparator |
| angle_otas | ota_freq about the FVC level (vr of the pair deck at code 4), ota_phase about each code's V_REF, both on the bias cell at gain code 1 with their outputs held at 0.55 V | `ota_freq_offset_mv`, `ota_phase_offset_codeK_mv` | vf − vr at ota_freq only, and V_LF − V_REF at ota_phase |
| angle_cmp | comparator on select 1 (phase pair) at code 4's V_REF, vlf through 10 kΩ and vref through 20 kΩ, ib from the bias cell, clocked as the logic clocks it | the decision table, `cmp_offset_mv`, `cmp_changes` | the comparator's decisions at every select |

f2 trails r2 by the lock angle's share of two reference periods, which is 10 ns at code 0 and 30 ns at code 7 in steps of 2.86 ns. The pair deck runs four periods of the half-rate clocks at code 0 and then two at each later code, and reads each code over the last of its periods. f2's delay steps once per code, inside its low phase, so no ramp is cut short. The deck runs at a 60 ps step cap. On nominal devices at typ, that cap and a 20 ps cap agree within 0.064 mV at every code, and two periods per code agree with three within 0.07 mV. Caps of 80 and 100 ps were slower and moved codes 3 and 4 by about 0.2 mV, so they are not used.

The OTA deck closes a DC servo around each transconductor, which drives its input difference until the output current is zero (the residual is checked below 0.1 nA). One sweep of the common mode over the eight V_REF levels then gives every code.

The comparator deck clocks the comparator as the logic does while it takes a decision group, with cmp_clk low for one reference cycle and high for the next (25 MHz). Each input starts from its own operating point with the clock high, so that the operating point is the auto-zero phase and the 150 kHz low-pass is settled. The clock then falls, and three decisions are read 1 ns before cmp_clk falls again, where the logic samples them. The decision at an input is the logic's majority, high when more than half of the votes are high. The inputs are ±0.25 and ±0.75 mV, and ±2, ±4 and ±8 mV as well whenever the decisions at the first four do not change exactly once. The deck's step is capped at its 0.2 ns print step, ngspice's default. Close to the threshold the decision is not converged in the step (see the trace of slow sample 6 below), so the table is taken as it comes and no shape is required of it.

## Trim search on the model

The logic runs in cocotb on Icarus through the logic bench's harness (tests/logic/pll_ctrl_cases.py) and plant (fvcpll/plant.py). Its cases for this bench are in tests/logic/angle_cases.py. The plant's model.Loop is replaced by `anglebench.OffsetLoop`, which adds the offsets as follows:

- The pair's offset follows the loop's own angle, interpolated between the eight codes and periodic over the 720° of the half-rate clocks.
- ota_freq's offset acts on ota_freq's current only, so the comparator's FVC select sees the pair alone.
- ota_phase's offset at the present code enters as the current it adds. This is exact while the offset stays well inside ota_phase's ±0.3 V linear range.
- The comparator decides from the vote table at every select. Each decision is the table's decision at the input nearest to the one that the model's comparator sees, its 0.2 mV rms of decision noise included. The logic then votes over its own groups of 16 as in the core, so a table of any shape gives a trim search that ends and an angle.

The model's block figures are `model.corner_defaults` at the run's corner (the first-cut figures of the block notes), not figures of the sampled blocks. The trim's LSB is therefore 0.756° at typ, 0.788° at slow and 0.773° at fast.

A run starts the logic at N = 20 in PLL mode with ANGLE = 4, so the calibration runs its full trim search and its angle step at code 4. For each of the codes 5, 6, 7, 3, 2, 1 and 0 the bench then writes the code-4 trim back through the manual trim bit, clears the bit and writes ANGLE. The logic runs its short search (steps of 128 down to 1, ±255 LSB) from the code-4 trim, as the start-up's angle step would at that code. The order never writes 0 and 7 in a row, because the logic keeps the tap for that write. The angle error at a code is the model's mean angle less the programmed one, from 4 µs to 11.5 µs after the search ends, which is before the first tracking step at 12 µs.

The forced sample keeps the sample's offsets but shifts the pair's offset at every code alike, so that the total at ota_freq's input at code 4 is 4.5σ with σ = 1.1 mV, which is the total that the architecture allows. The core's first-cut FVC pair has no mismatch statistics of its own yet, so σ is this stated value and not a measured one. Of +4.5σ and −4.5σ, the sign that asks more trim in closed form is run. The logic starts again at code 4 and the run stops when its full trim search ends. `forced_full_scale` is 1 if the trim reaches ±511, trim_limit is set, or the search does not end within 900 µs.

## Figures

| Figure | Meaning |
|---|---|
| `error_deg` | largest \|angle error\| over the eight codes after the short searches, the row's figure (inf if a code lost lock) |
| `error_codeK_deg`, `trim_codeK` | angle error and trim code at code K |
| `untrimmed_offset_deg` | angle error at code 4 with the trim at 0, from the current balance with the measured offsets |
| `untrimmed_offset_mv` | the same offset referred to ota_freq's input |
| `forced_offset_mv`, `forced_searched`, `forced_trim_code`, `forced_full_scale` | the forced sample's total at ota_freq's input, 1 if the logic reached the end of its full search at code 4, the trim register at that point, and 1 if the trim reached full scale or there was no search |
| `pair_offset_codeK_mv`, `ota_freq_offset_mv`, `ota_phase_offset_codeK_mv` | the measured offsets |
| `cmp_offset_mv`, `cmp_uncertainty_mv` | the comparator's threshold in the model's sense, from the middle of the table's first change from low to high, and half the grid step there; the closed forms (untrimmed offset, balanced trim, forced sample) use it |
| `cmp_changes` | how often the decision changes over the table's inputs, 1 for a single threshold |
| `cpu_s` | CPU seconds of the run, ngspice and the logic's simulation included |

The bench exits with a non-zero code when a simulation or a measure fails. A miss of the row, a lost lock or a trim at full scale is printed and does not change the exit code.

## Running the bench

You run one sample at one corner with

```
python3 -m fvcpll.anglebench --corner typ --seed 1
```

which works in build/angle/typ_seed1/ and takes the kit's mismatch models with `.option seed=1`. The sign-off tool runs it once for each corner and sample with its own header and netlist:

```
signoff sim signoff/fvcpll.toml angle --corner typ --samples 2
```

`tests/test_angle.py` checks the offset model against the closed form without a transistor run: the untrimmed angle with known offsets (−55.5° at typ), the residual after a rounded trim at codes 1, 4 and 6 within 0.2°, the balanced trim, the pair's interpolation and the forced sample. It also runs the model's comparator on listed vote tables, slow sample 6's among them, at inputs whose decisions are known, and checks that garbled tables and vote lines fail.

## Results

Each row below is one sample of `signoff sim signoff/fvcpll.toml angle --corner C` on the working tree that was committed as a3872ba, typ with `-j 5` from 20:16 UTC and slow and fast with `-j 8` from 20:20 UTC on 2026-12-23, which took 2166 CPU-s for the 30 samples (66 to 87 CPU-s a sample). The comparator's offset is `cmp_offset_mv`, minus the middle of the table's first change from low to high, and trims are in LSB of the TRIM register, whose positive values sink from V_CTRL.

| Sample | error_deg (code) | Comparator offset (mV) | cmp_changes | Untrimmed offset at code 4 | Trim at code 4 | Forced trim (full scale reached) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ 1 | 0.667 (code 4) | +0.00 | 1 | −8.3° | 12 | 229 (no) | 72.4 |
| typ 2 | 0.638 (code 0) | +0.50 | 1 | +5.6° | −8 | 201 (no) | 71.8 |
| typ 3 | 0.847 (code 7) | +0.50 | 1 | +41.2° | −56 | −221 (no) | 75.0 |
| typ 4 | 0.701 (code 0) | +0.50 | 1 | −7.5° | 10 | −203 (no) | 73.8 |
| typ 5 | 0.616 (code 7) | +0.00 | 1 | +13.8° | −18 | −205 (no) | 75.8 |
| typ 6 | 1.125 (code 7) | −0.50 | 1 | −160.5° | 212 | 225 (no) | 69.8 |
| typ 7 | 0.687 (code 7) | +0.50 | 1 | +0.4° | 0 | 197 (no) | 69.0 |
| typ 8 | 1.649 (code 7) | −1.38 | 1 | +29.8° | −38 | 207 (no) | 82.1 |
| typ 9 | 1.055 (code 7) | +0.00 | 1 | −44.2° | 58 | −199 (no) | 68.7 |
| typ 10 | 0.850 (code 1) | +0.50 | 1 | −58.2° | 76 | 195 (no) | 66.9 |
| slow 1 | 0.874 (code 1) | +0.00 | 1 | −15.5° | 20 | 219 (no) | 67.8 |
| slow 2 | 0.518 (code 5) | +0.00 | 1 | −7.6° | 10 | 197 (no) | 68.5 |
| slow 3 | 1.126 (code 7) | +0.00 | 1 | +29.9° | −38 | −215 (no) | 68.9 |
| slow 4 | 0.589 (code 1) | +0.50 | 1 | −7.9° | 10 | −199 (no) | 66.4 |
| slow 5 | 1.090 (code 7) | +0.00 | 1 | +9.5° | −12 | −199 (no) | 66.3 |
| slow 6 | 0.840 (code 1) | +0.00 | 3 | −174.1° | 224 | 213 (no) | 84.0 |
| slow 7 | 1.409 (code 3) | +0.50 | 1 | +19.6° | −26 | 191 (no) | 67.3 |
| slow 8 | 0.848 (code 6) | −0.50 | 1 | +32.2° | −42 | 199 (no) | 66.8 |
| slow 9 | 0.692 (code 0) | +0.50 | 1 | −65.3° | 84 | −193 (no) | 67.3 |
| slow 10 | 1.253 (code 6) | +1.38 | 1 | −69.6° | 88 | 187 (no) | 87.0 |
| fast 1 | 0.664 (code 0) | +0.00 | 1 | −25.1° | 32 | 223 (no) | 70.1 |
| fast 2 | 0.999 (code 7) | +0.50 | 1 | −8.6° | 10 | 191 (no) | 73.6 |
| fast 3 | 0.587 (code 4) | +0.50 | 1 | +32.8° | −44 | −213 (no) | 70.3 |
| fast 4 | 0.293 (code 6) | +0.50 | 1 | −17.3° | 22 | −193 (no) | 75.0 |
| fast 5 | 1.280 (code 7) | +0.00 | 1 | −2.6° | 4 | −197 (no) | 69.7 |
| fast 6 | 0.907 (code 7) | −0.50 | 1 | −189.2° | 244 | 217 (no) | 72.1 |
| fast 7 | 0.638 (code 0) | +0.00 | 1 | −13.4° | 18 | −183 (no) | 73.7 |
| fast 8 | 0.772 (code 5) | −0.50 | 1 | +4.0° | −4 | 199 (no) | 76.2 |
| fast 9 | 0.785 (code 7) | +0.00 | 1 | −39.5° | 52 | −189 (no) | 75.6 |
| fast 10 | 2.149 (code 0) | +0.50 | 1 | −65.9° | 84 | 187 (no) | 73.7 |

Every sample prints an angle and meets angle_error. The worst errors are 1.649° at typ (sample 8), 1.409° at slow (sample 7) and 2.149° at fast (sample 10, code 0), so the stretch row angle_error_stretch (2°) is missed at fast sample 10 and met in the other 29 samples. There the short search from the code-4 trim of 84 LSB ended at −105 LSB with the angle 2.149° (about 2.8 LSB) off, and why the search stopped there has not been traced. With the logic's and the model's senses both inverted, as before a3872ba, the same samples gave at most 1.62°, 1.73° and 1.28° (clean-clone CI run of 94a3f82), because the searches then took other paths through the same decisions. Every vote was unanimous, three high or none, at every input of every sample. Slow sample 6 is the only table with more than one change. Typ sample 8 and slow sample 10 needed the wide inputs. No forced sample reached full scale.

### First run, short search from 16 LSB

Each row below is one run of

```
SIGNOFF_NETLIST=build/angle/cells_9b29342.spice python3 -m fvcpll.anglebench --corner C --seed N
```

where the netlist holds bias, fvc, ota_freq, ota_phase and cmp as committed at 9b29342, because ota_freq and ota_phase were being edited in the working tree meanwhile. It was made with `for c in bias fvc ota_freq ota_phase cmp; do git show 9b29342:blocks/$c.sp; done > build/angle/cells_9b29342.spice`. The runs went two at a time. Trims are in LSB, and the trim column gives code 4 and the range over the eight codes.

| Sample | error_deg (code) | Codes within 5° (their errors) | Untrimmed offset at code 4 | Pair offset, code 0 to code 7 (mV) | Trim | Forced trim at code 4 | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ 1 | 36.7 (0) | 3, 4, 5 (−0.27 to +0.45°) | −10.3° (+0.52 mV) | −4.03 to +1.56 | −14 (−45 to 17) | −147 at +4.95 mV | 105 |
| typ 2 | 31.2 (0) | 3, 4, 5 (−0.62 to +0.09°) | −35.1° (+1.77 mV) | −2.71 to +2.79 | −46 (−77 to −15) | −141 at +4.95 mV | 106 |
| typ 3 | 30.9 (0) | 3, 4, 5 (−0.75 to −0.35°) | +33.9° (−1.71 mV) | −3.86 to +1.83 | 46 (15 to 77) | 141 at −4.95 mV | 82 |
| slow 1 | 15.4 (0) | 2 to 7 (−0.97 to +0.42°) | −18.6° (+1.14 mV) | −2.85 to +0.93 | −24 (−53 to 7) | −119 at +4.95 mV | 81 |
| slow 2 | 12.5 (0) | 2 to 7 (−0.61 to +0.61°) | −37.1° (+2.28 mV) | −1.60 to +2.28 | −46 (−77 to −15) | −113 at +4.95 mV | 84 |
| fast 1 | 66.7 (0) | 4 (−0.37°) | −19.1° (+0.86 mV) | −5.31 to +3.10 | −24 (−55 to 7) | −163 at +4.95 mV | 84 |
| fast 2 | 66.8 (0) | 4, 5 (−0.03 and −4.28°) | −49.5° (+2.22 mV) | −4.05 to +4.01 | −64 (−95 to −33) | −153 at +4.95 mV | 98 |

No forced sample reached full scale, and each forced trim lies within 2 LSB of the closed-form balance. The FVC pair deck takes 49 to 71 CPU-s of each run, the OTA deck 3 to 6, the comparator 6 to 9 and the logic's run about 20. A run of typ seed 1 gives the same figures each time, and the sign-off tool's sample 1 gives the same as `--seed 1`.

`signoff sim build/angle/fvcpll.toml angle --corner C --samples 2`, with build/angle/fvcpll.toml a copy of signoff/fvcpll.toml plus the bench entry, ran the same bench on the working tree of that moment (its ota_freq and ota_phase already edited). It gave 33.7 and 30.0° at typ and 11.7 and 12.7° at slow, in 72 to 77 CPU-s a run. In both slow samples the forced sample came out at −4.95 mV, and the logic set cal_fail before its trim search, because with that offset the frequency loop held the ring 2.3 % low (977 MHz) and phase acquisition at code 4 slipped for all 24 windows.

## Why the first run missed

The pair's offset moves with the code far more than the short search can follow. From code 0 to code 7 it changes by 5.5 to 5.7 mV at typ, 3.8 to 3.9 mV at slow and 8.1 to 8.4 mV at fast, in every sample alike to within 0.4 mV, so it is the systematic kick offset on the shared gate line and not mismatch. Through gm_f/gm_p that is about 110° of angle at typ, 60° at slow and 180° at fast. The trim that balances each code lies up to 79 to 87 LSB from the code-4 trim at typ, 50 to 52 LSB at slow and 141 to 146 LSB at fast, while the short search reaches ±31 LSB. The codes whose balance lies within reach trim to within 1°. The others end at the edge of the short search, and their error is what the remaining offset gives in closed form.

The logic now starts the short search at 128 LSB (±255 LSB), which adds three steps (36 µs) to each angle change. Separate RC branches of vg_ramp from the one diode, as the architecture allows, would remove the cause instead.

With the earlier ±31 LSB, an ANGLE write while running searched only around the present trim, so a run of writes could walk the trim away. A trial with hand-set offsets (the nominal pair figures) wrote the codes 4, 5, 6, 7 and 3 one after another without restoring the code-4 trim. The trim walked to −107 at code 7, and code 3 then ended 38° off.

## The comparator at slow sample 6

In the clean-clone sign-off run of 813f4b2, slow sample 6 printed no angle. Its comparator decided low, low, high and low at −0.75, −0.25, +0.25 and +0.75 mV, and the bench then required a single change. `python3 -m fvcpll.anglebench --corner slow --seed 6` on f9c986c, whose deck is the same, gave the same four decisions. The figures below come from hand runs of copies of that comparator deck with more nodes saved, at slow.

| Input (mV) | lp − ln at the clock edge (mV) | Decision, default step | Decision at caps of 50, 20, 10 and 5 ps |
|---|---|---|---|
| −0.25 | | low | low at every cap |
| +0.25 | +5.8 | high | high at every cap |
| +0.5 | +11.8 | high | |
| +0.75 | +17.8 | low | high, low, high, low |
| +1 | +23.8 | high | high at every cap |

The input was select 1 at DC, without ripple, and the decision was the first after the auto-zero operating point, at the rising edge that followed 10 ns of compare phase. Ten decisions at each input repeated the first one. At +0.75 mV the latch decided against 17.8 mV at its inputs. Its x1 and x2 fell to within 0.1 V of ground 0.3 to 0.4 ns after the edge while oa and ob were still within 0.06 V of each other, so the input pair had lost its hold before the cross-coupled pair regenerated, and the integrator's error picked the side. The runs at caps of 50, 20, 10 and 5 ps took 18, 40, 71 and 139 CPU-s for four inputs.

A tighter tolerance does not settle it either. Over −0.25, +0.25, +0.5, +0.75 and +1 mV, reltol = 10⁻⁴ gave a single change between +0.5 and +0.75 mV at caps of 0.2 ns and 50 ps, and 10⁻⁵ gave one between −0.25 and +0.25 mV at 0.2 ns and one between +0.25 and +0.5 mV at 50 ps. At 10⁻⁶ the 50 ps run changed once, between −0.25 and +0.25 mV, while the 0.2 ns run read low, high, low, low and high (16 to 69 CPU-s a run). A trial with the latch's cross-coupled pairs (xl3 to xl6) at 2 µm in place of 1 µm, in a scratch copy of the cell, changed once at every cap from 0.2 ns to 10 ps, but between +0.5 and +0.75 mV at 0.2 ns and 20 ps and between −0.25 and +0.25 mV at 50 and 10 ps. In this sample the comparator's decision is thus undetermined in simulation from about −0.25 to +0.75 mV. The bench keeps ngspice's default tolerance and step, and hands the logic whatever table they give.

The ripple is not the cause. With 0.45 mV of 25 MHz added to vlf (0.85 mV p-p between the pins), the comparator's low-pass left 0.086 mV p-p between vlf_f and vref_f (400 ns at a 20 ps cap, 118 CPU-s).

On the logic's clock with three votes, the present deck gave 0, 0, 3 and 0 high votes at the four inputs. The widened table reads low up to −0.25 mV, high at +0.25 mV, low at +0.75 mV and high from +2 mV, so `cmp_changes` is 3. The logic's searches on that table trimmed every code to within 1.43°. The weak latch is recorded in the design notes and stays open in the circuit.

## Not covered

- The model does not hold the XOR's duty-to-V_LF error, the difference between xorpd's tap vlc and vlf, the ref and fb path delays, vref's string matching or itrim's unit mismatch. The angle budget lists them.
- The comparator's table is measured at code 4's common mode and on select 1 only, and it is used at every code and select.
- The deck's three votes fall within 125 ns of the auto-zero operating point. The logic's groups take 16 decisions after up to 12 µs with the clock low, and over a group the sampling capacitors' switched load pulls the low-passed pair together: in a hand trace run at slow with a 50 MHz clock, 0.735 mV at the pins read 0.609 mV behind the low-pass after 200 to 400 ns.
- vlc's 25 MHz ripple is left out of the deck. The comparator's own low-pass leaves 0.086 mV p-p of the 0.85 mV p-p at its pin on the mux (the same hand run), and since the logic derives cmp_clk and r4 from one reference, every decision of a group sees the ripple at one phase.
- Both OTAs are measured at gain code 1 with the output at 0.55 V, whatever gain code the logic picks.
- The model's block figures are the corner's defaults from the block notes (model.corner_defaults), not figures of the sample.
- The pair is read with both FVCs at f_ref and the ramp at its nominal code, because the core has no ramp cell yet.
- Each deck draws its own devices, so the bias cell in the pair deck and in the OTA deck are separate draws, and any change to a deck or to a block's netlist draws a new sample for the same seed.
- slow_cold and fast_hot were not run.
