VCO top band testbench
.include ../blocks/vco.sp
.include ../blocks/bias.sp
.include ../blocks/prescaler.sp
.include ../blocks/outdiv.sp
.option method=trap

* A high shunt on every node lets the operating point converge at ss and -40 C.
.option rshunt=1e12
.csparam vddc={vdd}

* supplies, the ring apart from its bias and loads
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* control voltage through the OTA output resistance and C_C
vvc vcs 0 dc 0.55
rvc vcs vctrl 10k
cvc vctrl 0 1p

* floor current from the bias cell, its other outputs into diodes as in the core
ven en 0 dc {vdd}
xbias vddb 0 en vg_ramp ib_of ib_op ib_tr ib_vco ib_cmp bias
vfloor ib_vco ib 0
xl_of ib_of ib_of 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_op ib_op ib_op 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_tr ib_tr ib_tr 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* static band code
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0

xdut vdd 0 vctrl b0 b1 b2 ib out vco

* loads: prescaler dividing by 2, outdiv's input, and the route
* The counter and outdiv's running state are left out, because they do not reach the ring and
* they made the sweep eight times slower. Outdiv is held off, so out sees only its input gates.
xpre vddl 0 out 0 pre_out prescaler
cpre pre_out 0 5f
xod vddl 0 out vddl vddl odiv outdiv
cwout out 0 15f

* start the ring from an unbalanced state
.ic v(xdut.n1)=0

.save v(out) i(vdd) i(vfloor)

.control

* top band over the control range
let vb0 = vddc
alter vb0 dc = $&vb0
alter vb1 dc = $&vb0
alter vb2 dc = $&vb0
compose vlist values 0.3 0.55 0.8
compose vname values 30 55 80
let nv = length(vlist)
setplot const
let ftab = vector(nv)*0
let period = 2n
let k = 0
while k < nv
  let vcv = vlist[k]
  alter vvc dc = $&vcv

  * ten periods after the ring and its supply node have settled
  let tstep = period/75
  let tstop = 8n + 11*period
  tran $&tstep $&tstop
  let tp = -1
  let tq = -1
  meas tran tp trig v(out) val=0.6 td=8n rise=1 targ v(out) val=0.6 td=8n rise=5
  meas tran tq trig v(out) val=0.6 td=8n rise=5 targ v(out) val=0.6 td=8n rise=9
  if tp > 0 and tq > 0 and abs(tp/tq - 1) < 0.01
    let ftab[k] = 1e-6*8/(tp + tq)
    let period = (tp + tq)/8
  else
    let ftab[k] = -1
  end
  let fv = ftab[k]
  let vn = vname[k]
  echo "f_b7_v0{$&vn}_mhz = $&fv"
  destroy all
  let k = k + 1
end

* highest frequency, where the band tunes upwards over the whole range
let fmax = ftab[nv - 1]
if ftab[0] > 0 and ftab[1] > ftab[0] and fmax > ftab[1]
  echo "fmax_mhz = $&fmax"
else
  echo "fmax_mhz = nan"
end
.endc
.end
