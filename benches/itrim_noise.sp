itrim output noise
.include ../blocks/itrim.sp
.include ../blocks/ota_phase.sp

* supply and bias
vsup vdd 0 {vdd}
iib1 0 ibt 10u
iib2 0 ibp 10u

* logic outputs with 1 kohm drive
vt0 t0s 0 0
rt0 t0s t0 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt2 t2s 0 0
rt2 t2s t2 1k
vt3 t3s 0 0
rt3 t3s t3 1k
vt4 t4s 0 0
rt4 t4s t4 1k
vt5 t5s 0 0
rt5 t5s t5 1k
vt6 t6s 0 0
rt6 t6s t6 1k
vt7 t7s 0 0
rt7 t7s t7 1k
vt8 t8s 0 0
rt8 t8s t8 1k
vt9 t9s 0 0
rt9 t9s t9 1k
vg0 g0s 0 {vdd}
rg0 g0s g0 1k
vg1 g1s 0 0
rg1 g1s g1 1k

* measure gm_p on ota_phase at the same gain code, driven like the loop
vcm cm 0 0.6
vd lf cm 0 ac 1
rlf lf vlf 10k noisy=0
rref cm vref 5k noisy=0
ven en 0 {vdd}
xota vdd 0 vlf vref en g0 g1 ibp op ota_phase
vop op 0 0.55

* hold out at 0.55 V and read its current as a voltage
vo out 0 0.55
hsense iout 0 vo 1

xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 g0 g1 ibt out itrim

.control
set noaskquit
op
set vhigh = $&v(vdd)
set worst = 0

* magnitude 133 (t7 t2 t0) is about 100 degrees at the nominal LSB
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
  foreach sign 0 1
    if $sign = 1
      alter vt9 dc = $vhigh
    else
      alter vt9 dc = 0
    end
    foreach level 0 133
      if $level = 133
        alter vt0 dc = $vhigh
        alter vt2 dc = $vhigh
        alter vt7 dc = $vhigh
      else
        alter vt0 dc = 0
        alter vt2 dc = 0
        alter vt7 dc = 0
      end

      * measure gm_p and the trim current at this code
      setplot const
      let gmp = -1
      let itrim = 0
      let angle = 0
      dc vd -10m 10m 10m
      let gmp = (vop#branch[2] - vop#branch[0]) / 20m
      let itrim = vo#branch[1]
      let angle = itrim / (gmp * $vhigh) * 720

      * measure the output noise over gm_p at 100 kHz and 1 MHz
      foreach freq 100 1000
        setplot const
        let vn = -1
        noise v(iout) vd lin 1 {$freq}k {$freq}k
        let vn = onoise_spectrum / gmp * 1e9
        if gmp > 0
          if vn > 0
            echo "case code $code sign $sign magnitude $level angle $&angle deg noise at $freq kHz $&vn nV"
            if $freq = 1000
              let w = $worst
              if vn > w
                set worst = $&vn
              end
              if $level = 133
                if $sign = 1
                  echo "noise_c{$code}_source_nv = $&vn"
                else
                  echo "noise_c{$code}_sink_nv = $&vn"
                end
              end
            end
          else
            set worst = nan
          end
        else
          set worst = nan
        end
      end
    end
  end
end
echo "noise_100deg_worst_nv = $worst"
.endc
.end
