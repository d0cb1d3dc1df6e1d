Clock output buffer testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/outbuf.sp
.option method=trap

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* 1 GHz clock through a kit buffer
vclk sclk 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
xbufin in sclk vlogic 0 sg13g2_buf_2
cwin in 0 5f

xdut vdd 0 in out outbuf

* load: a kit buf_8 and 150 fF of wiring
xload sink out vlogic 0 sg13g2_buf_8
cwout out 0 150f
csink sink 0 20f

.save v(in) v(out) i(vdd) v(vdd)

.control
tran 2p 20n
echo running done
meas tran vsup avg v(vdd) from=15n to=20n > /dev/null
let lo = 0.1*vsup
let mid = 0.5*vsup
let hi = 0.9*vsup
meas tran t_r10 when v(out)=lo rise=15 > /dev/null
meas tran t_r90 when v(out)=hi rise=15 > /dev/null
meas tran t_f90 when v(out)=hi fall=15 > /dev/null
meas tran t_f10 when v(out)=lo fall=15 > /dev/null
meas tran t_up when v(out)=mid rise=15 > /dev/null
meas tran t_down when v(out)=mid fall=15 > /dev/null
meas tran t_next when v(out)=mid rise=16 > /dev/null
meas tran in_up when v(in)=mid rise=15 > /dev/null
meas tran in_down when v(in)=mid fall=15 > /dev/null
meas tran in_next when v(in)=mid rise=16 > /dev/null
meas tran idd avg i(vdd) from=15n to=20n > /dev/null
let rise = 1e12*(t_r90 - t_r10)
let fall = 1e12*(t_f10 - t_f90)
let high = t_down - t_up
if high < 0
  let high = high + (t_next - t_up)
end
let duty = 100*high/(t_next - t_up)
let high_in = in_down - in_up
if high_in < 0
  let high_in = high_in + (in_next - in_up)
end
let duty_in = 100*high_in/(in_next - in_up)
let delay = 1e12*(t_up - in_up)
let power = -1e6*idd*vsup
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "duty_pct = $&duty"
echo "in_duty_pct = $&duty_in"
echo "delay_ps = $&delay"
echo "power_uw = $&power"
.endc
.end
