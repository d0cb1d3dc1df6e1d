FVC transfer, delay, ripple, cross-talk and power
.include ../blocks/bias.sp
.include ../blocks/fvc.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, one per FVC for its current
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* bias with its outputs in diode loads
venin enin 0 {vdd}
xenbuf en enin vdd 0 sg13g2_buf_2
xbias vdd 0 en vg ib1 ib2 ib3 ib4 ib5 bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u

* stepped divided clock for FVC A
* The phase integrates the frequency, and a tanh of its sine gives a 50 % clock
* with edges near 50 ps at 25 MHz. The 0.75 offset starts it low. Every step
* lands on a whole cycle, so the first ramp after it is full length.
* 1 x to 400 ns, 1.1 x, 0.75 x, 0.5 x, then 1.5 x, 2 x, 3 x, 4 x and 5 x.
ifreq 0 phi pwl(0 0 1p 25e6 400n 25e6 400.001n 27.5e6 545.455n 27.5e6 545.456n 18.75e6
+ 705.455n 18.75e6 705.456n 12.5e6 945.455n 12.5e6 945.456n 37.5e6 1052.121n 37.5e6
+ 1052.122n 50e6 1152.121n 50e6 1152.122n 75e6 1232.121n 75e6 1232.122n 100e6
+ 1312.121n 100e6 1312.122n 125e6 1392.121n 125e6)
cphi phi 0 1
rphi phi 0 1e12
bck cka 0 v={vdd}*(0.5+0.5*tanh(250*sin(2*pi*(v(phi)+0.75))))
rcka cka ckar 500
xbufa ina ckar vdd 0 sg13g2_buf_2

* reference clock for FVC B at f_ref
vckb ckb 0 pulse(0 {vdd} 13n 50p 50p 19.95n 40n)
rckb ckb ckbr 500
xbufb inb ckbr vdd 0 sg13g2_buf_2

* two FVCs on the one gate line
xfa vdda 0 ina vg outa fvc
xfb vddb 0 inb vg outb fvc

* next stage, ota_freq gate and comparator input
cla outa 0 120f
clb outb 0 120f

* The ramp node floats while in is low, so give the operating point a start.
.nodeset v(xfa.ramp)=0.5 v(xfb.ramp)=0.5

* ramp current probe
* A third copy of the 16 ramp units, drawn as one device, with its drain held at mid-ramp.
xrprobe vdd sprobe vdd rppd w=32u l=56u
xmprobe dprobe vg sprobe vdd sg13_lv_pmos w=1280u l=1u ng=128
vprobe dprobe 0 0.3

.control
set noaskquit
save v(vdd) v(ina) v(outa) v(outb) i(vdda) i(vprobe) v(vg) v(xfa.ramp)
echo "running the frequency staircase"
tran 20p 1392.121n 0 40p

* output over the last cycle of each step
let ends = vector(9)
let pers = vector(9)
let ends[0] = 400n
let pers[0] = 40n
let ends[1] = 545.455n
let pers[1] = 36.364n
let ends[2] = 705.455n
let pers[2] = 53.333n
let ends[3] = 945.455n
let pers[3] = 80n
let ends[4] = 1052.121n
let pers[4] = 26.667n
let ends[5] = 1152.121n
let pers[5] = 20n
let ends[6] = 1232.121n
let pers[6] = 13.333n
let ends[7] = 1312.121n
let pers[7] = 10n
let ends[8] = 1392.121n
let pers[8] = 8n
let vfs = vector(9)
let vfk = -1
let k = 0
while k < 9
  let t2 = ends[k]
  let t1 = t2 - pers[k]
  meas tran vfk avg v(outa) from=$&t1 to=$&t2
  let vfs[k] = vfk
  let vfk = -1
  let k = k + 1
end
let vf_r1_v = vfs[0]
let vf_r11_v = vfs[1]
let vf_r075_v = vfs[2]
let vf_r05_v = vfs[3]
let vf_r15_v = vfs[4]
let vf_r2_v = vfs[5]
let vf_r3_v = vfs[6]
let vf_r4_v = vfs[7]
let vf_r5_v = vfs[8]
echo "vf_r05_v = $&vf_r05_v"
echo "vf_r075_v = $&vf_r075_v"
echo "vf_r1_v = $&vf_r1_v"
echo "vf_r11_v = $&vf_r11_v"
echo "vf_r15_v = $&vf_r15_v"
echo "vf_r2_v = $&vf_r2_v"
echo "vf_r3_v = $&vf_r3_v"
echo "vf_r4_v = $&vf_r4_v"
echo "vf_r5_v = $&vf_r5_v"

* shape from 0.5 x up to 5 x, a fall of 0.1 mV counts
let order = vector(9)
let order[0] = vfs[3]
let order[1] = vfs[2]
let order[2] = vfs[0]
let order[3] = vfs[1]
let order[4] = vfs[4]
let order[5] = vfs[5]
let order[6] = vfs[6]
let order[7] = vfs[7]
let order[8] = vfs[8]
let reversing = 0
if order[0] < order[1] - 1e-4
  let reversing = 1
end
if order[1] < order[2] - 1e-4
  let reversing = 1
end
let monotonic = 1
let k = 2
while k < 8
  if order[k+1] >= order[k] - 1e-4
    let monotonic = 0
  end
  let k = k + 1
end
if vecmin(vfs) < 0
  echo "reversing = nan"
  echo "monotonic = nan"
else
  echo "reversing = $&reversing"
  echo "monotonic = $&monotonic"
end

* lock, both at f_ref
meas tran omax max v(outa) from=360n to=400n
meas tran omin min v(outa) from=360n to=400n
let ripple_mv = 1000*(omax - omin)
echo "ripple_mv = $&ripple_mv"
meas tran vglmax max v(vg) from=360n to=400n
meas tran vglmin min v(vg) from=360n to=400n
let vg_lock_mv = 1000*(vglmax - vglmin)
echo "vg_lock_mv = $&vg_lock_mv"
meas tran vfb avg v(outb) from=360n to=400n
let offset_mv = 1000*(vf_r1_v - vfb)
echo "vfb_1x_v = $&vfb"
echo "offset_mv = $&offset_mv"
meas tran rmax max v(xfa.ramp) from=360n to=400n
let ramp_peak_v = rmax
echo "ramp_peak_v = $&ramp_peak_v"

* sampling glitch at V_CTRL through gm_f = 210 uS into C_C = 20 pF
meas tran tg when v(ina)=0.6 fall=1 from=360n
let tg0 = tg - 0.2n
let tg1 = tg + 19n
meas tran vpre find v(outa) at=$&tg0
meas tran vpost find v(outa) at=$&tg1
meas tran area integ v(outa) from=$&tg0 to=$&tg1
let glitch_fc = 1e15*210e-6*abs(area - 0.5*(vpre + vpost)*(tg1 - tg0))
let vctrl_ripple_mv = 1000*glitch_fc*1e-15/20e-12
echo "glitch_fc = $&glitch_fc"
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"

* power and ramp current at f_ref
meas tran ia avg i(vdda) from=360n to=400n
let vdd_now = v(vdd)[0]
let power_mw = -1000*ia*vdd_now
echo "power_mw = $&power_mw"
meas tran ip avg i(vprobe) from=360n to=400n
let iramp_ua = 1e6*ip
echo "iramp_ua = $&iramp_ua"
let hold_mw = power_mw - 1000*ip*vdd_now
echo "hold_mw = $&hold_mw"

* cross-talk, FVC B and the gate line with A at 0.5 x
meas tran obmax max v(outb) from=865.455n to=945.455n
meas tran obmin min v(outb) from=865.455n to=945.455n
let ripple_b_x05_mv = 1000*(obmax - obmin)
echo "ripple_b_x05_mv = $&ripple_b_x05_mv"
meas tran vfbx avg v(outb) from=865.455n to=945.455n
let shift_b_x05_mv = 1000*(vfbx - vfb)
echo "shift_b_x05_mv = $&shift_b_x05_mv"
meas tran vgxmax max v(vg) from=865.455n to=945.455n
meas tran vgxmin min v(vg) from=865.455n to=945.455n
let vg_x05_mv = 1000*(vgxmax - vgxmin)
echo "vg_x05_mv = $&vg_x05_mv"

* delay after a step, from the end of the first new ramp
* Each level is the output at the end of a sample phase, before the switch opens,
* because the switch injection is a fixed offset common to both FVCs. The target
* is the level held after the first new ramp. Later samples still drift by about
* a millivolt while A and B run at different rates, because the other FVC's kicks slide
* along the ramp, and drift_r11_mv reports that apart.
let tr1 = -1
let tr11 = -1
let tf11 = -1
let tf075 = -1
meas tran tr1 when v(ina)=0.6 rise=last from=200n to=400n
meas tran tr11 when v(ina)=0.6 rise=last from=401n to=545.455n
meas tran tf11 when v(ina)=0.6 rise=1 from=430n
meas tran tf075 when v(ina)=0.6 rise=1 from=590n
let t1 = tr1 - 0.2n
let t2 = tr11 - 0.2n
let t3 = tf11 - 0.2n
let t4 = tf075 - 0.2n
meas tran h1 find v(outa) at=$&t1
meas tran h11 find v(outa) at=$&t2
meas tran hf11 find v(outa) at=$&t3
meas tran hf075 find v(outa) at=$&t4
let drift_r11_mv = 1000*(h11 - hf11)
echo "held_r1_v = $&h1"
echo "held_r11_v = $&h11"
echo "drift_r11_mv = $&drift_r11_mv"

* f_ref to 1.1 x, the small step near lock
let tend = -1
let tset = -1
meas tran tend when v(ina)=0.6 fall=1 from=401n
let vthr = hf11 + 0.02*(h1 - hf11)
meas tran tset when v(outa)=vthr fall=1 from=401n
let td_ns = 1e9*(tset - tend)
if tset > tend
  echo "td_ns = $&td_ns"
else
  echo "td_ns = nan"
end

* 1.1 x to 0.75 x, into the clip
let tend = -1
let tset = -1
meas tran tend when v(ina)=0.6 fall=1 from=546n
let vthr = hf075 - 0.02*(hf075 - h11)
meas tran tset when v(outa)=vthr rise=1 from=546n
let td_clip_ns = 1e9*(tset - tend)
if tset > tend
  echo "td_clip_ns = $&td_clip_ns"
else
  echo "td_clip_ns = nan"
end
.endc
.end
