* Auto-zeroed comparator
.subckt cmp vdd vss vr vf vlf vref vctrl wlo whi s0 s1 clk ib out

* Bias
xrb ib nb vss rppd w=1u l=58u $ 15 kohm lifts the reset level vb 150 mV above the diode for tail headroom
xdib nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ diode for the 10 uA from bias, long for mirror matching
* Decouple vb with a pmos in inversion rather than a cap_cmim, because the plate's 55 mohm on this lightly loaded node stalled the trap integration.
xcvb vdd ib vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ about 0.5 pF holds vb while the reset switches share charge
xmbp pbias nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter unit, 2.5 uA
xdbp pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pmos diode for the follower sources

* Window followers
* Buffer vctrl through followers whose gates never switch, so the loop node sees no charge transfer from the sampling capacitors.
xfpc vss vctrl fpc fpc sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pmos follower for the 0.3 V compare, own well
xfpcs fpc pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2.5 uA source
xfpw vss wlo fpw fpw sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to fpc
xfpws fpw pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2.5 uA source
xfnc vdd vctrl fnc vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ nmos follower for the 0.8 V compare
xfncs fnc nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 2.5 uA sink
xfnw vdd whi fnw vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to fnc
xfnws fnw nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 2.5 uA sink

* Phase pair low-pass
xrfl1 vlf lpl1 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfl2 lpl1 lpl2 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfl3 lpl2 lpl3 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfl4 lpl3 lpl4 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfl5 lpl4 lpl5 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfl6 lpl5 lpl6 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfl7 lpl6 lpl7 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfl8 lpl7 vlf_f vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xcfl vlf_f vss cap_cmim w=57.7u l=57.7u $ 5 pF, matched on both sides
xrfr1 vref lpr1 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfr2 lpr1 lpr2 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfr3 lpr2 lpr3 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfr4 lpr3 lpr4 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfr5 lpr4 lpr5 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfr6 lpr5 lpr6 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfr7 lpr6 lpr7 vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xrfr8 lpr7 vref_f vss rppd w=1u l=103.6u $ one of eight 26.5 kohm units, 212 kohm with 5 pF for 150 kHz
xcfr vref_f vss cap_cmim w=57.7u l=57.7u $ 5 pF, matched on both sides

* Decode the select
xis0n s0b s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xis0p s0b s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xis1n s1b s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xis1p s1b s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xsel0na sel0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xsel0nb sel0 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xsel0pa sel0_m s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xsel0pb sel0 s1 sel0_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xsel1na sel1 s0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xsel1nb sel1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xsel1pa sel1_m s0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xsel1pb sel1 s1 sel1_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xsel2na sel2 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xsel2nb sel2 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xsel2pa sel2_m s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xsel2pb sel2 s1b sel2_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xsel3na sel3 s0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xsel3nb sel3 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xsel3pa sel3_m s0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xsel3pb sel3 s1b sel3_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, four times n
xisel0bn sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xisel0bp sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xisel1bn sel1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xisel1bp sel1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xisel2bn sel2b sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xisel2bp sel2b sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xisel3bn sel3b sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xisel3bp sel3b sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility

* Input mux
xmxa0n vf sel0 ina vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 kohm, small next to the input time constant
xmxa0p vf sel0b ina vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xmxb0n vr sel0 inb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the first input
xmxb0p vr sel0b inb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xmxa1n vlf_f sel1 ina vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 kohm, small next to the input time constant
xmxa1p vlf_f sel1b ina vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xmxb1n vref_f sel1 inb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the first input
xmxb1p vref_f sel1b inb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xmxa2n fpc sel2 ina vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 kohm, small next to the input time constant
xmxa2p fpc sel2b ina vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xmxb2n fpw sel2 inb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the first input
xmxb2p fpw sel2b inb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xmxa3n fnc sel3 ina vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 kohm, small next to the input time constant
xmxa3p fnc sel3b ina vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xmxb3n fnw sel3 inb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to the first input
xmxb3p fnw sel3b inb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility

* Clock phases
* Delay the reset and swap edges from an RC line, so the latch has regenerated before the resets close and each stage stores its offset after the one before it.
xick1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the latch clock buffer
xick1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xick2n clkl clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the latch tail and four precharge gates
xick2p clkl clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice n for mobility
xidl1an dl1a clkl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xidl1ap dl1a clkl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xrdl1 dl1a dl1b vss rppd w=0.5u l=19u $ 10 kohm with 37 fF, about 0.35 ns a stage
xcdl1 dl1b vss cap_cmim w=5u l=5u $ 37 fF delay load
xidl1cn d1 dl1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xidl1cp d1 dl1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xidl2an dl2a d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xidl2ap dl2a d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xrdl2 dl2a dl2b vss rppd w=0.5u l=19u $ 10 kohm with 37 fF, about 0.35 ns a stage
xcdl2 dl2b vss cap_cmim w=5u l=5u $ 37 fF delay load
xidl2cn d2 dl2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xidl2cp d2 dl2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xidl3an dl3a d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xidl3ap dl3a d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xrdl3 dl3a dl3b vss rppd w=0.5u l=19u $ 10 kohm with 37 fF, about 0.35 ns a stage
xcdl3 dl3b vss cap_cmim w=5u l=5u $ 37 fF delay load
xidl3cn d3 dl3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xidl3cp d3 dl3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xidl4an dl4a d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xidl4ap dl4a d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xrdl4 dl4a dl4b vss rppd w=0.5u l=19u $ 10 kohm with 37 fF, about 0.35 ns a stage
xcdl4 dl4b vss cap_cmim w=5u l=5u $ 37 fF delay load
xidl4cn d4 dl4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xidl4cp d4 dl4b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xnr1na r1b d1 nr1_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xnr1nb nr1_m d4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xnr1pa r1b d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xnr1pb r1b d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xir1n r1 r1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xir1p r1 r1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xnr2na r2b d2 nr2_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xnr2nb nr2_m d4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xnr2pa r2b d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xnr2pb r2b d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xir2n r2 r2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xir2p r2 r2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xnr3na r3b d3 nr3_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xnr3nb nr3_m d4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xnr3pa r3b d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xnr3pb r3b d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xir3n r3 r3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xir3p r3 r3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xiazbn azb d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xiazbp azb d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xiazn az azb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum logic
xiazp az azb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility

* Swap the inputs on the sampling capacitors, so the offset cancels and the signal doubles
xswaan ina azb pa vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ compare phase, first input on capacitor a
xswaap ina az pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xswabn inb az pa vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ auto-zero phase, second input on capacitor a
xswabp inb azb pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xswbbn inb azb pb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ compare phase, second input on capacitor b
xswbbp inb az pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xswban ina az pb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ auto-zero phase, first input on capacitor b
xswbap ina azb pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xc1a pa ga cap_cmim w=10u l=10u $ 150 fF, six times the gate so little signal is lost
xc1b pb gb cap_cmim w=10u l=10u $ matched to xc1a

* First stage
xrs1an ga r1 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small to keep charge injection low
xrs1ap ga r1b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xrs1bn gb r1 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to rs1a
xrs1bp gb r1b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xm1a o1n ga t1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 10 uA in moderate inversion
xm1b o1p gb t1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matched to m1a
xt1 t1 nb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the diode, 20 uA
xr1a vdd o1n vss rppd w=0.5u l=77u $ 40 kohm for a gain near 6 and a 2 ns pole
xr1b vdd o1p vss rppd w=0.5u l=77u $ matched to xr1a
xc2a o1p g2a cap_cmim w=7u l=7u $ 74 fF stores the first stage offset
xc2b o1n g2b cap_cmim w=7u l=7u $ matched to xc2a

* Second stage
xrs2an g2a r2 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small to keep charge injection low
xrs2ap g2a r2b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xrs2bn g2b r2 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to rs2a
xrs2bp g2b r2b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xm2a o2n g2a t2 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same as the first stage
xm2b o2p g2b t2 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matched to m2a
xt2 t2 nb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the diode, 20 uA
xr2a vdd o2n vss rppd w=0.5u l=77u $ 40 kohm, as in the first stage
xr2b vdd o2p vss rppd w=0.5u l=77u $ matched to xr2a
xc3a o2p lp cap_cmim w=7u l=7u $ 74 fF stores the second stage offset
xc3b o2n ln cap_cmim w=7u l=7u $ matched to xc3a

* Latch
xrs3an lp r3 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small to keep charge injection low
xrs3ap lp r3b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xrs3bn ln r3 ib vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matched to rs3a
xrs3bp ln r3b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice n for mobility
xl0 lt clkl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ latch tail
xl1 x1 lp lt vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ latch input, its offset divided by the preamplifier gain
xl2 x2 ln lt vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to l1
xl3 oa ob x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regeneration
xl4 ob oa x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regeneration
xl5 oa ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regeneration
xl6 ob oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regeneration
xl7 oa clkl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge
xl8 ob clkl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge
xl9 x1 clkl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge
xl10 x2 clkl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge

* Hold the decision until the next rising edge
xsrana q oa sra_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xsranb sra_m qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xsrapa q oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xsrapb q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xsrbna qb ob srb_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xsrbnb srb_m q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, twice minimum
xsrbpa qb ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xsrbpb qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parallel pair
xioutn out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the logic input and its wire
xioutp out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility
xidumn qdum q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balances the load on q and qb
xidump qdum q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice n for mobility

* Wire loads
cwnb nb vss 5f
cwib ib vss 5f
cwpbias pbias vss 3f
cwfpc fpc vss 5f
cwfpw fpw vss 5f
cwfnc fnc vss 5f
cwfnw fnw vss 5f
cwvlf_f vlf_f vss 4f
cwvref_f vref_f vss 4f
cws0b s0b vss 2f
cws1b s1b vss 2f
cwina ina vss 6f
cwinb inb vss 6f
cwpa pa vss 2f
cwpb pb vss 2f
cwga ga vss 1f
cwgb gb vss 1f
cwt1 t1 vss 1f
cwo1n o1n vss 2f
cwo1p o1p vss 2f
cwg2a g2a vss 1f
cwg2b g2b vss 1f
cwt2 t2 vss 1f
cwo2n o2n vss 2f
cwo2p o2p vss 2f
cwlp lp vss 1f
cwln ln vss 1f
cwlt lt vss 0.5f
cwx1 x1 vss 0.5f
cwx2 x2 vss 0.5f
cwoa oa vss 1f
cwob ob vss 1f
cwq q vss 1f
cwqb qb vss 1f
cwqdum qdum vss 0.5f
cwclkb clkb vss 2f
cwclkl clkl vss 4f
cwaz az vss 4f
cwazb azb vss 4f
cwsel0 sel0 vss 3f
cwsel0b sel0b vss 3f
cwsel0_m sel0_m vss 0.2f
cwsel1 sel1 vss 3f
cwsel1b sel1b vss 3f
cwsel1_m sel1_m vss 0.2f
cwsel2 sel2 vss 3f
cwsel2b sel2b vss 3f
cwsel2_m sel2_m vss 0.2f
cwsel3 sel3 vss 3f
cwsel3b sel3b vss 3f
cwsel3_m sel3_m vss 0.2f
cwdl1a dl1a vss 0.5f
cwdl1b dl1b vss 0.5f
cwd1 d1 vss 2f
cwdl2a dl2a vss 0.5f
cwdl2b dl2b vss 0.5f
cwd2 d2 vss 2f
cwdl3a dl3a vss 0.5f
cwdl3b dl3b vss 0.5f
cwd3 d3 vss 2f
cwdl4a dl4a vss 0.5f
cwdl4b dl4b vss 0.5f
cwd4 d4 vss 2f
cwr1b r1b vss 1f
cwr1 r1 vss 3f
cwnr1_m nr1_m vss 0.2f
cwr2b r2b vss 1f
cwr2 r2 vss 3f
cwnr2_m nr2_m vss 0.2f
cwr3b r3b vss 1f
cwr3 r3 vss 3f
cwnr3_m nr3_m vss 0.2f
cwlpl1 lpl1 vss 1f
cwlpl2 lpl2 vss 1f
cwlpl3 lpl3 vss 1f
cwlpl4 lpl4 vss 1f
cwlpl5 lpl5 vss 1f
cwlpl6 lpl6 vss 1f
cwlpl7 lpl7 vss 1f
cwlpr1 lpr1 vss 1f
cwlpr2 lpr2 vss 1f
cwlpr3 lpr3 vss 1f
cwlpr4 lpr4 vss 1f
cwlpr5 lpr5 vss 1f
cwlpr6 lpr6 vss 1f
cwlpr7 lpr7 vss 1f
cwsra_m sra_m vss 0.2f
cwsrb_m srb_m vss 0.2f
.ends cmp
