Angle reference testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/vref.sp
.option method=trap
.param k0=0 k1=0 k2=0 change=0

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* code bits from the logic through kit buffers; change=1 steps code 3 to 4 at 100 ns
vc0 sc0 0 pwl(0 {vdd*k0} 100n {vdd*k0} 100.05n {vdd*(k0 - change)})
vc1 sc1 0 pwl(0 {vdd*k1} 100n {vdd*k1} 100.05n {vdd*(k1 - change)})
vc2 sc2 0 pwl(0 {vdd*k2} 100n {vdd*k2} 100.05n {vdd*(k2 + change)})
xbuf0 c0 sc0 vlogic 0 sg13g2_buf_2
xbuf1 c1 sc1 vlogic 0 sg13g2_buf_2
xbuf2 c2 sc2 vlogic 0 sg13g2_buf_2

xdut vdd 0 c0 c1 c2 vref vref

* loads: ota_phase gate (about 50 fF) and the comparator's low-pass as drawn
* in cmp, 212k into 5 pF
cgate vref 0 50f
xrlp vref lp 0 rppd w=1u l=828.8u
xclp lp 0 cap_cmim w=57.7u l=57.7u

.save v(vref) v(vdd) i(vdd) v(lp)

.control
set err_max = 0

* every tap at DC
foreach k 0 1 2 3 4 5 6 7
  let code = $k
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  alterparam k0 = $&b0
  alterparam k1 = $&b1
  alterparam k2 = $&b2
  reset
  op
  let ideal = v(vdd)*(0.25 + code/14)
  let value = v(vref)
  let err = 1000*(value - ideal)
  set tap$k = "$&value"
  if abs(err) > $err_max
    let tmp = abs(err)
    set err_max = "$&tmp"
  end
  if code = 4
    let istring = -1e6*i(vdd)
    let power = istring*v(vdd)
    set istring = "$&istring"
    set power = "$&power"
  end
end
echo "vref_k0_v = $tap0"
echo "vref_k1_v = $tap1"
echo "vref_k2_v = $tap2"
echo "vref_k3_v = $tap3"
echo "vref_k4_v = $tap4"
echo "vref_k5_v = $tap5"
echo "vref_k6_v = $tap6"
echo "vref_k7_v = $tap7"
echo "vref_err_mv_max = $err_max"
echo "string_current_ua = $istring"
echo "vref_power_uw = $power"

* settling after the code change 3 to 4
echo running the code step
alterparam k0 = 1
alterparam k1 = 1
alterparam k2 = 0
alterparam change = 1
reset
tran 0.2n 6u
meas tran vfinal avg v(vref) from=5.8u to=6u > /dev/null
let level = vfinal - 0.001
meas tran t1mv when v(vref)=level cross=last > /dev/null
let level = vfinal - 0.0001
meas tran t100uv when v(vref)=level cross=last > /dev/null
let settle1 = 1e9*(t1mv - 100n)
let settle2 = 1e9*(t100uv - 100n)
echo "settle_1mv_ns = $&settle1"
echo "settle_0p1mv_ns = $&settle2"
.endc
.end
