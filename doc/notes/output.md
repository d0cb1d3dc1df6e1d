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

Note that a select change takes two edges of each clock involved. With a 500 MHz ring a change from ÷4 takes up to 16 ns before the new clock starts. The RC delay must stay longer than that, which it does by about a factor of two at every corner.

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

Figures are from the schematic with estimated wire loads. CPU time is user time of the whole bench.

RESULTS_TABLE

## Design failures met

The first force-low signal came from one inverter on the RC node, so it had an edge several nanoseconds long. The merge gate's series PMOS was still partly off when the ÷1 clock started, which stretched the first edges (div_c0 = 0.997) and moved the measured duty. Two more inverters now square up the edge, and div_c0 reads 1.000.

The ÷1 output came out at 52.5 to 53.8 % duty. Most of it was the bench, because the kit OR gate and buffer stretch the input's high phase to 54 %. With the source pulse at 408 ps the input sits at 50.0 %, and the divider itself added −1.2 %. The gating NAND's NMOS went from 1 to 1.3 µm, which brings the divider's own duty error under 0.5 %.

The first timeline switched the input off at the instant of a rising edge, and the OR gate's second input cut the last low phase to 440 ps. The stop now lands in the middle of a high phase.

## Open points

UNMET_OUTPUT
