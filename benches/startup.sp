startup: supply ramped from zero, then enable; the replica's gate at release and the output departure
* vdd rises from 0 in 100 us with en low. en rises at 1 ms, falls at 7 ms and rises again at
* 107 ms. The departure is taken from 1 ms after each rising edge to the end of its window,
* against the enabled operating point. fL is at 100 Hz.
.include ip/channel.spice
.include benches/electrode.spice

.param vt=0 start=0 en0=1 ramp=1
vsupply vdd 0 pwl(0 {(1 - ramp)*vdd} 100u {vdd})
vrefsrc vrefs 0 pwl(0 {(1 - ramp)*vdd/2} 100u {vdd/2})
rref vrefs vref 1k
cvref vref 0 100p
ibsrc 0 ibias dc 1u
ven ens 0 pwl(0 {en0*(1 - ramp)*vdd} 1m {en0*(1 - ramp)*vdd} 1.001m {vdd} 7m {vdd} 7.001m {(1 - ramp)*vdd} 107m {(1 - ramp)*vdd} 107.001m {vdd})
* As in the fixture: while the bench settles (start = 1), en is low for the first 0.5 ms.
vstart ens enr pwl(0 {start*vdd} 0.5m {start*vdd} 0.501m 0)
ren enr en 10k
vtn vtns 0 {vt}
rtn vtns vtune_n 10k
etp vtps 0 vol='v(vdd) - v(vtns)'
rtp vtps vtune_p 10k

vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

.control
set num_threads=1

* TUNE AND STEADY ENABLED VALUE, SUPPLY AND ENABLE AT THEIR FINAL LEVELS
set target = 100
benches/lib/tune_spare
alterparam vt=$vtune
alterparam ramp=0
reset
set settle_params = ( ramp=0 )
set settle_time = 1
set settle_step = 10m
benches/lib/settle
unset settle_params
op
let vsteady = v(out)
set vsteady = "$&vsteady"
echo "out_steady_v = $vsteady"

* RAMP, WAKE, SLEEP AND WAKE AGAIN
* A fresh copy of the bench, without the settled circuit's nodesets and shunt.
shell sh -c "sed -n -e /^[.]control/q -e p run.sp > ramp.sp && echo .end >> ramp.sp"
source ramp.sp
alterparam vt=$vtune
reset
save v(out) v(xdut.rst) v(xdut.gr) v(xdut.xn) v(xdut.xp) v(vdd)
tran 10u 112m 0 20u
* A transient that stopped gives no figure: the measures would read their presets.
let tend = time[length(time) - 1]
if tend ge 111.9e-3
  let vhalf = v(vdd)[length(v(vdd)) - 1]/2
  set vhalf = "$&vhalf"
  let trel = 0
  meas tran trel when v(xdut.rst)=$vhalf fall=1
  let tq = trel - 1u
  * The replica takes the tail from the pair when gr lies below the inputs. The extracted OTA
  * keeps no device names, so its gate against the mean input stands in for the tail share.
  meas tran grq find v(xdut.gr) at=$&tq
  meas tran xnq find v(xdut.xn) at=$&tq
  meas tran xpq find v(xdut.xp) at=$&tq
  let gr_offset_mv = 1000*(grq - (xnq + xpq)/2)
  echo "gr_offset_mv = $&gr_offset_mv"
  meas tran hi1 max v(out) from=2m to=7m
  meas tran lo1 min v(out) from=2m to=7m
  meas tran hi2 max v(out) from=108m to=112m
  meas tran lo2 min v(out) from=108m to=112m
  let a1 = abs(hi1 - $vsteady)
  let b1 = abs(lo1 - $vsteady)
  let d1 = 500*(a1 + b1 + abs(a1 - b1))
  let a2 = abs(hi2 - $vsteady)
  let b2 = abs(lo2 - $vsteady)
  let d2 = 500*(a2 + b2 + abs(a2 - b2))
  echo "residue_ramp_mv = $&d1"
  echo "residue_late_mv = $&d2"
  let residue_mv = 0.5*(d1 + d2 + abs(d1 - d2))
  echo "residue_mv = $&residue_mv"
else
  echo "startup: the transient stopped at $&tend s, no figure"
end
.endc
.end
