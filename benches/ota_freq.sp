ota_freq testbench
.include ../blocks/ota_freq.sp
.include ../blocks/bias.sp

* supply, bias cell and controls
* The OTA has its own supply source so that power_uw is its own.
vsup vdd 0 {vdd}
vdut vddo 0 {vdd}
venb enb 0 {vdd}
xbias vdd 0 enb vgr ib_of ib_op ib_tr ib_vco ib_cmp bias
xlop ib_op ib_op 0 0 sg13_lv_nmos w=2u l=1u
xltr ib_tr ib_tr 0 0 sg13_lv_nmos w=2u l=1u
xlvc ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u
xlcm ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0

* reference rppd, the bias cell's resistor, for the sheet ratio
iref 0 rref 10u
xrref rref 0 0 rppd w=1u l=31u

* Drive both inputs through the 200 ohm hold buffer outputs. The resistors are kept
* noiseless so that .noise shows the OTA alone.
vcm cmdc 0 0.6
vstep cm cmdc 0 pulse(0 0.1 0.5u 1n 1n 10u 20u)
vp cp cm 0 ac 1
vn cn cm 0
rp cp inp 200 noisy=0
rn cn inn 200 noisy=0

* V_CTRL: the 20 pF loop capacitor and a source that holds the node
xcc out 0 cap_cmim w=115u l=115u
rs out hold 1k noisy=0
vo hold 0 0.55

* The ammeter at the pin reads the transconductance over frequency.
vpin pin out 0
xdut vddo 0 inp inn en g0 g1 ib_of pin ota_freq

.control
set noaskquit
op
let pw = -i(vdut) * v(vddo) * 1e6
echo "power_uw = $&pw"
let ib = @n.xdut.xib.nsg13_lv_nmos[ids] * 1e6
echo "ib_ua = $&ib"
let fold = @n.xdut.xfp.nsg13_lv_pmos[ids] * 1e6
echo "fold_ua = $&fold"
let rk = v(rref) / 10u / 1e3
echo "rref_kohm = $&rk"
set rkohm = $&rk
* Divide by the same resistor at typ (8.0344 kohm from this testbench) for the sheet ratio.
let rratio = rk / 8.0344
echo "rsheet_ratio = $&rratio"
set rsheet = $&rratio
set vhigh = $&v(vddo)

echo "measuring noise at gain code 1"
noise v(out) vp dec 50 1k 100meg
setplot noise1
let f = frequency
let vn = inoise_spectrum
let n = length(f)
let k = 0
while k < n - 1
  if f[k] >= 0.999e6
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
let k = 0
while k < n - 1
  if f[k] >= 0.999e4
    break
  end
  let k = k + 1
end
let flick = vn[k] * 1e9
echo "noise_10khz_nv = $&flick"

echo "measuring gm over frequency at gain code 1"
ac dec 20 10k 1g
let gmag = abs(i(vpin))
let gph = 180 / pi * ph(i(vpin))
let f = frequency
let n = length(f)
let g0 = gmag[0]
let peak = vecmax(gmag) / g0
let k = 0
while k < n - 1
  if f[k] >= 0.999e6
    break
  end
  let k = k + 1
end
let ph1 = gph[k]
let cin = -imag(i(vp))[k] / (2 * pi * f[k]) * 1e12
let k = 0
let bw = 0
while k < n - 1
  if gmag[k] < 0.7071 * g0
    let bw = f[k] / 1e6
    break
  end
  let k = k + 1
end
if bw = 0
  echo "gm stays above -3 dB up to the end of the sweep"
end
echo "gm_bw_mhz = $&bw"
echo "gm_phase_1mhz_deg = $&ph1"
echo "gm_peaking = $&peak"
echo "cin_pf = $&cin"

echo "measuring the response to a 100 mV common-mode step in 1 ns"
tran 2n 2.5u
let io = vo#branch
let t = time
let n = length(t)
let final = io[n - 1]
let k = 0
while k < n - 1
  if t[k] >= 0.5u
    break
  end
  let k = k + 1
end
let kstart = k
let peak = vecmax(abs(io - final)) * 1e9
let settle = 0
let k = n - 1
while k > kstart
  if abs(io[k] - final) > 1n
    let settle = (t[k] - 0.5u) * 1e6
    break
  end
  let k = k - 1
end
echo "cm_step_peak_na = $&peak"
echo "cm_step_settle_us = $&settle"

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
    let gmr = gm * $rkohm / 1e3
    echo "gmr_c1 = $&gmr"
    let gmn = gm * $rsheet
    echo "gm_c1_rtyp_us = $&gmn"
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

echo "measuring the input offset at gain code 1"
dc vp -20m 20m 0.1m
let io = vo#branch
let npt = length(io)
let vos = 1e3
let k = 0
while k < npt - 1
  if io[k] * io[k + 1] <= 0
    let vos = (-20m + 0.1m * k + 0.1m * io[k] / (io[k] - io[k + 1])) * 1e3
    break
  end
  let k = k + 1
end
if vos > 100
  echo "no zero crossing of the output current within 20 mV"
end
echo "vos_mv = $&vos"

echo "measuring the DC curve at gain code 1, inputs split about 0.6 V"
foreach mv 5 10 20 50 100 400
  foreach sgn 1 -1
    let half = $sgn * $mv / 2e3
    alter vp dc = $&half
    let nhalf = -half
    alter vn dc = $&nhalf
    op
    let iout = vo#branch * 1e6
    if $sgn = 1
      set tag = p
    else
      set tag = n
    end
    if $mv = 400
      echo "isat_{$tag}_ua = $&iout"
    else
      echo "idc_{$tag}{$mv}_ua = $&iout"
    end
  end
end
alter vp dc = 0
alter vn dc = 0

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

* Keep this case last, because the pulse on en stays in the source for any later analysis.
echo "measuring the output current after en rises at gain code 1"
alter @ven[pulse] = [ 0 $vhigh 0.5u 1n 1n 10u 20u ]
tran 2n 4u
let io = vo#branch
let t = time
let n = length(t)
let final = io[n - 1]
let k = 0
while k < n - 1
  if t[k] >= 0.5u
    break
  end
  let k = k + 1
end
let kstart = k
let charge = 0
while k < n - 1
  let charge = charge + (io[k] - final) * (t[k + 1] - t[k])
  let k = k + 1
end
let charge = charge * 1e15
let settle = 0
let k = n - 1
while k > kstart
  if abs(io[k] - final) > 1n
    let settle = (t[k] - 0.5u) * 1e6
    break
  end
  let k = k - 1
end
let finalna = final * 1e9
echo "en_settle_us = $&settle"
echo "en_charge_fc = $&charge"
echo "en_final_na = $&finalna"
.endc
.end
