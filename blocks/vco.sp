* Current-controlled ring VCO

.subckt vco vdd vss vctrl b0 b1 b2 ib out

* floor current from ib, V_GS of xnib over xrfloor
* xnib and xnfollow form a loop that holds vgs at the V_GS that carries I_ib, so the floor follows a V_GS and
* falls with temperature. A 29:1 mirror of ib rose from 204 to 428 uA between slow_cold and fast_hot.
xnib ib vgs vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=86.72u ps=86.72u $ wide for weak inversion, where V_GS falls with temperature and with a fast process
xnfollow vdd ib vgs vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ drain on vdd, because on vpd the ring's operating point with n1 held low found no solution
xrvgs vgs vss vss rppd w=1u l=28.3u $ 7.4 kOhm, a tenth of xnmi's current at xnmi's density
xnmi vpd ibf floor vss sg13_lv_nmos w=100u l=1u ng=10 ad=34p as=34p pd=206.8u ps=206.8u $ 10x xnfollow, so floor sits on vgs
xrfloor floor vss vss rppd w=10u l=28.3u $ 740 Ohm, 160 to 335 uA from fast_hot to slow_cold

* floor gate low-pass, 1 us
* The bias cell's noise through the earlier 21:1 mirror floor set 88 % of the ring's phase noise at 1 MHz; above 160 kHz this filter takes it out.
xrf ib ibf vss rppd w=0.5u l=985u $ 500 kOhm, 1 us with xcf; thermal noise a few percent of the ring's
xcf ibf vss cap_cmim w=36.5u l=36.5u $ 2 pF, pole at 160 kHz, settled well inside the logic's 3.2 us bias wait

* control voltage to current, I = V_GS(xnib)/R_floor + (V_CTRL - V_0)/R
xnvi vpd vctrl vs vss sg13_lv_nmos w=360u l=0.5u ng=36 ad=122.4p as=122.4p pd=744.5u ps=744.5u $ 18x the first cut, so V_0 stays near 0.25 V
xrv vs vss vss rppd w=6u l=23.08u $ 1 kOhm keeps K_V under 1.2 /V at fast

* summing diode and ring supply source
* The mirror is 1:1 and carries the ring's full current, because a 7:1 copy multiplied the noise of its input side.
xpd vpd vpd vdd vdd sg13_lv_pmos w=720u l=1u ng=72 ad=244.8p as=244.8p pd=1489u ps=1489u $ L = 1 um against flicker, 0.83 uA/um at slow is the table's gm/ID = 10 point (pmos, L = 1 um, 0.92 uA/um)
xph vr vpd vdd vdd sg13_lv_pmos w=720u l=1u ng=72 ad=244.8p as=244.8p pd=1489u ps=1489u $ 1:1 with xpd
xcvr vr vss cap_cmim w=24.49u l=24.49u $ 0.9 pF holds vr within a cycle

* band select, each bank on while its bit is low
xpbi0 sw0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, minimum size
xnbi0 sw0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum size
xpbi1 sw1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, minimum size
xnbi1 sw1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum size
xpbi2 sw2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, minimum size
xnbi2 sw2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum size

* ring, on the vr supply
* The inverters use minimum L, because at 2x L the top band flattens as xph leaves saturation.
* The PMOS sit in their own n-well on vr.
xpi1 n1 n3 vr vr sg13_lv_pmos w=18u l=0.13u ng=2 ad=6.12p as=6.12p pd=37.36u ps=37.36u $ 2:1 for equal edges
xni1 n1 n3 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ 1.5x the wide ring, about 0.6 mA at 1 GHz
xpi2 n2 n1 vr vr sg13_lv_pmos w=18u l=0.13u ng=2 ad=6.12p as=6.12p pd=37.36u ps=37.36u $ 2:1 for equal edges
xni2 n2 n1 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ 1.5x the wide ring, about 0.6 mA at 1 GHz
xpi3 n3 n2 vr vr sg13_lv_pmos w=18u l=0.13u ng=2 ad=6.12p as=6.12p pd=37.36u ps=37.36u $ 2:1 for equal edges
xni3 n3 n2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ 1.5x the wide ring, about 0.6 mA at 1 GHz

* fixed load and capacitor bank, 25 fF fixed and 44, 70 and 220 fF switched on each node
* The fixed load narrows the band steps at the top, and bit 2 sets band 0 below 470 MHz at fast_hot.
* While its bit is high, each bank's plate is held on its own ring node by an NMOS on that bit. The plate then
* follows the node and stays between vss and vr, and only its junction charge flows through the hold.
xcx1 n1 vss cap_cmim w=4.08u l=4.08u $ 25 fF, fixed part of every band
xcx2 n2 vss cap_cmim w=4.08u l=4.08u $ 25 fF, fixed part of every band
xcx3 n3 vss cap_cmim w=4.08u l=4.08u $ 25 fF, fixed part of every band
xc10 n1 bk10 cap_cmim w=5.39u l=5.39u $ bit 0
xnsw10 bk10 sw0 vss vss sg13_lv_nmos w=5.35u l=0.13u ng=1 ad=1.819p as=1.819p pd=11.38u ps=11.38u $ Ron*C under 20 ps
xnhold10 n1 b0 bk10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring
xc11 n1 bk11 cap_cmim w=6.86u l=6.86u $ bit 1
xnsw11 bk11 sw1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u $ Ron*C under 20 ps
xnhold11 n1 b1 bk11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring
xc12 n1 bk12 cap_cmim w=12.11u l=12.11u $ bit 2
xnsw12 bk12 sw2 vss vss sg13_lv_nmos w=13.41u l=0.13u ng=2 ad=4.559p as=4.559p pd=28.18u ps=28.18u $ Ron*C under 20 ps
xnhold12 n1 b2 bk12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring
xc20 n2 bk20 cap_cmim w=5.39u l=5.39u $ bit 0
xnsw20 bk20 sw0 vss vss sg13_lv_nmos w=5.35u l=0.13u ng=1 ad=1.819p as=1.819p pd=11.38u ps=11.38u $ Ron*C under 20 ps
xnhold20 n2 b0 bk20 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring
xc21 n2 bk21 cap_cmim w=6.86u l=6.86u $ bit 1
xnsw21 bk21 sw1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u $ Ron*C under 20 ps
xnhold21 n2 b1 bk21 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring
xc22 n2 bk22 cap_cmim w=12.11u l=12.11u $ bit 2
xnsw22 bk22 sw2 vss vss sg13_lv_nmos w=13.41u l=0.13u ng=2 ad=4.559p as=4.559p pd=28.18u ps=28.18u $ Ron*C under 20 ps
xnhold22 n2 b2 bk22 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring
xc30 n3 bk30 cap_cmim w=5.39u l=5.39u $ bit 0
xnsw30 bk30 sw0 vss vss sg13_lv_nmos w=5.35u l=0.13u ng=1 ad=1.819p as=1.819p pd=11.38u ps=11.38u $ Ron*C under 20 ps
xnhold30 n3 b0 bk30 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring
xc31 n3 bk31 cap_cmim w=6.86u l=6.86u $ bit 1
xnsw31 bk31 sw1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u $ Ron*C under 20 ps
xnhold31 n3 b1 bk31 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring
xc32 n3 bk32 cap_cmim w=12.11u l=12.11u $ bit 2
xnsw32 bk32 sw2 vss vss sg13_lv_nmos w=13.41u l=0.13u ng=2 ad=4.559p as=4.559p pd=28.18u ps=28.18u $ Ron*C under 20 ps
xnhold32 n3 b2 bk32 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum L, since R_on sits across the off cap and cannot load the ring

* output to the prescaler and outdiv
* It runs from vdd and restores the full swing of n3, which reaches only vr.
xpo out n3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ weaker than xno, so out still falls fully where n3 reaches only 0.65 V (fast_hot, band 7 at 0.3 V)
xno out n3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives 25 fF at 2 GHz

.ends vco
