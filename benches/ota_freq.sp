ota_freq testbench
.include ../blocks/ota_freq.sp

* supply, bias and controls
vsup vdd 0 {vdd}
iib 0 ib 10u
* The DC analyses take en's dc value. The transient starts from en low and raises it at 200 ns.
ven en 0 dc {vdd} pulse(0 {vdd} 200n 0.5n 0.5n 1 2)
vg0 g0 0 {vdd}
vg1 g1 0 0

* Drive both inputs through the 200 ohm hold buffer outputs. The resistors are kept
* noiseless so that .noise shows the OTA alone.
vcm cm 0 0.6
vp cp cm 0 ac 1
vn cn cm 0
rp cp inp 200 noisy=0
rn cn inn 200 noisy=0

* V_CTRL: the 20 pF loop capacitor and a source that holds the node
xcc out 0 cap_cmim w=115u l=115u
rs out hold 1k noisy=0
vo hold 0 0.55

xdut vdd 0 inp inn en g0 g1 ib out ota_freq

* One rppd of the degeneration's size, so that gm_f can be judged against 1/R
vrd rd 0 1
xrd rd 0 0 rppd w=12u l=9.6u

.control
set noaskquit
op
let pw = -i(vsup) * v(vdd) * 1e6
echo "power_uw = $&pw"
set vhigh = $&v(vdd)
let rdeg = 1 / abs(vrd#branch)
set rdeg = $&rdeg
echo "rdeg_ohm = $rdeg"

* Keep rtyp equal to rdeg_ohm at typ.
set rtyp = 213.63

echo "measuring noise at gain code 1"
noise v(out) vp dec 20 1k 100meg
setplot noise1
let f = frequency
let vn = inoise_spectrum
let n = length(f)
let k = 0
while k < n - 1
  if f[k] >= 1e6
    break
  end
  let k = k + 1
end
let white = vn[k] * 1e9
echo "noise_1mhz_nv = $&white"
let kw = k
while k > 0
  if vn[k] > 1.4142 * vn[kw]
    break
  end
  let k = k - 1
end
let fc = f[k] / 1e3
echo "flicker_corner_khz = $&fc"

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
  dc vp -1m 1m 1m
  let gm = (vo#branch[2] - vo#branch[0]) / 2m * 1e6
  echo "gm_c{$code}_us = $&gm"
  if $code = 1
    set gm1 = $&gm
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
* gm_f target 294 uS at gain code 1
let gmr = $gm1 * $rdeg / (294 * $rtyp)
echo "gmf_r_rel = $&gmr"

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
alter vp dc = 2m
dc vcm 0.2 1.0 0.02
set plus = $curplot
alter vp dc = 0
let gcm = ({$plus}.vo#branch - {$minus}.vo#branch) / 2m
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

echo "measuring the differential linear range"
dc vp -80m 80m 0.5m
let gd = deriv(vo#branch)
let npt = length(gd)
let kc = 160
let k = kc
while k < npt - 1
  if gd[k] < 0.9 * gd[kc]
    break
  end
  let k = k + 1
end
let up = (k - kc) * 0.5
let k = kc
while k > 0
  if gd[k] < 0.9 * gd[kc]
    break
  end
  let k = k - 1
end
let down = (kc - k) * 0.5
let lin = up
if down < up
  let lin = down
end
echo "diff_lin_mv = $&lin"

echo "measuring the large-signal output at gain code 1"
dc vp -200m 200m 5m
let big = vo#branch * 1e6
let npt = length(big)
let up60 = big[52]
let down60 = big[28]
echo "iout_p60_ua = $&up60"
echo "iout_m60_ua = $&down60"
* Count only steps down of more than 1 nA, because the saturated end is flat to within the solver's tolerance.
let reversals = 0
let k = 1
while k < npt
  if big[k] < big[k - 1] - 1e-3
    let reversals = reversals + 1
  end
  let k = k + 1
end
echo "iout_reversals = $&reversals"

echo "measuring the enable transient at gain code 1"
alter vp dc = 20m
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
alter vp dc = 0
.endc
.end
