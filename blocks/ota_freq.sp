* ota_freq
.subckt ota_freq vdd vss inp inn en g0 g1 ib out

* enable inverter
Xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
Xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic

* bias input and gating
Xib ib ib vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 10 uA diode, the unit of every NMOS source below
Xgate ib en nb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the gate line, carries no current
Xgoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the gate line low when disabled
Xpoff pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts the booster load line when disabled
Xtoff pt en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ shuts the top sources when disabled
Xzoff zq en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the PMOS mirror when disabled
Xroff vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the output cascode when disabled
Xdoff vgz en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the diode cascode when disabled
Xfoff fp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the sink mirror when disabled
Xnoff fn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the source-path mirror when disabled
Xcoff vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the sink cascode when disabled

* tail
Xtail s nb vss vss sg13_lv_nmos w=640u l=2u ng=128 ad=121.6p as=123.1p pd=688.6u ps=699.2u $ 32 x ib, puts the pair at the bias core's own current density

* booster load line
Xpref pb nb vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 10 uA into the PMOS diode
Xpdio pb pb td vdd sg13_lv_pmos w=20u l=3u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u $ long PMOS diode for the 0.5 uA booster loads
xrtd vdd td vss rppd w=2.7u l=70u $ same drop as the first cut, keeps the load currents

* top gate line from a replica half
* The replica pair and tail copy the main ones at one sixteenth, and the replica fold node ar is
* regulated like the main ones, so the top sources follow the tail through its drain-voltage change
* with the input common mode. The gate line pt settles where the replica fold current, copied
* through Xqm and Xpm, equals Xfx's, and each main fold then carries eight times the replica fold.
Xrtail sr nb vss vss sg13_lv_nmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ one sixteenth of the tail
Xrinp ar inp sr vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ one sixteenth of a pair device on each input
Xrinn ar inn sr vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ same as the other side
Xrtop ar pt tr vdd sg13_lv_pmos w=18u l=2u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u $ one eighth of a top source
xrtr vdd tr vss rppd w=1.5u l=27u $ eight times a top resistor
Xbr vfr ar vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ booster, same as the main fold nodes'
Xbrl vfr nb vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 10 uA booster load
Xfr q vfr ar vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ one eighth of a fold cascode
Xqd q q vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ takes the replica fold current
Xqm pm q vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copies it to the PMOS mirror
Xpd pm pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS mirror diode
Xpm pt pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ lifts pt by the replica fold current
Xfx pt nb vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.5 uA pulls pt down, the 4 pF of top gates is the loop's dominant pole

* top sources
Xtopp ap pt tp vdd sg13_lv_pmos w=144u l=2u ng=72 ad=27.36p as=27.96p pd=171.4u ps=176u $ 180 uA at gm/ID 7.9 (typ table, L=2u, 1.25 uA/um)
Xtopn an pt tn vdd sg13_lv_pmos w=144u l=2u ng=72 ad=27.36p as=27.96p pd=171.4u ps=176u $ same as the other side
xrtp vdd tp vss rppd w=12u l=27u $ about 0.6 kohm, 0.1 V at 180 uA
xrtn vdd tn vss rppd w=12u l=27u $ same as the other side

* fold node boosters
* Each fold cascode is regulated so that the pair's drain conductance does not take signal from the fold.
Xbp vfp ap vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ booster, its Vsg at 10 uA puts the fold node about 0.5 V below vdd
Xbpl vfp nb vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 10 uA booster load
Xbn vfn an vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ same as the other side
Xbnl vfn nb vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ same as the other side

* input pair
Xinp ap inp s vss sg13_lv_nmos w=512u l=2u ng=64 ad=97.28p as=99.68p pd=536.3u ps=552.9u $ 16 x the core's K device in W/L and current, so gm follows 1/R
Xinn an inn s vss sg13_lv_nmos w=512u l=2u ng=64 ad=97.28p as=99.68p pd=536.3u ps=552.9u $ matched to the other side

* folding cascodes
Xfp fp vfp ap vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ carries the fold and the signal, wide for a low Vsg
Xfn fn vfn an vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ same as the other side

* sink path, 16.3:1 division at gain code 1
Xcp fp vgx xp vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ cascode of the 163-unit diode, regulated
Xax vgx xp vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ booster, same drain voltage as the output mirror
Xlx vgx pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xsp xp vdd dp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ always-on, matches the switch drop of the outputs
Xdp dp fp vss vss sg13_lv_nmos w=32.6u l=4u ng=163 ad=6.224p as=6.224p pd=95.04u ps=95.04u $ 163 units of 0.2/4 um, gm/ID near 13 for low output noise
Xk0s d0s fp vss vss sg13_lv_nmos w=1.4u l=4u ng=7 ad=0.296p as=0.296p pd=4.56u ps=4.56u $ 7 units, gain x0.7
Xk1s d1s fp vss vss sg13_lv_nmos w=0.6u l=4u ng=3 ad=0.144p as=0.144p pd=2.24u ps=2.24u $ 3 units added by g0
Xk2s d2s fp vss vss sg13_lv_nmos w=1.4u l=4u ng=7 ad=0.296p as=0.296p pd=4.56u ps=4.56u $ 7 units added by g1
Xk3s d3s fp vss vss sg13_lv_nmos w=0.6u l=4u ng=3 ad=0.144p as=0.144p pd=2.24u ps=2.24u $ 3 units added with both bits
Xw0s xs vdd d0s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switched groups
Xw1s xs g0 d1s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 switch
Xw2s xs g1 d2s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 switch
Xw3s xs g1 e3s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 half of the both-bits switch
Xw4s e3s g0 d3s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 half of the both-bits switch
Xcs out vgn xs vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ regulated output cascode
Xan vgn xs vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ booster, holds xs near 0.17 V for headroom at 0.3 V
Xln vgn pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load

* source path, four times the sink current into a 4:1 PMOS mirror
Xcn fn vgy xn vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ cascode of the 163-unit diode, regulated
Xay vgy xn vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ booster, same drain voltage as the output mirror
Xly vgy pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xsn xn vdd dn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ always-on, matches the switch drop of the outputs
Xdn dn fn vss vss sg13_lv_nmos w=32.6u l=4u ng=163 ad=6.224p as=6.224p pd=95.04u ps=95.04u $ 163 units of 0.2/4 um
Xk0q d0q fn vss vss sg13_lv_nmos w=5.6u l=4u ng=28 ad=1.064p as=1.124p pd=16.24u ps=17.24u $ 28 units, gain x0.7
Xk1q d1q fn vss vss sg13_lv_nmos w=2.4u l=4u ng=12 ad=0.456p as=0.516p pd=6.96u ps=7.96u $ 12 units added by g0
Xk2q d2q fn vss vss sg13_lv_nmos w=5.6u l=4u ng=28 ad=1.064p as=1.124p pd=16.24u ps=17.24u $ 28 units added by g1
Xk3q d3q fn vss vss sg13_lv_nmos w=2.4u l=4u ng=12 ad=0.456p as=0.516p pd=6.96u ps=7.96u $ 12 units added with both bits
Xw0q xq vdd d0q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switched groups
Xw1q xq g0 d1q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 switch
Xw2q xq g1 d2q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 switch
Xw3q xq g1 e3q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 half of the both-bits switch
Xw4q e3q g0 d3q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 half of the both-bits switch
Xcq zq vgq xq vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ regulated cascode, four times the sink current
Xaq vgq xq vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ booster, same drain voltage as the output mirror
Xlq vgq pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xpcd zq vgz yd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ cascode of the PMOS diode, regulated like the output
Xfz vdd yd yz vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift for the diode booster
Xflz yz nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA follower sink
Xaz vgz yz vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster, same drain voltage as the output mirror
Xlz vgz nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xpmd yd zq vdd vdd sg13_lv_pmos w=4u l=4u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ 4:1 PMOS mirror, the diode's noise enters at a quarter
Xpmo yo zq vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output quarter of the PMOS mirror
Xpco out vgp yo vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ regulated output cascode
Xfo vdd yo ys vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift for the booster input
Xfl ys nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA follower sink
Xap vgp ys vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster, holds yo a Vsg less a Vgs below vdd
Xlp vgp nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load

* wire loads
cw1 s vss 20f
cw2 ap vss 15f
cw3 an vss 15f
cw4 fp vss 15f
cw5 fn vss 15f
cw6 xs vss 3f
cw7 xq vss 3f
cw8 zq vss 5f
cw9 nb vss 40f
cw10 pb vss 10f
cw11 vgx vss 2f
cw12 pt vss 30f
cw13 vfp vss 3f
cw27 vfn vss 3f
cw14 vgn vss 3f
cw15 vgp vss 3f
cw16 ys vss 3f
cw17 ar vss 5f
cw28 vfr vss 3f
cw29 q vss 2f
cw30 pm vss 2f
cw18 vgy vss 2f
cw19 vgq vss 2f
cw20 yz vss 3f
cw21 vgz vss 3f
cw22 tp vss 5f
cw23 tn vss 5f
cw24 td vss 2f
cw25 sr vss 3f
cw26 tr vss 2f
.ends
