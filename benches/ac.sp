ac: midband gain and upper cutoff at the enabled equilibrium, fL at 1 Hz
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
set target = 1
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
benches/lib/settle
benches/lib/channel_fl

* GAIN AND UPPER CUTOFF
* Only below a valid band: a point that is not the enabled equilibrium gives no figure.
set valid = "$&band_valid"
ac dec 20 0.1 10meg
let g = db(v(out)/(v(in) - v(inref)))
* No preset values: a failed measure must stop the run, not leave a figure behind.
meas ac gain_any_band_db find g at=1k
let edge = gain_any_band_db - 3
meas ac fh_any_band_hz when g=$&edge fall=last
if $valid eq 1
  echo "gain_db = $&gain_any_band_db"
  echo "fh_hz = $&fh_any_band_hz"
else
  echo "ac: no valid band, no figure"
end

* OPERATING POINT CHECK
set driftnodes = ( out xdut.xn xdut.xp xdut.gr )
benches/lib/op_drift
.endc
.end
