Program and swallow counter testbench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/prescaler.sp
.include ../blocks/counter.sp
.include ../blocks/div2.sp

* A 1 Tohm shunt on every node lets the operating point converge at ss and -40 C
.option method=trap rshunt=1e12
.param period=1n
.func bit(n, i) {floor(n/pow(2, i)) - 2*floor(n/pow(2, i+1))}
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vdut vdut 0 {vdd}

* Clock through a kit buffer, standing in for the VCO output
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
xbuf in src vdd vss sg13g2_buf_2

* Divide ratio sequence, one N every segment, changes at arbitrary points in the frame
* Segment starts are in input periods. The last change is 18 to 20, which moves two bits.
.param step1=10 step2=11 step3=12 step4=13 step5=14 step6=15 step7=16 step8=17 step9=19 step10=18 step11=20
.param at1=0 at2=70 at3=105 at4=143 at5=184 at6=228 at7=275 at8=325 at9=378 at10=436 at11=494
vn0 set0 0 pwl(0 {vdd*bit(step1,0)}
+ {at2*period} {vdd*bit(step1,0)} {at2*period+50p} {vdd*bit(step2,0)}
+ {at3*period} {vdd*bit(step2,0)} {at3*period+50p} {vdd*bit(step3,0)}
+ {at4*period} {vdd*bit(step3,0)} {at4*period+50p} {vdd*bit(step4,0)}
+ {at5*period} {vdd*bit(step4,0)} {at5*period+50p} {vdd*bit(step5,0)}
+ {at6*period} {vdd*bit(step5,0)} {at6*period+50p} {vdd*bit(step6,0)}
+ {at7*period} {vdd*bit(step6,0)} {at7*period+50p} {vdd*bit(step7,0)}
+ {at8*period} {vdd*bit(step7,0)} {at8*period+50p} {vdd*bit(step8,0)}
+ {at9*period} {vdd*bit(step8,0)} {at9*period+50p} {vdd*bit(step9,0)}
+ {at10*period} {vdd*bit(step9,0)} {at10*period+50p} {vdd*bit(step10,0)}
+ {at11*period} {vdd*bit(step10,0)} {at11*period+50p} {vdd*bit(step11,0)})
vn1 set1 0 pwl(0 {vdd*bit(step1,1)}
+ {at2*period} {vdd*bit(step1,1)} {at2*period+50p} {vdd*bit(step2,1)}
+ {at3*period} {vdd*bit(step2,1)} {at3*period+50p} {vdd*bit(step3,1)}
+ {at4*period} {vdd*bit(step3,1)} {at4*period+50p} {vdd*bit(step4,1)}
+ {at5*period} {vdd*bit(step4,1)} {at5*period+50p} {vdd*bit(step5,1)}
+ {at6*period} {vdd*bit(step5,1)} {at6*period+50p} {vdd*bit(step6,1)}
+ {at7*period} {vdd*bit(step6,1)} {at7*period+50p} {vdd*bit(step7,1)}
+ {at8*period} {vdd*bit(step7,1)} {at8*period+50p} {vdd*bit(step8,1)}
+ {at9*period} {vdd*bit(step8,1)} {at9*period+50p} {vdd*bit(step9,1)}
+ {at10*period} {vdd*bit(step9,1)} {at10*period+50p} {vdd*bit(step10,1)}
+ {at11*period} {vdd*bit(step10,1)} {at11*period+50p} {vdd*bit(step11,1)})
vn2 set2 0 pwl(0 {vdd*bit(step1,2)}
+ {at2*period} {vdd*bit(step1,2)} {at2*period+50p} {vdd*bit(step2,2)}
+ {at3*period} {vdd*bit(step2,2)} {at3*period+50p} {vdd*bit(step3,2)}
+ {at4*period} {vdd*bit(step3,2)} {at4*period+50p} {vdd*bit(step4,2)}
+ {at5*period} {vdd*bit(step4,2)} {at5*period+50p} {vdd*bit(step5,2)}
+ {at6*period} {vdd*bit(step5,2)} {at6*period+50p} {vdd*bit(step6,2)}
+ {at7*period} {vdd*bit(step6,2)} {at7*period+50p} {vdd*bit(step7,2)}
+ {at8*period} {vdd*bit(step7,2)} {at8*period+50p} {vdd*bit(step8,2)}
+ {at9*period} {vdd*bit(step8,2)} {at9*period+50p} {vdd*bit(step9,2)}
+ {at10*period} {vdd*bit(step9,2)} {at10*period+50p} {vdd*bit(step10,2)}
+ {at11*period} {vdd*bit(step10,2)} {at11*period+50p} {vdd*bit(step11,2)})
vn3 set3 0 pwl(0 {vdd*bit(step1,3)}
+ {at2*period} {vdd*bit(step1,3)} {at2*period+50p} {vdd*bit(step2,3)}
+ {at3*period} {vdd*bit(step2,3)} {at3*period+50p} {vdd*bit(step3,3)}
+ {at4*period} {vdd*bit(step3,3)} {at4*period+50p} {vdd*bit(step4,3)}
+ {at5*period} {vdd*bit(step4,3)} {at5*period+50p} {vdd*bit(step5,3)}
+ {at6*period} {vdd*bit(step5,3)} {at6*period+50p} {vdd*bit(step6,3)}
+ {at7*period} {vdd*bit(step6,3)} {at7*period+50p} {vdd*bit(step7,3)}
+ {at8*period} {vdd*bit(step7,3)} {at8*period+50p} {vdd*bit(step8,3)}
+ {at9*period} {vdd*bit(step8,3)} {at9*period+50p} {vdd*bit(step9,3)}
+ {at10*period} {vdd*bit(step9,3)} {at10*period+50p} {vdd*bit(step10,3)}
+ {at11*period} {vdd*bit(step10,3)} {at11*period+50p} {vdd*bit(step11,3)})
vn4 set4 0 pwl(0 {vdd*bit(step1,4)}
+ {at2*period} {vdd*bit(step1,4)} {at2*period+50p} {vdd*bit(step2,4)}
+ {at3*period} {vdd*bit(step2,4)} {at3*period+50p} {vdd*bit(step3,4)}
+ {at4*period} {vdd*bit(step3,4)} {at4*period+50p} {vdd*bit(step4,4)}
+ {at5*period} {vdd*bit(step4,4)} {at5*period+50p} {vdd*bit(step5,4)}
+ {at6*period} {vdd*bit(step5,4)} {at6*period+50p} {vdd*bit(step6,4)}
+ {at7*period} {vdd*bit(step6,4)} {at7*period+50p} {vdd*bit(step7,4)}
+ {at8*period} {vdd*bit(step7,4)} {at8*period+50p} {vdd*bit(step8,4)}
+ {at9*period} {vdd*bit(step8,4)} {at9*period+50p} {vdd*bit(step9,4)}
+ {at10*period} {vdd*bit(step9,4)} {at10*period+50p} {vdd*bit(step10,4)}
+ {at11*period} {vdd*bit(step10,4)} {at11*period+50p} {vdd*bit(step11,4)})
xn0 n0 set0 vdd vss sg13g2_buf_1
xn1 n1 set1 vdd vss sg13g2_buf_1
xn2 n2 set2 vdd vss sg13g2_buf_1
xn3 n3 set3 vdd vss sg13g2_buf_1
xn4 n4 set4 vdd vss sg13g2_buf_1

* Feedback divider on its own supply
xpre vdut vss in mc pout prescaler
xcnt vdut vss pout n0 n1 n2 n3 n4 mc fb counter

* Loads on fb, the f2 divider and a second div2 for the logic input
xf2 vdd vss fb f2 div2
xf4 vdd vss f2 f4 div2
xlogic vdd vss fb spare div2
cfvc f2 0 10f
cxor f4 0 10f

.control
set noaskquit
save in pout fb f2 f4 vdut#branch

* Keep results in the const plot, because every run opens a new plot
setplot const
let vh = vsup/2
let vtop = 0.9*vsup
let vbot = 0.1*vsup
let tin = 1n
compose starts values 0 70 105 143 184 228 275 325 378 436 494
let j = 0
let errors = 0
let runts = 0
let width = 100
let old = 45
let target = 0
let modulus = -1
let delay_fb = -1
let delay_f2 = -1
let delay_f4 = -1
let power = -1
let lo = 1e9
let hi = 6e9
let fin = 0
let per = 0
let tstep = 0
let tstop = 0
let td = 0
let ok = 0
let k = 0
let nr = 0

* Every N from 10 to 20 at 1 GHz
echo "counter: N sequence at 1 GHz"
tran 33p 555n

meas tran idd avg vdut#branch from=45n to=555n
let const.power = -1e6*vsup*idd

* Modulus of the first whole frame in each segment
foreach nval 10 11 12 13 14 15 16 17 19 18 20
  let const.td = (starts[j] + old)*tin
  let const.target = $nval
  let const.modulus = -1
  let high = v(fb) gt vh
  let n = length(high)
  let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5)*(time[1,n-1] gt td)
  if mean(rises)*length(rises) > 1.5
    meas tran r1 when v(fb)=$&vh rise=1 td=$&td
    meas tran r2 when v(fb)=$&vh rise=2 td=$&td
    let const.modulus = (r2 - r1)/tin
  end
  if abs(modulus - target) > 0.01
    let const.errors = errors + 1
  end
  echo "n$nval = $&modulus"
  let const.old = target
  let const.j = j + 1
end

* Delays from the VCO edge to fb and from fb to f2 and f4
let td = 45*tin
meas tran tfb when v(fb)=$&vh rise=1 td=$&td
let td = tfb - 1.5*tin
meas tran tclk when v(pout)=$&vh rise=1 td=$&td
let td = tclk - 0.9*tin
meas tran tvco when v(in)=$&vh rise=1 td=$&td
if tvco < tclk and tclk < tfb
  let const.delay_fb = 1e12*(tfb - tvco)
end
meas tran tf2 when v(f2)=$&vh cross=1 td=$&tfb
let const.delay_f2 = 1e12*(tf2 - tfb)
meas tran tf2r when v(f2)=$&vh rise=1 td=$&tfb
let td = tf2r - 9*tin
meas tran tfb2 when v(fb)=$&vh rise=1 td=$&td
meas tran tf4 when v(f4)=$&vh cross=1 td=$&tf2r
if tfb2 < tf2r
  let const.delay_f4 = 1e12*(tf4 - tfb2)
end

* Every fb pulse full width and every period a whole N
let td = 45*tin
let high = v(fb) gt vh
let n = length(high)
let rises = ((high[1,n-1] - high[0,n-2]) gt 0.5)*(time[1,n-1] gt td)
let const.nr = mean(rises)*length(rises)
let const.k = 1
while k < nr - 0.5
  meas tran p1 when v(fb)=$&vh rise=$&k td=$&td
  meas tran p2 when v(fb)=$&vh fall=1 td=$&p1
  let kn = k + 1
  meas tran p3 when v(fb)=$&vh rise=$&kn td=$&td
  let ratio = (p3 - p1)/tin
  if (p2 - p1)/tin < width
    let const.width = (p2 - p1)/tin
  end
  if (p2 - p1) < 1.5*tin or abs(ratio - floor(ratio + 0.5)) > 0.02 or ratio < 9.9 or ratio > 20.1
    let const.runts = runts + 1
  end
  let const.k = k + 1
end

* Highest input frequency for N = 10 then 20, by bisection from 1 to 6 GHz
alterparam step2=20
alterparam step3=20
alterparam step4=20
alterparam step5=20
alterparam step6=20
alterparam step7=20
alterparam step8=20
alterparam step9=20
alterparam step10=20
alterparam step11=20
foreach pass 1 2 3 4 5
  let const.fin = (lo + hi)/2
  let const.per = 1/fin
  let const.tstep = per/30
  let const.tstop = 125*per
  echo "counter: bisection at $&fin Hz"
  alterparam period=$&per
  reset
  tran $&tstep $&tstop
  let const.ok = 1
  let high = v(fb) gt vh
  let n = length(high)
  let edges = (high[1,n-1] - high[0,n-2]) gt 0.5
  foreach modulus 10 20
    let const.target = $modulus
    let const.td = 45*per
    if target > 15
      let const.td = 80*per
    end
    let rises = edges*(time[1,n-1] gt td)
    if mean(rises)*length(rises) > 1.5
      meas tran r1 when v(fb)=$&vh rise=1 td=$&td
      meas tran r2 when v(fb)=$&vh rise=2 td=$&td
      if abs((r2 - r1)/per - target) > 0.01
        let const.ok = 0
      end
    else
      let const.ok = 0
    end
  end
  meas tran vmax max v(fb) from=$&td to=$&tstop
  meas tran vmin min v(fb) from=$&td to=$&tstop
  if vmax < vtop or vmin > vbot
    let const.ok = 0
  end
  if ok > 0.5
    let const.lo = fin
  else
    let const.hi = fin
  end
end

setplot const
echo "n_errors = $&errors"
echo "n_runts = $&runts"
let width_ps = 1e12*width*tin
echo "fb_min_width_ps = $&width_ps"
let fmax_ghz = lo/1e9
echo "fmax_ghz = $&fmax_ghz"
echo "vco_to_fb_ps = $&delay_fb"
echo "fb_to_f2_ps = $&delay_f2"
echo "fb_to_f4_ps = $&delay_f4"
echo "power_uw_1ghz = $&power"
.endc

.end
