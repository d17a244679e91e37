thd: distortion of a 1 kHz tone sized for 0.8 Vpp at the output, fL at 1 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1 amp=4m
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

* FIVE PERIODS FROM THE ENABLED EQUILIBRIUM, LAST TWO ANALYSED
alterparam amp=$a
reset
save v(out)
tran 1u 5m 0 2u
linearize v(out)
let t = time
let w = (t ge 3m) * (t lt 5m)
let n = mean(w)
let tm = mean(w*t)/n
let vo = v(out)
let om = mean(w*vo)/n
let so = mean(w*(t - tm)*(vo - om))/mean(w*(t - tm)*(t - tm))
let vod = vo - om - so*(t - tm)
let ph = 2*pi*1k*t
let h1 = 2*sqrt(mean(w*vod*sin(ph))^2 + mean(w*vod*cos(ph))^2)/n
let hsum = 0
let harmonic = 2
while harmonic le 9
  let hk = 2*sqrt(mean(w*vod*sin(harmonic*ph))^2 + mean(w*vod*cos(harmonic*ph))^2)/n
  let hsum = hsum + hk^2
  let harmonic = harmonic + 1
end
let vpp = 2*h1
let thd_pct = 100*sqrt(hsum)/h1
echo "out_vpp = $&vpp"
echo "thd_any_cutoff_pct = $&thd_pct"
* The figure counts only at the 1 Hz cutoff that the row names, as in the noise bench.
if $at_cutoff eq 1
  echo "thd_pct = $&thd_pct"
else
  echo "thd: fL is not at 1 Hz, no figure"
end
.endc
.end
