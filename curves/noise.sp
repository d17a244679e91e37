noise curve: input-referred noise density from 0.1 Hz to 20 kHz, inputs AC-grounded, fL at 1 Hz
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
benches/lib/channel_fl
let at_cutoff = band_valid*(fl ge 0.5)*(fl le 2)
set at_cutoff = "$&at_cutoff"
set fl = "$&fl"

* SPECTRUM
* The analysis leaves its totals as the current plot and the spectra in the one before. They
* are written only at the cutoff that the curve names, so a point off the equilibrium leaves
* no file behind.
noise v(out) vsig dec 20 0.1 20k 1
if $at_cutoff eq 1
  setplot previous
  wrdata noise.txt inoise_spectrum onoise_spectrum
  setplot new
  let fl_hz = vector(1)
  let fl_hz[0] = $fl
  let vt_v = vector(1)
  let vt_v[0] = $vtune
  wrdata noise_point.txt fl_hz vt_v
else
  echo "noise: fL is not at 1 Hz, no curve"
end
.endc
.end
