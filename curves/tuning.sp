tuning curve: fL against vt, from the spare pseudo-resistor and from the channel at settled tunes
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

* SPARE SWEEP
* The spare deck of benches/lib/tune_spare, read the same way: transfer resistance at 1 mHz
* from the far end, fL = 1/(2 pi R C2) with C2 from the spare unit. It has no input gate
* current, so this is the tune as designed. Every ac run makes a new plot, so the sweep keeps
* its values in set variables. Below the knee of the curve the spare's operating point may not
* converge in DC, and ngspice then takes its transient fallback; each point is announced in the
* log, so that scripts/curves.py can leave out the points that fell back.
shell sh -c "sed -n -e '1,/^[.]include cells[.]spice/p' run.sp > spare.sp && echo .include benches/spare.spice >> spare.sp && echo .end >> spare.sp"
source spare.sp
op
let vmax = v(vdd)
set vmax = "$&vmax"
ac lin 1 1m 1m
let c2 = abs(imag(i(vcspare)))/(2*pi*1m)
set c2 = "$&c2"
set steps = 120
set spare_tunes = ( )
set spare_cutoffs = ( )
set k = 0
while $k le $steps
  let tune = $vmax*$k/$steps
  let tunep = $vmax - tune
  set tune = "$&tune"
  alter vtn dc = $tune
  alter vtp dc = $&tunep
  echo "spare point $k"
  ac lin 1 1m 1m
  let cutoff = real(i(vsparefar))/(2*pi*$c2)
  set spare_tunes = ( $spare_tunes $tune )
  set spare_cutoffs = ( $spare_cutoffs $&cutoff )
  let next = $k + 1
  set k = "$&next"
end
echo "spare sweep done"
remcirc

* CHANNEL AT SETTLED TUNES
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
  set targets = ( $targets $target )
  set tunes = ( $tunes $vtune )
  set cutoffs = ( $cutoffs $&fl )
  set valids = ( $valids $&band_valid )
end

* WRITE
setplot new
let vt_v = vector($steps + 1)
let fl_hz = vector($steps + 1)
setscale vt_v
let k = 0
foreach value $spare_tunes
  let vt_v[k] = $value
  let k = k + 1
end
let k = 0
foreach value $spare_cutoffs
  let fl_hz[k] = $value
  let k = k + 1
end
wrdata tuning_spare.txt fl_hz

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
wrdata tuning_channel.txt vt_v fl_hz valid
.endc
.end
