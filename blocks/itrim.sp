* itrim
.subckt itrim vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 g0 g1 ib out

* sign inverter
Xinvp t9b t9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
Xinvn t9b t9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic

* bias for the boosters
Xib ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ two 5 um fingers at 10 uA, the mirror unit
Xpref pb ib vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 5 uA into the PMOS diode
Xpdio pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5 ad=3.4p as=3.4p pd=23.4u ps=23.4u $ PMOS diode, 1 uA a finger

* unit current, V_DD across the same rppd segments as ota_phase
xr1 vdd r1 vss rppd w=0.5u l=46u $ 1.6 times the degeneration of ota_phase
xr2 r1 r2 vss rppd w=0.5u l=46u $ reference segment
xr3 r2 r3 vss rppd w=0.5u l=46u $ reference segment
xr4 r3 r4 vss rppd w=0.5u l=46u $ reference segment
xr5 r4 r5 vss rppd w=0.5u l=46u $ reference segment
xr6 r5 r6 vss rppd w=0.5u l=46u $ reference segment
xr7 r6 r7 vss rppd w=0.5u l=46u $ reference segment
xr8 r7 r8 vss rppd w=0.5u l=46u $ reference segment
xr9 r8 r9 vss rppd w=0.5u l=46u $ reference segment
xr10 r9 r10 vss rppd w=0.5u l=46u $ reference segment
xr11 r10 r11 vss rppd w=0.5u l=46u $ reference segment
xr12 r11 r12 vss rppd w=0.5u l=46u $ reference segment
xr13 r12 r13 vss rppd w=0.5u l=46u $ reference segment
xr14 r13 r14 vss rppd w=0.5u l=46u $ reference segment
xr15 r14 r15 vss rppd w=0.5u l=46u $ reference segment
xr16 r15 nr vss rppd w=0.5u l=46u $ reference segment
Xdr nr nr vss vss sg13_lv_nmos w=10u l=4u ng=10 ad=3.4p as=3.4p pd=26.8u ps=26.8u $ 10 units, low Vgs so that the unit follows V_DD

* gain code, 7, 10, 14 or 20 units
Xg0 d0 nr vss vss sg13_lv_nmos w=7u l=4u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 7 units, gain x0.7
Xg1 d1 nr vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 3 units added by g0
Xg2 d2 nr vss vss sg13_lv_nmos w=7u l=4u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u $ 7 units added by g1
Xg3 d3 nr vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u $ 3 units added with both bits
Xw0 gs vdd d0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on, matches the switched groups
Xw1 gs g0 d1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 switch
Xw2 gs g1 d2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 switch
Xw3 gs g1 e3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g1 half of the both-bits switch
Xw4 e3 g0 d3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ g0 half of the both-bits switch
Xpg gs gs vdd vdd sg13_lv_pmos w=10u l=4u ng=10 ad=3.4p as=3.4p pd=26.8u ps=26.8u $ 10-unit PMOS diode
Xpa na gs vdd vdd sg13_lv_pmos w=2u l=4u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u $ 2 units, a fifth of the gain current

* binary array, 80-unit diode
Xda na na vss vss sg13_lv_nmos w=40u l=8u ng=80 ad=13.6p as=13.6p pd=134.4u ps=134.4u $ 80 units of 0.5/8 um
Xb0 d0b na vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 1 unit
Xs0 m t0 d0b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 0 switch
Xb1 d1b na vss vss sg13_lv_nmos w=1u l=8u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ 2 units
Xs1 m t1 d1b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 1 switch
Xb2 d2b na vss vss sg13_lv_nmos w=2u l=8u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u $ 4 units
Xs2 m t2 d2b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 2 switch
Xb3 d3b na vss vss sg13_lv_nmos w=4u l=8u ng=8 ad=1.36p as=1.36p pd=13.44u ps=13.44u $ 8 units
Xs3 m t3 d3b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 3 switch
Xb4 d4b na vss vss sg13_lv_nmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=26.88u ps=26.88u $ 16 units
Xs4 m t4 d4b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 4 switch
Xb5 d5b na vss vss sg13_lv_nmos w=16u l=8u ng=32 ad=5.44p as=5.44p pd=53.76u ps=53.76u $ 32 units
Xs5 m t5 d5b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 5 switch
Xb6 d6b na vss vss sg13_lv_nmos w=32u l=8u ng=64 ad=10.88p as=10.88p pd=107.5u ps=107.5u $ 64 units
Xs6 m t6 d6b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 6 switch
Xb7 d7b na vss vss sg13_lv_nmos w=64u l=8u ng=128 ad=21.76p as=21.76p pd=215u ps=215u $ 128 units
Xs7 m t7 d7b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 7 switch
Xb8 d8b na vss vss sg13_lv_nmos w=128u l=8u ng=256 ad=43.52p as=43.52p pd=430.1u ps=430.1u $ 256 units
Xs8 m t8 d8b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bit 8 switch

* array cascode
Xcm c vgm m vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ regulated, keeps every bit at one drain voltage
Xam vgm m vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ booster
Xlm vgm pb vdd vdd sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster load

* sign steering
Xss out t9b c vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ sinks the magnitude when t9 is low
Xsp zt t9 c vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ feeds the PMOS mirror when t9 is high
Xzp zt t9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ shuts the PMOS mirror while sinking

* PMOS mirror for the sourced current
Xpcd zt vgz yd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ cascode of the PMOS diode, regulated like the output
Xpmd yd zt vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u $ 1:1 mirror, sized for 8 uA at full scale
Xpmo yo zt vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u $ output half of the mirror
Xpco out vgo yo vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ regulated output cascode
Xfz vdd yd yz vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift for the diode booster
Xflz yz ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ follower sink
Xaz vgz yz vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster
Xlz vgz ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ booster load
Xfo vdd yo yy vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ level shift for the output booster
Xflo yy ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ follower sink
Xao vgo yy vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ booster
Xlo vgo ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ booster load

* wire loads
cw1 nr vss 5f
cw2 gs vss 5f
cw3 na vss 20f
cw4 m vss 20f
cw5 c vss 5f
cw6 zt vss 5f
cw7 yd vss 5f
cw8 yo vss 5f
cw9 vgm vss 5f
cw10 vgz vss 5f
cw11 vgo vss 5f
cw12 pb vss 5f
.ends
