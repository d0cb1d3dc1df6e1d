vctrl presets, taps and released leakage
.include ../blocks/vctrl.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
vdig vdig 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}

* Code sources through kit buffers
vhi hi 0 {vdd}
vlo lo 0 0
vstep step 0 pulse(0 {vdd} 50n 50p 50p 10u 20u)
xbstep pstep step vdig 0 sg13g2_buf_2
xbhi phi hi vdig 0 sg13g2_buf_2
xblo plo lo vdig 0 sg13g2_buf_2

* Code 2 from the top of the range
xa vdda 0 plo pstep va wloa whia vctrl
* Code 3 from the bottom
xb vddb 0 pstep pstep vb wlob whib vctrl
* Code 1 from the top
xc vddc 0 pstep plo vc wloc whic vctrl
.ic v(va)=0.8 v(vb)=0.3 v(vc)=0.8

* Released, vctrl forced by the loop
vforce vd 0 0.55
xd vddd 0 plo plo vd wlod whid vctrl

.control
set num_threads=1
option noinit

* Release leakage across the usable range
dc vforce 0.3 0.8 0.01
let ileak = -i(vforce)
let ileak_na = 1e9*ileak
let span = vecmax(ileak_na) - vecmin(ileak_na)
let imin = vecmin(ileak_na)
let imax = vecmax(ileak_na)
echo "ivctrl_min_na = $&imin"
echo "ivctrl_max_na = $&imax"
echo "ivctrl_delta_na = $&span"
let wlo = wlod[0]
let whi = whid[0]
echo "wlo_v = $&wlo"
echo "whi_v = $&whi"
let idd_off = -1e6*i(vddd)[0]
let pwr_off = idd_off*vdig[0]
echo "idd_released_ua = $&idd_off"
echo "power_released_uw = $&pwr_off"

* Preset settling from the far end
save va vb vc i(vdda)
tran 1n 4u
let fa = -1
let fb = -1
let fc = -1
meas tran fa find v(va) at=3.9u
meas tran fb find v(vb) at=3.9u
meas tran fc find v(vc) at=3.9u
let va_lim = fa + 1m
let vb_lim = fb - 1m
let vc_lim = fc + 1m
let ta = -1
let tb = -1
let tc = -1
meas tran ta when v(va)=$&va_lim cross=last
meas tran tb when v(vb)=$&vb_lim cross=last
meas tran tc when v(vc)=$&vc_lim cross=last
if fc < 0
  echo "vpreset_c1_v = nan"
else
  echo "vpreset_c1_v = $&fc"
end
if fa < 0
  echo "vpreset_c2_v = nan"
else
  echo "vpreset_c2_v = $&fa"
end
if fb < 0
  echo "vpreset_c3_v = nan"
else
  echo "vpreset_c3_v = $&fb"
end

* Settling counts from the code edge at 50 ns
let settle = 0
let failed = 0
let settle_c = 1e9*(tc - 50n)
let settle_a = 1e9*(ta - 50n)
let settle_b = 1e9*(tb - 50n)
if tc < 0
  echo "settle_c1_ns = nan"
  let failed = 1
else
  echo "settle_c1_ns = $&settle_c"
  let settle = settle_c
end
if ta < 0
  echo "settle_c2_ns = nan"
  let failed = 1
else
  echo "settle_c2_ns = $&settle_a"
  if settle_a > settle
    let settle = settle_a
  end
end
if tb < 0
  echo "settle_c3_ns = nan"
  let failed = 1
else
  echo "settle_c3_ns = $&settle_b"
  if settle_b > settle
    let settle = settle_b
  end
end
if failed > 0
  echo "settle_ns = nan"
else
  echo "settle_ns = $&settle"
end

* Supply current while a code is set
let ipre = 1
meas tran ipre avg i(vdda) from=3u to=3.9u
let idd_on = -1e6*ipre
if ipre > 0
  echo "idd_preset_ua = nan"
else
  echo "idd_preset_ua = $&idd_on"
end
.endc
.end
