wake curve: out from en low through the wake and release, fL at 100 Hz, against the settled enabled value
* The transient runs 1 ms with en low and 6 ms enabled, as the first wake of the wake bench.
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1
* With en0 = 1 en stays high throughout, as the settling transient needs.
ven ens 0 pwl(0 {en0*vdd} 1m {en0*vdd} 1.001m {vdd})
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

* TUNE
set target = 100
benches/lib/tune_spare
alterparam vt=$vtune

* WAKE FROM EN LOW
* On the bench as loaded, before any settled circuit with its nodesets. A transient that
* stopped writes no curve.
alterparam en0=0
reset
save v(out) v(en) v(xdut.rst) v(xdut.rstb) v(xdut.xn) v(xdut.xp)
tran 5u 7m 0 10u
let tend = time[length(time) - 1]
if tend ge 6.99e-3
  let out_v = v(out)
  let en_v = v(en)
  let rst_v = v(xdut.rst)
  let rstb_v = v(xdut.rstb)
  let xn_v = v(xdut.xn)
  let xp_v = v(xdut.xp)
  wrdata wake.txt out_v en_v rst_v rstb_v xn_v xp_v
else
  echo "wake: the transient stopped at $&tend s, no curve"
end

* STEADY ENABLED VALUE
alterparam en0=1
reset
set settle_time = 1
set settle_step = 10m
benches/lib/settle
benches/lib/channel_fl
set fl = "$&fl"
set valid = "$&band_valid"
op
let vsteady = v(out)
set vsteady = "$&vsteady"
if $valid eq 1
  setplot new
  let out_v = vector(1)
  let fl_hz = vector(1)
  let vt_v = vector(1)
  setscale out_v
  let out_v[0] = $vsteady
  let fl_hz[0] = $fl
  let vt_v[0] = $vtune
  wrdata wake_steady.txt fl_hz vt_v
else
  echo "wake: no valid band at the 100 Hz tune, no steady value"
end
.endc
.end
