# Logic flow

The control logic (rtl/pll_ctrl.sv) is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts in $FLOW_HOME on the ihp-sg13g2 platform. The project holds only the design's settings in flow/: config.mk, the constraints in pll_ctrl.sdc, the routing tracks and the global router's layers in tracks.tcl and fastroute.tcl, a corner report in corners.tcl and the script run.sh. The flow's own scripts are used where they lie. Synthesis reads the SystemVerilog through Yosys's built-in read_slang, and the flow then runs floorplan, placement, clock-tree synthesis, global and detailed routing and its final report with extracted parasitics.

## Running the flow

You run the flow and read its figures with

```
python3 -m fvcpll.flowbench
```

from the repository's root. The bench calls flow/run.sh, which empties build/flow and runs the flow's `finish` target there with NUM_CORES=2, and prints each step as it starts. The flow's log goes to build/flow/flow.log. With `--read` the bench only reads the run that is already in build/flow. `bash flow/run.sh --resume` continues a run without emptying the work folder.

Every result lies under build/flow, in the flow's usual folders:

| Folder | Contents |
|---|---|
| build/flow/results/ihp-sg13g2/pll_ctrl/base | netlists, databases, 6_final.gds, 6_final.spef and the SDC of each step |
| build/flow/logs/ihp-sg13g2/pll_ctrl/base | the log and the metrics (JSON) of each step |
| build/flow/reports/ihp-sg13g2/pll_ctrl/base | timing reports, 5_route_drc.rpt and 6_corners.rpt |

The bench prints three figures, each read from the flow's own files. A missing file or a value that cannot be read ends the bench with a non-zero code and names the file and the missing value.

| Figure | Source |
|---|---|
| setup_slack_ns | finish__timing__setup__ws in 6_report.json, the worst over both corners after routing and extraction |
| hold_slack_ns | finish__timing__hold__ws in 6_report.json |
| route_violations | detailedroute__route__drc_errors in 5_2_route.json, which must equal the count of violations listed in 5_route_drc.rpt |

The flow's metrics give only the worst slack over both corners. corners.tcl runs after the final report, in the same session, and writes the worst setup and hold path of each corner to 6_corners.rpt. The bench prints these, and fails if their minimum differs from the metrics by more than 1 ps.

## Constraints

| Clock | Port | Period | Registers |
|---|---|---|---|
| clk | clk | 20 ns | everything but the fb4 counter |
| fb4 | fb4 | 10 ns | fb_count and fb_gray (24 flops) |

fb4 runs at 12.5 MHz in lock. The ring's fastest point, 2.43 GHz at fast, over N = 10 and the divide by 4 gives 61 MHz, so fb4 is timed at 100 MHz. The two clocks are asynchronous and are placed in separate groups with set_clock_groups. The count crosses to clk as a Gray code through two flops (gray_meta, gray_sync), and fb4 itself is sampled as data through fb4_meta and fb4_sync. clk reaches the fb4 domain only as the counter's asynchronous reset. Its release is left untimed against fb4, and it comes while en is low, which stops the ring and with it fb4.

| Ports | Constraint |
|---|---|
| every input but clk and fb4 | input delay 4.0 ns (max) and 0 ns (min) against clk, driven by sg13g2_buf_4 |
| rst_n, n_ack, div_ack | in addition, max delay 10 ns without clock latency and no hold check, because each lands on a two-flop synchroniser |
| every output | output delay 4.0 ns (max) and 0 ns (min) against clk, 10 fF load |

Both clocks carry 0.2 ns of setup and 0.05 ns of hold uncertainty, and cells and nets carry a 5 % derate, early and late.

## Corners and settings

The flow loads the kit's slow and fast Liberty in one session (CORNERS = slow fast) and repairs both, with a setup and a hold margin of 0.1 ns.

| Corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C.lib |
| fast | sg13g2_stdcell_fast_1p32V_m40C.lib |

| Setting | Value | Reason |
|---|---|---|
| CORE_UTILIZATION, PLACE_DENSITY | 50 %, 0.58 | a density close to the utilization spreads the cells over the whole core (see Results) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/tracks.tcl, 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl, layer adjustment 0.3 on Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells inserted after detailed routing are not DRC clean |
| OR_SEED | 1 | fixed seed for the detailed router |
| DETAILED_ROUTE_END_ITERATION | 64 | the flow's default, written out so that the route is bounded by a count |

## Results

The bench run `python3 -m fvcpll.flowbench` on the working tree of 6bffb19, started at 22:58 UTC on 22 December 2026, gave the figures below. It took 595 s of wall time and 942 CPU-s on a machine shared with ngspice runs. The detailed route took 444 s of that and reached zero violations in its fifth iteration.

| Figure | Value |
|---|---|
| setup_slack_ns | 5.6407 |
| hold_slack_ns | 0.1101 |
| route_violations | 0 |
| setup slack at slow, fast | 5.6407, 5.8566 ns (rst_meta's reset pin, the rst_n max-delay path) |
| hold slack at slow, fast | 0.3318, 0.1101 ns (n_req's data pin) |
| cells | 2641 (279 flops, 49 hold delay cells), 38476 µm² |
| die, core | 302.08 by 302.08 µm (91252 µm²), core 70489 µm² |

The logic of a3872ba, whose band and trim decisions were inverted to the core's senses, gave 2740 cells and a die of 93970 µm², setup slack 5.6354 and 5.8557 ns and hold slack 0.3385 and 0.1101 ns at slow and fast, and no violation, in 393 s of wall time (flow bench of the clean-clone CI run of a3872ba, 20:43 UTC on 23 December 2026).

With PLACE_DENSITY at 0.65 (runs at 22:13 and 22:32 UTC, the same figures both times: setup 5.6372 ns, hold 0.1190 ns, no violations) the detailed router held 8 violations at one spot on Metal2 beside the clock root's net for two iterations and cleared them only in a stubborn-tiles pass. That route took 13.5 and 17.6 minutes against 7.4 at 0.58, and the whole flow 983 and 1250 s of wall time.

## Traps

- The OpenSTA in this OpenROAD build has scenes in place of corners: `report_worst_slack -corner` is rejected (STA-0562). corners.tcl therefore uses `find_timing_paths -scenes CORNER -sort_by_slack`.
- The final report writes a scratch file into the current folder, so run.sh runs make from build/flow with `--file=$FLOW_HOME/Makefile` and never from $FLOW_HOME.
- Each step is a new make, which reads flow/config.mk again. A change to the settings during a run reaches the steps that follow it, so you must start a new run after every change.
- The detailed router's progress reaches the bench in blocks, because the flow pipes its output, so the last step line can be several minutes old while the router still runs.
