psrr: supply rejection at 1 kHz, vref held by its own source, fL at 100 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1
ven ens 0 dc {en0*vdd}
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

.control
set num_threads=1

* TUNE AND SETTLE
set target = 100
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
benches/lib/settle
benches/lib/channel_fl

* SIGNAL AND SUPPLY GAINS AT 1 KHZ
ac lin 1 1k 1k
let ain = abs(v(out)/(v(in) - v(inref)))
set ain = "$&ain"
alter vsig acmag=0
alter vsupply acmag=1
ac lin 1 1k 1k
let asupply = abs(v(out))
let psrr_db = 20*log10($ain/asupply)
echo "psrr_db = $&psrr_db"

* OPERATING POINT CHECK
set driftnodes = ( out xdut.xn xdut.xp xdut.gr )
benches/lib/op_drift
.endc
.end
