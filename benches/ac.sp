ac: midband gain and upper cutoff at the lowest low cutoff the tune reaches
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

* Operating points start from the reset state of the high-impedance nodes, and from the
* released state of the wake one-shot, whose latch otherwise defeats gmin stepping.
.nodeset v(xdut.xn)={vdd/2} v(xdut.xp)={vdd/2} v(out)={vdd/2}
.nodeset v(xdut.ibwk)={vdd} v(xdut.xwake.sb)=0 v(xdut.xwake.s)={vdd} v(xdut.rst)=0 v(xdut.rstb)={vdd}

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

* GAIN AND UPPER CUTOFF
ac dec 20 0.1 10meg
let g = db(v(out)/(v(in) - v(inref)))
meas ac gain_db find g at=1k
let edge = gain_db - 3
meas ac fh_hz when g=$&edge fall=last
.endc
.end
