Prescaler testbench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/prescaler.sp

.param period=1n
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* Clock through kit buffers, one for each modulus
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
xbuf2 in2 src vdd vss sg13g2_buf_2
xbuf3 in3 src vdd vss sg13g2_buf_2

* Modulus controls from kit inverters
xlow mc2 vdd vdd vss sg13g2_inv_1
xhigh mc3 vss vdd vss sg13g2_inv_1

* Prescalers on their own supplies for the power figure
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
xp2 vdd2 vss in2 mc2 out2 prescaler
xp3 vdd3 vss in3 mc3 out3 prescaler

* Counter clock pins as the loads
* A capacitor stands in for the counter here, because its 210 devices made each sweep
* step cost over a minute. The pin is one inverter of 2.5 um total gate width plus its
* route (about 6 fF), and the counter testbench drives the real counter.
cload2 out2 0 6f
cload3 out3 0 6f

.control
set noaskquit

* Keep results in the const plot, because every run opens a new plot
setplot const
let vh = vsup/2
let vtop = 0.9*vsup
let vbot = 0.1*vsup
let power2 = -1
let power3 = -1
let fmax2 = 0
let fmax3 = 0
let pass2 = 1
let pass3 = 1
let fin = 500e6
let per = 0
let tstep = 0
let tstop = 0
let ta = 0
let ok = 0

* Power at 1 GHz
echo "prescaler: power at 1 GHz"
tran 20p 42n
meas tran i2 avg i(vdd2) from=10n to=42n
meas tran i3 avg i(vdd3) from=10n to=42n
let const.power2 = -1e6*vsup*i2
let const.power3 = -1e6*vsup*i3

* Sweep in 250 MHz steps until both moduli fail
while pass2 + pass3 > 0.5
  let const.per = 1/fin
  let const.tstep = per/50
  let const.tstop = 0.5n + 48*per
  let const.ta = 0.5n + 12*per
  echo "prescaler: $&fin Hz"
  alterparam period=$&per
  reset
  tran $&tstep $&tstop

  * Divide by two
  let const.ok = 0
  let hi = v(out2) gt vh
  let n = length(hi)
  let edge = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let late = time[1,n-1] gt ta
  let count = mean(edge*late)*length(edge)
  meas tran vmax2 max v(out2) from=$&ta to=$&tstop
  meas tran vmin2 min v(out2) from=$&ta to=$&tstop
  if count > 12.5 and vmax2 > vtop and vmin2 < vbot
    meas tran s1 when v(out2)=$&vh rise=1 td=$&ta
    meas tran s2 when v(out2)=$&vh rise=13 td=$&ta
    if abs((s2 - s1)/(12*per) - 2) < 0.01
      let const.ok = 1
    end
  end
  if ok > 0.5 and pass2 > 0.5
    let const.fmax2 = fin
  else
    let const.pass2 = 0
  end

  * Divide by three
  let const.ok = 0
  let hi = v(out3) gt vh
  let edge = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let count = mean(edge*late)*length(edge)
  meas tran vmax3 max v(out3) from=$&ta to=$&tstop
  meas tran vmin3 min v(out3) from=$&ta to=$&tstop
  if count > 8.5 and vmax3 > vtop and vmin3 < vbot
    meas tran s1 when v(out3)=$&vh rise=1 td=$&ta
    meas tran s2 when v(out3)=$&vh rise=9 td=$&ta
    if abs((s2 - s1)/(8*per) - 3) < 0.01
      let const.ok = 1
    end
  end
  if ok > 0.5 and pass3 > 0.5
    let const.fmax3 = fin
  else
    let const.pass3 = 0
  end

  let const.fin = fin + 250e6
  if fin > 8e9
    let const.pass2 = 0
    let const.pass3 = 0
  end
end

setplot const
let fmax2 = fmax2/1e9
let fmax3 = fmax3/1e9
echo "fmax_div2_ghz = $&fmax2"
echo "fmax_div3_ghz = $&fmax3"
if power2 > 0
  echo "power_uw_div2_1ghz = $&power2"
  echo "power_uw_div3_1ghz = $&power3"
else
  echo "power_uw_div2_1ghz = nan"
  echo "power_uw_div3_1ghz = nan"
end
.endc

.end
