Bias start-up, currents, enable and supply sensitivity
.include ../blocks/bias.sp
.include ../blocks/fvc.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through its source impedance, stepped or ramped
vsrc src 0 pwl(0 0 50p {vdd})
rsrc src vdd 2
cdec vdd 0 100p
vnom nom 0 {vdd}

* enable from a kit buffer on the same supply
venin enin 0 {vdd}
renin enin enr 1k
xenbuf en enr vdd 0 sg13g2_buf_2

xbias vdd 0 en vg ib_of ib_op ib_tr ib_vco ib_cmp bias

* consumers, a diode NMOS on each output
vm1 ib_of l1 0
xl1 l1 l1 0 0 sg13_lv_nmos w=2u l=1u
vm2 ib_op l2 0
xl2 l2 l2 0 0 sg13_lv_nmos w=2u l=1u
vm3 ib_tr l3 0
xl3 l3 l3 0 0 sg13_lv_nmos w=2u l=1u
vm4 ib_vco l4 0
xl4 l4 l4 0 0 sg13_lv_nmos w=2u l=1u
vm5 ib_cmp l5 0
xl5 l5 l5 0 0 sg13_lv_nmos w=2u l=1u

* both FVCs on the gate line, clocks parked low
xinlow inlow 0 vdd 0 sg13g2_buf_2
xfa vdd 0 inlow vg outa fvc
xfb vdd 0 inlow vg outb fvc

* ramp current probe
* A copy of the 16 FVC ramp units, drawn as one device, with its drain held at mid-ramp.
xrprobe vdd sprobe vdd rppd w=32u l=56u
xmprobe dprobe vg sprobe vdd sg13_lv_pmos w=1280u l=1u ng=128
vprobe dprobe 0 0.3

* damp trap ringing, which flips the ideal ammeters by 7 % between time points
.option xmu=0.45

.control
set noaskquit
op
let vnom = v(nom)
set vsup = "$&vnom"
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vprobe) v(vdd)

echo "running start-up from a supply step"
tran 5n 20u 0 5n
meas tran i1 avg i(vm1) from=18u to=20u
meas tran i2 avg i(vm2) from=18u to=20u
meas tran i3 avg i(vm3) from=18u to=20u
meas tran i4 avg i(vm4) from=18u to=20u
meas tran i5 avg i(vm5) from=18u to=20u
meas tran ip avg i(vprobe) from=18u to=20u
let ib_of_ua = 1e6*i1
let ib_op_ua = 1e6*i2
let ib_tr_ua = 1e6*i3
let ib_vco_ua = 1e6*i4
let ib_cmp_ua = 1e6*i5
let iramp_ua = 1e6*ip
echo "ib_of_ua = $&ib_of_ua"
echo "ib_op_ua = $&ib_op_ua"
echo "ib_tr_ua = $&ib_tr_ua"
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "iramp_ua = $&iramp_ua"

* settling to 1 % of the final value, every output
* The supply step pushes charge spikes through the outputs, so each output is
* judged by its last crossing of either 1 % bound.
let settle = 0
foreach probe vm1 vm2 vm3 vm4 vm5 vprobe
  meas tran fin avg i($probe) from=18u to=20u
  let outside = abs(i($probe)/fin - 1) gt 0.01
  let settle = max(settle, vecmax(outside*time))
end
let settle_us = 1e6*settle
if i1 > 2e-6
  echo "settle_us = $&settle_us"
else
  echo "settle_us = nan"
end

echo "running start-up on a 10 us supply ramp"
alter @vsrc[pwl] = [ 0 0 10u $vsup ]
tran 5n 30u 0 5n
meas tran r1 avg i(vm1) from=28u to=30u
meas tran rp avg i(vprobe) from=28u to=30u
let settle = 0
foreach probe vm1 vm2 vm3 vm4 vm5 vprobe
  meas tran fin avg i($probe) from=28u to=30u
  let outside = abs(i($probe)/fin - 1) gt 0.01
  let settle = max(settle, vecmax(outside*time))
end
let ib_ramp_start_ua = 1e6*r1
let iramp_ramp_start_ua = 1e6*rp
let settle_ramp_us = 1e6*settle
echo "ib_ramp_start_ua = $&ib_ramp_start_ua"
echo "iramp_ramp_start_ua = $&iramp_ramp_start_ua"
if r1 > 2e-6
  echo "settle_ramp_us = $&settle_ramp_us"
else
  echo "settle_ramp_us = nan"
end

echo "running the supply sweep"
alter vsrc dc = $vsup
alter venin dc = $vsup
dc vsrc 1.14 1.26 0.06
let ilo = i(vm1)[0]
let imid = i(vm1)[1]
let ihi = i(vm1)[2]
let plo = i(vprobe)[0]
let pmid = i(vprobe)[1]
let phi = i(vprobe)[2]
let ib_sens_pct_per_v = 100*(ihi - ilo)/imid/0.12
let iramp_sens_pct_per_v = 100*(phi - plo)/pmid/0.12
echo "ib_sens_pct_per_v = $&ib_sens_pct_per_v"
echo "iramp_sens_pct_per_v = $&iramp_sens_pct_per_v"

echo "running the disabled state"
alter venin dc = 0
op
let ib_off_na = 1e9*max(max(max(abs(i(vm1)), abs(i(vm2))), max(abs(i(vm3)), abs(i(vm4)))), abs(i(vm5)))
let iramp_off_na = 1e9*abs(i(vprobe))
echo "ib_off_na = $&ib_off_na"
echo "iramp_off_na = $&iramp_off_na"
.endc
.end
