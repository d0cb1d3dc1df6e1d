VCO control-node current
.include ../blocks/vco.sp
.include ../blocks/bias.sp

vdd vdd 0 {vdd}

* floor current from the bias cell, its other outputs into diodes as in the core
ven en 0 dc {vdd}
xbias vdd 0 en vg_ramp ib_of ib_op ib_tr ib_vco ib_cmp bias
xl_of ib_of ib_of 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_op ib_op ib_op 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_tr ib_tr ib_tr 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* band 3, the ring resting at its DC point
vb0 b0 0 dc {vdd}
vb1 b1 0 dc {vdd}
vb2 b2 0 dc 0
vvc vctrl 0 dc 0.55

xdut vdd 0 vctrl b0 b1 b2 ib_vco out vco
cload out 0 25f

.control
dc vvc 0.3 0.8 0.01
let ivctrl = -i(vvc)
let imax = 1
let imin = 1
meas dc imax max ivctrl
meas dc imin min ivctrl
if imax < 1 and imin < 1
  let delta = 1e9*(imax - imin)
  let i03 = 1e9*ivctrl[0]
  let i08 = 1e9*ivctrl[length(ivctrl) - 1]
  echo "ivctrl_03_na = $&i03"
  echo "ivctrl_08_na = $&i08"
  echo "ivctrl_delta_na = $&delta"
else
  echo "ivctrl_delta_na = nan"
end
.endc
.end
