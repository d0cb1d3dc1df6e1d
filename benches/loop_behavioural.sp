FVC dual-loop PLL behavioural loop
.option method=trap reltol=1e-4

* loop parameters
.param fref=50e6 fvco0=1e9 kv=0.8 vnom=0.55
.param iramp=720u cfvc=24p gswitch=0.1
.param gmf=210u ifmax=25u gmp=6u ipmax=3.6u cc=20p
.param code=4 enp=1
.param nstart=20 nend=20 tstep=1u
.param dvctrl0=0.01 dtheta0=30
.param twopi=6.28318530717959

* derived values
.param vfnom={iramp/(cfvc*fref)}
.param vrefcode={vdd*(0.25+code/14)}
.param thetaset={720*(0.25+code/14)}

* start state
* The FVC and filter states are set to what they would hold at the start
* frequency and phase, so the run begins with only the intended errors.
.param theta0={thetaset+dtheta0}
.param vctrl0={vnom+ln(nstart*fref/fvco0)/kv+dvctrl0}
.param phref0=175
.param phfb0={phref0-theta0/4}
.param vffb0={iramp*nstart/(fvco0*exp(kv*(vctrl0-vnom))*cfvc)}
.param twophi={2*phfb0-360*floor(2*phfb0/360)}
.param rampfb0={twophi<180 ? vffb0*twophi/180 : (twophi<270 ? vffb0 : 0)}
.param vlf0={vdd*min(theta0,1440-theta0)/720}
.param radperdeg={twopi/360}

.csparam vddc={vdd}
.csparam fcmhz={kv*gmf*vfnom/cc/(twopi*1e6)}
.csparam fzmhz={gmp*vdd*fref/(2*gmf*vfnom)/(twopi*1e6)}
.csparam thetasetc={thetaset}
.csparam phref0c={phref0}
.csparam tstepc={tstep}
.csparam kvc={kv}
.csparam vnomc={vnom}

* quadrature oscillator at the divide-by-4 rate
* The phase is a point (x, y) on a 1 V circle turning at rate MHz. It stays
* bounded where a phase integrator would lose precision to reltol, and every
* divided clock is a sign pattern of x and y.
.subckt quadosc x y rate vdd q4 q2 sample reset params: radial=0.05 edge=0.02
cx x 0 1p
cy y 0 1p
bx 0 x i={1p*twopi*1e6}*v(rate)*(-v(y)+{radial}*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by 0 y i={1p*twopi*1e6}*v(rate)*(v(x)+{radial}*(1-v(x)*v(x)-v(y)*v(y))*v(y))

* divided clocks
bq4 q4 0 v=v(vdd)*0.5*(1+tanh(v(y)/{edge}))
bq2 q2 0 v=v(vdd)*0.5*(1+tanh(2*v(x)*v(y)/{edge}))

* FVC sample and reset while q2 is low
* Sample and reset are kept apart by gaps of about 2 ns and 4 ns, so that the
* hold never follows the ramp while it is being discharged.
bsample sample 0 v=0.25*(1+tanh((-2*v(x)*v(y)-0.3)/{edge}))*(1+tanh((v(y)*v(y)-v(x)*v(x)-0.3)/{edge}))
breset reset 0 v=0.25*(1+tanh((-2*v(x)*v(y)-0.3)/{edge}))*(1+tanh((v(x)*v(x)-v(y)*v(y)-0.3)/{edge}))
.ends

* ramp, sample and reset FVC
.subckt fvc q2 sample reset vdd ramp out
cramp ramp 0 {cfvc}
chold out 0 {cfvc}
bramp 0 ramp i={iramp}*v(q2)/v(vdd)
breset ramp 0 i={gswitch}*v(reset)*v(ramp)
bsample 0 out i={gswitch}*v(sample)*(v(ramp)-v(out))
.ends

* supply, N and angle code
vsupply vdd 0 {vdd}
vn nratio 0 pwl(0 {nstart} {tstep} {nstart} {tstep+1n} {nend})
vref vref 0 {vrefcode}

* reference and ring
brate_ref rate_ref 0 v={fref/4e6}
brate_fb rate_fb 0 v={fvco0/1e6}*exp({kv}*(v(vctrl)-{vnom}))/(4*v(nratio))
xref xr yr rate_ref vdd r4 r2 sample_r reset_r quadosc
xfb xf yf rate_fb vdd f4 f2 sample_f reset_f quadosc

* frequency path
xfvc_ref r2 sample_r reset_r vdd ramp_r vr fvc
xfvc_fb f2 sample_f reset_f vdd ramp_f vf fvc
bota_freq 0 vctrl i={ifmax}*tanh({gmf}*(v(vf)-v(vr))/{ifmax})

* phase path
bxor xo 0 v=v(r4)+v(f4)-2*v(r4)*v(f4)/v(vdd)
rlf1 xo lf1 20k
clf1 lf1 0 4p
rlf2 lf1 vlf 200k
clf2 vlf 0 0.4p
bota_phase 0 vctrl i={enp*ipmax}*tanh({gmp}*(v(vlf)-v(vref))/{ipmax})

* control node
cc vctrl 0 {cc}

.ic v(xr)={cos(phref0*radperdeg)} v(yr)={sin(phref0*radperdeg)}
+ v(xf)={cos(phfb0*radperdeg)} v(yf)={sin(phfb0*radperdeg)}
+ v(ramp_r)=0 v(vr)={vfnom} v(ramp_f)={rampfb0} v(vf)={vffb0}
+ v(lf1)={vlf0} v(vlf)={vlf0} v(vctrl)={vctrl0}

.control
let tref = 20n
let half = vddc/2
let runs = 3
let run = 1

while run <= runs

  * set up the run
  if run = 1
    set label = lock
    let tend = 15u
  end
  if run = 2
    set label = fll
    let tend = 5u
    alterparam nstart = 18
    alterparam dvctrl0 = 0
    alterparam dtheta0 = 0
    alterparam enp = 0
    reset
  end
  if run = 3
    set label = pll
    let tend = 14u
    alterparam enp = 1
    reset
  end
  echo "running $label for $&tend s"
  set phasefile = phase_{$label}.txt

  * simulate
  * Cap the step at 0.1 ns. The ramp charge rides on tanh gate edges about
  * 0.3 ns wide that the step control does not see, and at 0.5 ns the angle
  * settles 19 degrees off.
  save v(vctrl) v(r4) v(f4) v(vlf)
  tran 0.1n $&tend 0 0.1n uic

  * measure the phase at each r4 rising edge
  * The edge count is fixed from the reference alone, so no measure runs past
  * the end of the record.
  if run <> 2
    let tfirst = (360 - phref0c)/360*4*tref
    let nedge = floor((tend - 100n - tfirst)/(4*tref)) + 1
    let theta = vector(nedge)
    let tedge = vector(nedge)
    let edges_ok = 1
    echo "time_s theta_deg" > $phasefile
    let k = 0
    while k < nedge
      let kk = k + 1
      let trise_ref = -1
      let trise_fb = -1
      meas tran trise_ref when v(r4)=$&half rise=$&kk > edges.log
      let tfrom = trise_ref - 0.2n
      if trise_ref > 0
        meas tran trise_fb when v(f4)=$&half rise=1 td=$&tfrom > edges.log
      end
      if trise_fb < 0
        let edges_ok = 0
      end
      let angle = (trise_fb - trise_ref)/tref*360
      if angle < 0
        let angle = angle + 1440
      end
      let theta[k] = angle
      let tedge[k] = trise_ref
      echo "$&trise_ref $&angle" >> $phasefile
      let k = k + 1
    end
    echo "measured $&nedge r4 edges"
  end

  * judge lock from the preset
  if run = 1
    let thetafinal = theta[nedge - 1]
    let ilock = 0
    let k = nedge - 1
    while k >= 0
      let dev = theta[k] - thetafinal
      let dev = dev - 1440*floor((dev + 720)/1440)
      if abs(dev) > 3
        let ilock = k + 1
        break
      end
      let k = k - 1
    end
    let locked = 0
    if ilock <= nedge - 5
      let locked = 1
    end
    meas tran vctrl_avg avg v(vctrl) from=14u to=15u > edges.log
    meas tran vctrl_max max v(vctrl) from=14u to=15u > edges.log
    meas tran vctrl_min min v(vctrl) from=14u to=15u > edges.log
    meas tran vlf_max max v(vlf) from=14u to=15u > edges.log
    meas tran vlf_min min v(vlf) from=14u to=15u > edges.log
    let ripple = (vctrl_max - vctrl_min)*1e3
    let vlf_ripple = (vlf_max - vlf_min)*1e3
    let theta_err = thetafinal - thetasetc
    if edges_ok = 1
      echo "locked = $&locked"
      if ilock < nedge
        let lock_us = tedge[ilock]*1e6
        echo "lock_us = $&lock_us"
      else
        echo "lock_us = nan"
      end
      echo "theta_final_deg = $&thetafinal"
      echo "theta_error_deg = $&theta_err"
    else
      echo "locked = 0"
      echo "lock_us = nan"
      echo "theta_final_deg = nan"
      echo "theta_error_deg = nan"
    end
    echo "theta_set_deg = $&thetasetc"
    echo "vctrl_final_v = $&vctrl_avg"
    echo "vctrl_ripple_mv_pp = $&ripple"
    echo "vlf_ripple_mv_pp = $&vlf_ripple"
    echo "fc_mhz = $&fcmhz"
    echo "fz_mhz = $&fzmhz"
    wrdata lock_vctrl.txt v(vctrl)
  end

  * time the frequency settling in FLL-only mode
  * The ring frequency is taken from V_CTRL, which is exact for this model.
  if run = 2
    let ferr = abs(exp(kvc*(v(vctrl) - vnomc)) - 1)
    let ferr_end = ferr[length(ferr) - 1]
    if ferr_end < 1e-3
      meas tran fll_cross when ferr=1e-3 cross=last > edges.log
      let fll_settle = (fll_cross - tstepc)*1e6
      echo "fll_settle_us = $&fll_settle"
    else
      echo "fll_settle_us = nan"
    end
    let ferr_ppm = ferr_end*1e6
    echo "fll_error_end_ppm = $&ferr_ppm"
    wrdata fll_vctrl.txt v(vctrl)
  end

  * time the phase settling in PLL mode
  if run = 3
    let isettle = -1
    let peak = 0
    let k = nedge - 1
    while k >= 0
      if tedge[k] < tstepc
        break
      end
      let dev = theta[k] - thetasetc
      let dev = dev - 1440*floor((dev + 720)/1440)
      if abs(dev) > peak
        let peak = abs(dev)
      end
      if isettle < 0
        if abs(dev) > 3
          let isettle = k + 1
        end
      end
      let k = k - 1
    end
    if isettle < 0
      let isettle = k + 1
    end
    if edges_ok = 1
      if isettle < nedge
        let pll_settle = (tedge[isettle] - tstepc)*1e6
        echo "pll_settle_us = $&pll_settle"
      else
        echo "pll_settle_us = nan"
      end
      echo "pll_step_peak_deg = $&peak"
    else
      echo "pll_settle_us = nan"
      echo "pll_step_peak_deg = nan"
    end
  end

  let run = run + 1
end

* report the CPU time of this ngspice
* rusage gives only the analysis time of the circuit since the last reset, so
* the user and system time are read from the process itself.
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if s[1] == '(ngspice)' else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s = %.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
