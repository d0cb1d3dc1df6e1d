ota_freq testbench
.include ../blocks/ota_freq.sp

* supply, bias and controls
vsup vdd 0 {vdd}
iib 0 ib 10u
ven en 0 {vdd}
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

.control
set noaskquit
op
let pw = -i(vsup) * v(vdd) * 1e6
echo "power_uw = $&pw"
set vhigh = $&v(vdd)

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
.endc
.end
