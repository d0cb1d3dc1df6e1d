* XOR phase detector

.subckt xorpd vdd vss a b vlf vlc

* invert both inputs alike
xmna ab a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same inverter on both inputs keeps the XOR symmetric
xmpa ab a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 2:1 for equal edges
xmnb bb b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as on input a
xmpb bb b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as on input a

* XOR as AOI22, x = not(a.b + ab.bb)
* Every series pair is split into two half branches with opposite stacking order,
* so that swapping a and b leaves the gate unchanged.
xmn1 x a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ half branch, two in series match one 0.6u inverter device
xmn2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ half branch
xmn3 x b n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror of xmn1
xmn4 n2 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror of xmn2
xmn5 x ab n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ half branch
xmn6 n3 bb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ half branch
xmn7 x bb n4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror of xmn5
xmn8 n4 ab vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror of xmn6
xmp1 p1 a vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ two in series, sized to match the pull-down
xmp2 p1 b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ parallel twin of xmp1
xmp3 x ab p1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ as xmp1
xmp4 x bb p1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ parallel twin of xmp3

* predriver
xmn9 xb x vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ fanout of about 4 into the driver, strong to speed the rising output
xmp9 xb x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ sized with xmn9 for equal rise and fall delay through the gate

* output driver
* Sized so that pull-up and pull-down resistance stay far below the 20k of the first
* resistor, because their difference maps duty onto V_LF with an error.
xmn10 xo xb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ about 70 ohm on
xmp10 xo xb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=8.16p as=8.16p pd=50.72u ps=50.72u $ about 70 ohm on, matched to xmn10

* two-pole averaging filter
xr1 xo mid vss rppd w=1u l=77u $ 20k, first pole with C1 at 94 ns
xc1 mid vss cap_cmim w=56u l=56u $ 4.7 pF
xr2 mid vlf vss rppd w=0.5u l=116.3u $ 60k, three times R1, its thermal noise sets vlf's below 1 MHz
xc2 vlf vss cap_cmim w=34.9u l=34.9u $ 1.83 pF, keeps R2*C2 at 110 ns so that the ripple stays as it was

* comparator tap
* Take the comparator's phase input from the driver through a filter of its own, so
* that its slow low-pass never hangs on vlf and adds a pole at the loop's zero.
xr3 xo vlc vss rppd w=0.5u l=194u $ 100k, no DC current, so no duty error
xc3 vlc vss cap_cmim w=25u l=25u $ 0.94 pF, pole at 1.7 MHz ahead of the comparator's own

* wiring
cwab ab vss 1f
cwbb bb vss 1f
cwn1 n1 vss 0.2f
cwn2 n2 vss 0.2f
cwn3 n3 vss 0.2f
cwn4 n4 vss 0.2f
cwp1 p1 vss 0.5f
cwx x vss 1f
cwxb xb vss 1.5f
cwxo xo vss 3f
cwmid mid vss 4f

.ends xorpd
