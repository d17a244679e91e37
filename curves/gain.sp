gain curve: channel gain from 0.1 Hz to 100 kHz at the settled point of four tunes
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
set wr_singlescale
set wr_vecnames

* ONE SETTLED POINT A TUNE
* The spare puts fL at each target. A curve is written only below a valid band, and every
* point's tune, fL and validity go to gain_points.txt.
set targets = ( )
set tunes = ( )
set cutoffs = ( )
set valids = ( )
foreach target 1 10 100 300
  benches/lib/tune_spare
  set settle_time = 1
  set settle_step = 10m
  benches/lib/settle
  benches/lib/channel_fl
  if band_valid eq 1
    wrdata gain_{$target}.txt g
  else
    echo "gain: no valid band at the $target Hz tune, no curve"
  end
  set targets = ( $targets $target )
  set tunes = ( $tunes $vtune )
  set cutoffs = ( $cutoffs $&fl )
  set valids = ( $valids $&band_valid )
end

* POINTS
setplot new
let target_hz = vector(4)
let vt_v = vector(4)
let fl_hz = vector(4)
let valid = vector(4)
setscale target_hz
let k = 0
foreach value $targets
  let target_hz[k] = $value
  let k = k + 1
end
let k = 0
foreach value $tunes
  let vt_v[k] = $value
  let k = k + 1
end
let k = 0
foreach value $cutoffs
  let fl_hz[k] = $value
  let k = k + 1
end
let k = 0
foreach value $valids
  let valid[k] = $value
  let k = k + 1
end
wrdata gain_points.txt vt_v fl_hz valid
.endc
.end
