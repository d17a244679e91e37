supply: mean vdd current over 1 ms, 10 ms after enable, fL at 100 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 en0=1 start=0
ven ens 0 pwl(0 {en0*vdd} 100u {en0*vdd} 101u {vdd})
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

.control
set num_threads=1

set target = 100
benches/lib/tune_spare
alterparam vt=$vtune

* TRANSIENT FROM EN LOW
alterparam en0=0
reset
save i(vsupply)
tran 5u 11.1m 0 10u
meas tran iavg avg i(vsupply) from=10.1m to=11.1m
let idd_ua = -1e6*iavg
echo "idd_ua = $&idd_ua"
.endc
.end
