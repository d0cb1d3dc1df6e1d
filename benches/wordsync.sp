Word handshake receiver testbench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/wordsync.sp

.option method=trap
.csparam vsup={vdd}

* Set the timing of one run from the control block
* fb rises at tfb + k*period and stays high for two VCO periods at N = 20.
.param period=20n thigh={period/10}
.param ten=5n tfb=10n treq1=60n treq2=200n
.param tword1={treq1-20n} tword2={treq2-20n} hold={treq2-treq1-50p}

vdd vdd 0 {vdd}
vss vss 0 0
vdut vdut 0 {vdd}

* Drive the logic side through kit buffers
* The word moves one reference cycle before its request. It goes from 20 to 11,
* which flips every bit, and back.
ven sen 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
vreq sreq 0 pulse(0 {vdd} {treq1} 50p 50p {hold} 1)
vd0 sd0 0 pulse(0 {vdd} {tword1} 50p 50p {hold} 1)
vd1 sd1 0 pulse(0 {vdd} {tword1} 50p 50p {hold} 1)
vd2 sd2 0 pulse({vdd} 0 {tword1} 50p 50p {hold} 1)
vd3 sd3 0 pulse(0 {vdd} {tword1} 50p 50p {hold} 1)
vd4 sd4 0 pulse({vdd} 0 {tword1} 50p 50p {hold} 1)
xen en sen vdd vss sg13g2_buf_1
xreq req sreq vdd vss sg13g2_buf_1
xd0 d0 sd0 vdd vss sg13g2_buf_1
xd1 d1 sd1 vdd vss sg13g2_buf_1
xd2 d2 sd2 vdd vss sg13g2_buf_1
xd3 d3 sd3 vdd vss sg13g2_buf_1
xd4 d4 sd4 vdd vss sg13g2_buf_1
cw_req req 0 10f
cw_d0 d0 0 10f
cw_d1 d1 0 10f
cw_d2 d2 0 10f
cw_d3 d3 0 10f
cw_d4 d4 0 10f

* Stand in for the counter output and its route
vfb sfb 0 pulse(0 {vdd} {tfb} 40p 40p {thigh-40p} {period})
xfb fb sfb vdd vss sg13g2_buf_4
cw_fb fb 0 10f

* Power the cell from its own supply
xdut vdut vss fb en req d0 d1 d2 d3 d4 ack q0 q1 q2 q3 q4 wordsync

* Load q like the counter's program inverters and route, and ack like the logic's flop
cq0 q0 0 6f
cq1 q1 0 6f
cq2 q2 0 6f
cq3 q3 0 6f
cq4 q4 0 6f
cack ack 0 5f

.control
set noaskquit
save fb en req d0 d1 d2 d3 d4 ack q0 q1 q2 q3 q4 vdut#branch

setplot const
let vh = vsup/2
let cases = 0
let mixed = 0
let moves = 0
let word_errors = 0
let stimulus_errors = 0
let ack_errors = 0
let ack_max = 0
let q_delay_min = 1
let skew_max = 0
let follow_max = 0
let ack_follow_max = 0
let start_moves = 0
let power = -1
let idle = -1
let per = 0
let th = 0
let ph = 0
let t1 = 0
let t2 = 0
let k = 0
let nph = 0
let tstop = 0

* Move the word with en low and fb stopped, then raise en and start fb
echo "wordsync: en low, word and request moving with fb stopped"
alterparam ten=300n
alterparam tfb=340n
alterparam treq1=60n
alterparam treq2=160n
reset
tran 10p 500n 0 100p

let b0 = v(q0) gt vh
let b1 = v(q1) gt vh
let b2 = v(q2) gt vh
let b3 = v(q3) gt vh
let b4 = v(q4) gt vh
let word = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4

* Measure d to q while en is low
foreach bit 0 1 2 3 4
  foreach at 40n 140n
    let td0 = -1
    let tq0 = -1
    meas tran td0 when v(d$bit)=$&vh cross=1 td=$at
    meas tran tq0 when v(q$bit)=$&vh cross=1 td=$at
    let delay = tq0 - td0
    if td0 < 0 or tq0 < 0 or delay > 20n
      let const.follow_max = 1
    else
      if delay > const.follow_max
        let const.follow_max = delay
      end
    end
  end
end
foreach at 60n 160n
  let tr0 = -1
  let ta0 = -1
  meas tran tr0 when v(req)=$&vh cross=1 td=$at
  meas tran ta0 when v(ack)=$&vh cross=1 td=$at
  let delay = ta0 - tr0
  if tr0 < 0 or ta0 < 0 or delay > 20n
    let const.ack_follow_max = 1
  else
    if delay > const.ack_follow_max
      let const.ack_follow_max = delay
    end
  end
end

* Check q and ack after en rises and fb starts
let late = time gt 250n
let n = length(word)
let dw = abs(word[1,n-1] - word[0,n-2]) gt 0.5
let after = late[1,n-1]
let const.start_moves = mean(dw*after)*length(dw)
let ah = v(ack) gt vh
let da = abs(ah[1,n-1] - ah[0,n-2]) gt 0.5
let const.start_moves = start_moves + mean(da*after)*length(da)
if abs(word[n-1] - 20) > 0.5 or ah[n-1] > 0.5
  let const.start_moves = start_moves + 1
end
echo "en low: q follows d within $&follow_max s, ack follows req within $&ack_follow_max s"
echo "start: $&start_moves moves of q or ack"

meas tran iidle avg vdut#branch from=200n to=290n
let const.idle = -1e6*vsup*iidle

* Run handshakes with en high and fb running
* Requests land 0.1 ns either side of each fb edge, and at 50 MHz also a
* quarter, a half and three quarters of a period after the rising edge.
foreach mhz 50 100 25
  let const.per = 1e-6/$mhz
  let const.th = per/10
  let const.nph = 4
  if $mhz = 50
    let const.nph = 7
  end
  let const.k = 0
  while k < nph
    let const.ph = -0.1n
    if k = 1
      let const.ph = 0.1n
    end
    if k = 2
      let const.ph = th - 0.1n
    end
    if k = 3
      let const.ph = th + 0.1n
    end
    if k > 3
      let const.ph = (k - 3)*per/4
    end
    let const.t1 = 10n + 2*per + ph
    let const.t2 = t1 + 4*per + 40n
    let const.tstop = t2 + 5*per
    alterparam period=$&per
    alterparam ten=5n
    alterparam tfb=10n
    alterparam treq1=$&t1
    alterparam treq2=$&t2
    reset
    tran 10p $&tstop 0 100p
    let const.cases = cases + 1

    let b0 = v(q0) gt vh
    let b1 = v(q1) gt vh
    let b2 = v(q2) gt vh
    let b3 = v(q3) gt vh
    let b4 = v(q4) gt vh
    let word = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4
    let fbh = v(fb) gt vh
    let n = length(word)

    * Check the fb high time
    let tr1 = -1
    let tf1 = -1
    meas tran tr1 when v(fb)=$&vh rise=1 td=$&t1
    meas tran tf1 when v(fb)=$&vh fall=1 td=$&tr1
    let thm = tf1 - tr1
    if tr1 < 0 or tf1 < 0 or abs(thm - th) > 0.2*th
      let const.stimulus_errors = stimulus_errors + 1
      echo "fb high time $&thm s against $&th s"
    end

    * Count words that are neither old nor new, once a high phase
    let bad = fbh*(abs(word - 20) gt 0.5)*(abs(word - 11) gt 0.5)
    let onset = (bad[1,n-1] - bad[0,n-2]) gt 0.5
    let nbad = mean(onset)*length(onset) + bad[0]
    let const.mixed = mixed + nbad

    * Count moves of q while fb is high, when the counter may read it
    let dw = abs(word[1,n-1] - word[0,n-2]) gt 0.5
    let high = fbh[1,n-1]
    let nmove = mean(dw*high)*length(dw)
    let const.moves = moves + nmove

    * Read the word before each request and after each handshake
    foreach at 1 2 3
      let probe = t1 - 0.2n
      let expect = 20
      if $at = 2
        let probe = t2 - 20.5n
        let expect = 11
      end
      if $at = 3
        let probe = tstop - 0.5n
        let expect = 20
      end
      let seen = 0
      let weight = 1
      foreach bit 0 1 2 3 4
        let vq = -1
        meas tran vq find v(q$bit) at=$&probe
        let seen = seen + (vq gt vh)*weight
        let weight = 2*weight
      end
      if abs(seen - expect) > 0.5
        let const.word_errors = word_errors + 1
        echo "word $&seen at $&probe s, expected $&expect"
      end
    end

    * Count ack edges, one a handshake
    let ah = v(ack) gt vh
    let da = abs(ah[1,n-1] - ah[0,n-2]) gt 0.5
    let nack = mean(da)*length(da)
    if abs(nack - 2) > 0.5
      let const.ack_errors = ack_errors + 1
    end

    * Measure the ack delay in fb periods and the word edges against the fb fall
    let worst = 0
    foreach pass 1 2
      let start = t1 - 1n
      if $pass = 2
        let start = t2 - 1n
      end
      let tr0 = -1
      let ta0 = -1
      meas tran tr0 when v(req)=$&vh cross=1 td=$&start
      meas tran ta0 when v(ack)=$&vh cross=1 td=$&start
      let cyc = 99
      if tr0 > 0 and ta0 > 0
        let cyc = (ta0 - tr0)/per
      end
      if cyc > worst
        let worst = cyc
      end
      if cyc > ack_max
        let const.ack_max = cyc
      end
      if cyc < 99
        let tf0 = -1
        let back = ta0 - per
        meas tran tf0 when v(fb)=$&vh fall=1 td=$&back
        let earliest = ta0
        let latest = ta0
        foreach bit 0 1 2 3 4
          let tq0 = -1
          meas tran tq0 when v(q$bit)=$&vh cross=1 td=$&start
          if tq0 < 0
            let const.word_errors = word_errors + 1
          else
            if tq0 < earliest
              let earliest = tq0
            end
            if tq0 > latest
              let latest = tq0
            end
          end
        end
        if tf0 < 0 or tf0 > earliest
          let const.q_delay_min = -1
        else
          if earliest - tf0 < q_delay_min
            let const.q_delay_min = earliest - tf0
          end
        end
        if latest - earliest > skew_max
          let const.skew_max = latest - earliest
        end
      end
    end
    echo "fb $mhz MHz, request $&ph s from a rising edge: ack after $&worst periods, $&nbad mixed, $&nmove moves while high, $&nack ack edges"

    * Measure the clock power at 50 MHz with no handshake open
    if $mhz = 50 and k = 5
      let window = tstop - 2*per
      meas tran iclk avg vdut#branch from=$&window to=$&tstop
      let const.power = -1e6*vsup*iclk
    end
    let const.k = k + 1
  end
end

setplot const
echo "cases = $&cases"
echo "mixed_words = $&mixed"
echo "word_moves_high = $&moves"
echo "word_errors = $&word_errors"
echo "ack_errors = $&ack_errors"
echo "stimulus_errors = $&stimulus_errors"
echo "ack_cycles_max = $&ack_max"
let q_delay_ps_min = 1e12*q_delay_min
echo "q_delay_ps_min = $&q_delay_ps_min"
let q_skew_ps_max = 1e12*skew_max
echo "q_skew_ps_max = $&q_skew_ps_max"
let q_follow_ns = 1e9*follow_max
echo "q_follow_ns = $&q_follow_ns"
let ack_follow_ns = 1e9*ack_follow_max
echo "ack_follow_ns = $&ack_follow_ns"
echo "start_moves = $&start_moves"
echo "power_uw = $&power"
echo "idle_uw = $&idle"
.endc

.end
