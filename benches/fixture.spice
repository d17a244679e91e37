* SUPPLY, REFERENCE AND BIAS
* The reference pin is decoupled, as it is on the chip. Without the capacitor ngspice stops
* with "timestep too small" at node vref when the reset gates release.
vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1k
cvref vref 0 100p
ibsrc 0 ibias dc 1u

* CONTROL PINS
* While a bench settles (start = 1), vstart holds en low for the first 0.5 ms, so the hold
* gates set xn and xp to vref (about 46 us at slow), and then en wakes the channel as a user's
* enable would. It is 0 V otherwise.
vstart ens enr pwl(0 {start*vdd} 0.5m {start*vdd} 0.501m 0)
ren enr en 10k
vtn vtns 0 {vt}
rtn vtns vtune_n 10k
vtp vtps 0 {vdd-vt}
rtp vtps vtune_p 10k
