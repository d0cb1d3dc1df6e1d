Output divider testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/outdiv.sp
.include ../blocks/outbuf.sp
.option method=trap

* supplies ramp together from 0 V
vdd vdd 0 pwl(0 0 2n {vdd})
vlogic vlogic 0 pwl(0 0 2n {vdd})

* 1 GHz clock through kit cells; stop holds the input high from 270.2 ns
* The pulse is 408 ps wide because the OR and the buffer stretch the high
* phase by about 40 ps, which would otherwise show up as divider duty error.
vclk sclk 0 pulse(0 {vdd} 3n 50p 50p 408p 1n)
vstop stop 0 pwl(0 0 270.2n 0 270.25n {vdd})
xstop held sclk stop vlogic 0 sg13g2_or2_1
xbufin in held vlogic 0 sg13g2_buf_2
cwin in 0 5f

* code s1 s0: off at power-up, then 0, 2, 1, 0, off, 0, off
vs1 ss1 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 77n 0 77.05n {vdd} 112n {vdd} 112.05n 0
+ 150n 0 150.05n {vdd} 215n {vdd} 215.05n 0 275n 0 275.05n {vdd})
vs0 ss0 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 112n 0 112.05n {vdd} 140n {vdd} 140.05n 0
+ 150n 0 150.05n {vdd} 215n {vdd} 215.05n 0 275n 0 275.05n {vdd})
xbufs1 s1 ss1 vlogic 0 sg13g2_buf_2
xbufs0 s0 ss0 vlogic 0 sg13g2_buf_2

xdut vdd 0 in s0 s1 odiv outdiv

* load: outbuf with its own load, a kit buf_8 and 150 fF
cwodiv odiv 0 4f
xobuf vlogic 0 odiv clk_out outbuf
xsink sink clk_out vlogic 0 sg13g2_buf_8
cwclk clk_out 0 150f
csink sink 0 20f

.save v(in) v(odiv) v(vlogic) i(vdd)

.control
tran 10p 380n
echo running measures
meas tran vsup find v(vlogic) at=100n > /dev/null
let mid = 0.5*vsup

* held off through power-up
meas tran up_max max v(odiv) from=0 to=12n > /dev/null
meas tran up_at max_at v(odiv) from=0 to=12n > /dev/null

* division ratios, four output periods against four input periods
meas tran in_a when v(in)=mid rise=1 td=62n > /dev/null
meas tran in_b when v(in)=mid rise=5 td=62n > /dev/null
let tin = (in_b - in_a)/4
meas tran c0_a when v(odiv)=mid rise=1 td=62n > /dev/null
meas tran c0_b when v(odiv)=mid rise=5 td=62n > /dev/null
meas tran c0_f when v(odiv)=mid fall=1 td=62n > /dev/null
meas tran c2_a when v(odiv)=mid rise=1 td=88n > /dev/null
meas tran c2_b when v(odiv)=mid rise=5 td=88n > /dev/null
meas tran c1_a when v(odiv)=mid rise=1 td=127n > /dev/null
meas tran c1_b when v(odiv)=mid rise=5 td=127n > /dev/null
let div0 = (c0_b - c0_a)/4/tin
let div1 = (c1_b - c1_a)/4/tin
let div2 = (c2_b - c2_a)/4/tin
let high0 = c0_f - c0_a
if high0 < 0
  let high0 = high0 + (c0_b - c0_a)/4
end
let duty0 = 100*high0/((c0_b - c0_a)/4)

* off with the input running
meas tran off_max max v(odiv) from=155n to=215n > /dev/null

* input stopped high, then off
meas tran held_v find v(odiv) at=273n > /dev/null
meas tran stopped_v find v(odiv) at=375.05n > /dev/null

* power at divide by 1
meas tran idd avg i(vdd) from=62n to=67n > /dev/null
let power = -1e6*idd*vsup

* shortest pulse after power-up, every crossing in turn
meas tran t_last when v(odiv)=mid cross=last > /dev/null
let k = 1
let pulse_min = 1
meas tran t_prev when v(odiv)=mid cross=1 td=12n > /dev/null
let count = 1
while t_prev < t_last
  let k = k + 1
  meas tran t_now when v(odiv)=mid cross=$&k td=12n > /dev/null
  let width = t_now - t_prev
  if width < pulse_min
    let pulse_min = width
    let pulse_at = t_now
  end
  let t_prev = t_now
  let count = count + 1
end
let pulse_min_ps = 1e12*pulse_min
let need_ps = 0.5e12*tin
let pulse_at_ns = 1e9*pulse_at

let up_at_ns = 1e9*up_at
echo "powerup_max_v = $&up_max"
echo "powerup_max_at_ns = $&up_at_ns"
echo "div_c0 = $&div0"
echo "div_c1 = $&div1"
echo "div_c2 = $&div2"
echo "duty_c0_pct = $&duty0"
echo "off_high_v = $&off_max"
echo "stopped_before_off_v = $&held_v"
echo "off_stopped_v = $&stopped_v"
echo "crossings = $&count"
echo "min_pulse_ps = $&pulse_min_ps"
echo "min_pulse_limit_ps = $&need_ps"
echo "min_pulse_end_ns = $&pulse_at_ns"
echo "power_div1_uw = $&power"
.endc
.end
