cmp threshold under kit mismatch
.include ../blocks/cmp.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap rshunt=1e12

* Supplies and bias
vdig vdig 0 {vdd}
vsup vsup 0 {vdd}
iib 0 ib 10u

* Clock and select through kit buffers
* Start the clock high, so the operating point is the auto-zero phase and the first decision already counts.
vck ck 0 pulse({vdd} 0 5n 50p 50p 9.95n 20n)
xbck clk ck vdig 0 sg13g2_buf_2
vs0 s0i 0 0
xbs0 s0 s0i vdig 0 sg13g2_buf_2
xbs1 s1 0 vdig 0 sg13g2_buf_2

* Differential input at 0.6 V common mode
vcm cm 0 0.6
vxp xp cm 0
vxn xn cm 0

* Hold buffer, xorpd and vref string impedances
rf xp vf 2k
rr xn vr 2k
rlf xp vlf 10k
rrf xn vref 20k

* Window taps and loop node
vwl wl0 0 0.3
vwh wh0 0 0.8
rwl wl0 wlo 56k
rwh wh0 whi 67k
vcx cx 0 0.55
rcx cx vctrl 1meg
ccx vctrl 0 20p

x1 vsup 0 vr vf vlf vref vctrl wlo whi s0 s1 clk ib out cmp
xl l out vdig 0 sg13g2_buf_2

.control
set num_threads=1
save out vdig
let vhalf = 0
let vlogic = 0
let resolved = 1
let failed = 0
let offsets = vector(2)
let sel = 0
while sel < 2

  * Select the input pair
  if sel = 1
    alter vs0 dc = $&vlogic
  end

  * Bracket at -1 and +1 mV, widen to 5 mV where needed, then bisect
  let lo = -100
  let hi = 100
  let tried5n = 0
  let tried5p = 0
  let step = 0
  while step < 12
    let x = -1
    if step = 1
      let x = 1
    end
    if step > 1
      if hi < lo
        break
      end
      if lo < -50
        if tried5n = 1
          break
        end
        let x = -5
        let tried5n = 1
      else
        if hi > 50
          if tried5p = 1
            break
          end
          let x = 5
          let tried5p = 1
        else
          if hi - lo < 0.3
            break
          end
          let x = 0.5*(lo + hi)
        end
      end
    end

    * Hold the input for three decisions
    let half = 0.5e-3*x
    alter vxp dc = $&half
    let half = -half
    alter vxn dc = $&half
    tran 0.2n 75n
    let vlogic = v(vdig)[0]
    let vhalf = 0.5*vlogic

    * Sample the three decisions
    let highs = 0
    let k = 0
    while k < 3
      let ts = 33n + 20n*k
      let decision = -10
      meas tran decision find v(out) at=$&ts
      if decision < -5
        let failed = 1
      end
      if decision > vhalf
        let highs = highs + 1
      end
      let k = k + 1
    end
    echo "select $&sel, input $&x mV, $&highs of 3 decisions high"

    * Judge every decision outside the resolution band
    if x >= 1
      if highs < 3
        let resolved = 0
      end
    end
    if x <= -1
      if highs > 0
        let resolved = 0
      end
    end
    if decision > vhalf
      if x < hi
        let hi = x
      end
    else
      if x > lo
        let lo = x
      end
    end
    let step = step + 1
  end

  * Report the threshold of this pair
  let thr = 0.5*(lo + hi)
  if hi < lo
    let thr = 1e9
  end
  if abs(thr) > 40
    let thr = 1e9
  end
  if failed = 1
    let thr = 1e9
  end
  let offsets[$&sel] = thr
  if thr > 1e8
    echo "offset_s{$&sel}_mv = nan"
  else
    echo "offset_s{$&sel}_mv = $&thr"
  end
  let sel = sel + 1
end

* Report the worse pair
let worst = offsets[0]
if abs(offsets[1]) > abs(worst)
  let worst = offsets[1]
end
if worst > 1e8
  echo "offset_mv = nan"
else
  echo "offset_mv = $&worst"
end
if failed = 1
  let resolved = 0
end
echo "resolved = $&resolved"
rusage time
.endc
.end
