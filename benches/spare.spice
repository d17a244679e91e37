* SPARE PSEUDO-RESISTOR AND C2 UNIT FOR THE TUNE SEARCH
* Bench parts on their own supply, outside the channel.
vspare spare vref dc 0 ac 1
xspare spare vref sparep vref vtune_n vtune_p sparebias 0 vddspare 0 vddspare vddspare 0 pseudores
vsparesupply vddspare 0 {vdd}
ispare sparebias 0 dc 100n
vcspare cspare 0 dc 0 ac 1
xcspare cspare 0 cap_cmim w=36.5u l=36.5u
