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

xdut vdd 0 a b vlf xorpd

* loads: ota_phase gate (about 50 fF) and the comparator's low-pass as drawn
* in cmp, 212k into 5 pF
cgate vlf 0 50f
xrlp vlf lp 0 rppd w=1u l=828.8u
xclp lp 0 cap_cmim w=57.7u l=57.7u

* start the filters at their expected level to shorten the run
.ic v(xdut.mid)={preset*vdd*lag/40n} v(vlf)={preset*vdd*lag/40n} v(lp)={preset*vdd*lag/40n}

.save v(a) v(b) v(vlf) i(vdd) v(vdd)

.control
let period = 80n
set err_max = 0
set ripple_max = 0
set swap_max = 0
set power_max = 0
set vlf_direct = 0

* step response from an empty filter at D = 0.5
alterparam lag = 20n
alterparam preset = 0
reset
echo running the step from 0 V
tran 0.5n 10u
meas tran vlf_end avg v(vlf) from=9.84u to=10u > /dev/null
let level = 0.632*vlf_end
meas tran t63 when v(vlf)=level rise=1 > /dev/null
let level = 0.99*vlf_end
meas tran t99 when v(vlf)=level rise=1 > /dev/null
let tau = 1e9*(t63 - 1n)
let settle = 1e9*(t99 - 1n)
echo "settle_tau_ns = $&tau"
echo "settle_99pct_ns = $&settle"
alterparam preset = 1

foreach lag 10n 20n 30n
  foreach swap 0 1
    alterparam lag = $lag
    alterparam swap = $swap
    reset
    echo running lag $lag swap $swap
    tran 0.5n 3u

    * duty from the XOR's own input edges
    meas tran ta_r when v(a)=0.5*v(vdd) rise=1 td=2.84u > /dev/null
    meas tran tb_r when v(b)=0.5*v(vdd) rise=1 td=2.84u > /dev/null
    meas tran ta_f when v(a)=0.5*v(vdd) fall=1 td=2.84u > /dev/null
    meas tran tb_f when v(b)=0.5*v(vdd) fall=1 td=2.84u > /dev/null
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
    meas tran vlf_avg avg v(vlf) from=2.84u to=3u > /dev/null
    meas tran vlf_max max v(vlf) from=2.84u to=3u > /dev/null
    meas tran vlf_min min v(vlf) from=2.84u to=3u > /dev/null
    meas tran supply avg v(vdd) from=2.84u to=3u > /dev/null
    meas tran idd avg i(vdd) from=2.84u to=3u > /dev/null
    let err = 1000*(vlf_avg - duty*supply)
    let ripple = 1000*(vlf_max - vlf_min)
    let power = -1e6*idd*supply
    let lead_ns = 1e9*dr
    echo "case duty $&duty b_lag_ns $&lead_ns vlf_err_mv $&err ripple_mv $&ripple"
    if abs(err) > $err_max
      let tmp = abs(err)
      set err_max = "$&tmp"
    end
    if ripple > $ripple_max
      set ripple_max = "$&ripple"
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

echo "vlf_err_mv_max = $err_max"
echo "ripple_mv_pp = $ripple_max"
echo "swap_diff_mv_max = $swap_max"
echo "xor_power_uw = $power_max"
.endc
.end
