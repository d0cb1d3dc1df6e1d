* Current-controlled ring VCO

.subckt vco vdd vss vctrl b0 b1 b2 ib out

* bias input
xnib ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long L to match the copy
xnmi vpd ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:1 copy, the current floor

* control voltage to current, I = I_ib + (V_CTRL - V_0)/R
xnvi vpd vctrl vs vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u $ wide so V_0 stays near 0.25 V
xrv vs vss vss rppd w=0.5u l=46.2u $ 24 kOhm keeps K_V under 1.2 /V at fast
cwvs vs vss 2f

* summing diode and ring supply source
* The diode is wide and short so that vpd stays high enough to keep xnvi in saturation at 0.8 V.
xpd vpd vpd vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ low Vsg for xnvi headroom
xph vr vpd vdd vdd sg13_lv_pmos w=56u l=0.26u ng=6 ad=19.04p as=19.04p pd=116.08u ps=116.08u $ 7x the diode, 2x min L for flicker
xcvr vr vss cap_cmim w=14.1u l=14.1u $ 0.3 pF holds vr within a cycle
cwvpd vpd vss 5f
cwvr vr vss 10f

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
* The inverters use minimum L, because at 2x L the top band flattens near 1.5 GHz as xph leaves saturation.
* The PMOS sit in their own n-well on vr.
xpi1 n1 n3 vr vr sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2:1 for equal edges
xni1 n1 n3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drive for 2 GHz on 32 fF
xpi2 n2 n1 vr vr sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2:1 for equal edges
xni2 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drive for 2 GHz on 32 fF
xpi3 n3 n2 vr vr sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2:1 for equal edges
xni3 n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drive for 2 GHz on 32 fF
cwn1 n1 vss 3f
cwn2 n2 vss 3f
cwn3 n3 vss 3f

* capacitor bank, 11.8, 28.1 and 66.6 fF on each node
* The weights are not binary, so that no step between adjacent bands exceeds about 1.37.
xc10 n1 bk10 cap_cmim w=2.8u l=2.8u $ bit 0
xnsw10 bk10 sw0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ Ron*C under 20 ps
xc11 n1 bk11 cap_cmim w=4.33u l=4.33u $ bit 1
xnsw11 bk11 sw1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Ron*C under 20 ps
xc12 n1 bk12 cap_cmim w=6.66u l=6.66u $ bit 2
xnsw12 bk12 sw2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ Ron*C under 20 ps
xc20 n2 bk20 cap_cmim w=2.8u l=2.8u $ bit 0
xnsw20 bk20 sw0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ Ron*C under 20 ps
xc21 n2 bk21 cap_cmim w=4.33u l=4.33u $ bit 1
xnsw21 bk21 sw1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Ron*C under 20 ps
xc22 n2 bk22 cap_cmim w=6.66u l=6.66u $ bit 2
xnsw22 bk22 sw2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ Ron*C under 20 ps
xc30 n3 bk30 cap_cmim w=2.8u l=2.8u $ bit 0
xnsw30 bk30 sw0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ Ron*C under 20 ps
xc31 n3 bk31 cap_cmim w=4.33u l=4.33u $ bit 1
xnsw31 bk31 sw1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Ron*C under 20 ps
xc32 n3 bk32 cap_cmim w=6.66u l=6.66u $ bit 2
xnsw32 bk32 sw2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ Ron*C under 20 ps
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
