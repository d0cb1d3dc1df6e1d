ota_phase testbench
.include ../blocks/ota_phase.sp

* supply, bias and controls
vsup vdd 0 {vdd}
iib 0 ib 10u
* The DC analyses take en's dc value. The transient starts from en low and raises it at 200 ns.
ven en 0 dc {vdd} pulse(0 {vdd} 200n 0.5n 0.5n 1 2)
vg0 g0 0 {vdd}
vg1 g1 0 0

* Drive inp through the 10 kohm averaging filter and inn through the V_REF string.
* The difference is split about vcm so that the common mode stays put in the sweeps.
vcm cm 0 0.6
vd d 0 0 ac 1
ep lf cm d 0 0.5
en2 rf cm d 0 -0.5
rp lf inp 10k noisy=0
rn rf inn 5k noisy=0

* V_CTRL: the 20 pF loop capacitor and a source that holds the node
xcc out 0 cap_cmim w=115u l=115u
rs out hold 1k noisy=0
vo hold 0 0.55

xdut vdd 0 inp inn en g0 g1 ib out ota_phase

.control
set noaskquit
op
let pw = -i(vsup) * v(vdd) * 1e6
echo "power_uw = $&pw"
set vhigh = $&v(vdd)

echo "measuring gm and output current change at each gain code"
set worst = 0
foreach code 0 1 2 3
  if $code = 0
    alter vg0 dc = 0
    alter vg1 dc = 0
  end
  if $code = 1
    alter vg0 dc = $vhigh
    alter vg1 dc = 0
  end
  if $code = 2
    alter vg0 dc = 0
    alter vg1 dc = $vhigh
  end
  if $code = 3
    alter vg0 dc = $vhigh
    alter vg1 dc = $vhigh
  end
  dc vd -2m 2m 2m
  let gm = (vo#branch[2] - vo#branch[0]) / 4m * 1e6
  echo "gm_c{$code}_us = $&gm"
  if $code = 1
    let vos = -vo#branch[1] / gm * 1e9
    echo "vos_mv = $&vos"
  end
  dc vo 0.3 0.8 0.01
  let change = (vecmax(vo#branch) - vecmin(vo#branch)) * 1e9
  echo "iout_delta_c{$code}_na = $&change"
  let w = $worst
  if change > w
    set worst = $&change
  end
end
echo "iout_delta_na = $worst"

echo "measuring the disabled output"
alter ven dc = 0
dc vo 0.3 0.8 0.01
let leak = vecmax(abs(vo#branch)) * 1e9
echo "iout_off_na = $&leak"
alter ven dc = $vhigh
alter vg0 dc = $vhigh
alter vg1 dc = 0

echo "measuring gm over input common mode at gain code 1"
dc vcm 0.2 1.0 0.02
set minus = $curplot
alter vd dc = 10m
dc vcm 0.2 1.0 0.02
set plus = $curplot
alter vd dc = 0
let gcm = ({$plus}.vo#branch - {$minus}.vo#branch) / 10m
let npt = length(gcm)
let kref = 20
let k = kref
while k > 0
  if abs(gcm[k - 1] / gcm[kref] - 1) > 0.1
    break
  end
  let k = k - 1
end
let cmlo = 0.2 + 0.02 * k
let k = kref
while k < npt - 1
  if abs(gcm[k + 1] / gcm[kref] - 1) > 0.1
    break
  end
  let k = k + 1
end
let cmhi = 0.2 + 0.02 * k
echo "cm_lo_v = $&cmlo"
echo "cm_hi_v = $&cmhi"

echo "measuring the differential linear range and the DC curve"
dc vd -1.1 1.1 5m
let gd = deriv(vo#branch)
let npt = length(gd)
let kc = 220
let k = kc
while k < npt - 1
  if abs(gd[k] / gd[kc] - 1) > 0.1
    break
  end
  let k = k + 1
end
let up = (k - kc) * 5
let k = kc
while k > 0
  if abs(gd[k] / gd[kc] - 1) > 0.1
    break
  end
  let k = k - 1
end
let down = (kc - k) * 5
let lin = up
if down < up
  let lin = down
end
echo "diff_lin_mv = $&lin"

* read the current at the fit points, relative to zero input
let i0 = vo#branch[kc]
let ip1 = (vo#branch[kc + 20] - i0) * 1e6
let in1 = (vo#branch[kc - 20] - i0) * 1e6
let ip3 = (vo#branch[kc + 60] - i0) * 1e6
let in3 = (vo#branch[kc - 60] - i0) * 1e6
let ip6 = (vo#branch[kc + 120] - i0) * 1e6
let in6 = (vo#branch[kc - 120] - i0) * 1e6
let isp = (vecmax(vo#branch) - i0) * 1e6
let isn = (vecmin(vo#branch) - i0) * 1e6
let need = gd[kc] * 0.6 * 1e6
echo "iout_p100mv_ua = $&ip1"
echo "iout_m100mv_ua = $&in1"
echo "iout_p300mv_ua = $&ip3"
echo "iout_m300mv_ua = $&in3"
echo "iout_p600mv_ua = $&ip6"
echo "iout_m600mv_ua = $&in6"
echo "iout_sat_pos_ua = $&isp"
echo "iout_sat_neg_ua = $&isn"
echo "iout_600mv_need_ua = $&need"

echo "measuring the enable transient at gain code 1"
alter vd dc = 0.2
op
set idc = $&vo#branch
tran 0.2n 5u 0 2n
let idc = $idc

* Read the current in vo, which lags the pin by the 1 kohm and 20 pF (20 ns).
* A source placed at the pin itself shows the trapezoidal rule's ringing.
let iout = vo#branch
let npt = length(time)

* find the 50 % point of en
let half = $vhigh / 2
let k = 0
while k < npt - 1
  if v(en)[k] >= half
    break
  end
  let k = k + 1
end
let t50 = time[k]

* find the last point outside 10 % of the DC value
let band = 0.1 * abs(idc)
let k = npt - 1
while k > 0
  if abs(iout[k] - idc) > band
    break
  end
  let k = k - 1
end
if k = npt - 1
  echo "the output is still outside the band at the end of the run, so en_settle_ns reads the whole window"
end
let settle = (time[k] - t50) * 1e9
if settle < 0
  let settle = 0
end

let dcvalue = idc * 1e6
let endvalue = iout[npt - 1] * 1e6
let wrong = vecmax(-iout * idc) / (idc * idc) * 100
if wrong < 0
  let wrong = 0
end
echo "iout_en_dc_ua = $&dcvalue"
echo "iout_en_end_ua = $&endvalue"
echo "en_settle_ns = $&settle"
echo "en_wrong_pct = $&wrong"
alter vd dc = 0
.endc
.end
