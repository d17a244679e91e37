function: 1 kHz tone through the channel in a transient from enable, fL at 100 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 en0=1 start=0
ven ens 0 pwl(0 {en0*vdd} 100u {en0*vdd} 101u {vdd})
vsig sig bath dc 0 ac 1 sin(0 0.5m 1k 2m)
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

* TRANSIENT FROM EN LOW, TONE FROM 2 MS
alterparam en0=0
reset
save v(out) v(in) v(inref)
tran 5u 6m 0 5u
linearize v(out) v(in) v(inref)
set tone_freq = 1k
set tone_from = 4m
set tone_periods = 2
set tone_signal = "v(in) - v(inref)"
benches/lib/tone
let tone_in = tone_amp*tone_valid
set tone_signal = "v(out)"
benches/lib/tone
let tone_out = tone_amp*tone_valid
if tone_in*tone_out gt 0
  let gain = 20*log10(tone_out/tone_in)
  echo "gain_db = $&gain"
end
.endc
.end
