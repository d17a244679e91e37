bias_mirror: output currents of the bias block with en high, and their leakage with en low
.include ip/bias.spice

.param enable=1
vsupply vdd 0 {vdd}
vens ens 0 {enable*vdd}
ren ens en 10k
iin 0 ibias dc 1u
xdut ibias en ibota ibpr iblc ibwk vdd 0 bias

* OUTPUTS HELD AT MID-SUPPLY
vota ibota 0 {vdd/2}
vpr ibpr 0 {vdd/2}
vlc iblc 0 {vdd/2}
vwk ibwk 0 {vdd/2}

.control
set num_threads=1

* EN HIGH
* The NMOS outputs sink current from their pins and the wake output sources it.
op
let ibota_ua = -i(vota)*1e6
let ibpr_na = -i(vpr)*1e9
let iblc_na = -i(vlc)*1e9
let ibwk_na = i(vwk)*1e9
echo "ibota_ua = $&ibota_ua"
echo "ibpr_na = $&ibpr_na"
echo "iblc_na = $&iblc_na"
echo "ibwk_na = $&ibwk_na"
destroy all

* EN LOW
alterparam enable=0
reset
op
let off_ibota_pa = -i(vota)*1e12
let off_ibpr_pa = -i(vpr)*1e12
let off_iblc_pa = -i(vlc)*1e12
let off_ibwk_pa = i(vwk)*1e12
echo "off_ibota_pa = $&off_ibota_pa"
echo "off_ibpr_pa = $&off_ibpr_pa"
echo "off_iblc_pa = $&off_iblc_pa"
echo "off_ibwk_pa = $&off_ibwk_pa"
.endc
.end
