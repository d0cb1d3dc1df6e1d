* Bias generator

.subckt bias vdd vss en vg_ramp ib_of ib_op ib_tr ib_vco ib_cmp

* enable inverter
xmeni enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
xmeno enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic

* beta multiplier core
xm1a n1 n1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit diode, 10 uA shared by two
xm1b n1 n1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ second half of the diode
xm2 p1 n1 rs vss sg13_lv_nmos w=16u l=1u ng=8 ad=5.44p as=5.44p pd=37.44u ps=37.44u $ K = 4 against the diode, sets dVgs
xrb rs vss vss rppd w=1u l=31u $ dVgs over this sets 10 uA
xm3 p1 p1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ mirror diode, long for low lambda error
xm4 n1 p1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ matches xm3

* start-up
xmsu st enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-up, well under 1 uA
xmsd st n1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ core running pulls st low
xmsx st enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ st held low while disabled
xmsk p1 st vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ kick, pulls the PMOS gate down

* disable clamps
xmcp p1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS mirror off
xmcn n1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NMOS mirror off
xmcr vgr en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp gate line to vdd, ramps off

* cascode gate
xrc vdd pcs vdd rppd w=1u l=90u $ 10 uA gives about 0.25 V of mirror headroom
xmpc pc pc pcs vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ same device as the mirror
xmnc pc n1 vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u $ 10 uA sink
xmcc pc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cascodes off while disabled

* output sources
xmo1 o1 p1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 1:1 with xm3
xmk1 ib_of pc o1 vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ cascode
xmo2 o2 p1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 1:1 with xm3
xmk2 ib_op pc o2 vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ cascode
xmo3 o3 p1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 1:1 with xm3
xmk3 ib_tr pc o3 vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ cascode
xmo4 o4 p1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 1:1 with xm3
xmk4 ib_vco pc o4 vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ cascode
xmo5 o5 p1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 1:1 with xm3
xmk5 ib_cmp pc o5 vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ cascode

* ramp gate replica
* The replica is one FVC ramp unit, so it must stay identical to the units in fvc.sp.
xmrs vgr n1 vss vss sg13_lv_nmos w=18u l=1u ng=9 ad=6.12p as=6.12p pd=42.12u ps=42.12u $ 4.5 x the 10 uA diode, 45 uA unit current
xrr vdd sr vdd rppd w=2u l=56u $ unit degeneration, about 0.33 V at 45 uA
xmr vgr vgr sr vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS

* gate line filter
xrf vgr vg_ramp vdd rppd w=1u l=8u $ about 2.2 kOhm, the FVCs' 20 pF of decoupling sets the pole
xcf vg_ramp vdd cap_cmim w=40u l=40u $ 2.4 pF, referred to vdd so the line follows the supply

* wire loads
cw1 n1 vss 10f
cw2 p1 vss 20f
cw3 pc vss 15f
cw4 vgr vss 10f
cw5 st vss 2f
cw6 enb vss 2f
.ends bias
