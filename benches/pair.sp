pair: gate current and noise of candidate input devices at the pair's bias, 10 Hz to 5 kHz
* Each candidate carries half of the 4 uA tail, with its gate at vdd/2 and its drain
* 0.27 V lower, as in the amplifier. The drain current and the gate current are each
* read through a 0 V source, so .noise gives the channel noise and the gate shot noise.

.param wsmall=50u wchosen=100u wlarge=200u len=2u

vgate g 0 dc {vdd/2} ac 1
vdrain d 0 dc {vdd/2 - 0.27}

* 50/2
vga1 g g1 0
is1 0 s1 dc 2u
cs1 s1 0 1
vda1 d d1 0
xm1 d1 g1 s1 s1 sg13_lv_pmos w={wsmall} l={len} ng=10
hd1 od1 0 vda1 1
hg1 og1 0 vga1 1

* 100/2
vga2 g g2 0
is2 0 s2 dc 2u
cs2 s2 0 1
vda2 d d2 0
xm2 d2 g2 s2 s2 sg13_lv_pmos w={wchosen} l={len} ng=20
hd2 od2 0 vda2 1
hg2 og2 0 vga2 1

* 200/2
vga3 g g3 0
is3 0 s3 dc 2u
cs3 s3 0 1
vda3 d d3 0
xm3 d3 g3 s3 s3 sg13_lv_pmos w={wlarge} l={len} ng=40
hd3 od3 0 vda3 1
hg3 og3 0 vga3 1

.control
set num_threads=1
op
let ig1 = 1e12*i(vga1)
let ig2 = 1e12*i(vga2)
let ig3 = 1e12*i(vga3)
echo "ig_50_pa = $&ig1"
echo "ig_100_pa = $&ig2"
echo "ig_200_pa = $&ig3"

* Shot noise on C1 = 30 pF, input-referred, integrated from 10 Hz to 5 kHz:
* ign^2 / (2 pi C1)^2 * (1/10 - 1/5000) per device.
let shotgain = (1/10 - 1/5000)/(2*pi*30p)^2
set shotgain = "$&shotgain"
set sizes = ( 50 100 200 )
set index = 1
while $index le 3
  noise v(od$index) vgate dec 20 10 5k
  let vn = inoise_total
  set vn = "$&vn"
  noise v(og$index) vgate dec 20 10 5k
  let ieq = 1e12*onoise_total^2/(2*1.602e-19*(5000 - 10))
  let shot2 = onoise_total^2/(5000 - 10)*$shotgain
  let channel = 1e6*sqrt(2*($vn^2 + shot2))
  let vnu = 1e6*$vn
  echo "vn_$sizes[$index]_uvrms = $&vnu"
  echo "ieq_$sizes[$index]_pa = $&ieq"
  echo "pair_$sizes[$index]_uvrms = $&channel"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
