wake_pulse: one-shot pulse from enable, release skew of rst and rstb, and their swing past the rails at the trip
.include ip/wake.spice
.include ip/pseudores.spice

* ENABLE AND TIMER CURRENT
vsupply vdd 0 {vdd}
vens ens 0 pwl(0 0 100u 0 101u {vdd})
ren ens en 10k
iwake vdd ibwk dc 5n
itrip ibtrip 0 dc 100n
xdut en ibwk ibtrip vref rst rstb sleep sleepb vdd 0 wake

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
save v(en) v(rst) v(rstb) v(vdd)
tran 0.1u 1m 0 5u
let tend = time[length(time) - 1]
if tend ge 0.999e-3
  set release_from = 100u
  benches/lib/release
else
  echo "wake_pulse: the transient stopped at $&tend s, no figure"
end
.endc
.end
