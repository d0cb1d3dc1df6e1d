xorpd output noise
.include ../blocks/xorpd.sp

vdd vdd 0 dc {vdd} ac 1

* drive the inputs statically through 1 kohm
va as 0 dc 0 ac 1
vb bs 0 dc 0
ra as a 1k noisy=0
rb bs b 1k noisy=0

xdut vdd 0 a b vlf vlc xorpd

* load vlf with ota_phase's gate and vlc with the comparator's low-pass
cgate vlf 0 50f
xrlp vlc lp 0 rppd w=1u l=828.8u
xclp lp 0 cap_cmim w=57.7u l=57.7u

.control
set noaskquit
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"

* Run one frequency at a time, so that the spectrum stays the current plot.
foreach state 0 1
  setplot const
  if $state = 1
    alter vb dc = $vhigh
  else
    alter vb dc = 0
  end
  op
  let vxo = v(xdut.xo)
  echo "driver output state $state at $&vxo V"
  foreach freq 10 100 1000
    setplot const
    let vn = -1
    noise v(vlf) va lin 1 {$freq}k {$freq}k
    let vn = onoise_spectrum * 1e9
    if vn > 0
      echo "state_{$state}_noise_{$freq}khz_nv = $&vn"
    else
      echo "state_{$state}_noise_{$freq}khz_nv = nan"
    end
  end
end

* Find the two filter poles from the transfer xo to vlf, with the driver's output
* high so that xo follows the supply's ac. 1/|H|^2 = 1 + A w^2 + B w^4 at two
* frequencies gives A = 1/p1^2 + 1/p2^2 and B = 1/(p1 p2)^2.
setplot const
alter vb dc = $vhigh
ac lin 3 0.5meg 2meg
let h2 = 1 / (mag(v(vlf) / v(xdut.xo)))^2 - 1
let w = 2 * pi * real(frequency)
let w1 = w[0]
let w2 = w[2]
let y1 = h2[0]
let y2 = h2[2]
let bb = (y2 / w2^2 - y1 / w1^2) / (w2^2 - w1^2)
let aa = y1 / w1^2 - bb * w1^2
let disc = aa^2 - 4 * bb
if disc > 0
  let q1 = (aa + sqrt(disc)) / 2
  let q2 = (aa - sqrt(disc)) / 2
  let p1 = 1 / sqrt(q1) / (2 * pi) / 1e6
  let p2 = 1 / sqrt(q2) / (2 * pi) / 1e6
  echo "rc_pole1_mhz = $&p1"
  echo "rc_pole2_mhz = $&p2"
else
  echo "rc_pole1_mhz = nan"
  echo "rc_pole2_mhz = nan"
end
.endc
.end
