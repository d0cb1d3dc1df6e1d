itrim testbench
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

* measure gm_p on ota_phase, driven like the loop
vcm cm 0 0.6
vd lf cm 0
rlf lf vlf 10k
rref cm vref 5k
ven en 0 {vdd}
xota vdd 0 vlf vref en g0 g1 ibp op ota_phase
vop op 0 0.55

* V_CTRL: the 20 pF loop capacitor and a source that holds the node
xcc out 0 cap_cmim w=115u l=115u
rs out hold 1k
vo hold 0 0.55

xdut vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 g0 g1 ibt out itrim

.control
set noaskquit
op
set vhigh = $&v(vdd)

echo "measuring LSB and range at each gain code"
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
  foreach bit 0 1 2 3 4 5 6 7 8
    alter vt{$bit} dc = $vhigh
  end
  alter vt9 dc = $vhigh
  dc vd -10m 10m 10m
  let gmp = (vop#branch[2] - vop#branch[0]) / 20m
  let ipos = vo#branch[1]
  set gmp_s = $&gmp
  set ipos_s = $&ipos
  alter vt9 dc = 0
  op
  let ineg = vo#branch
  let scale = 720 / ($gmp_s * $vhigh)
  let lsb = ($ipos_s - ineg) / 1022 * scale
  let rpos = $ipos_s * scale
  let rneg = -ineg * scale
  let range = rpos
  if rneg < rpos
    let range = rneg
  end
  let gmpu = $gmp_s * 1e6
  echo "gmp_c{$code}_us = $&gmpu"
  echo "lsb_c{$code}_deg = $&lsb"
  echo "range_c{$code}_deg = $&range"
  if $code = 1
    let lsbi = ($ipos_s - ineg) / 1022
    set lsbnom = $&lsbi
  end
end

echo "measuring output current change over V_CTRL 0.3 to 0.8 V at gain code 3"
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vt{$bit} dc = 0
end
dc vo 0.3 0.8 0.01
let change = (vecmax(vo#branch) - vecmin(vo#branch)) * 1e9
echo "iout_delta_na = $&change"
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vt{$bit} dc = $vhigh
end
dc vo 0.3 0.8 0.01
let change = (vecmax(vo#branch) - vecmin(vo#branch)) * 1e9
echo "iout_delta_fs_pos_na = $&change"
alter vt9 dc = 0
dc vo 0.3 0.8 0.01
let change = (vecmax(vo#branch) - vecmin(vo#branch)) * 1e9
echo "iout_delta_fs_neg_na = $&change"

echo "measuring each bit weight at gain code 1"
alter vg0 dc = $vhigh
alter vg1 dc = 0
foreach sign 0 1
  if $sign = 0
    alter vt9 dc = 0
  else
    alter vt9 dc = $vhigh
  end
  foreach bit 0 1 2 3 4 5 6 7 8
    alter vt{$bit} dc = 0
  end
  op
  set zero = $&vo#branch
  foreach bit 0 1 2 3 4 5 6 7 8
    alter vt{$bit} dc = $vhigh
    op
    let weight = vo#branch - $zero
    set w{$sign}{$bit} = $&weight
    alter vt{$bit} dc = 0
  end
end

* Build every code from the bit weights. The cascoded array holds its summing node,
* so the bits add and the sweep needs 20 operating points in place of 1024.
let m = vector(512)
let isrc = 0 * m
let isnk = 0 * m
let b = floor(m / 1) - 2 * floor(m / 2)
let isrc = isrc + b * $w10
let isnk = isnk + b * $w00
let b = floor(m / 2) - 2 * floor(m / 4)
let isrc = isrc + b * $w11
let isnk = isnk + b * $w01
let b = floor(m / 4) - 2 * floor(m / 8)
let isrc = isrc + b * $w12
let isnk = isnk + b * $w02
let b = floor(m / 8) - 2 * floor(m / 16)
let isrc = isrc + b * $w13
let isnk = isnk + b * $w03
let b = floor(m / 16) - 2 * floor(m / 32)
let isrc = isrc + b * $w14
let isnk = isnk + b * $w04
let b = floor(m / 32) - 2 * floor(m / 64)
let isrc = isrc + b * $w15
let isnk = isnk + b * $w05
let b = floor(m / 64) - 2 * floor(m / 128)
let isrc = isrc + b * $w16
let isnk = isnk + b * $w06
let b = floor(m / 128) - 2 * floor(m / 256)
let isrc = isrc + b * $w17
let isnk = isnk + b * $w07
let b = floor(m / 256) - 2 * floor(m / 512)
let isrc = isrc + b * $w18
let isnk = isnk + b * $w08
let stepsrc = (isrc[1,511] - isrc[0,510]) / $lsbnom
let stepsnk = -(isnk[1,511] - isnk[0,510]) / $lsbnom
let minstep = vecmin(stepsrc)
if vecmin(stepsnk) < minstep
  let minstep = vecmin(stepsnk)
end
let maxstep = vecmax(stepsrc)
if vecmax(stepsnk) > maxstep
  let maxstep = vecmax(stepsnk)
end
let mono = 1
if minstep <= 0
  let mono = 0
end
echo "step_min_lsb = $&minstep"
echo "step_max_lsb = $&maxstep"
echo "monotonic = $&mono"
.endc
.end
