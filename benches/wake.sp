wake: output departure from its steady enabled value from 1 ms after each enable, fL at 100 Hz
* Two wakes: 6 ms enabled, 1 ms disabled, 4 ms enabled. The record is shorter than the
* plan's 20 ms so that 30 mismatch samples fit in CI.
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 en0=1
ven ens 0 pwl(0 {en0*vdd} 100u {en0*vdd} 101u {vdd} 6.1m {vdd} 6.101m 0 7.1m 0 7.101m {vdd})
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

* SPARE PSEUDO-RESISTOR FOR THE TUNE SEARCH
vspare spare vref dc 0 ac 1
xspare spare vref sparep vref vtune_n vtune_p sparebias 0 vdd vdd 0 pseudores
ispare sparebias 0 dc 100n

* Operating points start from the reset state of the high-impedance nodes, and from the
* released state of the wake one-shot, whose latch otherwise defeats gmin stepping.
.nodeset v(xdut.xn)={vdd/2} v(xdut.xp)={vdd/2} v(out)={vdd/2}
.nodeset v(xdut.ibwk)={vdd} v(xdut.xwake.sb)=0 v(xdut.xwake.s)={vdd} v(xdut.rst)=0 v(xdut.rstb)={vdd}

.control
set num_threads=1

set target = 100
* TUNE FOR FL = TARGET ON A SPARE PSEUDO-RESISTOR
* Bisection on the spare's small-signal resistance at 1 mHz against 1/(2 pi fL C2), C2 = 300 fF.
* The spare carries no gate current, so this is the tune as designed.
op
let vmax = v(vdd)
set vmax = "$&vmax"
let rtarget = 1/(2*pi*$target*300f)
set rtarget = "$&rtarget"
set vtlo = 0
set vthi = $vmax
set k = 0
while $k lt 16
  let mid = ($vtlo + $vthi)/2
  set mid = "$&mid"
  alterparam vt=$mid
  reset
  ac lin 1 1m 1m
  let rspare = -1/real(i(vspare))
  if rspare gt $rtarget
    set vtlo = $mid
  else
    set vthi = $mid
  end
  let next = $k + 1
  set k = "$&next"
end
let vtune = ($vtlo + $vthi)/2
set vtune = "$&vtune"
alterparam vt=$vtune
reset
ac dec 20 0.1 100k
let g = db(v(out)/(v(in) - v(inref)))
let gpk = 0
let fl = 0
meas ac gpk max g
let edge = gpk - 3
meas ac fl when g=$&edge rise=1
echo "vt_v = $vtune"
echo "fl_hz = $&fl"
echo "band_peak_db = $&gpk"
alter vspare acmag=0

* STEADY ENABLED VALUE
op
let vsteady = v(out)
set vsteady = "$&vsteady"
echo "out_steady_v = $vsteady"
let vhalf = v(vdd)/2
set vhalf = "$&vhalf"

* TWO WAKES FROM EN LOW
alterparam en0=0
reset
save v(out) v(xdut.xn) v(xdut.xp) v(xdut.rst) v(vref)
tran 5u 11.1m 0 5u
meas tran trel when v(xdut.rst)=$vhalf fall=1
let tq = trel - 1u
meas tran xnq find v(xdut.xn) at=$&tq
meas tran oq find v(out) at=$&tq
meas tran xpq find v(xdut.xp) at=$&tq
meas tran rq find v(vref) at=$&tq
let xn_err_mv = 1000*(xnq - oq)
let xp_err_mv = 1000*(xpq - rq)
let pulse_us = (trel - 100u)*1e6
echo "pulse_us = $&pulse_us"
echo "xn_err_mv = $&xn_err_mv"
echo "xp_err_mv = $&xp_err_mv"
meas tran hi1 max v(out) from=1.1m to=6.1m
meas tran lo1 min v(out) from=1.1m to=6.1m
meas tran hi2 max v(out) from=8.1m to=11.1m
meas tran lo2 min v(out) from=8.1m to=11.1m
let a1 = abs(hi1 - $vsteady)
let b1 = abs(lo1 - $vsteady)
let d1 = 500*(a1 + b1 + abs(a1 - b1))
let a2 = abs(hi2 - $vsteady)
let b2 = abs(lo2 - $vsteady)
let d2 = 500*(a2 + b2 + abs(a2 - b2))
echo "residue_first_mv = $&d1"
echo "residue_second_mv = $&d2"
let det = 0.5*(d1 + d2 + abs(d1 - d2))
let residue_mv = det
echo "residue_mv = $&residue_mv"
.endc
.end
