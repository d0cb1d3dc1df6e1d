FVC noise per sample
.include ../blocks/bias.sp
.include ../blocks/fvc.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* bias with its outputs in diode loads
venin enin 0 {vdd}
xenbuf en enin vdd 0 sg13g2_buf_2
xbias vdd 0 en vg ib1 ib2 ib3 ib4 ib5 bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u

* quiet copy of the gate line
* Bias noise moves both FVCs alike and cancels at ota_freq, so the FVCs under
* test take the line's DC through a noiseless, very slow filter.
rquiet vg vquiet 1e6 noisy=0
cquiet vquiet 0 1

* ramp phase, in held high and the ramp held at mid-swing
* The source on the internal ramp node takes the ramp current, so its noise is
* the ramp source's own, degeneration and steering switch included.
xinhigh inhigh enin vdd 0 sg13g2_buf_2
xframp vdd 0 inhigh vquiet outramp fvc
vramp xframp.ramp 0 dc 0.3 ac 1
hramp iramp 0 vramp 1
clr outramp 0 120f

* hold phase, in held low
* With in low the ramp current runs into the dump diode, so the buffer tails are
* on and the sample switch is closed, as in the sample phase.
vlow low 0 0
xinlow inlow low vdd 0 sg13g2_buf_2
xfhold vdd 0 inlow vquiet outhold fvc
vhold xfhold.ramp 0 dc 0.6 ac 1
clh outhold 0 120f

* temperature probe, an ideal resistor reads 4kTR
rkt kt 0 1k

* copy of the ramp capacitor bank for its value at this corner
vcap cbank 0 dc 0 ac 1
xcb1 cbank 0 cap_cmim w=63u l=63u
xcb2 cbank 0 cap_cmim w=63u l=63u
xcb3 cbank 0 cap_cmim w=63u l=63u
xcb4 cbank 0 cap_cmim w=63u l=63u

.control
set noaskquit
op
let idc = i(vramp)
set idc = "$&idc"
let iramp_ua = 1e6*idc
echo "iramp_ua = $&iramp_ua"

* ramp time at f_ref after the reset pulse, and the sample window in the low phase
set tr = 18.5e-9
set tw = 19e-9

echo "running the capacitor probe"
ac lin 1 1e6 1e6
let cr = mag(i(vcap))/(2*pi*1e6)
set cr = "$&cr"
let cramp_pf = 1e12*cr
echo "cramp_pf = $&cramp_pf"

echo "running the ramp source noise"
noise v(iramp) vramp dec 50 1e3 10e9
setplot noise1
let f = frequency
let s = onoise_spectrum^2
let n = length(f)

* white floor at 10 MHz, flicker is the excess below it
let k10 = 0
let k = 0
while k < n
  if f[k] <= 10e6
    let k10 = k
  end
  let k = k + 1
end
let sw = s[k10]

* integrate against the window sinc^2 from 10 kHz, and the flicker alone to 0.22 MHz
let qth = 0
let qfl = 0
let wfl = 0
let k = 0
while k < n - 1
  if f[k] >= 1e4
    let fa = f[k]
    let fb = f[k+1]
    let wa = (sin(pi*fa*$tr)/(pi*fa))^2
    let wb = (sin(pi*fb*$tr)/(pi*fb))^2
    let fla = 0
    let flb = 0
    if fa < 10e6
      let fla = max(s[k] - sw, 0)
    end
    if fb < 10e6
      let flb = max(s[k+1] - sw, 0)
    end
    let qth = qth + 0.5*((s[k] - fla)*wa + (s[k+1] - flb)*wb)*(fb - fa)
    let qfl = qfl + 0.5*(fla*wa + flb*wb)*(fb - fa)
    if fb <= 2.2e5
      let wfl = wfl + 0.5*(fla + flb)*(fb - fa)
    end
  end
  let k = k + 1
end
let ramp_thermal_uv = 1e6*sqrt(qth)/$cr
let ramp_flicker_uv = 1e6*sqrt(qfl)/$cr
echo "ramp_thermal_uv = $&ramp_thermal_uv"
echo "ramp_flicker_uv = $&ramp_flicker_uv"
set ramp_thermal_uv = "$&ramp_thermal_uv"

* two independent ramp sources, ratio wander from 10 kHz to 0.22 MHz
let flicker_ppm = 1e6*sqrt(2*wfl)/$idc
echo "flicker_ppm = $&flicker_ppm"


echo "running the hold phase noise"
noise v(outhold) vhold dec 20 1e3 10e9
setplot noise3
let fh = frequency
let sh = onoise_spectrum^2
let nh = length(fh)
let vh2 = 0
let k = 0
while k < nh - 1
  let vh2 = vh2 + 0.5*(sh[k] + sh[k+1])*(fh[k+1] - fh[k])
  let k = k + 1
end
let hold_eq_uv = 1e6*sqrt(vh2)
echo "hold_eq_uv = $&hold_eq_uv"
set hold_eq_uv = "$&hold_eq_uv"

* reset noise of the ramp capacitor, kT from the probe resistor
noise v(kt) vramp lin 1 1e6 1e6
setplot noise5
let kt = onoise_spectrum^2/4e3
let ktc_ramp_uv = 1e6*sqrt(kt/$cr)
echo "ktc_ramp_uv = $&ktc_ramp_uv"
set ktc_ramp_uv = "$&ktc_ramp_uv"

* tracking speed of the hold loop gives the fraction taken each sample
ac dec 50 1e5 10e9
let hmag = mag(v(outhold))
let fa = frequency
let f3 = 0
let k = length(fa) - 1
while k >= 0
  if hmag[k] >= 0.7071*hmag[0]
    if f3 eq 0
      let f3 = fa[k]
    end
  end
  let k = k - 1
end
let tau = 1/(2*pi*f3)
let alpha = 1 - exp(-$tw/tau)
let hold_tau_ns = 1e9*tau
echo "hold_tau_ns = $&hold_tau_ns"
echo "alpha = $&alpha"

* A partial sample carries the hold noise over several samples, which raises
* its weight per sample by (2 - alpha)/alpha.
let hold_uv = $hold_eq_uv*sqrt((2 - alpha)/alpha)
echo "hold_uv = $&hold_uv"
let noise_uv_per_sample = sqrt($ramp_thermal_uv^2 + $ktc_ramp_uv^2 + hold_uv^2)
let noise_full_settle_uv = sqrt($ramp_thermal_uv^2 + $ktc_ramp_uv^2 + $hold_eq_uv^2)
echo "noise_uv_per_sample = $&noise_uv_per_sample"
echo "noise_full_settle_uv = $&noise_full_settle_uv"
.endc
.end
