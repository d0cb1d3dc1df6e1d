XOR phase detector testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/div2.sp
.include ../blocks/xorpd.sp
.option method=trap
.param lag=10n swap=0 preset=1

vdd vdd 0 {vdd}

* r4 and f4 at 12.5 MHz from two div2 cells, each fed 25 MHz through a kit
* buffer, one input lagging the other
va sa 0 pulse(0 {vdd} {1n + swap*lag} 50p 50p 19.95n 40n)
vb sb 0 pulse(0 {vdd} {1n + (1-swap)*lag} 50p 50p 19.95n 40n)
xbufa ca sa vdd 0 sg13g2_buf_2
xbufb cb sb vdd 0 sg13g2_buf_2
xdiva vdd 0 ca a div2
xdivb vdd 0 cb b div2
cwa a 0 10f
cwb b 0 10f

xdut vdd 0 a b vlf vlc xorpd

* ota_phase gate on vlf
cgate vlf 0 50f

* comparator low-pass on vlc, as drawn in cmp
xrlp vlc lp 0 rppd w=1u l=828.8u
xclp lp 0 cap_cmim w=57.7u l=57.7u

* start the filters at their expected level to shorten the run
.ic v(xdut.mid)={preset*vdd*lag/40n} v(vlf)={preset*vdd*lag/40n} v(vlc)={preset*vdd*lag/40n} v(lp)={preset*vdd*lag/40n}

.save v(a) v(b) v(vlf) v(vlc) v(lp) i(vdd) v(vdd)

.control
let period = 80n
let failed = 0
set err_max = 0
set vlc_err_max = 0
set ripple_max = 0
set cmp_ripple_max = 0
set swap_max = 0
set power_max = 0
set vlf_direct = 0

* step response from an empty filter at D = 0.5
alterparam lag = 20n
alterparam preset = 0
reset
echo running the step from 0 V
tran 0.5n 10u
let vlf_end = -1
meas tran vlf_end avg v(vlf) from=9.84u to=10u > /dev/null
let level = 0.632*vlf_end
let t63 = -1
meas tran t63 when v(vlf)=level rise=1 > /dev/null
let level = 0.99*vlf_end
let t99 = -1
meas tran t99 when v(vlf)=level rise=1 > /dev/null
let tau = 1e9*(t63 - 1n)
let settle = 1e9*(t99 - 1n)

* report a measure that found nothing as nan, never as a stale value
let missing = (vlf_end le 0) + (t63 le 0) + (t99 le 0)
let failed = failed + missing
if missing > 0
  echo "settle_tau_ns = nan"
  echo "settle_99pct_ns = nan"
else
  echo "settle_tau_ns = $&tau"
  echo "settle_99pct_ns = $&settle"
end
alterparam preset = 1

foreach lag 10n 20n 30n
  foreach swap 0 1
    alterparam lag = $lag
    alterparam swap = $swap
    reset
    echo running lag $lag swap $swap

    * Run 6 us, because the comparator's 5 pF behind 312k still holds about
    * 0.3 mV of start-up disturbance at 3 us, which shows up on vlc.
    tran 0.5n 6u

    * duty from the XOR's own input edges
    let ta_r = -1
    let tb_r = -1
    let ta_f = -1
    let tb_f = -1
    meas tran ta_r when v(a)=0.5*v(vdd) rise=1 td=5.84u > /dev/null
    meas tran tb_r when v(b)=0.5*v(vdd) rise=1 td=5.84u > /dev/null
    meas tran ta_f when v(a)=0.5*v(vdd) fall=1 td=5.84u > /dev/null
    meas tran tb_f when v(b)=0.5*v(vdd) fall=1 td=5.84u > /dev/null
    let dr = tb_r - ta_r
    let df = tb_f - ta_f
    if dr > period/2
      let dr = dr - period
    end
    if dr < -period/2
      let dr = dr + period
    end
    if df > period/2
      let df = df - period
    end
    if df < -period/2
      let df = df + period
    end
    let duty = (abs(dr) + abs(df))/period

    * average, ripple and supply over two whole periods
    let vlf_avg = -1
    let vlf_max = -1
    let vlf_min = -1
    let vlc_avg = -1
    let lp_pp = -1
    let supply = -1
    let idd = 1
    meas tran vlf_avg avg v(vlf) from=5.84u to=6u > /dev/null
    meas tran vlf_max max v(vlf) from=5.84u to=6u > /dev/null
    meas tran vlf_min min v(vlf) from=5.84u to=6u > /dev/null
    meas tran vlc_avg avg v(vlc) from=5.84u to=6u > /dev/null
    meas tran lp_pp pp v(lp) from=5.84u to=6u > /dev/null
    meas tran supply avg v(vdd) from=5.84u to=6u > /dev/null
    meas tran idd avg i(vdd) from=5.84u to=6u > /dev/null
    let missing = (ta_r le 0) + (tb_r le 0) + (ta_f le 0) + (tb_f le 0)
    let missing = missing + (vlf_avg le 0) + (vlf_max le 0) + (vlf_min le 0)
    let missing = missing + (vlc_avg le 0) + (lp_pp lt 0) + (supply le 0) + (idd ge 0)
    let failed = failed + missing

    let err = 1000*(vlf_avg - duty*supply)
    let vlc_err = 1000*(vlc_avg - duty*supply)
    let ripple = 1000*(vlf_max - vlf_min)
    let cmp_ripple = 1000*lp_pp
    let power = -1e6*idd*supply
    let lead_ns = 1e9*dr
    echo "case duty $&duty b_lag_ns $&lead_ns vlf_err_mv $&err vlc_err_mv $&vlc_err ripple_mv $&ripple cmp_ripple_mv $&cmp_ripple missing $&missing"
    if abs(err) > $err_max
      let tmp = abs(err)
      set err_max = "$&tmp"
    end
    if abs(vlc_err) > $vlc_err_max
      let tmp = abs(vlc_err)
      set vlc_err_max = "$&tmp"
    end
    if ripple > $ripple_max
      set ripple_max = "$&ripple"
    end
    if cmp_ripple > $cmp_ripple_max
      set cmp_ripple_max = "$&cmp_ripple"
    end
    if power > $power_max
      set power_max = "$&power"
    end
    if $swap = 0
      set vlf_direct = "$&vlf_avg"
    else
      let diff = 1000*abs(vlf_avg - $vlf_direct)
      if diff > $swap_max
        set swap_max = "$&diff"
      end
    end

  end
end

* void every figure if a measure found nothing
if failed > 0
  set err_max = nan
  set vlc_err_max = nan
  set ripple_max = nan
  set cmp_ripple_max = nan
  set swap_max = nan
  set power_max = nan
end
echo "failed_measures = $&failed"
echo "vlf_err_mv_max = $err_max"
echo "vlc_err_mv_max = $vlc_err_max"
echo "ripple_mv_pp = $ripple_max"
echo "cmp_ripple_mv_pp = $cmp_ripple_max"
echo "swap_diff_mv_max = $swap_max"
echo "xor_power_uw = $power_max"
.endc
.end
