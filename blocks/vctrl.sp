* Control node, presets and window taps
.subckt vctrl vdd vss p0 p1 vctrl wlo whi

* Hold capacitor
xcc1 vctrl vss cap_cmim w=57.7u l=57.7u $ one of four 5 pF plates for C_C = 20 pF
xcc2 vctrl vss cap_cmim w=57.7u l=57.7u $ one of four 5 pF plates for C_C = 20 pF
xcc3 vctrl vss cap_cmim w=57.7u l=57.7u $ one of four 5 pF plates for C_C = 20 pF
xcc4 vctrl vss cap_cmim w=57.7u l=57.7u $ one of four 5 pF plates for C_C = 20 pF

* Decode the preset code
xip0n p0b p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xip0p p0b p0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xip1n p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xip1p p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
* released
xon_bna on_b p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xon_bnb on_b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xon_bpa on_b_m p0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xon_bpb on_b p1 on_b_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
* code 1
xs55na s55 p0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xs55nb s55 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xs55pa s55_m p0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xs55pb s55 p1 s55_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
* code 2
xs45na s45 p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xs45nb s45 p1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xs45pa s45_m p0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xs45pb s45 p1b s45_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
* code 3
xs65na s65 p0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xs65nb s65 p1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xs65pa s65_m p0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xs65pb s65 p1b s65_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xionn on on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the wide switch gates
xionp on on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the wide switch gates
xis55bn s55b s55 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the wide switch gates
xis55bp s55b s55 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the wide switch gates
xis45bn s45b s45 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the wide switch gates
xis45bp s45b s45 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the wide switch gates
xis65bn s65b s65 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the wide switch gates
xis65bp s65b s65 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the wide switch gates

* Preset string, powered only while a code is set
xhead nh on_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ about 60 ohm at 60 uA, so the taps move by under 2 mV
xfoot nf on vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ about 60 ohm, matched to the header
xrl1 nf nl1 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl2 nl1 nl2 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl3 nl2 nl3 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl4 nl3 nl4 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl5 nl4 nl5 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl6 nl5 nl6 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl7 nl6 nl7 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl8 nl7 nl8 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl9 nl8 t45 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl10 t45 nl10 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl11 nl10 t55 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl12 t55 nl12 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl13 nl12 t65 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl14 t65 nl14 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl15 nl14 nl15 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl16 nl15 nl16 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl17 nl16 nl17 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl18 nl17 nl18 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl19 nl18 nl19 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl20 nl19 nl20 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl21 nl20 nl21 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl22 nl21 nl22 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl23 nl22 nl23 vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset
xrl24 nl23 nh vss rppd w=2u l=7.45u $ 1 kohm unit, 24 units set a 0.9 us preset

* Window string, always on
xrh1 vss nw1 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh2 nw1 nw2 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh3 nw2 nw3 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh4 nw3 nw4 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh5 nw4 nw5 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh6 nw5 wlo vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh7 wlo nw7 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh8 nw7 nw8 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh9 nw8 nw9 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh10 nw9 nw10 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh11 nw10 t55 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh12 t55 nw12 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh13 nw12 nw13 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh14 nw13 nw14 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh15 nw14 nw15 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh16 nw15 whi vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh17 whi nw17 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh18 nw17 nw18 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh19 nw18 nw19 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh20 nw19 nw20 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh21 nw20 nw21 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh22 nw21 nw22 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh23 nw22 nw23 vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined
xrh24 nw23 vdd vss rppd w=1u l=48.4u $ 12.5 kohm unit, 4 uA keeps the idle taps defined

* Preset switches
* The window string holds the idle preset string at 0.55 V through t55, so both devices of every released switch stay reverse biased and leak next to nothing into vctrl.
* Tie the two strings at t55 alone, because more ties would shunt the window string when the preset string is off.
xswt55n t55 s55 vctrl vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ about 1 kohm with the pmos at the slow corner
xswt55p t55 s55b vctrl vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ twice n for mobility
xswt45n t45 s45 vctrl vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ about 1 kohm with the pmos at the slow corner
xswt45p t45 s45b vctrl vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ twice n for mobility
xswt65n t65 s65 vctrl vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ about 1 kohm with the pmos at the slow corner
xswt65p t65 s65b vctrl vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ twice n for mobility

* Wire loads
cwp0b p0b vss 2f
cwp1b p1b vss 2f
cwon_b on_b vss 3f
cwon on vss 3f
cws55 s55 vss 2f
cws45 s45 vss 2f
cws65 s65 vss 2f
cws55b s55b vss 2f
cws45b s45b vss 2f
cws65b s65b vss 2f
cwon_b_m on_b_m vss 0.2f
cws55_m s55_m vss 0.2f
cws45_m s45_m vss 0.2f
cws65_m s65_m vss 0.2f
cwnh nh vss 4f
cwnf nf vss 4f
cwt45 t45 vss 6f
cwt55 t55 vss 6f
cwt65 t65 vss 6f
cwnl1 nl1 vss 0.5f
cwnl2 nl2 vss 0.5f
cwnl3 nl3 vss 0.5f
cwnl4 nl4 vss 0.5f
cwnl5 nl5 vss 0.5f
cwnl6 nl6 vss 0.5f
cwnl7 nl7 vss 0.5f
cwnl8 nl8 vss 0.5f
cwnl10 nl10 vss 0.5f
cwnl12 nl12 vss 0.5f
cwnl14 nl14 vss 0.5f
cwnl15 nl15 vss 0.5f
cwnl16 nl16 vss 0.5f
cwnl17 nl17 vss 0.5f
cwnl18 nl18 vss 0.5f
cwnl19 nl19 vss 0.5f
cwnl20 nl20 vss 0.5f
cwnl21 nl21 vss 0.5f
cwnl22 nl22 vss 0.5f
cwnl23 nl23 vss 0.5f
cwnw1 nw1 vss 2f
cwnw2 nw2 vss 2f
cwnw3 nw3 vss 2f
cwnw4 nw4 vss 2f
cwnw5 nw5 vss 2f
cwnw7 nw7 vss 2f
cwnw8 nw8 vss 2f
cwnw9 nw9 vss 2f
cwnw10 nw10 vss 2f
cwnw12 nw12 vss 2f
cwnw13 nw13 vss 2f
cwnw14 nw14 vss 2f
cwnw15 nw15 vss 2f
cwnw17 nw17 vss 2f
cwnw18 nw18 vss 2f
cwnw19 nw19 vss 2f
cwnw20 nw20 vss 2f
cwnw21 nw21 vss 2f
cwnw22 nw22 vss 2f
cwnw23 nw23 vss 2f
.ends vctrl
