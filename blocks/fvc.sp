* Frequency-to-voltage converter

.subckt fvc vdd vss in vg out

* input and ramp switch gate
xmip inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light load on the divider
xmin inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on the divider
xmd1p d1 inb vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmd1n d1 inb vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmd2p d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmd3p d3 d2 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmd3n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmrap rsb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic
xmrbp rsb d3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic
xmran rsb in nx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic
xmrbn nx d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic
xmrsp rs rsb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives the 40 um ramp switch
xmrsn rs rsb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the 40 um ramp switch
xmdsp ds rs vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives the 40 um dump switch
xmdsn ds rs vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the 40 um dump switch

* reset pulse from the start of the ramp phase
* The pulse is the seven-stage delay of rsb, so it is the same in both FVCs and its
* length drops out of the ramp ratio at lock.
xmk1p k1 rsb vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmk1n k1 rsb vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmk2p k2 k1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmk2n k2 k1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmk3p k3 k2 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmk3n k3 k2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmk4p k4 k3 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmk4n k4 k3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmk5p k5 k4 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmk5n k5 k4 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmk6p k6 k5 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmk6n k6 k5 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmk7p k7 k6 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xmk7n k7 k6 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmpap py rsb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ series pair, twice the inverter
xmpbp rp k7 py vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ series pair, twice the inverter
xmpan rp rsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
xmpbn rp k7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
xmqp rpb rp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ fans out to the reset driver
xmqn rpb rp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ fans out to the reset driver
xmwp rst rpb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ drives the 100 um reset switch
xmwn rst rpb vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ drives the 100 um reset switch

* sample gate, the whole low phase after rs has settled
xme1p e1 rs vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xme1n e1 rs vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xme2p e2 e1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xme2n e2 e1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xme3p e3 e2 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xme3n e3 e2 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xme4p e4 e3 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage for delay
xme4n e4 e3 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage for delay
xmsap sy in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ minimum logic
xmsbp sx e4 sy vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ minimum logic
xmsan sx in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
xmsbn sx e4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
xmsxp sb sx vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ drives the 160 um PMOS sample switch
xmsxn sb sx vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives the 160 um PMOS sample switch
xmsdp s sb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ drives the 160 um NMOS sample switch
xmsdn s sb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives the 160 um NMOS sample switch

* ramp source
* Sixteen units of the replica in bias.sp, so the ramp current is 16 x its 45 uA.
xru1 vdd su1 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu1 com vg su1 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru2 vdd su2 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu2 com vg su2 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru3 vdd su3 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu3 com vg su3 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru4 vdd su4 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu4 com vg su4 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru5 vdd su5 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu5 com vg su5 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru6 vdd su6 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu6 com vg su6 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru7 vdd su7 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu7 com vg su7 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru8 vdd su8 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu8 com vg su8 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru9 vdd su9 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu9 com vg su9 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru10 vdd su10 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu10 com vg su10 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru11 vdd su11 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu11 com vg su11 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru12 vdd su12 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu12 com vg su12 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru13 vdd su13 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu13 com vg su13 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru14 vdd su14 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu14 com vg su14 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru15 vdd su15 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu15 com vg su15 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker
xru16 vdd su16 vdd rppd w=2u l=56u $ unit degeneration, matches the bias replica
xmu16 com vg su16 vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=165.44u ps=165.44u $ unit PMOS, area set by flicker

* gate line decoupling
* The unit drains swing with the ramp and kick the shared line through their
* gate-drain capacitance. A local 10 pF to vdd absorbs the kick before it reaches
* the other FVC, and vdd is the reference because the units are.
xcg1 vg vdd cap_cmim w=58u l=58u $ half of the 10 pF
xcg2 vg vdd cap_cmim w=58u l=58u $ half of the 10 pF

* steering and reset
* The dump node is a diode near the middle of the ramp swing, so the unit drains
* move little when the current is steered, and its current biases the hold buffer.
xmsr com rs ramp vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ about 30 mV drop at 0.6 V
xmsd com ds dump vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ same as xmsr
xmrs ramp rst vss vss sg13_lv_nmos w=100u l=0.13u ng=10 ad=34p as=34p pd=206.8u ps=206.8u $ about 5 Ohm, 24 pF reset in a few 0.1 ns

* ramp capacitor
xcr1 ramp vss cap_cmim w=63u l=63u $ quarter of C_ramp
xcr2 ramp vss cap_cmim w=63u l=63u $ quarter of C_ramp
xcr3 ramp vss cap_cmim w=63u l=63u $ quarter of C_ramp
xcr4 ramp vss cap_cmim w=63u l=63u $ quarter of C_ramp

* hold buffer bias from the dumped ramp current
* The tails mirror the dump diode, so the buffer runs only while the ramp current
* is dumped, which is the sample phase, and draws nothing during the ramp.
xmdd dump dump vss vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=54.4p as=54.4p pd=330.9u ps=330.9u $ dump diode, sits near the middle of the ramp
xmtn ns dump vss vss sg13_lv_nmos w=144u l=0.5u ng=16 ad=48.96p as=48.96p pd=298.9u ps=298.9u $ 0.9 x the ramp current, on only while dumping
xmnp pb dump vss vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ feeds the PMOS tail diode
xmpb pb pb vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ PMOS tail diode
xmtp ps pb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 ad=4.08p as=4.08p pd=25.36u ps=25.36u $ 2 x the diode, enough for monotonic tracking

* rail-to-rail unity-gain buffer
* The NMOS pair carries the lock region and the step to 0.75 x f_ref. The small
* PMOS pair takes over below about 0.45 V, where only monotonic tracking is needed.
xmn1 pa ramp ns vss sg13_lv_nmos w=400u l=0.3u ng=40 ad=136p as=136p pd=827.2u ps=827.2u $ weak inversion for gm near 6 mS
xmn2 obuf obuf ns vss sg13_lv_nmos w=400u l=0.3u ng=40 ad=136p as=136p pd=827.2u ps=827.2u $ matches xmn1
xmp3 pa pa vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8 ad=27.2p as=27.2p pd=165.4u ps=165.4u $ mirror load
xmp4 obuf pa vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8 ad=27.2p as=27.2p pd=165.4u ps=165.4u $ mirror load
xmp1 na ramp ps ps sg13_lv_pmos w=40u l=0.3u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ covers ramps below about 0.45 V
xmp2 obuf obuf ps ps sg13_lv_pmos w=40u l=0.3u ng=4 ad=13.6p as=13.6p pd=82.72u ps=82.72u $ matches xmp1
xmn3 na na vss vss sg13_lv_nmos w=10u l=0.3u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ mirror load
xmn4 obuf na vss vss sg13_lv_nmos w=10u l=0.3u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ mirror load

* input pair parked during the ramp
* The tails decay slowly after the dump stops, and the pairs would then take gate
* charge from the ramp that depends on the last held value. Pulling the common
* sources to the far rails keeps both pairs off for the whole ramp phase, so the
* ramp has no memory of the previous sample.
xmpu ns rsb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ outruns the decaying NMOS tail
xmpd ps rs vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS tail is small

* sample switch and hold capacitor
xmhn out s obuf vss sg13_lv_nmos w=160u l=0.13u ng=16 ad=54.4p as=54.4p pd=330.9u ps=330.9u $ about 25 Ohm, small against 1/gm of the buffer
xmhp out sb obuf vdd sg13_lv_pmos w=160u l=0.13u ng=16 ad=54.4p as=54.4p pd=330.9u ps=330.9u $ parallel path, cancels part of the injection
xch1 out vss cap_cmim w=63u l=63u $ quarter of C_hold
xch2 out vss cap_cmim w=63u l=63u $ quarter of C_hold
xch3 out vss cap_cmim w=63u l=63u $ quarter of C_hold
xch4 out vss cap_cmim w=63u l=63u $ quarter of C_hold

* wire loads
cw1 inb vss 5f
cw2 d1 vss 3f
cw3 d2 vss 3f
cw4 d3 vss 3f
cw5 nx vss 1f
cw6 rsb vss 5f
cw7 rs vss 10f
cw8 ds vss 10f
cw9 k1 vss 3f
cw10 k2 vss 3f
cw11 k3 vss 3f
cw12 k4 vss 3f
cw13 k5 vss 3f
cw14 k6 vss 3f
cw15 k7 vss 3f
cw16 py vss 1f
cw17 rp vss 3f
cw18 rpb vss 5f
cw19 rst vss 15f
cw20 e1 vss 3f
cw21 e2 vss 3f
cw22 e3 vss 3f
cw23 e4 vss 3f
cw24 sy vss 1f
cw25 sx vss 3f
cw26 sb vss 10f
cw27 s vss 10f
cw28 com vss 30f
cw29 ramp vss 30f
cw30 dump vss 20f
cw31 ns vss 15f
cw32 ps vss 5f
cw33 pb vss 5f
cw34 pa vss 10f
cw35 na vss 5f
cw36 obuf vss 15f
cw37 out vss 20f
cw38 vg vss 20f
.ends fvc
