* FVC dual-loop PLL core

.subckt fvcpll_core vdd vss ref clk_out fb4 cmp_out en preset0 preset1 en_f en_p gain0 gain1
+ band0 band1 band2 n0 n1 n2 n3 n4 div0 div1 angle0 angle1 angle2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 cmp_clk cmp_sel0 cmp_sel1

* bias
xbias vdd vss en vg_ramp ib_of ib_op ib_tr ib_vco ib_cmp bias

* ring and feedback divider
xvco vdd vss vctrl band0 band1 band2 ib_vco vco_out vco
xpre vdd vss vco_out mc pre_out prescaler
xcnt vdd vss pre_out n0 n1 n2 n3 n4 mc fb counter

* matched dividers, reference and feedback
xdiv_r2 vdd vss ref r2 div2
xdiv_r4 vdd vss r2 r4 div2
xdiv_f2 vdd vss fb f2 div2
xdiv_f4 vdd vss f2 fb4 div2

* frequency path
xfvc_ref vdd vss r2 vg_ramp vr fvc
xfvc_fb vdd vss f2 vg_ramp vf fvc
xota_f vdd vss vf vr en_f gain0 gain1 ib_of vctrl ota_freq

* phase path
xxor vdd vss r4 fb4 vlf vlc xorpd
xvref vdd vss angle0 angle1 angle2 vref vref
xota_p vdd vss vlf vref en_p gain0 gain1 ib_op vctrl ota_phase

* control node, trim and comparator
xvctrl vdd vss preset0 preset1 vctrl wlo whi vctrl
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 gain0 gain1 ib_tr vctrl itrim
xcmp vdd vss vr vf vlc vref vctrl wlo whi cmp_sel0 cmp_sel1 cmp_clk ib_cmp cmp_out cmp

* output
xoutdiv vdd vss vco_out div0 div1 odiv outdiv
xoutbuf vdd vss odiv clk_out outbuf

* inter-block wiring, estimated
cw_vctrl vctrl vss 40f
cw_vg vg_ramp vss 30f
cw_vco vco_out vss 15f
cw_fb fb vss 10f
cw_r2 r2 vss 15f
cw_f2 f2 vss 15f
cw_r4 r4 vss 10f
cw_f4 fb4 vss 10f
cw_vr vr vss 20f
cw_vf vf vss 20f
cw_vlf vlf vss 15f
cw_vlc vlc vss 10f
cw_vref vref vss 15f
.ends fvcpll_core
