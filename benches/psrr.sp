psrr: supply rejection at 1 kHz, vref held by its own source, fL at 100 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0
ven ens 0 dc {vdd}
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

* SIGNAL AND SUPPLY GAINS AT 1 KHZ
ac lin 1 1k 1k
let ain = abs(v(out)/(v(in) - v(inref)))
set ain = "$&ain"
alter vsig acmag=0
alter vsupply acmag=1
ac lin 1 1k 1k
let asupply = abs(v(out))
let psrr_db = 20*log10($ain/asupply)
echo "psrr_db = $&psrr_db"
.endc
.end
