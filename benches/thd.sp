thd: distortion of a 1 kHz tone sized for 0.8 Vpp at the output, fL at 1 Hz or the lowest reachable
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 en0=1 amp=4m
ven ens 0 pwl(0 {en0*vdd} 100u {en0*vdd} 101u {vdd})
vsig sig bath dc 0 ac 1 sin(0 {amp} 1k 2m)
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

set target = 1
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

* TONE FOR 0.8 VPP AT THE OUTPUT
ac lin 1 1k 1k
let a = 0.4/abs(v(out))
set a = "$&a"
echo "tone_v = $a"

* FIVE PERIODS AFTER SETTLING, LAST TWO ANALYSED
alterparam amp=$a
alterparam en0=0
reset
save v(out)
tran 1u 7m 0 2u
linearize v(out)
let t = time
let w = (t ge 5m) * (t lt 7m)
let n = mean(w)
let tm = mean(w*t)/n
let vo = v(out)
let om = mean(w*vo)/n
let so = mean(w*(t - tm)*(vo - om))/mean(w*(t - tm)*(t - tm))
let vod = vo - om - so*(t - tm)
let ph = 2*pi*1k*t
let h1 = 2*sqrt(mean(w*vod*sin(ph))^2 + mean(w*vod*cos(ph))^2)/n
let hsum = 0
let harmonic = 2
while harmonic le 9
  let hk = 2*sqrt(mean(w*vod*sin(harmonic*ph))^2 + mean(w*vod*cos(harmonic*ph))^2)/n
  let hsum = hsum + hk^2
  let harmonic = harmonic + 1
end
let vpp = 2*h1
let thd_pct = 100*sqrt(hsum)/h1
echo "out_vpp = $&vpp"
echo "thd_pct = $&thd_pct"
.endc
.end
