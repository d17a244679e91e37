noise: input-referred noise from 10 Hz to 5 kHz, inputs AC-grounded, fL at 1 Hz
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

* TUNE AND SETTLE
set target = 1
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
benches/lib/settle
benches/lib/channel_fl
let at_cutoff = band_valid*(fl ge 0.5)*(fl le 2)
set at_cutoff = "$&at_cutoff"

* NOISE
* The group shares need the schematic's device names, which the extracted blocks do not
* keep; they come from block runs and are given in the design notes.
* The figure counts only at the cutoff that the row names: a valid band with fL within a
* factor of two of 1 Hz.
noise v(out) vsig dec 20 10 5k 1
let vn = inoise_total*1e6
echo "vn_any_cutoff_uvrms = $&vn"
if $at_cutoff eq 1
  echo "vn_uvrms = $&vn"
else
  echo "noise: fL is not at 1 Hz, no figure"
end

* OPERATING POINT CHECK
set driftnodes = ( out xdut.xn xdut.xp xdut.gr )
benches/lib/op_drift
.endc
.end
