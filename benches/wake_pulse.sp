wake_pulse: one-shot pulse from enable, release skew of rst and rstb, and their swing past the rails at the trip
.include ip/wake.spice
.include ip/pseudores.spice

* ENABLE AND TIMER CURRENT
vsupply vdd 0 {vdd}
vens ens 0 pwl(0 0 100u 0 101u {vdd})
ren ens en 10k
iwake vdd ibwk dc 5n
xdut en ibwk rst rstb sleep sleepb vdd 0 wake

* LOAD
* The pseudo-resistor block at the 100 Hz tune of tt, with the channel's wire loads.
vref vref 0 {vdd/2}
vxn xn 0 {vdd/2}
vout out 0 {vdd/2}
vxp xp 0 {vdd/2}
vtn vtune_n 0 0.7
vtp vtune_p 0 {vdd-0.7}
ipr ib 0 dc 100n
xpr xn out xp vref vtune_n vtune_p ib rst rstb sleep sleepb vdd 0 pseudores
xwrst rst 0 cparasitic c=6f
xwrstb rstb 0 cparasitic c=6f
xwslp sleep 0 cparasitic c=6f
xwslpb sleepb 0 cparasitic c=6f

.control
set num_threads=1

* EN LOW AT T = 0, THEN ONE WAKE
* 2 us steps through the trip, as in the channel benches.
save v(en) v(rst) v(rstb) v(vdd)
tran 0.1u 1m 0 2u
let tend = time[length(time) - 1]
if tend ge 0.999e-3
  let supply = v(vdd)[0]
  let vhalf = supply/2
  set vhalf = "$&vhalf"
  let ten = 0
  meas tran ten when v(en)=$vhalf rise=1
  let trel = 0
  meas tran trel when v(rst)=$vhalf fall=1
  let trelb = 0
  meas tran trelb when v(rstb)=$vhalf rise=1
  let pulse_us = (trel - ten)*1e6
  let skew_us = (trelb - trel)*1e6
  echo "pulse_us = $&pulse_us"
  echo "skew_us = $&skew_us"

  * SWING PAST THE RAILS
  * Positive values are past the rail, from the enable edge to the end of the record.
  meas tran rst_max max v(rst) from=100u to=1m
  meas tran rst_min min v(rst) from=100u to=1m
  meas tran rstb_max max v(rstb) from=100u to=1m
  meas tran rstb_min min v(rstb) from=100u to=1m
  let rst_above_mv = (rst_max - supply)*1e3
  let rst_below_mv = -rst_min*1e3
  let rstb_above_mv = (rstb_max - supply)*1e3
  let rstb_below_mv = -rstb_min*1e3
  echo "rst_above_mv = $&rst_above_mv"
  echo "rst_below_mv = $&rst_below_mv"
  echo "rstb_above_mv = $&rstb_above_mv"
  echo "rstb_below_mv = $&rstb_below_mv"

  * STATES BEFORE THE EDGE AND AT THE END
  meas tran rst_start_v find v(rst) at=99u
  meas tran rstb_start_v find v(rstb) at=99u
  let rst_end_v = v(rst)[length(time) - 1]
  let rstb_end_v = v(rstb)[length(time) - 1]
  echo "rst_end_v = $&rst_end_v"
  echo "rstb_end_v = $&rstb_end_v"
else
  echo "wake_pulse: the transient stopped at $&tend s, no figure"
end
.endc
.end
