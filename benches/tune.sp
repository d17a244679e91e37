tune: lowest and highest low cutoff that the tune pins reach within the supply
* At vt = 0 the pseudo-resistors (tens of teraohms) cannot carry the residual input current
* and the channel leaves its linear range, and near vdd the band can vanish (fL above fH).
* So each end is taken where the spare pseudo-resistor puts fL a margin beyond the limit:
* 0.7 Hz and 400 Hz. A valid channel band there with fL at most 1 Hz, and at least 300 Hz,
* shows that the pins reach the limit. Where 400 Hz lies beyond the supply, the search ends
* at vt = vdd and the figure is fL there.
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

* SPARE AT 0.7 HZ
set target = 0.7
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
benches/lib/settle
benches/lib/channel_fl
set flmin = "$&fl"
set validmin = "$&band_valid"
echo "vt_min_v = $vtune"

* SPARE AT 400 HZ
set target = 400
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
benches/lib/settle
benches/lib/channel_fl
echo "vt_max_v = $vtune"

* UPPER END ON A FINE SWEEP
set validmax = "$&band_valid"
set fine_start = 100
set fine_stop = 1k
benches/lib/fine_fl

* A cutoff counts only below a valid band.
if $validmin eq 1
  echo "fl_min_hz = $flmin"
else
  echo "tune: no valid band at the 0.7 Hz tune"
end
if $validmax eq 1 and fine_fl gt 0
  echo "fl_max_hz = $&fine_fl"
else
  echo "tune: no valid band at the 400 Hz tune"
end
.endc
.end
