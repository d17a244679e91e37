tune: low cutoff swept from the highest pseudo-resistance upward in 25 mV steps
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
op
let vmax = v(vdd)
set vmax = "$&vmax"
set flmin = -1
set flmax = -1
set vtmin = -1
set vtmax = -1
set last = 0
set vtnow = 0
set steps = 0

* SWEEP
* Steps below the first valid band (peak within 1 dB of 40 dB) are passed over: there the
* input gate current saturates the pseudo-resistors. Once the span has begun, it ends at the
* first fL of 300 Hz or more, at a lost band, or where fL falls below the previous step's.
while $vtnow le $vmax
  alterparam vt=$vtnow
  reset
  ac dec 20 0.01 1meg
  let g = db(v(out)/(v(in) - v(inref)))
  let gpk = 0
  let fl = 0
  meas ac gpk max g
  let edge = gpk - 3
  meas ac fl when g=$&edge rise=1
  if abs(gpk - 40) le 1
    if $flmin lt 0
      set flmin = "$&fl"
      set vtmin = $vtnow
    else
      if fl lt $last
        echo "tune stop: fL fell to $&fl Hz at vt = $vtnow V"
        break
      end
    end
    set last = "$&fl"
    set flmax = "$&fl"
    set vtmax = $vtnow
    let next = $steps + 1
    set steps = "$&next"
    if fl ge 300
      break
    end
  else
    if $flmin ge 0
      echo "tune stop: band peak $&gpk dB at vt = $vtnow V"
      break
    end
  end
  let next = $vtnow + 0.025
  set vtnow = "$&next"
end
echo "fl_min_hz = $flmin"
echo "fl_max_hz = $flmax"
echo "vt_min_v = $vtmin"
echo "vt_max_v = $vtmax"
echo "tune_steps = $steps"
.endc
.end
