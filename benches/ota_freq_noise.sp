ota_freq input noise by device group
.include ../blocks/ota_freq.sp
.include ../blocks/bias.sp

* supply, bias cell and controls, gain code 1
vsup vdd 0 {vdd}
vdut vddo 0 {vdd}
venb enb 0 {vdd}
xbias vdd 0 enb vgr ib_of ib_op ib_tr ib_vco ib_cmp bias
xlop ib_op ib_op 0 0 sg13_lv_nmos w=2u l=1u
xltr ib_tr ib_tr 0 0 sg13_lv_nmos w=2u l=1u
xlvc ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u
xlcm ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0

* inputs through noiseless 200 ohm, out held at 0.55 V beside the 20 pF loop capacitor
vcm cm 0 0.6
vp cp cm 0 ac 1
vn cn cm 0
rp cp inp 200 noisy=0
rn cn inn 200 noisy=0
xcc out 0 cap_cmim w=115u l=115u
rs out hold 1k noisy=0
vo hold 0 0.55

xdut vddo 0 inp inn en g0 g1 ib_of out ota_freq

.control
set noaskquit
op

* run one noise point at 1 MHz and one at 10 kHz (plots noise1 and noise2)
noise v(out) vp lin 2 1meg 1meg 1
noise v(out) vp lin 2 10k 10k 1

set first = 1
foreach plot noise1 noise2
  setplot $plot
  if $first = 1
    set band = f1mhz
    set first = 0
  else
    set band = f10khz
  end
  let gain = onoise_spectrum / inoise_spectrum
  let total = inoise_spectrum * 1e9
  let pair = sqrt(onoise_n.xdut.xinp.nsg13_lv_nmos^2 + onoise_n.xdut.xinn.nsg13_lv_nmos^2) / gain * 1e9
  let top = sqrt(onoise_n.xdut.xtopp.nsg13_lv_pmos^2 + onoise_n.xdut.xtopn.nsg13_lv_pmos^2 + onoise_n.xdut.xrtp.nr1^2 + onoise_n.xdut.xrtn.nr1^2) / gain * 1e9
  let sink = sqrt(onoise_n.xdut.xk0s.nsg13_lv_nmos^2 + onoise_n.xdut.xk1s.nsg13_lv_nmos^2 + onoise_n.xdut.xdp.nsg13_lv_nmos^2) / gain * 1e9
  let source = sqrt(onoise_n.xdut.xk0q.nsg13_lv_nmos^2 + onoise_n.xdut.xk1q.nsg13_lv_nmos^2 + onoise_n.xdut.xdn.nsg13_lv_nmos^2 + onoise_n.xdut.xpmd.nsg13_lv_pmos^2 + onoise_n.xdut.xpmo.nsg13_lv_pmos^2) / gain * 1e9
  let boost = sqrt(onoise_n.xdut.xbp.nsg13_lv_pmos^2 + onoise_n.xdut.xbn.nsg13_lv_pmos^2 + onoise_n.xdut.xbpl.nsg13_lv_nmos^2 + onoise_n.xdut.xbnl.nsg13_lv_nmos^2) / gain * 1e9
  let rest = sqrt(abs(total^2 - pair^2 - top^2 - sink^2 - source^2 - boost^2))
  echo "noise_{$band}_nv = $&total"
  echo "pair_{$band}_nv = $&pair"
  echo "top_{$band}_nv = $&top"
  echo "sink_path_{$band}_nv = $&sink"
  echo "source_path_{$band}_nv = $&source"
  echo "boosters_{$band}_nv = $&boost"
  echo "rest_{$band}_nv = $&rest"
end
.endc
.end
