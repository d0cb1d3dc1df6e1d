* Angle reference ladder

.subckt vref vdd vss c0 c1 c2 vref

* resistor string, tap n counted from vss
* Every unit is the same 2.14k device, so that the taps depend on matching alone.
xr1 t1 vss vss rppd w=1u l=8u $ unit, 28 units give 60k and 20 uA
xr2 t2 t1 vss rppd w=1u l=8u $ unit
xr3 t3 t2 vss rppd w=1u l=8u $ unit
xr4 t4 t3 vss rppd w=1u l=8u $ unit
xr5 t5 t4 vss rppd w=1u l=8u $ unit
xr6 t6 t5 vss rppd w=1u l=8u $ unit
xr7 t7 t6 vss rppd w=1u l=8u $ unit
xr8 t8 t7 vss rppd w=1u l=8u $ unit
xr9 t9 t8 vss rppd w=1u l=8u $ unit
xr10 t10 t9 vss rppd w=1u l=8u $ unit
xr11 t11 t10 vss rppd w=1u l=8u $ unit
xr12 t12 t11 vss rppd w=1u l=8u $ unit
xr13 t13 t12 vss rppd w=1u l=8u $ unit
xr14 t14 t13 vss rppd w=1u l=8u $ unit
xr15 t15 t14 vss rppd w=1u l=8u $ unit
xr16 t16 t15 vss rppd w=1u l=8u $ unit
xr17 t17 t16 vss rppd w=1u l=8u $ unit
xr18 t18 t17 vss rppd w=1u l=8u $ unit
xr19 t19 t18 vss rppd w=1u l=8u $ unit
xr20 t20 t19 vss rppd w=1u l=8u $ unit
xr21 t21 t20 vss rppd w=1u l=8u $ unit
xr22 t22 t21 vss rppd w=1u l=8u $ unit
xr23 t23 t22 vss rppd w=1u l=8u $ unit
xr24 t24 t23 vss rppd w=1u l=8u $ unit
xr25 t25 t24 vss rppd w=1u l=8u $ unit
xr26 t26 t25 vss rppd w=1u l=8u $ unit
xr27 t27 t26 vss rppd w=1u l=8u $ unit
xr28 vdd t27 vss rppd w=1u l=8u $ unit

* code inverters
xmnc0 c0b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, speed not needed
xmpc0 c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnc1 c1b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, speed not needed
xmpc1 c1b c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnc2 c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, speed not needed
xmpc2 c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1

* code 0, tap 7
xmnd0a s0b c2b d0a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd0b d0a c1b d0b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd0c d0b c0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmpd0a s0b c2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd0b s0b c1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd0c s0b c0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmns0 s0 s0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xmps0 s0 s0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnt0 t7 s0 vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ transmission gate, few k on, far below the load
xmpt0 t7 s0b vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the upper taps

* code 1, tap 9
xmnd1a s1b c2b d1a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd1b d1a c1b d1b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd1c d1b c0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmpd1a s1b c2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd1b s1b c1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd1c s1b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmns1 s1 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xmps1 s1 s1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnt1 t9 s1 vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ transmission gate, few k on, far below the load
xmpt1 t9 s1b vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the upper taps

* code 2, tap 11
xmnd2a s2b c2b d2a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd2b d2a c1 d2b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd2c d2b c0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmpd2a s2b c2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd2b s2b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd2c s2b c0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmns2 s2 s2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xmps2 s2 s2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnt2 t11 s2 vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ transmission gate, few k on, far below the load
xmpt2 t11 s2b vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the upper taps

* code 3, tap 13
xmnd3a s3b c2b d3a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd3b d3a c1 d3b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd3c d3b c0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmpd3a s3b c2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd3b s3b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd3c s3b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmns3 s3 s3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xmps3 s3 s3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnt3 t13 s3 vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ transmission gate, few k on, far below the load
xmpt3 t13 s3b vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the upper taps

* code 4, tap 15
xmnd4a s4b c2 d4a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd4b d4a c1b d4b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd4c d4b c0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmpd4a s4b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd4b s4b c1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd4c s4b c0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmns4 s4 s4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xmps4 s4 s4b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnt4 t15 s4 vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ transmission gate, few k on, far below the load
xmpt4 t15 s4b vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the upper taps

* code 5, tap 17
xmnd5a s5b c2 d5a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd5b d5a c1b d5b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd5c d5b c0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmpd5a s5b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd5b s5b c1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd5c s5b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmns5 s5 s5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xmps5 s5 s5b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnt5 t17 s5 vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ transmission gate, few k on, far below the load
xmpt5 t17 s5b vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the upper taps

* code 6, tap 19
xmnd6a s6b c2 d6a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd6b d6a c1 d6b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd6c d6b c0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmpd6a s6b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd6b s6b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd6c s6b c0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmns6 s6 s6b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xmps6 s6 s6b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnt6 t19 s6 vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ transmission gate, few k on, far below the load
xmpt6 t19 s6b vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the upper taps

* code 7, tap 21
xmnd7a s7b c2 d7a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd7b d7a c1 d7b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmnd7c d7b c0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series
xmpd7a s7b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd7b s7b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmpd7c s7b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel, minimum
xmns7 s7 s7b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static
xmps7 s7 s7b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1
xmnt7 t21 s7 vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ transmission gate, few k on, far below the load
xmpt7 t21 s7b vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ passes the upper taps

* wiring
cwc0b c0b vss 2f
cwc1b c1b vss 2f
cwc2b c2b vss 2f
cws0 s0 vss 1f
cws0b s0b vss 1f
cwd0a d0a vss 0.2f
cwd0b d0b vss 0.2f
cws1 s1 vss 1f
cws1b s1b vss 1f
cwd1a d1a vss 0.2f
cwd1b d1b vss 0.2f
cws2 s2 vss 1f
cws2b s2b vss 1f
cwd2a d2a vss 0.2f
cwd2b d2b vss 0.2f
cws3 s3 vss 1f
cws3b s3b vss 1f
cwd3a d3a vss 0.2f
cwd3b d3b vss 0.2f
cws4 s4 vss 1f
cws4b s4b vss 1f
cwd4a d4a vss 0.2f
cwd4b d4b vss 0.2f
cws5 s5 vss 1f
cws5b s5b vss 1f
cwd5a d5a vss 0.2f
cwd5b d5b vss 0.2f
cws6 s6 vss 1f
cws6b s6b vss 1f
cwd6a d6a vss 0.2f
cwd6b d6b vss 0.2f
cws7 s7 vss 1f
cws7b s7b vss 1f
cwd7a d7a vss 0.2f
cwd7b d7b vss 0.2f
cwt1 t1 vss 0.5f
cwt2 t2 vss 0.5f
cwt3 t3 vss 0.5f
cwt4 t4 vss 0.5f
cwt5 t5 vss 0.5f
cwt6 t6 vss 0.5f
cwt7 t7 vss 1f
cwt8 t8 vss 0.5f
cwt9 t9 vss 1f
cwt10 t10 vss 0.5f
cwt11 t11 vss 1f
cwt12 t12 vss 0.5f
cwt13 t13 vss 1f
cwt14 t14 vss 0.5f
cwt15 t15 vss 1f
cwt16 t16 vss 0.5f
cwt17 t17 vss 1f
cwt18 t18 vss 0.5f
cwt19 t19 vss 1f
cwt20 t20 vss 0.5f
cwt21 t21 vss 1f
cwt22 t22 vss 0.5f
cwt23 t23 vss 0.5f
cwt24 t24 vss 0.5f
cwt25 t25 vss 0.5f
cwt26 t26 vss 0.5f
cwt27 t27 vss 0.5f
cwvref vref vss 5f

.ends vref
