tune_spare: spare pseudo-resistor at tt, behind a corner header written from the kit's files
* CORNER HEADER
* tune_spare copies these lines, up to cells.spice, in front of the spare. The options are
* those of the channel's configuration.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4 abstol=1e-12 gmin=1e-15 rshunt=1e15
.temp 27
.param vdd=1.2
.include cells.spice

* IDEAL AMPLIFIER AROUND THE SPARE
* The gain is C1/C2 and the lower -3 dB point is 1/(2 pi R C2), with the pseudo-resistor
* between out and xn as in the channel.
.param vt=0
vsupply vdd 0 {vdd}
vref vref 0 {vdd/2}
vtn vtune_n 0 {vt}
vtp vtune_p 0 {vdd - vt}
ibias bias 0 dc 100n
vin in vref dc 0 ac 1
c1 in xn 200p
eamp out vref vref xn 1e5
xc2 out xn cap_cmim w=36.5u l=36.5u
xpr xn out xp vref vtune_n vtune_p bias 0 vdd 0 vdd vdd 0 pseudores

.control
* The kit's .spiceinit loads these, and ngspice reads it only from the folder or HOME.
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

echo "spare case high"
set target = 100
benches/lib/tune_spare

echo "spare case low"
set target = 10
benches/lib/tune_spare

* BAND AT THE LOW TUNE
alterparam vt = $vtune
reset
ac dec 50 0.1 1k
let gain = abs(v(out)/v(in))
meas ac band_gain max gain
let edge = band_gain/sqrt(2)
meas ac band_fl when gain=$&edge rise=1
echo "band_fl_hz = $&band_fl"
echo "band_gain = $&band_gain"

echo "spare case none"
unset target
benches/lib/tune_spare
.endc
.end
