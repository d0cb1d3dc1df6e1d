# FVC dual-loop PLL on IHP SG13G2

This IP is a per-tile clock generator for a many-core accelerator on the open IHP SG13G2 kit, at 1.2 V ±5 % from −40 to 125 °C. A 50 MHz reference and an integer N of 10 to 20 lock a three-stage current-starved ring at 500 to 1000 MHz, and an output divider of 1, 2 or 4 gives the tile 125 MHz to 1 GHz.

Two loops share one control node and there is no charge pump. The frequency loop compares two ramp-and-hold frequency-to-voltage converters (FVCs) in a transconductor, which makes it the loop's proportional term. The phase loop averages an XOR detector behind ÷4 dividers and integrates its error against V_REF in a second, much weaker transconductor. Both currents land on the 20 pF capacitor at V_CTRL. The lock angle between the reference and the feedback clock is set by V_REF as θ = V_REF/V_DD·720°, in reference-period degrees, from 180° to 540°.

```
 ref 50M ─┬─ div2 ─ r2 ─┬─ fvc ─ vr ──────────┐ ota_freq ───────────┐
          │             └─ div2 ─ r4 ─┐       │                     │
          │                          xorpd ─ vlf ─ ota_phase ───────┤
          │             ┌─ div2 ─ f4 ─┘  vref(angle) ─┘             │
  fb ─────┼─ div2 ─ f2 ─┴─ fvc ─ vf ──────────┘      itrim(trim) ───┤
          │                                                         ├─ vctrl (C_C, preset) ─ vco(band) ─┬─ outdiv ─ outbuf ─ clk_out
          └──────────── counter ◄── prescaler 2/3 ◄─────────────────────────────────────────────────────┘
   bias (beta multiplier) feeds the FVC ramps from one gate line, both transconductors, itrim, vco and cmp.
   cmp (auto-zeroed) compares vf with vr, xorpd's own tap vlc (low-passed) with vref, or V_CTRL with the window taps, for the logic.
```

Every analog block is a transistor circuit. The phase-domain model (fvcpll/model.py) is fitted at each corner from short decks of the blocks and gives the loop rows. The control logic (rtl/pll_ctrl.sv) passes its bench around that model, with the comparator's and the trim's senses read from the core's cells on transistors, and its reset test in Icarus, and the angle bench trims ten mismatch samples a corner with the logic's own search. The loop locks on transistors at typ, slow and fast, at N = 20 (1 GHz) and at N = 10 (500 MHz). The ring is drawn by layout/vco.py and passes DRC and LVS, and the vco, model and loop benches simulate its extraction. Jitter is the row this release does not meet, because the noise of the ring, the FVCs, ota_freq and ota_phase holds it at 23 to 38 ps against 15, and the model does not yet match the transistor loop's step response (model_match). With each transconductor's measured response in place of its DC gm the model keeps at least 55° of margin at typ, slow and fast (the project's ota_ rows), because a lead network across ota_freq's degeneration cancels most of its lag. At ss, 1.14 V and −40 °C the loop misses its bandwidth and its margin in PLL mode, because the FVC's output falls to 0.33 V there (ota_ rows at −40 °C, pending). The clean-clone CI run of 36466d7 ended SIGNOFF OPEN for signoff/fvcpll.toml with those rows open and SIGNOFF PASS for signoff/vco.toml (Results).

The user guide is doc/datasheet.md.

## Results

Every figure comes from the clean-clone run of `bash .ci/run` on commit 36466d7, started at 07:21 UTC on 2026-12-24, unless its row names another run. The vco, model and loop benches there simulate the drawn ring's extraction with its fingers merged (make extract), and every other block from its schematic; the model rows come from the phase-domain model fitted on those runs. Unmet rows are marked as unmet. That run ended SIGNOFF OPEN for signoff/fvcpll.toml, with jitter, model_match and the three ota_ rows at ss, 1.14 V and −40 °C open, all on signoff/pending, and SIGNOFF PASS for signoff/vco.toml, caught all four planted faults and took 75 min 57 s of wall time on 8 cores. The same loop decks took 34 min 20 s of CI wall time in the clean-clone run of 56e4494 (01:50 UTC on 2026-12-24) on a faster host, and about 37 % less CPU time in the run of a343963 on another.

| Row | Limit | Figure (typ, slow, fast) | Run |
|---|---|---|---|
| vco_fmin | ≤ 500 MHz | 348, 276, 443 MHz | vco bench, extracted ring |
| vco_fmax | ≥ 1000 MHz | 2094, 1726, 2524 MHz | vco bench, extracted ring |
| vco_overlap | ≥ 5 % | 18.2, 14.4, 21.7 % | vco bench, extracted ring |
| vco_fmax (drawn ring's own sign-off) | ≥ 1000 MHz | met at typ, slow and fast on Magic's netlist of the layout | signoff/vco.toml |
| bw_fll | 0.4 to 1.5 MHz | 1.085, 0.612, 1.427 MHz | model bench |
| bw_pll | 0.4 to 1.5 MHz | 0.980, 0.491, 1.325 MHz | model bench |
| pm_fll | ≥ 50° | 72.9, 77.8, 69.1° | model bench |
| pm_pll | ≥ 50° | 67.8, 58.9, 67.1° | model bench |
| ota_bw_fll, ota_bw_pll (project rows) | 0.4 to 1.5 MHz | met: 1.125, 0.620, 1.474 and 1.033, 0.531, 1.393 MHz; unmet at ss, 1.14 V and −40 °C: 0.356 and 0.372 MHz | model bench with each transconductor's measured response |
| ota_pm_fll, ota_pm_pll (project rows) | ≥ 50° | met: 65.8, 72.6, 59.1° and 60.4, 55.1, 55.6°; at ss, 1.14 V and −40 °C 78.1° and unmet 30.3° | model bench with each transconductor's measured response |
| fll_settle | ≤ 3 µs at slow | 1.24 µs, without the FVC pair's offset against the angle (pending row fvc-pair) | model bench |
| pll_settle | ≤ 15 µs at slow | 10.72 µs, without the FVC pair's offset | model bench |
| jitter | ≤ 15 ps | unmet: 26.4, 38.1, 23.3 ps, of which the ring gives 9.9, 17.8 and 11.4 ps; FLL-only 76.3, 111.3 and 66.9 ps; estimated from simulated sensitivities and device noise | model bench |
| supply_step (stretch) | ≤ 2.5 µs | 1.28, 1.88, 0.80 µs | model bench |
| lock_typ, lock | locked | met at typ, slow and fast: held at 379.4°, 385.2° and 375.1° (set 385.7°) from 2.13, 2.61 and 1.24 µs; ring at the start +0.608, +0.730 and +0.795 % from 1 GHz against +0.581, +0.683 and +0.780 % predicted | loop bench, both runs |
| model_match | ≤ 20 % | unmet: 55.8, 63.0, 19.9 % | loop bench, settling run against the stepped model |
| spurs | ≤ −35 dBc | met: −57.4, −59.7, −59.7 dBc at 12.5 MHz | loop bench, transistor run's output edges |
| power | ≤ 16 mW at typ | met: 6.94 mW (6.51 at slow, 7.31 at fast) | loop bench, transistor run |
| angle_error, angle_error_stretch | ≤ 5°, ≤ 2° | met: at most 1.930° (typ, sample 3), 1.619° (slow, sample 6), 1.821° (fast, sample 6) | angle bench, 10 samples a corner |
| prescaler_div2, prescaler_div3 | ≥ 3.03 GHz | 6.0 and 5.0, 4.25 and 3.5, 8.0 and 7.0 GHz | prescaler bench |
| logic_bench, logic_cases, logic_reset | 0, ≥ 6, 0 | 0 failures in 33 cases, 0 unknown bits after reset | logic bench |
| logic_starts, model_senses (project rows) | 0, 0 | 0 of 13 start cases failed on the comparator's and itrim's senses read from the core's cells, and the model's senses agree with them | logic bench |
| flow_setup, flow_hold, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | met: 5.635 ns (slow), 0.110 ns (fast), 0 violations after detailed route, 2740 cells | flow bench |

At N = 10 the loop locked at typ, slow and fast on the extracted ring, held at 378.8°, 382.3° and 374.8° with spurs of −80.3, −74.7 and −68.6 dBc (`make loop-n10`, runs of 01:31 and 03:39 UTC on 2026-12-23, datasheet section Output range).

The drawn ring takes 15004 µm² (signoff/vco.toml, DRC clean, LVS 56 devices and 8 ports). The flow bench has a 45-minute time-out, against the default 30, because one flow run took 2140 CPU-s (1250 s of wall time, 22:32 UTC) before its placement density was lowered to 0.58 (942 CPU-s, 595 s, 22:58 UTC), and in a sign-off run it shares the machine at niceness 5. The closed loop's method, its figures at each corner, the CPU time of each bench and the sign-off runs are in doc/notes/loop.md. Each block's figures at every corner it was run at, with the command and its CPU time, are in its note in doc/notes/.

## Set-up

You need ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, GNU make, Icarus Verilog, Yosys with read_slang, KLayout with a Python that has its klayout module named by `$PYTHON_EXE`, Magic and Netgen, OpenROAD with its flow scripts under `$FLOW_HOME`, and the sign-off tool `signoff`.

On a fresh machine `make setup` (the Python environment in build/venv) and `make test` are all the set-up you need.

| Command | What it does |
|---|---|
| `make setup` | builds the Python environment |
| `make test` | runs the project's tests |
| `make signoff` | signs off signoff/fvcpll.toml (run `make extract` first) |
| `signoff run signoff/vco.toml` | signs off the drawn ring (DRC, LVS, extraction and the top band on the extracted ring) after `make gds` |
| `make gds`, `make extract` | draw the ring into build/gds/vco.gds, then extract it to build/extracted/ with its fingers merged |
| `make bench-NAME CORNER=typ` | runs one block bench at typ, slow, fast or a crossing (`--extracted vco` on fvcpll.bench takes the extracted ring) |
| `make model CORNER=slow` | fits the phase-domain model at one corner and prints the loop rows (`make model-pair` adds the FVC pair's offset) |
| `make loop` | closes the loop at typ (`make loop-n10 CORNER=fast` at N = 10) |
| `make logic` | synthesises the logic and runs its reset test and its cases around the model |
| `make flow` | takes the logic through the OpenROAD flow in build/flow and prints its slack and violations |
| `make crossings` | runs each block's shortest bench at the four crossings at 1.14 V, in about two hours, outside CI |
| `make plots` | redraws plots/ from a sign-off run at typ (`RUN=folder` names another than build/signoff/fvcpll/spec) |

## Sign-off

The project's sign-off is the installed tool `signoff`, which the project needs, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list, signoff/pending, which names each row that is not met yet and why. Each configuration also plants the deliberate bugs of faults/ in a copy of the project and must catch every one.

`bash .ci/run` is the whole sign-off on a clean clone. It checks the tools, runs `make test`, draws and extracts the ring with `make extract`, and then runs `signoff run` of signoff/fvcpll.toml and signoff/vco.toml side by side, with at least nine jobs each. It prints each configuration's log once that configuration ends, then the pending list and the wall time.

## Where things are

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit for each block, and the core that instantiates them |
| benches/ | one ngspice testbench for each block, the behavioural reference loop and the fitted ring model |
| fvcpll/ | the bench runner, the loop bench, the phase-domain model and its bench, the ring's phase noise, the logic's plant and bench with its transistor deck of the comparator's and trim's senses, the waveform measurements and the plots |
| layout/ | the ring's layout script (gdstk, with the kit's device cells written by KLayout) and its plot |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the logic's OpenROAD flow script |
| sizing/ | the gm/ID and inverter delay tables from ngspice sweeps |
| faults/ | deliberate test bugs that the sign-off plants in a copy of the project |
| signoff/ | the locked limits, the configurations (fvcpll.toml for the IP, vco.toml for the drawn ring) and the pending list |
| tests/ | the project's tests |
| doc/ | the datasheet (datasheet.md, the user guide), blocks and ports, the control rules, design notes, the design review and the block and loop notes |
