* TSPC 2/3 prescaler

.subckt prescaler vdd vss in mc out

* State A, held inverted on ab
* Next A is NOR(A, B), so the first stage is a NAND of the inverted states.
XMa1c a1_x in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ clocked pull-up in series with the NAND pair
XMa1a a1 ab a1_x vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series with clock PMOS
XMa1b a1 bb a1_x vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series with clock PMOS
XMa1na a1 ab a1_y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high stack
XMa1nb a1_y bb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high stack
XMa2p a2 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge within half a 2.5 GHz cycle
XMa2na a2 a1 a2_y vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ evaluate stack
XMa2nc a2_y in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ evaluate stack
XMa3p ab a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ drives both flops and the output inverter
XMa3nc ab in a3_y vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stack
XMa3na a3_y a2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-high stack
XMian a ab vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ true A for the modulus gate and the output
XMiap a ab vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ true A for the modulus gate and the output

* State B, held inverted on bb
* Next B is A while mc is high, else 0.
XMb1c b1_x in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ clocked pull-up in series with the NAND pair
XMb1a b1 a b1_x vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series with clock PMOS
XMb1m b1 mc b1_x vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series with clock PMOS
XMb1na b1 a b1_y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high stack
XMb1nm b1_y mc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high stack
XMb2p b2 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge within half a 2.5 GHz cycle
XMb2na b2 b1 b2_y vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ evaluate stack
XMb2nc b2_y in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ evaluate stack
XMb3p bb b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one gate load
XMb3nc bb in b3_y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high stack
XMb3nb b3_y b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high stack

* Output
* out rises when A falls, at the edge that takes the modulus decision, so the counter
* has two input periods to move mc before the next decision.
XMoutn out a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the counter clock input
XMoutp out a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the counter clock input

* Wire loads
cw_a1 a1 vss 0.4f
cw_a2 a2 vss 0.4f
cw_ab ab vss 1.2f
cw_a a vss 1f
cw_b1 b1 vss 0.4f
cw_b2 b2 vss 0.4f
cw_bb bb vss 1f

.ends prescaler
