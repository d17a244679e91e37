bias_mirror: output currents of the bias block with en high, and their leakage with en low
.include ip/bias.spice

.param enable=1
vsupply vdd 0 {vdd}
vens ens 0 {enable*vdd}
ren ens en 10k
iin 0 ibias dc 1u
xdut ibias en ibota ibpr iblc ibwk ibtrip vdd 0 bias

* OUTPUTS HELD AT MID-SUPPLY
vota ibota 0 {vdd/2}
vpr ibpr 0 {vdd/2}
vlc iblc 0 {vdd/2}
vwk ibwk 0 {vdd/2}
vtr ibtrip 0 {vdd/2}

.control
set num_threads=1

* EN HIGH
* The NMOS outputs sink current from their pins and the wake output sources it.
op
set ammeters = ( ibota_ua vota -1e6 ibpr_na vpr -1e9 iblc_na vlc -1e9 ibwk_na vwk 1e9 ibtrip_na vtr -1e9 )
benches/lib/ammeters
destroy all

* EN LOW
alterparam enable=0
reset
op
set ammeters = ( off_ibota_pa vota -1e12 off_ibpr_pa vpr -1e12 off_iblc_pa vlc -1e12 off_ibwk_pa vwk 1e12 off_ibtrip_pa vtr -1e12 )
benches/lib/ammeters
.endc
.end
