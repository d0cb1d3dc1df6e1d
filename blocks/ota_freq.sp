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
xrl vdd rp vss rppd w=0.5u l=265u $ about 135 kohm, puts yp, yn and yon 0.16 to 0.26 V below vdd, within 16 mV of yo, which the output booster holds (0.10 against 0.18 V at slow_cold)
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
Xmp yp gp vdd vdd sg13_lv_pmos w=720u l=2u ng=72 ad=136.8p as=139.8p pd=747.4u ps=768u $ gm/ID 16 in weak inversion for loop gain, L=2u so that its 1/384 copies on the source path keep their flicker noise low; its 9.4 pF of gate capacitance is most of the follower loop's dominant pole
Xcp sp vcp yp vdd sg13_lv_pmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u $ holds yp at the copies' drain voltage
Xkn sn ib vss vss sg13_lv_nmos w=228u l=4u ng=23 ad=44.81p as=44.81p pd=247u ps=247u $ same as the other side
Xmn yn gn vdd vdd sg13_lv_pmos w=720u l=2u ng=72 ad=136.8p as=139.8p pd=747.4u ps=768u $ same as the other side
Xcn sn vcp yn vdd sg13_lv_pmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u $ same as the other side
xrd sp sn vss rppd w=12u l=9.6u $ 214 ohm at typ, with the 27.4:1 division and a loop gain near 6 gives gm_f near 294 uS
xcgp vdd gp cap_cmim w=26u l=26u $ 1 pF, with Xmp's gate capacitance the dominant pole of the follower loop; more slows the follower, less leaves a noise peak near 20 MHz at fast_hot
xcgn vdd gn cap_cmim w=26u l=26u $ same as the other side
xrsp sp rsp vss rppd w=2u l=4u $ about 500 ohm in series with 30 pF
xcsp rsp vss cap_cmim w=141u l=141u $ 30 pF, damps the common-mode follower loop
xrsn sn rsn vss rppd w=2u l=4u $ same as the other side
xcsn rsn vss cap_cmim w=141u l=141u $ same as the other side

* copy into the sink path's NMOS diode, one quarter
Xon yon gn vdd vdd sg13_lv_pmos w=180u l=2u ng=18 ad=37.2p as=37.2p pd=207.4u ps=207.4u $ one quarter of Xmn, 32 uA, enough to keep its noise below the output units'
Xor fn vcp yon vdd sg13_lv_pmos w=25u l=0.5u ng=3 ad=6p as=6p pd=34.77u ps=34.77u $ cascode at the main cascode's density

* NMOS diode of the sink path, 96 units
Xen fn vgn xn vss sg13_lv_nmos w=25u l=0.5u ng=3 ad=6p as=6p pd=34.77u ps=34.77u $ regulated diode cascode
Xrn vgn xn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ booster at 0.5 uA, holds xn at 0.21 V (slow) to 0.30 V (slow_cold), the 0.3 V end of V_CTRL sets the upper limit
Xqn vgn pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
xcbn vgn vss cap_cmim w=40u l=40u $ 2.4 pF, keeps the booster loop below 1 MHz, because a faster loop put its noise into the output near 1 MHz
Xhn xn fn vss vss sg13_lv_nmos w=134.4u l=7u ng=96 ad=25.54p as=25.96p pd=170.9u ps=174.3u $ 96 units of 1.4/7 um at gm/ID 16, 0.33 uA each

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
Xrs vgs xs vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ booster, same as the diode's
Xqs vgs pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 uA booster load
xcbs vgs vss cap_cmim w=40u l=40u $ same as the diode's

* source path, PMOS copies of the follower source Xmp (gate gp), 14 of 384 units at gain code 1
* One unit is 1/384 of Xmp (1.875 um of its 720 um), the sink path's 1/4 times 1/96, so the DC source
* and sink currents cancel at zero input. The copies drive the regulated output cascode directly, which
* holds their drain yo level with yp, so the path adds only the small node yo to the delay of the follower.
Xg0p g0b g0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ inverts g0 for the PMOS switches, minimum drive is enough for a static code
Xg0n g0b g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half the PMOS width
Xg1p g1b g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ inverts g1
Xg1n g1b g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half the PMOS width
Xk0c d0c gp vdd vdd sg13_lv_pmos w=16.875u l=2u ng=2 ad=3.206p as=5.738p pd=17.64u ps=35.11u $ 9 units of 1.875 um (1/384 of Xmp), always on, 3.0 uA
Xk1c d1c gp vdd vdd sg13_lv_pmos w=9.375u l=2u ng=1 ad=3.188p as=3.188p pd=19.43u ps=19.43u $ 5 units added by g0
Xk2c d2c gp vdd vdd sg13_lv_pmos w=20.625u l=2u ng=3 ad=4.95p as=4.95p pd=28.94u ps=28.94u $ 11 units added by g1
Xk3c d3c gp vdd vdd sg13_lv_pmos w=7.5u l=2u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ 4 units added with both bits
Xw0c yo vss d0c vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always on, matches the switched groups
Xw1c yo g0b d1c vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 switch
Xw2c yo g1b d2c vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 switch
Xw3c yo g1b e3c vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 half of the both-bits switch
Xw4c e3c g0b d3c vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 half of the both-bits switch
Xpco source vgo yo vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ regulated output cascode, narrow against leakage
Xfo vdd yo so vss sg13_lv_nmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ level shift into the booster
Xio so ib vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.5 uA follower sink
Xuo vgo so vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ booster, holds yo 0.16 to 0.25 V below vdd, long against flicker noise
Xjo vgo ib vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.5 uA booster load
xcbo vgo vdd cap_cmim w=40u l=40u $ 2.4 pF, keeps the booster noise out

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
cw6 fn vss 10f
cw7 xs vss 3f
cw10 out vss 10f
cw11 sink vss 5f
cw12 source vss 5f
cw13 dump vss 5f
cw14 yo vss 5f
cw15 g0b vss 3f
cw16 g1b vss 3f
.ends ota_freq
