leakage: DC current into xn and xp at the lowest low cutoff, and the cutoff floor it sets
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0
ven ens 0 dc {vdd}
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
cload out 0 10p

* CHANNEL WITH AMMETERS ON BOTH INPUTS
xcap in inref xn xp out vref 0 caparray
xpr xnpr out xppr vref vtune_n vtune_p ibpr rst rstb vdd 0 pseudores
xota xnota xpota out ibota vdd 0 ota
xbias ibias en ibota ibpr ibwk vdd 0 bias
xwake en ibwk rst rstb vdd 0 wake
vgn xn xnota dc 0
vgp xp xpota dc 0
vprn xn xnpr dc 0
vprp xp xppr dc 0

* TEMPERATURE FOR THE THERMAL VOLTAGE
btemp celsius 0 v=temper

* Operating points start from the reset state of the high-impedance nodes, and from the
* released state of the wake one-shot, whose latch otherwise defeats gmin stepping.
.nodeset v(xn)={vdd/2} v(xp)={vdd/2} v(out)={vdd/2}
.nodeset v(ibwk)={vdd} v(xwake.sb)=0 v(xwake.s)={vdd} v(rst)=0 v(rstb)={vdd}

.control
set num_threads=1

set target = 0
* TUNE: FIRST VALID BAND FROM THE HIGHEST RESISTANCE, THEN FL = TARGET
* A valid band peaks within 1 dB of 40 dB. At high pseudo-resistance the input gate current
* saturates the pseudo-resistors and the channel has no operating point in its linear range.
* A coarse scan in 0.1 V steps finds the first valid step at or above the target, and a
* bisection between it and the step below refines the tune.
op
let vmax = v(vdd)
set vmax = "$&vmax"
set vtlo = 0
set vthi = -1
set vtnow = 0
while $vtnow le $vmax
  alterparam vt=$vtnow
  reset
  ac dec 20 0.1 100k
  let g = db(v(out)/(v(in) - v(inref)))
  let gpk = 0
  let fl = 0
  meas ac gpk max g
  let edge = gpk - 3
  meas ac fl when g=$&edge rise=1
  if abs(gpk - 40) le 1
    if fl ge $target
      set vthi = $vtnow
      break
    end
  end
  set vtlo = $vtnow
  let next = $vtnow + 0.1
  set vtnow = "$&next"
end
if $vthi lt 0
  echo "tune: no valid band with fL of $target Hz or more up to $vmax V"
  set vthi = $vtlo
else
  set k = 0
  while $k lt 7
    let mid = ($vtlo + $vthi)/2
    set mid = "$&mid"
    alterparam vt=$mid
    reset
    ac dec 20 0.1 100k
    let g = db(v(out)/(v(in) - v(inref)))
    let gpk = 0
    let fl = 0
    meas ac gpk max g
    let edge = gpk - 3
    meas ac fl when g=$&edge rise=1
    set valid = 0
    if abs(gpk - 40) le 1
      if fl ge $target
        set valid = 1
      end
    end
    if $valid eq 1
      set vthi = $mid
    else
      set vtlo = $mid
    end
    let next = $k + 1
    set k = "$&next"
  end
end
set vtune = $vthi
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

* GATE CURRENTS, PSEUDO-RESISTOR CURRENTS AND DROPS
op
let ign = 1e12*i(vgn)
let igp = 1e12*i(vgp)
let iprn = 1e12*i(vprn)
let iprp = 1e12*i(vprp)
let dropn = 1000*(v(xn) - v(out))
let dropp = 1000*(v(xp) - v(vref))
echo "ig_xn_pa = $&ign"
echo "ig_xp_pa = $&igp"
echo "ipr_xn_pa = $&iprn"
echo "ipr_xp_pa = $&iprp"
echo "drop_xn_mv = $&dropn"
echo "drop_xp_mv = $&dropp"

* Floor I / (2 pi C2 K n UT) with C2 = 300 fF, K = 4 sections and n = 1.3.
let ut = 1.380649e-23*(v(celsius) + 273.15)/1.602177e-19
let floor_n = abs(iprn)*1e-12/(2*pi*300f*4*1.3*ut)
let floor_p = abs(iprp)*1e-12/(2*pi*300f*4*1.3*ut)
echo "fl_floor_xn_hz = $&floor_n"
echo "fl_floor_xp_hz = $&floor_p"
.endc
.end
