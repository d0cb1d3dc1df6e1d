* Word handshake receiver

* Invert with a light load
.subckt wordsync_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one or two gate loads
xmp y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ 1.5:1
.ends wordsync_inv

* Drive a clock phase or an output
.subckt wordsync_drv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ about 5 um of gate or the route out of the cell
xmp y a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ 1.5:1
.ends wordsync_drv

* Gate two inputs in a NAND
.subckt wordsync_nand a b y vdd vss
xmna y a mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two in series, drives the six selects
xmnb mid b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two in series
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel
xmpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel
cwmid mid vss 0.2f
.ends wordsync_nand

* Gate a clock phase in an OAI21, y = not ((a or b) and c)
.subckt wordsync_oai a b c y vdd vss
xmna y a na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair over the enable, drives a clock phase
xmnb y b na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair over the enable
xmnc na c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ enable, in series with the pair
xmpa pm a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ two in series, sets the rising edge of the phase
xmpb y b pm vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ two in series
xmpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ holds the phase high while en is low, static
cwna na vss 0.3f
cwpm pm vss 0.3f
.ends wordsync_oai

* Select in an AOI22, y = not (a and b or c and e)
.subckt wordsync_aoi a b c e y vdd vss
xmna y a na vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ two in series, drives one latch input
xmnb na b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ two in series
xmnc y c nc vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ two in series
xmne nc e vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ two in series
xmpa pm a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ two in series
xmpb pm b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ two in series
xmpc y c pm vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ two in series
xmpe y e pm vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ two in series
cwna na vss 0.2f
cwnc nc vss 0.2f
cwpm pm vss 0.3f
.ends wordsync_aoi

* Hold one bit in a static master-slave flop, y = w
* The master is open while mo is high and the slave while so is high. With both
* high the flop is a plain buffer.
.subckt wordsync_flop w y mo mob so sob vdd vss
xmtmn m mo w vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small TG, one inverter and one keeper on m
xmtmp m mob w vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ small TG
xmimn mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the slave TG
xmimp mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ drives the slave TG

* Clocked keepers are off while their TG is on, so they are sized like the
* forward inverters, which keeps the loop gain up for a metastable sample.
xmkmpa kmp mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ keeper, as strong as the forward inverter
xmkmpc m mo kmp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ keeper clock
xmkmnc m mob kmn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper clock
xmkmna kmn mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, as strong as the forward inverter

xmtsn s so mb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small TG
xmtsp s sob mb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ small TG
xmisn y s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ output, two or three gate loads
xmisp y s vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ output
xmkspa ksp y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ keeper
xmkspc s so ksp vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ keeper clock
xmksnc s sob ksn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper clock
xmksna ksn y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper
cwm m vss 0.4f
cwmb mb vss 0.4f
cws s vss 0.4f
cwy y vss 0.5f
.ends wordsync_flop

.subckt wordsync vdd vss clk en req d0 d1 d2 d3 d4 ack q0 q1 q2 q3 q4

* Make the clock phases
* fm is high while clk is high and fs while it is low. Each rises only once the
* other has fallen, so they never overlap while en is high, and both stay high
* while en is low, which opens every latch. Each phase is one gate from clk and
* the other phase, so fm stays high for nearly the whole of a short fb pulse.
xclkn clk clkn vdd vss wordsync_inv
xfs clk fm en fs vdd vss wordsync_oai
xfm clkn fs en fm vdd vss wordsync_oai
xfmn fm fmn vdd vss wordsync_drv
xfsn fs fsn vdd vss wordsync_drv

* Synchronize the request
* The first flop takes req on the rising clock edge and the second on the
* falling edge, so the first has the clock's high time (at least 0.9 ns) to
* settle and the capture condition has a whole period.
xreqn req reqn vdd vss wordsync_inv
xsync1 reqn r1 fs fsn fm fmn vdd vss wordsync_flop
xsync2 r1 r2 fm fmn fs fsn vdd vss wordsync_flop
xrs r2 rs vdd vss wordsync_inv

* Form the capture condition, forced while en is low
xload rs ack r2 ackn load vdd vss wordsync_aoi
xloadn load loadn vdd vss wordsync_inv
xsel loadn en sel vdd vss wordsync_nand
xseln sel seln vdd vss wordsync_drv

* Load the word and the acknowledge on the falling edge
* The counter reloads on the prescaler edge that ends its output pulse, just
* before clk falls, so a word taken on this edge has a whole frame to settle.
* The acknowledge goes through the same select as the bits, so it can never
* toggle at an edge that did not take the word.
xwa sel rs seln ack wa vdd vss wordsync_aoi
xfa wa ackn fm fmn fs fsn vdd vss wordsync_flop
xoa ackn ack vdd vss wordsync_drv
xw0 sel d0 seln q0 w0 vdd vss wordsync_aoi
xf0 w0 y0 fm fmn fs fsn vdd vss wordsync_flop
xo0 y0 q0 vdd vss wordsync_drv
xw1 sel d1 seln q1 w1 vdd vss wordsync_aoi
xf1 w1 y1 fm fmn fs fsn vdd vss wordsync_flop
xo1 y1 q1 vdd vss wordsync_drv
xw2 sel d2 seln q2 w2 vdd vss wordsync_aoi
xf2 w2 y2 fm fmn fs fsn vdd vss wordsync_flop
xo2 y2 q2 vdd vss wordsync_drv
xw3 sel d3 seln q3 w3 vdd vss wordsync_aoi
xf3 w3 y3 fm fmn fs fsn vdd vss wordsync_flop
xo3 y3 q3 vdd vss wordsync_drv
xw4 sel d4 seln q4 w4 vdd vss wordsync_aoi
xf4 w4 y4 fm fmn fs fsn vdd vss wordsync_flop
xo4 y4 q4 vdd vss wordsync_drv

* Add wire loads
cw_fm fm vss 3f
cw_fmn fmn vss 3f
cw_fs fs vss 3f
cw_fsn fsn vss 3f
cw_sel sel vss 2f
cw_seln seln vss 2f
cw_rs rs vss 0.6f
cw_r2 r2 vss 0.6f
cw_load load vss 0.4f
.ends wordsync
