ac: midband gain and upper cutoff at the enabled equilibrium, fL at 1 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice
.include benches/spare.spice

.param vt=0 boost=0 en0=1
ven ens 0 dc {en0*vdd}
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p


* WAKE TIMER BOOST
* Only while the bench settles (boost = 1): trips the timer at once. Open circuit otherwise.
iboost 0 xdut.ibwk dc {boost*1u}
.control
set num_threads=1

* TUNE AND SETTLE
set target = 1
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
set settle_boost
benches/lib/settle
alter vspare acmag=0
benches/lib/channel_fl

* GAIN AND UPPER CUTOFF
ac dec 20 0.1 10meg
let g = db(v(out)/(v(in) - v(inref)))
* No preset values: a failed measure must stop the run, not leave a figure behind.
meas ac gain_db find g at=1k
let edge = gain_db - 3
meas ac fh_hz when g=$&edge fall=last

* OPERATING POINT CHECK
set driftnodes = ( out xdut.xn xdut.xp xdut.gr )
benches/lib/op_drift
.endc
.end
