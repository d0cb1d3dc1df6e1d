* ota_freq
.subckt ota_freq vdd vss inp inn en g0 g1 ib out

* enable inverter
Xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
Xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic

* bias input and gating
Xib ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ two 5 um fingers at 10 uA, the mirror unit
Xgate ib en nb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the gate line, carries no current
Xgoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the gate line low when disabled
Xpoff pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts the PMOS line when disabled
Xzoff zq en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the PMOS mirror when disabled
Xroff vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the output cascode when disabled
Xdoff vgz en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the diode cascode when disabled

* tail and top sources
Xtail s nb vss vss sg13_lv_nmos w=80u l=1u ng=16 ad=27.2p as=27.2p pd=170.9u ps=170.9u $ 80 uA, pair gm near 4 gm_f
Xpref pb nb vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ 10 uA into the PMOS diode
Xpdio pb pb td vdd sg13_lv_pmos w=20u l=3u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u $ long PMOS diode, degenerated like the top sources
Xtopp ap pb tp vdd sg13_lv_pmos w=90u l=3u ng=45 ad=30.6p as=30.6p pd=210.6u ps=210.6u $ 45 uA, degenerated against its own noise
Xtopn an pb tn vdd sg13_lv_pmos w=90u l=3u ng=45 ad=30.6p as=30.6p pd=210.6u ps=210.6u $ same as the other side
xrtp vdd tp vss rppd w=12u l=70u $ about 1.5 kohm, 0.07 V at 45 uA
xrtn vdd tn vss rppd w=12u l=70u $ same as the other side
xrtd vdd td vss rppd w=2.7u l=70u $ 4.5 times the top resistors at 10 uA, same drop

* cascode gate lines
Xbfn vcf nb vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 2.5 uA for the fold gate line
Xbfp vcf vcf vdd vdd sg13_lv_pmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak diode puts the fold nodes near vdd-0.37 V

* input pair
Xinp ap inp s vss sg13_lv_nmos w=100u l=1u ng=10 ad=34p as=34p pd=206.8u ps=206.8u $ weak inversion for gm/ID and area against flicker
Xinn an inn s vss sg13_lv_nmos w=100u l=1u ng=10 ad=34p as=34p pd=206.8u ps=206.8u $ matched to the other side

* folding cascodes
Xfp fp vcf ap vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ carries the 5 uA fold and the signal
Xfn fn vcf an vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ same as the other side

* sink path, 4:1 division at gain code 1
Xcp fp vgx xp vss sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ cascode of the 40-unit diode, regulated
Xax vgx xp vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ booster, same drain voltage as the output mirror
Xlx vgx pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xsp xp vdd dp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switch drop of the outputs
Xdp dp fp vss vss sg13_lv_nmos w=40u l=4u ng=40 ad=13.6p as=13.6p pd=107.2u ps=107.2u $ 40 units of 1/4 um
Xk0s d0s fp vss vss sg13_lv_nmos w=7u l=4u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 7 units, gain x0.7
Xk1s d1s fp vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 3 units added by g0
Xk2s d2s fp vss vss sg13_lv_nmos w=7u l=4u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 7 units added by g1
Xk3s d3s fp vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 3 units added with both bits
Xw0s xs vdd d0s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switched groups
Xw1s xs g0 d1s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 switch
Xw2s xs g1 d2s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 switch
Xw3s xs g1 e3s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 half of the both-bits switch
Xw4s e3s g0 d3s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 half of the both-bits switch
Xcs out vgn xs vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ regulated output cascode
Xan vgn xs vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ booster, holds xs near 0.17 V for headroom at 0.3 V
Xln vgn pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load

* source path through the PMOS mirror
Xcn fn vgy xn vss sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ cascode of the 40-unit diode, regulated
Xay vgy xn vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ booster, same drain voltage as the output mirror
Xly vgy pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xsn xn vdd dn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switch drop of the outputs
Xdn dn fn vss vss sg13_lv_nmos w=40u l=4u ng=40 ad=13.6p as=13.6p pd=107.2u ps=107.2u $ 40 units of 1/4 um
Xk0q d0q fn vss vss sg13_lv_nmos w=7u l=4u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 7 units, gain x0.7
Xk1q d1q fn vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 3 units added by g0
Xk2q d2q fn vss vss sg13_lv_nmos w=7u l=4u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 7 units added by g1
Xk3q d3q fn vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 3 units added with both bits
Xw0q xq vdd d0q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switched groups
Xw1q xq g0 d1q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 switch
Xw2q xq g1 d2q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 switch
Xw3q xq g1 e3q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 half of the both-bits switch
Xw4q e3q g0 d3q vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 half of the both-bits switch
Xcq zq vgq xq vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ matches the sink cascode, regulated
Xaq vgq xq vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ booster, same drain voltage as the output mirror
Xlq vgq pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xpcd zq vgz yd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ cascode of the PMOS diode, regulated like the output
Xfz vdd yd yz vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift for the diode booster
Xflz yz nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 uA follower sink
Xaz vgz yz vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster, same drain voltage as the output mirror
Xlz vgz nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 uA booster load
Xpmd yd zq vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ 1:1 PMOS mirror, long for matching
Xpmo yo zq vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ output half of the PMOS mirror
Xpco out vgp yo vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ regulated output cascode
Xfo vdd yo ys vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift for the booster input
Xfl ys nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 uA follower sink
Xap vgp ys vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster, holds yo a Vsg less a Vgs below vdd
Xlp vgp nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 uA booster load

* wire loads
cw1 s vss 5f
cw2 ap vss 5f
cw3 an vss 5f
cw4 fp vss 10f
cw5 fn vss 10f
cw6 xs vss 3f
cw7 xq vss 3f
cw8 zq vss 5f
cw9 nb vss 10f
cw10 pb vss 10f
cw11 vgx vss 2f
cw18 vgy vss 2f
cw19 vgq vss 2f
cw14 vgn vss 3f
cw15 vgp vss 3f
cw16 ys vss 3f
cw20 yz vss 3f
cw21 vgz vss 3f
cw13 vcf vss 5f
cw22 tp vss 3f
cw23 tn vss 3f
cw24 td vss 2f
.ends
