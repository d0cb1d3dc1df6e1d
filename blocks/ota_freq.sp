* ota_freq
.subckt ota_freq vdd vss inp inn en g0 g1 ib out

* enable inverter
Xinvp enb en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ sized for the gate load of Xqop, so that enb falls close behind en
Xinvn enb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half the PMOS width

* bias input
Xib ib ib vss vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ 10 uA diode at 0.5 uA/um and gm/ID 15, the unit of every NMOS source (mos_typ L=2u gm/ID 15 point scaled to L=4u)
Xbr pb ib vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 uA into the PMOS diode
Xbd pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS diode for the 0.5 uA booster loads

* PMOS cascode gate line
xrl vdd rp vss rppd w=0.5u l=196u $ about 100 kohm, puts the PMOS drains 0.2 V below vdd
Xvp vcp vcp rp vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode at the PMOS cascodes' density
Xbc vcp ib vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 uA out of the cascode diode

* error amplifier, inp side
Xtp tp ib vss vss sg13_lv_nmos w=640u l=4u ng=64 ad=121.6p as=124.6p pd=664.3u ps=684.9u $ 330 uA tail, long against drain-induced current change with the common mode
Xap gp inp tp vss sg13_lv_nmos w=480u l=2u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u $ gm/ID 21 at 0.34 uA/um (mos_typ L=2u gm/ID 20 point), gm 3.4 mS against white and flicker noise
Xbp bp sp tp vss sg13_lv_nmos w=480u l=2u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u $ senses sp, matched to the input device
Xdp bp bp vdd vdd sg13_lv_pmos w=480u l=2u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u $ load diode at gm/ID 13 (mos_typ pmos L=2u between the gm/ID 15 and 10 points), wide enough for 0.75 V of input at slow
Xlp gp bp vdd vdd sg13_lv_pmos w=480u l=2u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u $ load mirror, drives gp

* error amplifier, inn side
Xtn tn ib vss vss sg13_lv_nmos w=640u l=4u ng=64 ad=121.6p as=124.6p pd=664.3u ps=684.9u $ same as the other side
Xan gn inn tn vss sg13_lv_nmos w=480u l=2u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u $ same as the other side
Xbn bn sn tn vss sg13_lv_nmos w=480u l=2u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u $ same as the other side
Xdn bn bn vdd vdd sg13_lv_pmos w=480u l=2u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u $ same as the other side
Xln gn bn vdd vdd sg13_lv_pmos w=480u l=2u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u $ same as the other side

* follower nodes and degeneration
Xkp sp ib vss vss sg13_lv_nmos w=228u l=4u ng=23 ad=44.81p as=44.81p pd=247u ps=247u $ 127 uA sink, the class-A limit of the resistor current (about 27 mV of input)
Xmp yp gp vdd vdd sg13_lv_pmos w=360u l=1u ng=36 ad=68.4p as=71.4p pd=373.7u ps=394.3u $ gm/ID 16 (mos_typ pmos L=1u between the gm/ID 20 and 15 points), weak inversion for loop gain
Xcp sp vcp yp vdd sg13_lv_pmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u $ holds yp at the copies' drain voltage
Xkn sn ib vss vss sg13_lv_nmos w=228u l=4u ng=23 ad=44.81p as=44.81p pd=247u ps=247u $ same as the other side
Xmn yn gn vdd vdd sg13_lv_pmos w=360u l=1u ng=36 ad=68.4p as=71.4p pd=373.7u ps=394.3u $ same as the other side
Xcn sn vcp yn vdd sg13_lv_pmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u $ same as the other side
xrd sp sn vss rppd w=12u l=9.6u $ 214 ohm at typ, with the 27.4:1 division and a loop gain near 6 gives gm_f near 294 uS
xcdp sp sn cap_cmim w=257u l=257u $ 100 pF, with xcdn a zero at 1/(2 pi R 200 pF), 3.7 MHz at typ, that cancels most of the mirrors' lag near 1 MHz
xcdn sn sp cap_cmim w=257u l=257u $ 100 pF the other way round, so each follower node carries one bottom plate
xcgp vdd zgp cap_cmim w=70u l=70u $ 7.4 pF, dominant pole of the follower loop
xrzp zgp gp vss rppd w=2u l=31u $ 4 kohm, a zero near 5 MHz that damps the differential follower loop, whose second pole xcdp and xcdn put near 4 MHz
xcgn vdd zgn cap_cmim w=70u l=70u $ same as the other side
xrzn zgn gn vss rppd w=2u l=31u $ same as the other side
xrsp sp rsp vss rppd w=2u l=4u $ about 500 ohm in series with 30 pF
xcsp rsp vss cap_cmim w=141u l=141u $ 30 pF, damps the common-mode follower loop
xrsn sn rsn vss rppd w=2u l=4u $ same as the other side
xcsn rsn vss cap_cmim w=141u l=141u $ same as the other side

* copies into the NMOS diodes, one quarter
Xop yop gp vdd vdd sg13_lv_pmos w=90u l=1u ng=9 ad=18.6p as=18.6p pd=103.7u ps=103.7u $ one quarter of Xmp, 32 uA, enough to keep its noise below the output units'
Xoq fp vcp yop vdd sg13_lv_pmos w=25u l=0.5u ng=3 ad=6p as=6p pd=34.77u ps=34.77u $ cascode at the main cascode's density
Xon yon gn vdd vdd sg13_lv_pmos w=90u l=1u ng=9 ad=18.6p as=18.6p pd=103.7u ps=103.7u $ one quarter of Xmn, 32 uA
Xor fn vcp yon vdd sg13_lv_pmos w=25u l=0.5u ng=3 ad=6p as=6p pd=34.77u ps=34.77u $ cascode at the main cascode's density

* NMOS diodes, 96 units
Xep fp vgp xp vss sg13_lv_nmos w=25u l=0.5u ng=3 ad=6p as=6p pd=34.77u ps=34.77u $ regulated diode cascode
Xrp vgp xp vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ booster at 0.5 uA, holds xp at 0.21 V (slow) to 0.30 V (slow_cold), the 0.3 V end of V_CTRL sets the upper limit
Xqp vgp pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
xcbp vgp vss cap_cmim w=40u l=40u $ 2.4 pF, keeps the booster loop below 1 MHz, because a faster loop put its noise into the output near 1 MHz
Xhp xp fp vss vss sg13_lv_nmos w=134.4u l=7u ng=96 ad=25.54p as=25.96p pd=170.9u ps=174.3u $ 96 units of 1.4/7 um at gm/ID 16, 0.33 uA each
Xen fn vgn xn vss sg13_lv_nmos w=25u l=0.5u ng=3 ad=6p as=6p pd=34.77u ps=34.77u $ regulated diode cascode
Xrn vgn xn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ booster, same as the other diode
Xqn vgn pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
xcbn vgn vss cap_cmim w=40u l=40u $ same as the other diode
Xhn xn fn vss vss sg13_lv_nmos w=134.4u l=7u ng=96 ad=25.54p as=25.96p pd=170.9u ps=174.3u $ 96 units, same as the other diode

* sink path, 14 units at gain code 1
Xk0s d0s fn vss vss sg13_lv_nmos w=12.6u l=7u ng=9 ad=2.394p as=2.66p pd=16.02u ps=19.58u $ 9 units, always on; code 0 at 0.64 of code 1 keeps the FLL under 1.5 MHz in band 5 at fast
Xk1s d1s fn vss vss sg13_lv_nmos w=7u l=7u ng=5 ad=1.33p as=1.596p pd=8.9u ps=12.46u $ 5 units added by g0
Xk2s d2s fn vss vss sg13_lv_nmos w=15.4u l=7u ng=11 ad=2.926p as=3.192p pd=19.58u ps=23.14u $ 11 units added by g1
Xk3s d3s fn vss vss sg13_lv_nmos w=5.6u l=7u ng=4 ad=1.064p as=1.33p pd=7.12u ps=10.68u $ 4 units added with both bits
Xw0s xs vdd d0s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always on, matches the switched groups
Xw1s xs g0 d1s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 switch
Xw2s xs g1 d2s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 switch
Xw3s xs g1 e3s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 half of the both-bits switch
Xw4s e3s g0 d3s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 half of the both-bits switch
Xcs sink vgs xs vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ regulated output cascode, narrow against leakage
Xrs vgs xs vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ booster, same as the diodes'
Xqs vgs pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
xcbs vgs vss cap_cmim w=40u l=40u $ same as the diodes'

* source path, four times the units into a 4:1 PMOS mirror
Xk0q d0q fp vss vss sg13_lv_nmos w=50.4u l=7u ng=36 ad=9.576p as=9.842p pd=64.08u ps=67.64u $ 36 units, always on
Xk1q d1q fp vss vss sg13_lv_nmos w=28u l=7u ng=20 ad=5.32p as=5.586p pd=35.6u ps=39.16u $ 20 units added by g0
Xk2q d2q fp vss vss sg13_lv_nmos w=61.6u l=7u ng=44 ad=11.7p as=11.97p pd=78.32u ps=81.88u $ 44 units added by g1
Xk3q d3q fp vss vss sg13_lv_nmos w=22.4u l=7u ng=16 ad=4.256p as=4.522p pd=28.48u ps=32.04u $ 16 units added with both bits
Xw0q xq vdd d0q vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ always on, matches the switched groups
Xw1q xq g0 d1q vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ g0 switch
Xw2q xq g1 d2q vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ g1 switch
Xw3q xq g1 e3q vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ g1 half of the both-bits switch
Xw4q e3q g0 d3q vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ g0 half of the both-bits switch
Xcq zq vgq xq vss sg13_lv_nmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ regulated cascode at the output cascode's density
Xrq vgq xq vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ booster, same as the diodes'
Xqq vgq pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
xcbq vgq vss cap_cmim w=40u l=40u $ same as the diodes'
Xpcd zq vgd yd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u $ regulated diode cascode
Xfd vdd yd sd vss sg13_lv_nmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ level shift into the booster
Xid sd ib vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.5 uA follower sink
Xud vgd sd vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ booster, holds yd 0.16 to 0.25 V below vdd, long against flicker noise
Xjd vgd ib vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.5 uA booster load
xcbd vgd vdd cap_cmim w=40u l=40u $ 2.4 pF, keeps the booster noise out
Xpmd yd zq vdd vdd sg13_lv_pmos w=67.2u l=6u ng=8 ad=12.77p as=15.62p pd=70.24u ps=86.72u $ four output units
Xpmo yo zq vdd vdd sg13_lv_pmos w=16.8u l=6u ng=2 ad=3.19p as=5.71p pd=17.56u ps=34.96u $ 4.6 uA at gm/ID 9 (mos_typ pmos L=2u between the gm/ID 10 and 6 points, scaled to L=6u), as dense as 0.2 V allows
Xpco source vgo yo vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ regulated output cascode, narrow against leakage
Xfo vdd yo so vss sg13_lv_nmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ level shift into the booster
Xio so ib vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.5 uA follower sink
Xuo vgo so vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ booster, same as the diode's
Xjo vgo ib vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.5 uA booster load
xcbo vgo vdd cap_cmim w=40u l=40u $ same as the diode's

* output steering
Xson sink en out vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u $ passes the sink current to out, wide for a low drop at the low end of V_CTRL where the sink cascode has the least headroom
Xsdn sink enb dump vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ feeds the sink current from dump while en is low
Xsdp sink en dump vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ other half of the dump switch
Xqop source enb out vdd sg13_hv_pmos w=80u l=0.45u ng=8 ad=13.6p as=13.6p pd=85.4u ps=85.4u $ passes the source current to out, thick oxide because a thin-oxide gate's tunnelling current changed with V_CTRL
Xqdp source en vss vdd sg13_hv_pmos w=80u l=0.45u ng=8 ad=13.6p as=13.6p pd=85.4u ps=85.4u $ takes the source current to vss while en is low, a copy of Xqop so that source sits where it will sit when en rises

* Couple en onto out through 3.4 fF, because Xqop's falling gate takes about 8 fC from out when en rises.
* A MIM cap puts the charge back without adding leakage.
xckc out en cap_cmim w=1.5u l=1.5u

* Hold dump near the middle of V_CTRL, so that the sink cascode's drain moves little when en toggles.
Xhd dump pb vdd vdd sg13_lv_pmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u $ twenty times Xbd, 40 uA, more than the 19 uA that the sink path draws at gain code 3 in saturation
Xdd dump dump vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ strong inversion, 0.51 V (fast) to 0.66 V (slow) at 40 uA

* wire loads
cw1 sp vss 20f
cw2 sn vss 20f
cw3 gp vss 20f
cw4 gn vss 20f
cw5 fp vss 10f
cw6 fn vss 10f
cw7 xs vss 3f
cw8 xq vss 3f
cw9 zq vss 5f
cw10 out vss 10f
cw11 sink vss 5f
cw12 source vss 5f
cw13 dump vss 5f
cw14 sp vss 0.5p $ bottom plate of xcdp
cw15 sn vss 0.5p $ bottom plate of xcdn
.ends ota_freq
