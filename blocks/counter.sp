* Program and swallow counter

.subckt counter vdd vss clk n0 n1 n2 n3 n4 mc out

* Clock phases
XMckbn ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 24 flop gates and the ck inverter
XMckbp ckb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 24 flop gates and the ck inverter
XMckn ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 24 flop gates
XMckp ck ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 24 flop gates

* Inverted program bits
* P is n4..n1 and S is n0. They are read only at the reload edge.
XMn0n pb0 n0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one gate load, static input
XMn0p pb0 n0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ one gate load, static input
XMn1n pb1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one gate load, static input
XMn1p pb1 n1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ one gate load, static input
XMn2n pb2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one gate load, static input
XMn2p pb2 n2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ one gate load, static input
XMn3n pb3 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one gate load, static input
XMn3p pb3 n3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ one gate load, static input
XMn4n pb4 n4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one gate load, static input
XMn4p pb4 n4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ one gate load, static input

* Count flops, c3..c0 counting down from P to 1
XMfc0tmn fc0_m ckb dc0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfc0tmp fc0_m ck dc0 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfc0imn fc0_mb fc0_m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ drives slave TG
XMfc0imp fc0_mb fc0_m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ drives slave TG
XMfc0kmpa fc0km_x fc0_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc0kmpc fc0_m ckb fc0km_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc0kmnc fc0_m ck fc0km_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc0kmna fc0km_y fc0_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc0tsn fc0_s ck fc0_mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfc0tsp fc0_s ckb fc0_mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfc0iqn c0 fc0_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ output, drives logic fan-out
XMfc0iqp c0 fc0_s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output, drives logic fan-out
XMfc0kspa fc0ks_x c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc0kspc fc0_s ck fc0ks_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc0ksnc fc0_s ckb fc0ks_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc0ksna fc0ks_y c0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc0inn c0n c0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ complement for the count logic
XMfc0inp c0n c0 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ complement for the count logic
cw_fc0_m fc0_m vss 0.4f
cw_fc0_mb fc0_mb vss 0.4f
cw_fc0_s fc0_s vss 0.4f
XMfc1tmn fc1_m ckb dc1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfc1tmp fc1_m ck dc1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfc1imn fc1_mb fc1_m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ drives slave TG
XMfc1imp fc1_mb fc1_m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ drives slave TG
XMfc1kmpa fc1km_x fc1_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc1kmpc fc1_m ckb fc1km_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc1kmnc fc1_m ck fc1km_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc1kmna fc1km_y fc1_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc1tsn fc1_s ck fc1_mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfc1tsp fc1_s ckb fc1_mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfc1iqn c1 fc1_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ output, drives logic fan-out
XMfc1iqp c1 fc1_s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output, drives logic fan-out
XMfc1kspa fc1ks_x c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc1kspc fc1_s ck fc1ks_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc1ksnc fc1_s ckb fc1ks_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc1ksna fc1ks_y c1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc1inn c1n c1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ complement for the count logic
XMfc1inp c1n c1 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ complement for the count logic
cw_fc1_m fc1_m vss 0.4f
cw_fc1_mb fc1_mb vss 0.4f
cw_fc1_s fc1_s vss 0.4f
XMfc2tmn fc2_m ckb dc2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfc2tmp fc2_m ck dc2 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfc2imn fc2_mb fc2_m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ drives slave TG
XMfc2imp fc2_mb fc2_m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ drives slave TG
XMfc2kmpa fc2km_x fc2_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc2kmpc fc2_m ckb fc2km_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc2kmnc fc2_m ck fc2km_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc2kmna fc2km_y fc2_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc2tsn fc2_s ck fc2_mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfc2tsp fc2_s ckb fc2_mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfc2iqn c2 fc2_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ output, drives logic fan-out
XMfc2iqp c2 fc2_s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output, drives logic fan-out
XMfc2kspa fc2ks_x c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc2kspc fc2_s ck fc2ks_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc2ksnc fc2_s ckb fc2ks_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc2ksna fc2ks_y c2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc2inn c2n c2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ complement for the count logic
XMfc2inp c2n c2 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ complement for the count logic
cw_fc2_m fc2_m vss 0.4f
cw_fc2_mb fc2_mb vss 0.4f
cw_fc2_s fc2_s vss 0.4f
XMfc3tmn fc3_m ckb dc3 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfc3tmp fc3_m ck dc3 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfc3imn fc3_mb fc3_m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ drives slave TG
XMfc3imp fc3_mb fc3_m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ drives slave TG
XMfc3kmpa fc3km_x fc3_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc3kmpc fc3_m ckb fc3km_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc3kmnc fc3_m ck fc3km_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc3kmna fc3km_y fc3_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc3tsn fc3_s ck fc3_mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfc3tsp fc3_s ckb fc3_mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfc3iqn c3 fc3_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ output, drives logic fan-out
XMfc3iqp c3 fc3_s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output, drives logic fan-out
XMfc3kspa fc3ks_x c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc3kspc fc3_s ck fc3ks_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc3ksnc fc3_s ckb fc3ks_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc3ksna fc3ks_y c3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfc3inn c3n c3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ complement for the count logic
XMfc3inp c3n c3 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ complement for the count logic
cw_fc3_m fc3_m vss 0.4f
cw_fc3_mb fc3_mb vss 0.4f
cw_fc3_s fc3_s vss 0.4f

* Borrow terms
XMx01na x01 c0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS doubled for the stack
XMx01nb x01 c1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS doubled for the stack
XMx01pa x01_x c0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ PMOS doubled for the stack
XMx01pb x01 c1 x01_x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ PMOS doubled for the stack
XMy01n y01 x01 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one gate load
XMy01p y01 x01 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ one gate load
XMx012na x012 c0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS tripled for the stack
XMx012nb x012 c1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS tripled for the stack
XMx012nc x012 c2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS tripled for the stack
XMx012pa x012_x c0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ PMOS tripled for the stack
XMx012pb x012_y c1 x012_x vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ PMOS tripled for the stack
XMx012pc x012 c2 x012_y vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ PMOS tripled for the stack
XMy012n y012 x012 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one gate load
XMy012p y012 x012 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ one gate load

* Decrement, inverted
XMe1na1 e1 c1 e1_xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe1na2 e1_xa c0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe1nb1 e1 c1n e1_xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe1nb2 e1_xb c0n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe1pa1 e1_p c1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe1pa2 e1_p c0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe1pb1 e1 c1n e1_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe1pb2 e1 c0n e1_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe2na1 e2 c2 e2_xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe2na2 e2_xa y01 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe2nb1 e2 c2n e2_xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe2nb2 e2_xb x01 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe2pa1 e2_p c2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe2pa2 e2_p y01 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe2pb1 e2 c2n e2_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe2pb2 e2 x01 e2_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe3na1 e3 c3 e3_xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe3na2 e3_xa y012 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe3nb1 e3 c3n e3_xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe3nb2 e3_xb x012 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMe3pa1 e3_p c3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe3pa2 e3_p y012 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe3pb1 e3 c3n e3_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMe3pb2 e3 x012 e3_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks

* Reload mux, P while tc is high
XMl0na1 dc0 tc l0_xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl0na2 l0_xa pb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl0nb1 dc0 tcn l0_xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl0nb2 l0_xb c0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl0pa1 l0_p tc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl0pa2 l0_p pb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl0pb1 dc0 tcn l0_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl0pb2 dc0 c0 l0_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl1na1 dc1 tc l1_xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl1na2 l1_xa pb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl1nb1 dc1 tcn l1_xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl1nb2 l1_xb e1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl1pa1 l1_p tc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl1pa2 l1_p pb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl1pb1 dc1 tcn l1_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl1pb2 dc1 e1 l1_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl2na1 dc2 tc l2_xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl2na2 l2_xa pb3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl2nb1 dc2 tcn l2_xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl2nb2 l2_xb e2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl2pa1 l2_p tc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl2pa2 l2_p pb3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl2pb1 dc2 tcn l2_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl2pb2 dc2 e2 l2_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl3na1 dc3 tc l3_xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl3na2 l3_xa pb4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl3nb1 dc3 tcn l3_xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl3nb2 l3_xb e3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stacks
XMl3pa1 l3_p tc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl3pa2 l3_p pb4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl3pb1 dc3 tcn l3_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks
XMl3pb2 dc3 e3 l3_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stacks

* Terminal count, registered one cycle ahead at count 2
XMuna u c3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS doubled for the stack
XMunb u c2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS doubled for the stack
XMupa u_x c3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ PMOS doubled for the stack
XMupb u c2 u_x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ PMOS doubled for the stack
XMvna v c1n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS doubled for the stack
XMvnb v c0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS doubled for the stack
XMvpa v_x c1n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ PMOS doubled for the stack
XMvpb v c0 v_x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ PMOS doubled for the stack
XMtna tcb u t_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high NMOS stack
XMtnb t_x v vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high NMOS stack
XMtpa tcb u vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ two-high NMOS stack
XMtpb tcb v vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ two-high NMOS stack
XMtn dtc tcb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ one TG load
XMtp dtc tcb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ one TG load
XMftctmn ftc_m ckb dtc vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMftctmp ftc_m ck dtc vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMftcimn ftc_mb ftc_m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ drives slave TG
XMftcimp ftc_mb ftc_m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ drives slave TG
XMftckmpa ftckm_x ftc_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMftckmpc ftc_m ckb ftckm_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMftckmnc ftc_m ck ftckm_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMftckmna ftckm_y ftc_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMftctsn ftc_s ck ftc_mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMftctsp ftc_s ckb ftc_mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMftciqn tc ftc_s vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output, drives logic fan-out
XMftciqp tc ftc_s vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u $ output, drives logic fan-out
XMftckspa ftcks_x tc vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMftckspc ftc_s ck ftcks_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMftcksnc ftc_s ckb ftcks_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMftcksna ftcks_y tc vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMftcinn tcn tc vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ complement for the count logic
XMftcinp tcn tc vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ complement for the count logic
cw_ftc_m ftc_m vss 0.4f
cw_ftc_mb ftc_mb vss 0.4f
cw_ftc_s ftc_s vss 0.4f

* Swallow flop
* mc is high for the first cycle after reload when S is 1, and the prescaler
* stretches the cycle after that one to three input periods.
XMsna dmc tcn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS doubled for the stack
XMsnb dmc pb0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ PMOS doubled for the stack
XMspa s_x tcn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ PMOS doubled for the stack
XMspb dmc pb0 s_x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ PMOS doubled for the stack
XMfmctmn fmc_m ckb dmc vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfmctmp fmc_m ck dmc vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, master input
XMfmcimn fmc_mb fmc_m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ drives slave TG
XMfmcimp fmc_mb fmc_m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ drives slave TG
XMfmckmpa fmckm_x fmc_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfmckmpc fmc_m ckb fmckm_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfmckmnc fmc_m ck fmckm_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfmckmna fmckm_y fmc_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfmctsn fmc_s ck fmc_mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfmctsp fmc_s ckb fmc_mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG, slave input
XMfmciqn mc fmc_s vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output, drives logic fan-out
XMfmciqp mc fmc_s vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u $ output, drives logic fan-out
XMfmckspa fmcks_x mc vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfmckspc fmc_s ck fmcks_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfmcksnc fmc_s ckb fmcks_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
XMfmcksna fmcks_y mc vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overridden by TG
cw_fmc_m fmc_m vss 0.4f
cw_fmc_mb fmc_mb vss 0.4f
cw_fmc_s fmc_s vss 0.4f

* Output
XMoutn out tcn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives two div2 inputs and the route
XMoutp out tcn vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u $ drives two div2 inputs and the route

* Wire loads
cw_ckb ckb vss 6f
cw_ck ck vss 6f
cw_c0 c0 vss 2f
cw_c0n c0n vss 1.5f
cw_dc0 dc0 vss 0.6f
cw_c1 c1 vss 2f
cw_c1n c1n vss 1.5f
cw_dc1 dc1 vss 0.6f
cw_c2 c2 vss 2f
cw_c2n c2n vss 1.5f
cw_dc2 dc2 vss 0.6f
cw_c3 c3 vss 2f
cw_c3n c3n vss 1.5f
cw_dc3 dc3 vss 0.6f
cw_x01 x01 vss 0.6f
cw_y01 y01 vss 0.6f
cw_x012 x012 vss 0.6f
cw_y012 y012 vss 0.6f
cw_e1 e1 vss 0.6f
cw_e2 e2 vss 0.6f
cw_e3 e3 vss 0.6f
cw_u u vss 0.6f
cw_v v vss 0.6f
cw_tcb tcb vss 0.6f
cw_dtc dtc vss 0.6f
cw_dmc dmc vss 0.6f
cw_tc tc vss 2.5f
cw_tcn tcn vss 2.5f
cw_mc mc vss 0.5f

.ends counter
