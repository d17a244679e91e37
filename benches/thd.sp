thd: distortion of a 1 kHz tone sized for 0.8 Vpp at the output, fL at 1 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1 amp=0
* The tone is off until the settled point is reached: with it on, the one-second settling
* transient had to follow a 1 kHz swing with microsecond steps and crawled past its time-out.
ven ens 0 dc {en0*vdd}
vsig sig bath dc 0 ac 1 sin(0 {amp} 1k 0)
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
let at_cutoff = band_valid*(fl ge 0.5)*(fl le 2)
set at_cutoff = "$&at_cutoff"

* TONE FOR 0.8 VPP AT THE OUTPUT
ac lin 1 1k 1k
let a = 0.4/abs(v(out))
set a = "$&a"
echo "tone_v = $a"

* FIVE PERIODS FROM THE ENABLED EQUILIBRIUM, LAST THREE ANALYSED
alterparam amp=$a
reset
save v(out)
tran 1u 5m 0 2u
linearize v(out)
set tone_signal = "v(out)"
set tone_freq = 1k
set tone_from = 2m
set tone_periods = 3
benches/lib/tone
if tone_valid
  let vpp = 2*tone_amp
  echo "out_vpp = $&vpp"
  echo "thd_any_cutoff_pct = $&tone_thd_pct"
  * The figure counts only at the 1 Hz cutoff that the row names, as in the noise bench.
  if $at_cutoff eq 1
    echo "thd_pct = $&tone_thd_pct"
  else
    echo "thd: fL is not at 1 Hz, no figure"
  end
end
.endc
.end
