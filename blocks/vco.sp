* Current-controlled ring VCO

.subckt vco vdd vss vctrl b0 b1 b2 ib out

* floor current from ib
xnib ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long L to match xnmi, and the loop's bias_current() uses the same diode
xnmi vpd ibf vss vss sg13_lv_nmos w=42u l=1u ng=6 ad=14.28p as=14.28p pd=88.08u ps=88.08u $ 21:1 floor at the ring's full current, 6 uA a square at slow for low gm/ID

* floor gate low-pass, 1 us
* The bias cell's noise through the 21:1 floor set 88 % of the ring's phase noise at 1 MHz; above 160 kHz this filter takes it out.
xrf ib ibf vss rppd w=0.5u l=985u $ 500 kOhm, 1 us with xcf; thermal noise a few percent of the ring's
xcf ibf vss cap_cmim w=36.5u l=36.5u $ 2 pF, pole at 160 kHz, settled well inside the logic's 3.2 us bias wait
cwibf ibf vss 5f

* control voltage to current, I = 21 I_ib + (V_CTRL - V_0)/R
xnvi vpd vctrl vs vss sg13_lv_nmos w=360u l=0.5u ng=36 ad=122.4p as=122.4p pd=744.5u ps=744.5u $ 18x the first cut, so V_0 stays near 0.25 V
xrv vs vss vss rppd w=6u l=23.08u $ 1 kOhm keeps K_V under 1.2 /V at fast
cwvs vs vss 15f

* summing diode and ring supply source
* The mirror is 1:1 and carries the ring's full current, because a 7:1 copy multiplied the noise of its input side.
xpd vpd vpd vdd vdd sg13_lv_pmos w=720u l=1u ng=72 ad=244.8p as=244.8p pd=1489u ps=1489u $ L = 1 um against flicker, 0.83 uA/um at slow is the table's gm/ID = 10 point (pmos, L = 1 um, 0.92 uA/um)
xph vr vpd vdd vdd sg13_lv_pmos w=720u l=1u ng=72 ad=244.8p as=244.8p pd=1489u ps=1489u $ 1:1 with xpd
xcvr vr vss cap_cmim w=24.49u l=24.49u $ 0.9 pF holds vr within a cycle
cwvpd vpd vss 15f
cwvr vr vss 22.5f

* band select, each bank on while its bit is low
xpbi0 sw0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, minimum size
xnbi0 sw0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum size
xpbi1 sw1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, minimum size
xnbi1 sw1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum size
xpbi2 sw2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, minimum size
xnbi2 sw2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, minimum size
cwsw0 sw0 vss 6f
cwsw1 sw1 vss 6f
cwsw2 sw2 vss 6f

* ring, on the vr supply
* The inverters use minimum L, because at 2x L the top band flattens as xph leaves saturation.
* The PMOS sit in their own n-well on vr.
xpi1 n1 n3 vr vr sg13_lv_pmos w=18u l=0.13u ng=2 ad=6.12p as=6.12p pd=37.36u ps=37.36u $ 2:1 for equal edges
xni1 n1 n3 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ 1.5x the wide ring, about 0.6 mA at 1 GHz
xpi2 n2 n1 vr vr sg13_lv_pmos w=18u l=0.13u ng=2 ad=6.12p as=6.12p pd=37.36u ps=37.36u $ 2:1 for equal edges
xni2 n2 n1 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ 1.5x the wide ring, about 0.6 mA at 1 GHz
xpi3 n3 n2 vr vr sg13_lv_pmos w=18u l=0.13u ng=2 ad=6.12p as=6.12p pd=37.36u ps=37.36u $ 2:1 for equal edges
xni3 n3 n2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ 1.5x the wide ring, about 0.6 mA at 1 GHz
cwn1 n1 vss 7.5f
cwn2 n2 vss 7.5f
cwn3 n3 vss 7.5f

* fixed load and capacitor bank, 36 fF fixed and 44, 70 and 174 fF switched on each node
* The fixed load narrows the band steps, so that band 0 gets below 500 MHz at fast while adjacent bands still overlap at slow.
xcx1 n1 vss cap_cmim w=4.9u l=4.9u $ fixed part of every band
xcx2 n2 vss cap_cmim w=4.9u l=4.9u $ fixed part of every band
xcx3 n3 vss cap_cmim w=4.9u l=4.9u $ fixed part of every band
xc10 n1 bk10 cap_cmim w=5.39u l=5.39u $ bit 0
xnsw10 bk10 sw0 vss vss sg13_lv_nmos w=5.35u l=0.13u ng=1 ad=1.819p as=1.819p pd=11.38u ps=11.38u $ Ron*C under 20 ps
xc11 n1 bk11 cap_cmim w=6.86u l=6.86u $ bit 1
xnsw11 bk11 sw1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u $ Ron*C under 20 ps
xc12 n1 bk12 cap_cmim w=10.77u l=10.77u $ bit 2
xnsw12 bk12 sw2 vss vss sg13_lv_nmos w=10.61u l=0.13u ng=2 ad=3.607p as=3.607p pd=22.58u ps=22.58u $ Ron*C under 20 ps
xc20 n2 bk20 cap_cmim w=5.39u l=5.39u $ bit 0
xnsw20 bk20 sw0 vss vss sg13_lv_nmos w=5.35u l=0.13u ng=1 ad=1.819p as=1.819p pd=11.38u ps=11.38u $ Ron*C under 20 ps
xc21 n2 bk21 cap_cmim w=6.86u l=6.86u $ bit 1
xnsw21 bk21 sw1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u $ Ron*C under 20 ps
xc22 n2 bk22 cap_cmim w=10.77u l=10.77u $ bit 2
xnsw22 bk22 sw2 vss vss sg13_lv_nmos w=10.61u l=0.13u ng=2 ad=3.607p as=3.607p pd=22.58u ps=22.58u $ Ron*C under 20 ps
xc30 n3 bk30 cap_cmim w=5.39u l=5.39u $ bit 0
xnsw30 bk30 sw0 vss vss sg13_lv_nmos w=5.35u l=0.13u ng=1 ad=1.819p as=1.819p pd=11.38u ps=11.38u $ Ron*C under 20 ps
xc31 n3 bk31 cap_cmim w=6.86u l=6.86u $ bit 1
xnsw31 bk31 sw1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u $ Ron*C under 20 ps
xc32 n3 bk32 cap_cmim w=10.77u l=10.77u $ bit 2
xnsw32 bk32 sw2 vss vss sg13_lv_nmos w=10.61u l=0.13u ng=2 ad=3.607p as=3.607p pd=22.58u ps=22.58u $ Ron*C under 20 ps
cwbk10 bk10 vss 0.5f
cwbk11 bk11 vss 0.5f
cwbk12 bk12 vss 0.5f
cwbk20 bk20 vss 0.5f
cwbk21 bk21 vss 0.5f
cwbk22 bk22 vss 0.5f
cwbk30 bk30 vss 0.5f
cwbk31 bk31 vss 0.5f
cwbk32 bk32 vss 0.5f

* output to the prescaler and outdiv
* It runs from vdd and restores the full swing of n3, which reaches only vr.
xpo out n3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives 25 fF at 2 GHz
xno out n3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives 25 fF at 2 GHz

.ends vco
