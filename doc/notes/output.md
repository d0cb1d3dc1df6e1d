# Output divider and buffer

## outdiv

The ring output is buffered into clk1 and divided by two TSPC flops into clk2 and clk4. Each of the three clocks has its own two-flop synchronizer, clocked on the falling edge of that clock, which turns its request into an enable. A request is asserted only while the select code asks for that clock and the other two enables are low. An enable therefore changes only while its own clock is low, and the output stays low between the old clock's last pulse and the new clock's first, so no runt pulse is produced. The gated clocks are merged by NAND gates and a complex gate that also contains a static force-low path.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| in | in | ring output, 500 to 1000 MHz, up to 1.6 GHz |
| s0, s1 | in | code 0 ÷1, 1 ÷2, 2 ÷4, 3 off |
| out | out | divided clock into outbuf, low when off |

Code 3 drives an RC delay (50 kΩ, 1 pF) that asserts offd about 35 ns later. offd forces the output low through the merge gate, holds both dividers with qb low, and resets every synchronizer to disabled. All of these are static paths, so off reaches the output with the ring stopped, when the TSPC nodes would otherwise leak to mid-rail. The delay lets the synchronizers drop their enables on running clocks first, so that switching off is glitch-free too. Leaving off, the requests wait until offd is released, so the first output pulse is always whole. The RC node starts at 0 V, which asserts off at power-up whatever the code.

Note that a select change takes two edges of each clock involved. With a 500 MHz ring a change from ÷4 takes up to 16 ns before the new clock starts. The RC delay must stay longer than that. It is about 35 ns at typical and was not measured on its own at the other corners.

## outbuf

Four inverters with a taper of about 3 drive a kit sg13g2_buf_8 input and 150 fF of wiring. The last stage is 16 µm NMOS and 32 µm PMOS in fingers of 4 µm. The P/N ratio of 2 keeps the duty near 50 %.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| in | in | from outdiv |
| out | out | clk_out |

## Testbenches

You run each bench from the repository root, for example `python3 -m fvcpll.bench benches/outdiv.sp --corner fast_hot`.

benches/outdiv.sp ramps the supply in 2 ns with code 3, and then applies codes 0, 2, 1, 0, 3, 0 and 3 through kit buffers while a 1 GHz clock arrives through a kit OR gate and a kit buffer. The OR gate holds the input high from 270.2 ns, and code 3 follows at 275 ns. outdiv drives outbuf, which drives a kit buf_8 and 150 fF. The bench prints the division ratios against the input period, the largest output voltage while off, the output 100 ns after off with the input stopped, and the shortest output pulse between any two crossings after 12 ns. The input pulse is set to 408 ps because the kit OR gate and buffer stretch the high phase by about 40 ps.

benches/outbuf.sp drives outbuf with 1 GHz through a kit buffer into the same load and prints the 10 to 90 % edges, the duty and the power of outbuf alone.

## Results

Figures are from the schematic with estimated wire loads. Each column was made by `python3 -m fvcpll.bench benches/outdiv.sp --corner CORNER` or the same command on benches/outbuf.sp, and the CPU time is the user time of that whole command.

| outdiv figure | typ | slow | fast | fast_hot |
|---|---|---|---|---|
| div_c0 | 1.0000 | 0.9991 | 1.0000 | 1.0000 |
| div_c1 | 2.0000 | 2.0000 | 2.0000 | 2.0000 |
| div_c2 | 4.0000 | 3.9994 | 4.0000 | 3.9998 |
| duty_c0_pct (%) | 49.7 | 51.0 | 49.0 | 49.1 |
| off_high_v (V) | 2.2e-05 | 1.7e-05 | 3.2e-05 | 5.4e-05 |
| stopped_before_off_v (V) | 1.20 | 1.14 | 1.26 | 1.14 |
| off_stopped_v (V), 100 ns after off | 6.6e-08 | 7.2e-07 | 5.8e-08 | 1.9e-05 |
| powerup_max_v (V), during the 2 ns ramp | 0.40 | 0.40 | 0.38 | 0.31 |
| min_pulse_ps (ps) | 493 | 490 | 484 | 490 |
| min_pulse_limit_ps (ps) | 500 | 500 | 500 | 500 |
| power_div1_uw (µW) | 298 | 259 | 324 | 283 |
| CPU time (s) | 230 | 296 | 227 | 240 |

| outbuf figure | typ | slow | fast |
|---|---|---|---|
| rise_ps (ps) | 54.4 | 75.9 | 39.5 |
| fall_ps (ps) | 49.1 | 69.8 | 36.8 |
| duty_pct (%) | 50.47 | 50.08 | 50.16 |
| in_duty_pct (%) | 50.52 | 50.56 | 50.25 |
| delay_ps (ps) | 206 | 292 | 150 |
| power_uw (µW) | 518 | 460 | 583 |
| CPU time (s) | 5.7 | 4.8 | 5.3 |

## Crossings

`make crossings` runs benches/outdiv.sp and benches/outbuf.sp at the four crossings defined in fvcpll/bench.py. Each row below is one run of `build/venv/bin/python -m fvcpll.bench benches/NAME.sp --corner CROSSING` on the present cells. The outdiv row asks for the three ratios and off, for off to reach the output with the ring stopped, and for the cell to come up off.

| outdiv crossing | div_c0, c1, c2 | duty_c0_pct | off_stopped_v (V) | powerup_max_v (V) | min_pulse_ps | power_div1_uw | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.0000, 2.0000, 4.0000 | 51.2 | 2.6e-09 | 0.42 | 488 | 255 | 178 | yes |
| fast_hot | 1.0000, 2.0000, 3.9998 | 49.1 | 1.9e-05 | 0.31 | 490 | 283 | 177 | yes |
| slow_rbcs | 1.0000, 2.0000, 3.9994 | 51.0 | 7.2e-07 | 0.40 | 490 | 258 | 193 | yes |
| fast_rwcs | 1.0000, 2.0000, 4.0000 | 49.3 | 4.4e-08 | 0.38 | 492 | 281 | 199 | yes |

No runt appeared at any code change. The shortest pulse is again an ordinary ÷1 half period, 488 to 492 ps against the bench's 500 ps limit, from the same duty error as at the sign-off corners.

| outbuf crossing | rise_ps | fall_ps | duty_pct | delay_ps | power_uw | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|
| slow_cold | 65.3 | 60.1 | 50.52 | 278 | 461 | 4 | yes |
| fast_hot | 53.2 | 51.7 | 49.79 | 192 | 483 | 3 | yes |
| slow_rbcs | 75.9 | 69.9 | 50.08 | 292 | 460 | 3 | yes |
| fast_rwcs | 46.1 | 43.3 | 50.20 | 183 | 475 | 2 | yes |

## Design failures met

The first force-low signal came from one inverter on the RC node, so it had an edge several nanoseconds long. The merge gate's series PMOS was still partly off when the ÷1 clock started, which stretched the first edges (div_c0 = 0.997) and moved the measured duty. Two more inverters now square up the edge, and div_c0 reads 1.000.

The ÷1 output came out at 52.5 to 53.8 % duty. Most of it was the bench, because the kit OR gate and buffer stretch the input's high phase to 54 %. With the source pulse at 408 ps the input sits at 50.0 %, and the divider itself added −1.2 %. The gating NAND's NMOS went from 1 to 1.3 µm, which brings the divider's own duty error under 0.5 %.

At slow the first timeline measured div_c0 as 4.43, because the RC delay is longer there and the ÷1 clock had not started inside the 10 ns window. Every step after the first ÷1 now has 15 ns more.

The first timeline switched the input off at the instant of a rising edge, and the OR gate's second input cut the last low phase to 440 ps. The stop now lands in the middle of a high phase.

## Open points

- min_pulse_ps reads 484 to 493 ps against 500 ps, half the input period. The shortest pulse is always an ordinary ÷1 half period, and no runt appeared at any code change. The shortfall is the duty error of the ÷1 path (49.0 to 51.0 % over the four corners run).
- During the 2 ns supply ramp the output rises to about 0.4 V for about 1 ns while the supply passes 0.9 V, before offd is established. This stays below the switching point of outbuf, and slower ramps were not simulated.
- Only 1 GHz was simulated. The 1.6 GHz input limit and the 500 MHz end, where a change from ÷4 takes longest, have not been run.
- The bench covers the changes 3 to 0, 0 to 2, 2 to 1, 1 to 0, 0 to 3 and back to 0, not all twelve.
- Together outdiv (about 300 µW at ÷1) and outbuf (about 520 µW) use about 0.8 mW at typical, inside their 1.5 mW share.
