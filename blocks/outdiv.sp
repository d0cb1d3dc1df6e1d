* Output divider and glitch-free select

* static inverter
.subckt outdiv_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static control
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
.ends outdiv_inv

* two-input NAND
.subckt outdiv_nand2 a b y vdd vss
xmna y a mid vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u $ two in series, sized for 50 % duty at divide by 1
xmnb mid b vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u $ two in series
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel, matches the stack
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel
cwmid mid vss 0.2f
.ends outdiv_nand2

* two-input NOR
.subckt outdiv_nor2 a b y vdd vss
xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static decode
xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
xmpa mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series
xmpb y b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series
cwmid mid vss 0.2f
.ends outdiv_nor2

* four-input NAND
.subckt outdiv_nand4 a b c d y vdd vss
xmna y a m1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ four in series, static request
xmnb m1 b m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ four in series
xmnc m2 c m3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ four in series
xmnd m3 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ four in series
xmpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpc y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd y d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
cwm1 m1 vss 0.2f
cwm2 m2 vss 0.2f
cwm3 m3 vss 0.2f
.ends outdiv_nand4

* TSPC flop on the rising clock, qb = not d, reset clears qb
.subckt outdiv_tspc d clk qb rst vdd vss
xm1 x1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ input stage, two in series
xm2 n1 clk x1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ input stage, two in series
xm3 n1 d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ input stage
xm4 n2 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ precharge
xm5 n2 n1 y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ evaluate, two in series
xm6 y clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ evaluate, two in series
xm7 qb n2 r1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ output pull-up, two in series
xm8 qb clk z vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output pull-down, two in series
xm9 z n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output pull-down, two in series
xm10 r1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ reset, opens the pull-up
xm11 qb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset, holds qb low with no clock
cwx1 x1 vss 0.2f
cwn1 n1 vss 0.5f
cwn2 n2 vss 0.5f
cwy y vss 0.2f
cwz z vss 0.2f
cwr1 r1 vss 0.2f
.ends outdiv_tspc

* Same flop with qb set high while rst is low (rst is the inverted reset here)
* TSPC flop on the rising clock, qb = not d, reset sets qb high
.subckt outdiv_tspch d clk qb rst vdd vss
xm1 x1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ input stage, two in series
xm2 n1 clk x1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ input stage, two in series
xm3 n1 d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ input stage
xm4 n2 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ precharge
xm5 n2 n1 y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ evaluate, two in series
xm6 y clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ evaluate, two in series
xm7 qb n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ output pull-up
xm8 qb clk z vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ output pull-down, three in series
xm9 z n2 r1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ output pull-down, three in series
xm10 r1 rst vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ reset (active low here), opens the pull-down
xm11 qb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset, holds qb high with no clock
cwx1 x1 vss 0.2f
cwn1 n1 vss 0.5f
cwn2 n2 vss 0.5f
cwy y vss 0.2f
cwz z vss 0.2f
cwr1 r1 vss 0.2f
.ends outdiv_tspch

.subckt outdiv vdd vss in s0 s1 out

* input buffer
xmni inb in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the ring
xmpi inb in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 2:1
xmnc1 clk1 inb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives about 8 um of gate at 1.6 GHz
xmpc1 clk1 inb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 2:1

* off decode and power-on delay
* The RC holds off for about 35 ns after a change in either direction, so the
* select flops have cleared before the reset lands. It also starts from 0 V,
* which asserts off at power-up.
xs0b s0 s0b vdd vss outdiv_inv
xs1b s1 s1b vdd vss outdiv_inv
xoffn s1 s0 offn vdd vss outdiv_nand2
xrdly offn rc vss rppd w=0.5u l=97u $ 50k
xcdly rc vss cap_cmim w=25.8u l=25.8u $ 1 pF, 50 ns with the 50k
xmnd rcb rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ senses the slow RC node
xmpd rcb rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1

* Square up the RC edge with two more stages, because a slow offd leaves the
* merge gate's series PMOS half on and stretches the first output edges.
xrcs rcb rcs vdd vss outdiv_inv
xoffd rcs offd vdd vss outdiv_inv
xoffdb offd offdb vdd vss outdiv_inv

* divide by 2 and by 4, held low in reset
xdiv2 q2 clk1 q2 offd vdd vss outdiv_tspc
xq2a q2 q2b vdd vss outdiv_inv
xmnq2 clk2 q2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the next divider and the select
xmpq2 clk2 q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2:1
xdiv4 q4 clk2 q4 offd vdd vss outdiv_tspc
xq4a q4 q4b vdd vss outdiv_inv
xmnq4 clk4 q4b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the select
xmpq4 clk4 q4b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2:1

* select clocks, each the falling edge of its own divided clock
xmnk1 ck1n clk1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ clocks two flops
xmpk1 ck1n clk1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 2:1
xmnk2 ck2n clk2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ clocks two flops
xmpk2 ck2n clk2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 2:1
xmnk4 ck4n clk4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ clocks two flops
xmpk4 ck4n clk4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 2:1

* requests, each waiting until the other two enables are low
xsel1 s1 s0 sel1 vdd vss outdiv_nor2
xsel2 s1 s0b sel2 vdd vss outdiv_nor2
xsel4 s1b s0 sel4 vdd vss outdiv_nor2
xreq1 sel1 enb2 enb4 offdb req1b vdd vss outdiv_nand4
xreq2 sel2 enb1 enb4 offdb req2b vdd vss outdiv_nand4
xreq4 sel4 enb1 enb2 offdb req4b vdd vss outdiv_nand4

* two-flop synchronizers, reset to disabled
xsya1 req1b ck1n syn1 offd vdd vss outdiv_tspc
xsyb1 syn1 ck1n enq1 offdb vdd vss outdiv_tspch
xen1 enq1 en1 vdd vss outdiv_inv
xenb1 en1 enb1 vdd vss outdiv_inv
xsya2 req2b ck2n syn2 offd vdd vss outdiv_tspc
xsyb2 syn2 ck2n enq2 offdb vdd vss outdiv_tspch
xen2 enq2 en2 vdd vss outdiv_inv
xenb2 en2 enb2 vdd vss outdiv_inv
xsya4 req4b ck4n syn4 offd vdd vss outdiv_tspc
xsyb4 syn4 ck4n enq4 offdb vdd vss outdiv_tspch
xen4 enq4 en4 vdd vss outdiv_inv
xenb4 en4 enb4 vdd vss outdiv_inv

* clock gates
xgate1 clk1 en1 g1 vdd vss outdiv_nand2
xgate2 clk2 en2 g2 vdd vss outdiv_nand2
xgate4 clk4 en4 g4 vdd vss outdiv_nand2

* merge with static force-low, mux = not(g1.g2.g4 + offd)
xmm1 mux g1 m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three in series
xmm2 m1 g2 m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three in series
xmm3 m2 g4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three in series
xmm4 mux offd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ force low, static
xmm5 mp g1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ parallel, then in series with xmm8
xmm6 mp g2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ parallel
xmm7 mp g4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ parallel
xmm8 mux offd mp vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ two in series, opens in off

* output stage into outbuf
xmno1 muxb mux vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fanout 3
xmpo1 muxb mux vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2:1
xmno2 out muxb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives outbuf and 20 um of route
xmpo2 out muxb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2:1

* wiring
cwinb inb vss 1f
cwclk1 clk1 vss 4f
cwclk2 clk2 vss 3f
cwclk4 clk4 vss 3f
cwq2 q2 vss 1f
cwq4 q4 vss 1f
cwq2b q2b vss 1f
cwq4b q4b vss 1f
cwck1n ck1n vss 2f
cwck2n ck2n vss 2f
cwck4n ck4n vss 2f
cws0b s0b vss 1f
cws1b s1b vss 1f
cwoffn offn vss 1f
cwrc rc vss 2f
cwoffd offd vss 6f
cwoffdb offdb vss 5f
cwsel1 sel1 vss 1f
cwsel2 sel2 vss 1f
cwsel4 sel4 vss 1f
cwreq1b req1b vss 1f
cwreq2b req2b vss 1f
cwreq4b req4b vss 1f
cwsyn1 syn1 vss 0.5f
cwsyn2 syn2 vss 0.5f
cwsyn4 syn4 vss 0.5f
cwenq1 enq1 vss 0.5f
cwenq2 enq2 vss 0.5f
cwenq4 enq4 vss 0.5f
cwen1 en1 vss 2f
cwen2 en2 vss 2f
cwen4 en4 vss 2f
cwenb1 enb1 vss 2f
cwenb2 enb2 vss 2f
cwenb4 enb4 vss 2f
cwg1 g1 vss 1f
cwg2 g2 vss 1f
cwg4 g4 vss 1f
cwm1 m1 vss 0.2f
cwm2 m2 vss 0.2f
cwmp mp vss 0.5f
cwmux mux vss 1f
cwmuxb muxb vss 1.5f

.ends outdiv
