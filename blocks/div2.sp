* Divide by two

.subckt div2 vdd vss in out

* Clock phases
XMckbn ckb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light input, six gate loads
XMckbp ckb in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ light input, six gate loads
XMckn ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ four gate loads
XMckp ck ckb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ four gate loads

* Master latch, open while in is low
XMtmn m ckb d vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG
XMtmp m ck d vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG
XMimn mb m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ drives slave TG
XMimp mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ drives slave TG
XMkmpa km_x mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XMkmpc m ckb km_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XMkmnc m ck km_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XMkmna km_y mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper

* Slave latch, open while in is high
XMtsn s ck mb vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG
XMtsp s ckb mb vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ min TG
XMoutn out s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives next div2, FVC and keeper
XMoutp out s vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives next div2, FVC and keeper
XMkspa ks_x out vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XMkspc s ck ks_x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XMksnc s ckb ks_y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
XMksna ks_y out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper

* Toggle feedback
* The master samples a driven copy of the state, never the slave node itself, to avoid
* charge sharing between two storage nodes when the master opens.
XMfbn d out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one TG load
XMfbp d out vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ one TG load

* Wire loads
cw_ckb ckb vss 1f
cw_ck ck vss 1.5f
cw_d d vss 0.6f
cw_m m vss 0.4f
cw_mb mb vss 0.4f
cw_s s vss 0.4f

.ends div2
