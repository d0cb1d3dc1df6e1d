Divide-by-two testbench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/div2.sp

.param period=20n
.csparam vsup={vdd}
.csparam tclk={period}

vdd vdd 0 {vdd}
vss vss 0 0

* Reference through a kit buffer
vsrc src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
xbuf ref src vdd vss sg13g2_buf_2

* Reference path, r2 then r4
xr2 vdd vss ref r2 div2
xr4 vdd vss r2 r4 div2

* FVC input on r2, XOR and logic inputs on r4 (estimates)
cfvc r2 0 10f
cxor r4 0 10f

.control
set noaskquit

* Keep figures in the const plot, because every run opens a new plot
setplot const
let vh = vsup/2
let vtop = 0.9*vsup
let vbot = 0.1*vsup
let duty50 = -1
let duty250 = -1
let tpd = -1
let tr4 = -1
let fmax = 0
let fin = 250e6
let going = 1
let per = 0
let tstep = 0
let tstop = 0
let ta = 0

* Duty and delay at 50 MHz
echo "div2: 50 MHz input"
tran 40p 170n
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(r2)=$&vh rise=3
meas tran t2 when v(r2)=$&vh fall=1 td=$&t1
meas tran t3 when v(r2)=$&vh rise=1 td=$&t2
if t1 > 0 and t2 > 0 and t3 > 0
  let const.duty50 = 100*(t2 - t1)/(t3 - t1)
end
let tw = t1 - 0.9*tclk
let tref = -1
meas tran tref when v(ref)=$&vh rise=1 td=$&tw
if tref > 0 and t1 > 0
  let const.tpd = 1e12*(t1 - tref)
end
let tw4 = t1 + 2*tclk
let t4 = -1
meas tran t4 when v(r4)=$&vh cross=1 td=$&t1
if t4 > 0 and t4 < tw4 and tref > 0
  let const.tr4 = 1e12*(t4 - tref)
end

* Duty at 250 MHz
echo "div2: 250 MHz input"
alterparam period=4n
reset
tran 8p 50n
let u1 = -1
let u2 = -1
let u3 = -1
meas tran u1 when v(r2)=$&vh rise=3
meas tran u2 when v(r2)=$&vh fall=1 td=$&u1
meas tran u3 when v(r2)=$&vh rise=1 td=$&u2
if u1 > 0 and u2 > 0 and u3 > 0
  let const.duty250 = 100*(u2 - u1)/(u3 - u1)
end

* Frequency sweep in 250 MHz steps until r2 stops dividing
while going > 0.5
  let const.per = 1/fin
  let const.tstep = per/50
  let const.tstop = 1n + 40*per
  let const.ta = 1n + 16*per
  alterparam period=$&per
  reset
  tran $&tstep $&tstop
  let hi = v(r2) gt vh
  let n = length(hi)
  let edge = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let late = time[1,n-1] gt ta
  let count = mean(edge*late)*length(edge)
  meas tran vmax max v(r2) from=$&ta to=$&tstop
  meas tran vmin min v(r2) from=$&ta to=$&tstop
  let ok = 0
  if count > 10.5 and vmax > vtop and vmin < vbot
    meas tran s1 when v(r2)=$&vh rise=1 td=$&ta
    meas tran s2 when v(r2)=$&vh rise=11 td=$&ta
    let ratio = (s2 - s1)/(10*per)
    if abs(ratio - 2) < 0.01
      let ok = 1
    end
  end
  if ok > 0.5
    let const.fmax = fin
    let const.fin = fin + 250e6
  else
    let const.going = 0
  end
  if fin > 8e9
    let const.going = 0
  end
end

setplot const
let fmax_mhz = fmax/1e6
if duty50 > 0
  echo "duty_pct_50mhz = $&duty50"
else
  echo "duty_pct_50mhz = nan"
end
if duty250 > 0
  echo "duty_pct_250mhz = $&duty250"
else
  echo "duty_pct_250mhz = nan"
end
if tpd > 0
  echo "tpd_ps = $&tpd"
else
  echo "tpd_ps = nan"
end
if tr4 > 0
  echo "ref_to_r4_ps = $&tr4"
else
  echo "ref_to_r4_ps = nan"
end
if fmax_mhz > 0
  echo "fmax_mhz = $&fmax_mhz"
else
  echo "fmax_mhz = nan"
end
.endc

.end
