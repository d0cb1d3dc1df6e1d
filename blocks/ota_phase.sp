* ota_phase
.subckt ota_phase vdd vss inp inn en g0 g1 ib out

* enable inverter
Xinvp enb en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ sized for the gate load of Xqop, so that enb falls close behind en
Xinvn enb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half the PMOS width

* bias input
Xib ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ two 5 um fingers at 10 uA, the mirror unit
Xpref pb ib vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 5 uA into the PMOS diode
Xpdio pb pb vdd vdd sg13_lv_pmos w=5u l=1u ng=5 ad=1.7p as=1.7p pd=13.4u ps=13.4u $ PMOS diode, 1 uA a finger as in the 1 um loads
Xpnl nl pb vdd vdd sg13_lv_pmos w=5u l=1u ng=5 ad=1.7p as=1.7p pd=13.4u ps=13.4u $ 5 uA into the long NMOS diode
Xnl nl nl vss vss sg13_lv_nmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ long diode for the follower sinks, which see up to 1 V of drain

* input followers, inp side
Xisp sp nl vss vss sg13_lv_nmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ 5 uA, above the 4.1 uA swing at 0.6 V and fast
Xmfp sp gp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ feedback source, wide for a low Vsg that keeps gp high
Xcop fn gp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ copy into the source path, gm sign kept
Xntp nep ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 uA tail of the NMOS half
Xnsp hsp sp nep vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS half, narrow so that nep stays below gp at a 1 V input
Xnip gp inp nep vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to the other device of the half
Xhdp hsp hsp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ wide load, keeps hsp high enough for a 1 V input
Xhop gp hsp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ sources into gp
Xptp pep pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 uA tail of the PMOS half
Xpsp ksp sp pep pep sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ PMOS half, body on its source for a lower Vsg
Xpip kip inp pep pep sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ matched to the other device of the half
Xksd ksp ksp vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode of the PMOS half
Xkso gp ksp vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sinks from gp
Xkid kip kip vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode of the PMOS half
Xkio hsp kip vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ folds into the NMOS half's load

* input followers, inn side
Xisn sn nl vss vss sg13_lv_nmos w=40u l=4u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ same as the other side
Xmfn sn gn vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ same as the other side
Xcon fp gn vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ copy into the sink path
Xntn nen ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as the other side
Xnsn hsn sn nen vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the other side
Xnin gn inn nen vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the other side
Xhdn hsn hsn vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ same as the other side
Xhon gn hsn vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ same as the other side
Xptn pen pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as the other side
Xpsn ksn sn pen pen sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ same as the other side
Xpin kin inn pen pen sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ same as the other side
Xksdn ksn ksn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the other side
Xkson gn ksn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the other side
Xkidn kin kin vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the other side
Xkion hsn kin vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the other side

* degeneration between the follower nodes
xr1 sp r1 vss rppd w=0.5u l=46u $ ten segments of the itrim unit, gm_p = 1/R at gain code 1
xr2 r1 r2 vss rppd w=0.5u l=46u $ degeneration segment
xr3 r2 r3 vss rppd w=0.5u l=46u $ degeneration segment
xr4 r3 r4 vss rppd w=0.5u l=46u $ degeneration segment
xr5 r4 r5 vss rppd w=0.5u l=46u $ degeneration segment
xr6 r5 r6 vss rppd w=0.5u l=46u $ degeneration segment
xr7 r6 r7 vss rppd w=0.5u l=46u $ degeneration segment
xr8 r7 r8 vss rppd w=0.5u l=46u $ degeneration segment
xr9 r8 r9 vss rppd w=0.5u l=46u $ degeneration segment
xr10 r9 sn vss rppd w=0.5u l=46u $ degeneration segment

* follower loop compensation
xccp gp zcp cap_cmim w=26u l=26u $ 1 pF Miller, loop crossover near 5 MHz
xrzp zcp sp vss rppd w=0.5u l=23u $ about 10 kohm, moves the zero into the left half-plane
xccn gn zcn cap_cmim w=26u l=26u $ same as the other side
xrzn zcn sn vss rppd w=0.5u l=23u $ same as the other side

* sink path from the inn copy, 2:1 division at gain code 1
Xcp fp vgx xp vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ cascode of the 20-unit diode, regulated
Xax vgx xp vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ booster, same drain voltage as the output mirror
Xlx vgx pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xsp xp vdd dp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switch drop of the outputs
Xdp dp fp vss vss sg13_lv_nmos w=20u l=4u ng=20 ad=6.8p as=6.8p pd=53.6u ps=53.6u $ 20 units of 1/4 um
Xk0s d0s fp vss vss sg13_lv_nmos w=7u l=4u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 7 units, gain x0.7
Xk1s d1s fp vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 3 units added by g0
Xk2s d2s fp vss vss sg13_lv_nmos w=7u l=4u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 7 units added by g1
Xk3s d3s fp vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 3 units added with both bits
Xw0s xs vdd d0s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switched groups
Xw1s xs g0 d1s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 switch
Xw2s xs g1 d2s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 switch
Xw3s xs g1 e3s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 half of the both-bits switch
Xw4s e3s g0 d3s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 half of the both-bits switch
Xcs sink vgn xs vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ regulated output cascode
Xan vgn xs vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ booster, long for gain, holds xs near 0.2 V for headroom at 0.3 V
Xln vgn pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load

* source path from the inp copy through the PMOS mirror
Xcn fn vgy xn vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ cascode of the 20-unit diode, regulated
Xay vgy xn vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ booster, same drain voltage as the output mirror
Xly vgy pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xsn xn vdd dn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switch drop of the outputs
Xdn dn fn vss vss sg13_lv_nmos w=20u l=4u ng=20 ad=6.8p as=6.8p pd=53.6u ps=53.6u $ 20 units of 1/4 um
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
Xaq vgq xq vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ booster, same drain voltage as the output mirror
Xlq vgq pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
Xpcd zq vgz yd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ cascode of the PMOS diode, regulated like the output
Xfz vdd yd yz vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift for the diode booster
Xflz yz ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 uA follower sink
Xaz vgz yz vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster, same drain voltage as the output mirror
Xlz vgz ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 uA booster load
Xpmd yd zq vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ 1:1 PMOS mirror, wide enough to stay saturated at 0.2 V
Xpmo yo zq vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ output half of the PMOS mirror
Xpco source vgp yo vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ regulated output cascode
Xfo vdd yo ys vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift for the booster input
Xfl ys ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 uA follower sink
Xap vgp ys vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster, holds yo a Vsg less a Vgs below vdd
Xlp vgp ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 uA booster load

* output steering
Xson sink en out vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u $ passes the sink current to out, wide for a low drop at the low end of V_CTRL where the sink cascode has the least headroom
Xsdn sink enb dump vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ feeds the sink current from dump while en is low
Xsdp sink en dump vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ other half of the dump switch
Xqop source enb out vdd sg13_hv_pmos w=40u l=0.45u ng=4 ad=6.8p as=6.8p pd=42.7u ps=42.7u $ passes the source current to out, thick oxide because a thin-oxide gate's tunnelling current changed with V_CTRL
Xqdp source en vss vdd sg13_hv_pmos w=40u l=0.45u ng=4 ad=6.8p as=6.8p pd=42.7u ps=42.7u $ takes the source current to vss while en is low, a copy of Xqop so that source sits where it will sit when en rises

* Hold dump near the middle of V_CTRL, so that the sink cascode's drain moves little when en toggles.
Xhd dump pb vdd vdd sg13_lv_pmos w=20u l=1u ng=20 ad=6.8p as=6.8p pd=53.6u ps=53.6u $ four times Xpdio, 20 uA, more than the 14 uA that the sink path draws at gain code 3 in saturation
Xdd dump dump vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ strong inversion, 0.51 V (fast) to 0.66 V (slow) at 20 uA

* wire loads
cw1 sp vss 10f
cw17 sn vss 10f
cw2 gp vss 10f
cw3 gn vss 10f
cw4 fp vss 10f
cw5 fn vss 10f
cw6 xs vss 3f
cw7 xq vss 3f
cw8 zq vss 5f
cw9 ib vss 15f
cw10 pb vss 15f
cw11 vgx vss 2f
cw18 vgy vss 2f
cw19 vgq vss 2f
cw14 vgn vss 3f
cw15 vgp vss 3f
cw16 ys vss 3f
cw20 yz vss 3f
cw21 vgz vss 3f
cw22 hsp vss 3f
cw23 hsn vss 3f
cw24 ksp vss 2f
cw25 ksn vss 2f
cw26 kip vss 2f
cw27 kin vss 2f
cw28 nep vss 2f
cw29 nen vss 2f
cw30 pep vss 2f
cw31 pen vss 2f
cw34 nl vss 5f
cw32 zcp vss 2f
cw33 zcn vss 2f
cw35 sink vss 3f
cw36 source vss 3f
cw37 dump vss 3f
.ends
