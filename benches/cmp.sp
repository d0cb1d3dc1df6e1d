cmp offset, resolution, kickback and power
.include ../blocks/cmp.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap rshunt=1e12

* Supplies and bias
vdig vdig 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
iib1 0 ib1 10u
iib2 0 ib2 10u

* Clock and select through kit buffers
vck ck 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
xbck clk ck vdig 0 sg13g2_buf_2
vs0 s0i 0 pwl(0 0 2511n 0 2511.05n {vdd} 2711n {vdd} 2711.05n 0 2911n 0 2911.05n {vdd})
vs1 s1i 0 pwl(0 0 2711n 0 2711.05n {vdd})
xbs0 s0 s0i vdig 0 sg13g2_buf_2
xbs1 s1 s1i vdig 0 sg13g2_buf_2

* Staircase of 0.5 mV steps at three common modes, one step a decision
vcm cm 0 pwl(0 0.24 871n 0.24 871.5n 0.6 1691n 0.6 1691.5n 0.96)
vxp fp cm pwl(
+ 0 -0.005 51n -0.005 51.5n -0.005 71n -0.005 71.5n -0.00475 91n -0.00475 91.5n -0.0045 111n -0.0045
+ 111.5n -0.00425 131n -0.00425 131.5n -0.004 151n -0.004 151.5n -0.00375 171n -0.00375 171.5n -0.0035 191n -0.0035
+ 191.5n -0.00325 211n -0.00325 211.5n -0.003 231n -0.003 231.5n -0.00275 251n -0.00275 251.5n -0.0025 271n -0.0025
+ 271.5n -0.00225 291n -0.00225 291.5n -0.002 311n -0.002 311.5n -0.00175 331n -0.00175 331.5n -0.0015 351n -0.0015
+ 351.5n -0.00125 371n -0.00125 371.5n -0.001 391n -0.001 391.5n -0.00075 411n -0.00075 411.5n -0.0005 431n -0.0005
+ 431.5n -0.00025 451n -0.00025 451.5n 0 471n 0 471.5n 0.00025 491n 0.00025 491.5n 0.0005 511n 0.0005
+ 511.5n 0.00075 531n 0.00075 531.5n 0.001 551n 0.001 551.5n 0.00125 571n 0.00125 571.5n 0.0015 591n 0.0015
+ 591.5n 0.00175 611n 0.00175 611.5n 0.002 631n 0.002 631.5n 0.00225 651n 0.00225 651.5n 0.0025 671n 0.0025
+ 671.5n 0.00275 691n 0.00275 691.5n 0.003 711n 0.003 711.5n 0.00325 731n 0.00325 731.5n 0.0035 751n 0.0035
+ 751.5n 0.00375 771n 0.00375 771.5n 0.004 791n 0.004 791.5n 0.00425 811n 0.00425 811.5n 0.0045 831n 0.0045
+ 831.5n 0.00475 851n 0.00475 851.5n 0.005 871n 0.005 871.5n -0.005 891n -0.005 891.5n -0.00475 911n -0.00475
+ 911.5n -0.0045 931n -0.0045 931.5n -0.00425 951n -0.00425 951.5n -0.004 971n -0.004 971.5n -0.00375 991n -0.00375
+ 991.5n -0.0035 1011n -0.0035 1011.5n -0.00325 1031n -0.00325 1031.5n -0.003 1051n -0.003 1051.5n -0.00275 1071n -0.00275
+ 1071.5n -0.0025 1091n -0.0025 1091.5n -0.00225 1111n -0.00225 1111.5n -0.002 1131n -0.002 1131.5n -0.00175 1151n -0.00175
+ 1151.5n -0.0015 1171n -0.0015 1171.5n -0.00125 1191n -0.00125 1191.5n -0.001 1211n -0.001 1211.5n -0.00075 1231n -0.00075
+ 1231.5n -0.0005 1251n -0.0005 1251.5n -0.00025 1271n -0.00025 1271.5n 0 1291n 0 1291.5n 0.00025 1311n 0.00025
+ 1311.5n 0.0005 1331n 0.0005 1331.5n 0.00075 1351n 0.00075 1351.5n 0.001 1371n 0.001 1371.5n 0.00125 1391n 0.00125
+ 1391.5n 0.0015 1411n 0.0015 1411.5n 0.00175 1431n 0.00175 1431.5n 0.002 1451n 0.002 1451.5n 0.00225 1471n 0.00225
+ 1471.5n 0.0025 1491n 0.0025 1491.5n 0.00275 1511n 0.00275 1511.5n 0.003 1531n 0.003 1531.5n 0.00325 1551n 0.00325
+ 1551.5n 0.0035 1571n 0.0035 1571.5n 0.00375 1591n 0.00375 1591.5n 0.004 1611n 0.004 1611.5n 0.00425 1631n 0.00425
+ 1631.5n 0.0045 1651n 0.0045 1651.5n 0.00475 1671n 0.00475 1671.5n 0.005 1691n 0.005 1691.5n -0.005 1711n -0.005
+ 1711.5n -0.00475 1731n -0.00475 1731.5n -0.0045 1751n -0.0045 1751.5n -0.00425 1771n -0.00425 1771.5n -0.004 1791n -0.004
+ 1791.5n -0.00375 1811n -0.00375 1811.5n -0.0035 1831n -0.0035 1831.5n -0.00325 1851n -0.00325 1851.5n -0.003 1871n -0.003
+ 1871.5n -0.00275 1891n -0.00275 1891.5n -0.0025 1911n -0.0025 1911.5n -0.00225 1931n -0.00225 1931.5n -0.002 1951n -0.002
+ 1951.5n -0.00175 1971n -0.00175 1971.5n -0.0015 1991n -0.0015 1991.5n -0.00125 2011n -0.00125 2011.5n -0.001 2031n -0.001
+ 2031.5n -0.00075 2051n -0.00075 2051.5n -0.0005 2071n -0.0005 2071.5n -0.00025 2091n -0.00025 2091.5n 0 2111n 0
+ 2111.5n 0.00025 2131n 0.00025 2131.5n 0.0005 2151n 0.0005 2151.5n 0.00075 2171n 0.00075 2171.5n 0.001 2191n 0.001
+ 2191.5n 0.00125 2211n 0.00125 2211.5n 0.0015 2231n 0.0015 2231.5n 0.00175 2251n 0.00175 2251.5n 0.002 2271n 0.002
+ 2271.5n 0.00225 2291n 0.00225 2291.5n 0.0025 2311n 0.0025 2311.5n 0.00275 2331n 0.00275 2331.5n 0.003 2351n 0.003
+ 2351.5n 0.00325 2371n 0.00325 2371.5n 0.0035 2391n 0.0035 2391.5n 0.00375 2411n 0.00375 2411.5n 0.004 2431n 0.004
+ 2431.5n 0.00425 2451n 0.00425 2451.5n 0.0045 2471n 0.0045 2471.5n 0.00475 2491n 0.00475 2491.5n 0.005 )
vxn rn cm pwl(
+ 0 0.005 51n 0.005 51.5n 0.005 71n 0.005 71.5n 0.00475 91n 0.00475 91.5n 0.0045 111n 0.0045
+ 111.5n 0.00425 131n 0.00425 131.5n 0.004 151n 0.004 151.5n 0.00375 171n 0.00375 171.5n 0.0035 191n 0.0035
+ 191.5n 0.00325 211n 0.00325 211.5n 0.003 231n 0.003 231.5n 0.00275 251n 0.00275 251.5n 0.0025 271n 0.0025
+ 271.5n 0.00225 291n 0.00225 291.5n 0.002 311n 0.002 311.5n 0.00175 331n 0.00175 331.5n 0.0015 351n 0.0015
+ 351.5n 0.00125 371n 0.00125 371.5n 0.001 391n 0.001 391.5n 0.00075 411n 0.00075 411.5n 0.0005 431n 0.0005
+ 431.5n 0.00025 451n 0.00025 451.5n -0 471n -0 471.5n -0.00025 491n -0.00025 491.5n -0.0005 511n -0.0005
+ 511.5n -0.00075 531n -0.00075 531.5n -0.001 551n -0.001 551.5n -0.00125 571n -0.00125 571.5n -0.0015 591n -0.0015
+ 591.5n -0.00175 611n -0.00175 611.5n -0.002 631n -0.002 631.5n -0.00225 651n -0.00225 651.5n -0.0025 671n -0.0025
+ 671.5n -0.00275 691n -0.00275 691.5n -0.003 711n -0.003 711.5n -0.00325 731n -0.00325 731.5n -0.0035 751n -0.0035
+ 751.5n -0.00375 771n -0.00375 771.5n -0.004 791n -0.004 791.5n -0.00425 811n -0.00425 811.5n -0.0045 831n -0.0045
+ 831.5n -0.00475 851n -0.00475 851.5n -0.005 871n -0.005 871.5n 0.005 891n 0.005 891.5n 0.00475 911n 0.00475
+ 911.5n 0.0045 931n 0.0045 931.5n 0.00425 951n 0.00425 951.5n 0.004 971n 0.004 971.5n 0.00375 991n 0.00375
+ 991.5n 0.0035 1011n 0.0035 1011.5n 0.00325 1031n 0.00325 1031.5n 0.003 1051n 0.003 1051.5n 0.00275 1071n 0.00275
+ 1071.5n 0.0025 1091n 0.0025 1091.5n 0.00225 1111n 0.00225 1111.5n 0.002 1131n 0.002 1131.5n 0.00175 1151n 0.00175
+ 1151.5n 0.0015 1171n 0.0015 1171.5n 0.00125 1191n 0.00125 1191.5n 0.001 1211n 0.001 1211.5n 0.00075 1231n 0.00075
+ 1231.5n 0.0005 1251n 0.0005 1251.5n 0.00025 1271n 0.00025 1271.5n -0 1291n -0 1291.5n -0.00025 1311n -0.00025
+ 1311.5n -0.0005 1331n -0.0005 1331.5n -0.00075 1351n -0.00075 1351.5n -0.001 1371n -0.001 1371.5n -0.00125 1391n -0.00125
+ 1391.5n -0.0015 1411n -0.0015 1411.5n -0.00175 1431n -0.00175 1431.5n -0.002 1451n -0.002 1451.5n -0.00225 1471n -0.00225
+ 1471.5n -0.0025 1491n -0.0025 1491.5n -0.00275 1511n -0.00275 1511.5n -0.003 1531n -0.003 1531.5n -0.00325 1551n -0.00325
+ 1551.5n -0.0035 1571n -0.0035 1571.5n -0.00375 1591n -0.00375 1591.5n -0.004 1611n -0.004 1611.5n -0.00425 1631n -0.00425
+ 1631.5n -0.0045 1651n -0.0045 1651.5n -0.00475 1671n -0.00475 1671.5n -0.005 1691n -0.005 1691.5n 0.005 1711n 0.005
+ 1711.5n 0.00475 1731n 0.00475 1731.5n 0.0045 1751n 0.0045 1751.5n 0.00425 1771n 0.00425 1771.5n 0.004 1791n 0.004
+ 1791.5n 0.00375 1811n 0.00375 1811.5n 0.0035 1831n 0.0035 1831.5n 0.00325 1851n 0.00325 1851.5n 0.003 1871n 0.003
+ 1871.5n 0.00275 1891n 0.00275 1891.5n 0.0025 1911n 0.0025 1911.5n 0.00225 1931n 0.00225 1931.5n 0.002 1951n 0.002
+ 1951.5n 0.00175 1971n 0.00175 1971.5n 0.0015 1991n 0.0015 1991.5n 0.00125 2011n 0.00125 2011.5n 0.001 2031n 0.001
+ 2031.5n 0.00075 2051n 0.00075 2051.5n 0.0005 2071n 0.0005 2071.5n 0.00025 2091n 0.00025 2091.5n -0 2111n -0
+ 2111.5n -0.00025 2131n -0.00025 2131.5n -0.0005 2151n -0.0005 2151.5n -0.00075 2171n -0.00075 2171.5n -0.001 2191n -0.001
+ 2191.5n -0.00125 2211n -0.00125 2211.5n -0.0015 2231n -0.0015 2231.5n -0.00175 2251n -0.00175 2251.5n -0.002 2271n -0.002
+ 2271.5n -0.00225 2291n -0.00225 2291.5n -0.0025 2311n -0.0025 2311.5n -0.00275 2331n -0.00275 2331.5n -0.003 2351n -0.003
+ 2351.5n -0.00325 2371n -0.00325 2371.5n -0.0035 2391n -0.0035 2391.5n -0.00375 2411n -0.00375 2411.5n -0.004 2431n -0.004
+ 2431.5n -0.00425 2451n -0.00425 2451.5n -0.0045 2471n -0.0045 2471.5n -0.00475 2491n -0.00475 2491.5n -0.005 )

* Hold buffer outputs
rf fp vf 2k
rr rn vr 2k

* Phase pair, xorpd and vref string impedances
vlf1 lf1 0 0.601
vlf2 lf2 0 0.599
vrf rf0 0 0.6
rlf1 lf1 vlf1 10k
rlf2 lf2 vlf2 10k
rrf1 rf0 vref1 20k
rrf2 rf0 vref2 20k

* Window taps at the vctrl string impedances
vwl wl0 0 0.3
vwh wh0 0 0.8
rwl wl0 wlo 56k
rwh wh0 whi 67k

* Loop node, 20 pF held through 1 Mohm
vcx cx 0 0.55
rcx cx vcs 1meg
ccs vcs 0 20p
vkick vcs vcp 0
vc2 vc2 0 0.798

* Second comparator for the reversed phase pair and the high window
x1 vdd1 0 vr vf vlf1 vref1 vcp wlo whi s0 s1 clk ib1 out1 cmp
x2 vdd2 0 vr vf vlf2 vref2 vc2 wlo whi s0 s1 clk ib2 out2 cmp

* Logic inputs as loads
xl1 l1 out1 vdig 0 sg13g2_buf_2
xl2 l2 out2 vdig 0 sg13g2_buf_2

.control
set num_threads=1
save out1 out2 vcs vdig i(vkick) i(vdd1) i(vdd2)
tran 0.2n 3125n
rusage time

* Sample every decision just before the next clock edge
let dec1 = vector(153)
let dec2 = vector(153)
let bad = 0
let j = 0
while j < 153
  let ts = 78n + 20n*j
  let sample = -10
  meas tran sample find v(out1) at=$&ts
  if sample < -5
    let bad = bad + 1
  end
  let dec1[$&j] = sample
  let sample = -10
  meas tran sample find v(out2) at=$&ts
  if sample < -5
    let bad = bad + 1
  end
  let dec2[$&j] = sample
  let j = j + 1
end
let vhalf = 0.5*v(vdig)[0]
echo "failed_samples = $&bad"

* Threshold and resolution at each common mode
let offs1 = vector(3)
let res1 = vector(3)
let c = 0
while c < 3
  let zeros = 0
  let worst = 0
  let i = 0
  while i < 41
    let x = -10 + 0.5*i
    let idx = 41*c + i
    let d = dec1[$&idx]
    if d < vhalf
      let zeros = zeros + 1
      if x > 0
        if x > worst
          let worst = x
        end
      end
    else
      if x < 0
        if -x > worst
          let worst = -x
        end
      end
    end
    let i = i + 1
  end
  let thr = -10 + 0.5*zeros - 0.25
  if zeros = 0
    let thr = 1e9
  end
  if zeros = 41
    let thr = 1e9
  end
  let offs1[$&c] = thr
  let res1[$&c] = worst + 0.5
  let c = c + 1
end

* Report each common mode, then the worst
let cms = vector(3)
let cms[0] = 0.24
let cms[1] = 0.6
let cms[2] = 0.96
let names = 0
let c = 0
let worst_off = 0
let worst_res = 0
let cm_lo = 1e9
let cm_hi = -1e9
while c < 3
  let o1 = offs1[$&c]
  let r1 = res1[$&c]
  let cmv = cms[$&c]
  if bad > 0
    let o1 = 1e9
    let r1 = 1e9
  end
  let tag = 100*cmv
  set tg = "$&tag"
  if abs(o1) > 1e8
    echo "offset_cm{$tg}_mv = nan"
  else
    echo "offset_cm{$tg}_mv = $&o1"
  end
  if r1 > 1e8
    echo "res_cm{$tg}_mv = nan"
  else
    echo "res_cm{$tg}_mv = $&r1"
  end
  if abs(o1) > abs(worst_off)
    let worst_off = o1
  end
  if r1 > worst_res
    let worst_res = r1
  end
  if abs(o1) <= 0.5
    if r1 <= 1
      if cmv < cm_lo
        let cm_lo = cmv
      end
      if cmv > cm_hi
        let cm_hi = cmv
      end
    end
  end
  let c = c + 1
end
if abs(worst_off) > 1e8
  echo "offset_mv = nan"
else
  echo "offset_mv = $&worst_off"
end
if worst_res > 1e8
  echo "res_mv = nan"
else
  echo "res_mv = $&worst_res"
end
if cm_lo > 1e8
  echo "cm_min_v = nan"
  echo "cm_max_v = nan"
else
  echo "cm_min_v = $&cm_lo"
  echo "cm_max_v = $&cm_hi"
end

* Phase pair and window decisions, one if right
let ok = 0
if dec1[132] > vhalf
  if dec2[132] < vhalf
    let ok = 1
  end
end
echo "phase_pair_ok = $&ok"
let ok = 0
if dec1[142] > vhalf
  if dec2[142] > vhalf
    let ok = 1
  end
end
echo "window_low_ok = $&ok"
let ok = 0
if dec1[152] < vhalf
  if dec2[152] < vhalf
    let ok = 1
  end
end
echo "window_high_ok = $&ok"

* Charge on the loop node over five decisions at each select
let qpp = -1
let qnet = 1e9
meas tran qpp pp v(vcs) from=1010n to=1110n
meas tran qnet integ i(vkick) from=1010n to=1110n
let kick0 = 20p*qpp*1e15
let net0 = qnet*1e15/5
let qpp = -1
let qnet = 1e9
meas tran qpp pp v(vcs) from=2810n to=2910n
meas tran qnet integ i(vkick) from=2810n to=2910n
let kick2 = 20p*qpp*1e15
let net2 = qnet*1e15/5
let qpp = -1
let qnet = 1e9
meas tran qpp pp v(vcs) from=3010n to=3110n
meas tran qnet integ i(vkick) from=3010n to=3110n
let kick3 = 20p*qpp*1e15
let net3 = qnet*1e15/5
echo "kick_s0_fc = $&kick0"
echo "kick_s2_fc = $&kick2"
echo "kick_s3_fc = $&kick3"
echo "kick_net_s2_fc = $&net2"
echo "kick_net_s3_fc = $&net3"
let kick = kick2
if kick3 > kick
  let kick = kick3
end
if kick < 0
  echo "kick_fc = nan"
else
  echo "kick_fc = $&kick"
end

* Supply power of the first comparator over the sweep
let iavg = 1
meas tran iavg avg i(vdd1) from=51n to=2511n
let pwr = -iavg*v(vdig)[0]*1e6
echo "power_uw = $&pwr"
.endc
.end
