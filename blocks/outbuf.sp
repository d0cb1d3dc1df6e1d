* Clock output buffer

.subckt outbuf vdd vss in out

* four inverters, taper of about 3
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, light load on outdiv
xmp1 n1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1 keeps the duty near 50 %
xmn2 n2 n1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ taper 3
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ taper 3
xmn3 n3 n2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ taper 3
xmp3 n3 n2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u $ taper 3
xmn4 out n3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ 170 fF load with edges near 50 ps
xmp4 out n3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u $ 170 fF load with edges near 50 ps

* wiring
cwn1 n1 vss 1f
cwn2 n2 vss 2f
cwn3 n3 vss 4f

.ends outbuf
