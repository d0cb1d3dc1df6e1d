VCO tuning testbench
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

* floor current at the operating point
op
let ifloor = 1e6*i(vfloor)
echo "ib_vco_ua = $&ifloor"
destroy all

compose blist values 0 1 2 3 4 5 6 7
compose vlist values 0.3 0.4 0.5 0.55 0.6 0.7 0.8
compose vname values 30 40 50 55 60 70 80
let nb = length(blist)
let nv = length(vlist)
setplot const
let ftab = vector(nb*nv)*0
let ptab = vector(nb*nv)*0
let period0 = 4n
echo "band vctrl_v f_mhz power_mw" > tuning.txt

* sweep every band and control voltage
let i = 0
while i < nb
  let band = blist[i]
  let vb0 = vddc*(band - 2*floor(band/2))
  let vb1 = vddc*(floor(band/2) - 2*floor(band/4))
  let vb2 = vddc*floor(band/4)
  alter vb0 dc = $&vb0
  alter vb1 dc = $&vb1
  alter vb2 dc = $&vb2
  echo "running band $&band"
  let period = period0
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
    let idd = 1
    meas tran tp trig v(out) val=0.6 td=8n rise=1 targ v(out) val=0.6 td=8n rise=5
    meas tran tq trig v(out) val=0.6 td=8n rise=5 targ v(out) val=0.6 td=8n rise=9
    meas tran idd avg i(vdd) from=8n to=$&tstop
    let idx = i*nv + k
    if tp > 0 and tq > 0 and abs(tp/tq - 1) < 0.01 and idd < 0
      let ftab[idx] = 1e-6*8/(tp + tq)
      let ptab[idx] = -1e3*vddc*idd
      let period = (tp + tq)/8
    else
      let ftab[idx] = -1
      let ptab[idx] = -1
    end
    if k = 0
      let period0 = period
    end
    let fv = ftab[idx]
    let pv = ptab[idx]
    let vn = vname[k]
    if fv > 0
      echo "f_b{$&band}_v0{$&vn}_mhz = $&fv"
      echo "$&band $&vcv $&fv $&pv" >> tuning.txt
    else
      echo "f_b{$&band}_v0{$&vn}_mhz = nan"
      echo "$&band $&vcv nan nan" >> tuning.txt
    end
    destroy all
    let k = k + 1
  end
  let i = i + 1
end

* range, band ratio and overlap
let fmin = ftab[0]
let last = nb*nv - 1
let fmax = ftab[last]
let ratio_min = 1e9
let overlap_min = 1e9
let missing = 0
let i = 0
while i < nb
  let lo = i*nv
  let hi = i*nv + nv - 1
  let flo = ftab[lo]
  let fhi = ftab[hi]
  if flo > 0 and fhi > 0
    let ratio_min = min(ratio_min, fhi/flo)
  else
    let missing = 1
  end
  if i < nb - 1
    let up = (i + 1)*nv
    let fup = ftab[up]
    if fhi > 0 and fup > 0
      let overlap_min = min(overlap_min, 100*(fhi/fup - 1))
    end
  end
  let i = i + 1
end
if fmin > 0
  echo "fmin_mhz = $&fmin"
else
  echo "fmin_mhz = nan"
end
if fmax > 0
  echo "fmax_mhz = $&fmax"
else
  echo "fmax_mhz = nan"
end
if missing = 0
  echo "band_ratio_min = $&ratio_min"
  echo "overlap_pct = $&overlap_min"
else
  echo "band_ratio_min = nan"
  echo "overlap_pct = nan"
end

* band whose 1 GHz point lies nearest 0.55 V, interpolated from the table
let best = -1
let vbest = 0
let i = 0
while i < nb
  let k = 0
  while k < nv - 1
    let a = i*nv + k
    let b = a + 1
    let fa = ftab[a]
    let fb = ftab[b]
    if fa > 0 and fb > 0 and fa <= 1000 and fb > 1000
      let va = vlist[k]
      let vb = vlist[k + 1]
      let v1g = va + (1000 - fa)*(vb - va)/(fb - fa)
      if best < 0 or abs(v1g - 0.55) < abs(vbest - 0.55)
        let best = blist[i]
        let vbest = v1g
      end
    end
    let k = k + 1
  end
  let i = i + 1
end

* gain and power measured at that point, 25 mV either side
if best >= 0
  let band = best
  let vb0 = vddc*(band - 2*floor(band/2))
  let vb1 = vddc*(floor(band/2) - 2*floor(band/4))
  let vb2 = vddc*floor(band/4)
  alter vb0 dc = $&vb0
  alter vb1 dc = $&vb1
  alter vb2 dc = $&vb2
  compose dv values -0.025 0 0.025
  setplot const
  let fk = vector(3)*0
  let pk = vector(3)*0
  let j = 0
  while j < 3
    let vcv = vbest + dv[j]
    alter vvc dc = $&vcv
    tran 12p 20n
    let tp = -1
    let tq = -1
    let idd = 1
    meas tran tp trig v(out) val=0.6 td=8n rise=1 targ v(out) val=0.6 td=8n rise=5
    meas tran tq trig v(out) val=0.6 td=8n rise=5 targ v(out) val=0.6 td=8n rise=9
    meas tran idd avg i(vdd) from=8n to=20n
    if tp > 0 and tq > 0 and abs(tp/tq - 1) < 0.01 and idd < 0
      let fk[j] = 1e-6*8/(tp + tq)
      let pk[j] = -1e3*vddc*idd
    else
      let fk[j] = -1
    end
    destroy all
    let j = j + 1
  end
  let f0 = fk[1]
  let fm = fk[0]
  let fp = fk[2]
  let p0 = pk[1]
  echo "band_1g = $&best"
  echo "vctrl_1g_v = $&vbest"
  if f0 > 0 and fm > 0 and fp > 0
    let kv = (fp - fm)/(0.05*f0)
    echo "f_1g_mhz = $&f0"
    echo "kv_per_v = $&kv"
    echo "power_1g_mw = $&p0"
  else
    echo "kv_per_v = nan"
    echo "power_1g_mw = nan"
  end
else
  echo "band_1g = nan"
  echo "vctrl_1g_v = nan"
  echo "kv_per_v = nan"
  echo "power_1g_mw = nan"
end
.endc
.end
