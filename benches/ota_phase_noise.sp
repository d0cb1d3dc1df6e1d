ota_phase input noise
.include ../blocks/ota_phase.sp

* supply, bias and controls
vsup vdd 0 {vdd}
iib 0 ib 10u
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0

* inp through the averaging filter's source resistance, inn through the V_REF string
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
set vhigh = $&v(vdd)

* Measure at gain codes 1 and 3. Each .noise leaves its spectrum plot and then
* its integrated plot, so the spectrum is the previous plot.
foreach code 1 3
  if $code = 3
    alter vg1 dc = $vhigh
  end
  setplot const
  op
  noise v(out) vd dec 20 1k 100meg
  setplot previous
  let f = frequency
  let vn = inoise_spectrum
  let n = length(f)
  let k = 0
  let k100 = -1
  let k1m = -1
  while k < n
    if k100 < 0
      if f[k] >= 0.99999e5
        let k100 = k
      end
    end
    if k1m < 0
      if f[k] >= 0.99999e6
        let k1m = k
      end
    end
    let k = k + 1
  end
  if k1m < 0
    echo "noise_c{$code}_1mhz_nv = nan"
    echo "noise_c{$code}_100khz_nv = nan"
    echo "flicker_corner_c{$code}_khz = nan"
  else
    let white = vn[k1m] * 1e9
    let v100 = vn[k100] * 1e9
    echo "noise_c{$code}_1mhz_nv = $&white"
    echo "noise_c{$code}_100khz_nv = $&v100"

    * find where the noise power has doubled from 1 MHz
    let k = k1m
    while k > 0
      if vn[k] > 1.4142 * vn[k1m]
        break
      end
      let k = k - 1
    end
    let fc = f[k] / 1e3
    echo "flicker_corner_c{$code}_khz = $&fc"
  end
end
.endc
.end
