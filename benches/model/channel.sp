channel: gain, cutoffs and input-referred noise spectrum at the enabled equilibrium, fL at 1 Hz
.include ip/channel.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1
ven ens 0 dc {en0*vdd}
vsig in vref dc 0 ac 1
vshort inref vref dc 0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TUNE AND SETTLE
set target = 1
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
benches/lib/settle
echo "settled = $settle_done"
echo "vt_v = $vtune"

* BAND
benches/lib/channel_fl
ac dec 20 0.1 10meg
let g = db(v(out)/v(in))
let gain_db = 0
let fh_hz = -1
meas ac gain_db find g at=1k
let edge = gain_db - 3
meas ac fh_hz when g=$&edge fall=last
echo "gain_db = $&gain_db"
echo "fh_hz = $&fh_hz"

* NOISE
noise v(out) vsig dec 20 0.1 30k
setplot previous
let density = inoise_spectrum
wrdata noise.dat density
noise v(out) vsig dec 20 10 5k 1
let vn_uvrms = 1e6*inoise_total
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
