* SPARE PSEUDO-RESISTOR AND C2 UNIT FOR THE TUNE SEARCH
* A deck of its own behind the corner's header, so that the search never solves the channel.
.param vt=0
vsupply vdd 0 {vdd}
vref vref 0 {vdd/2}
vtn vtune_n 0 {vt}
vtp vtune_p 0 {vdd - vt}

vspare spare vref dc 0 ac 1
xspare spare sparefar sparep vref vtune_n vtune_p sparebias 0 vdd 0 vdd vdd 0 pseudores
vsparefar sparefar vref dc 0
ispare sparebias 0 dc 100n

vcspare cspare 0 dc 0 ac 1
xcspare cspare 0 cap_cmim w=36.5u l=36.5u
