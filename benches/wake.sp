wake: output departure from its steady enabled value from 1 ms after each enable, fL at 100 Hz
* Two wakes: 1 ms disabled, 6 ms enabled, 1 ms disabled, 4 ms enabled. The record is shorter
* than 20 ms so that 30 mismatch samples fit in CI. The disabled channel does not converge in
* DC either, so the transient starts from ngspice's 10 us fallback; the first millisecond with
* en low lets the hold gates settle the inputs (about 46 us at slow) before the first wake.
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1 hold=0 gfac=0 afac=0
* With en0 = 1 en stays high throughout, as the settling transient needs.
ven ens 0 pwl(0 {en0*vdd} 1m {en0*vdd} 1.001m {vdd} 7m {vdd} 7.001m {en0*vdd} 8m {en0*vdd} 8.001m {vdd})
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

* RESET-STATE HOLD FOR THE SAMPLED NOISE
* With hold = 1 this sink keeps the wake timer low, so the channel sits enabled with the
* reset gates on, as during the pulse. It is an open circuit in the transient.
ihold xdut.ibwk 0 dc {hold*50n}

* NOISE FROZEN AT RELEASE
* When the reset gates open, each input keeps its charge, (C1 + C2 + Cin) v(x) - C1 v(pin)
* - C2 v(top of C2), and the output settles to vref plus the difference of the two charges over
* C2. The noise frozen is that of the charges: with G = (C1 + C2 + Cin)/C2 and A = C1/C2, it
* is G (v(xn) - v(xp)) - A (v(in) - v(inref)) - (v(out) - v(vref)). The input pins' own noise
* is not frozen: it goes on after the release as the channel's input noise, which the noise
* row holds. A is the band peak at 100 Hz and G is taken as 1 + A. The sources exist only for
* the noise analysis (gfac > 0): in the transients a chain of ideal sources on nodes with only
* the 1e15 Ohm shunts was near singular, read currents of kA, and slowed the settling to a crawl;
* as a behavioural source the output had stopped the transient at the release. The loads give
* the sources' currents a value and add no noise at the outputs, which the sources hold.
.if (gfac > 0)
esampledin sampledin 0 xdut.xn xdut.xp {gfac}
esampledpin sampledpin sampledin in inref {-afac}
esampled sampled sampledpin out vref -1
rsampledin sampledin 0 1meg
rsampledpin sampledpin 0 1meg
rsampled sampled 0 1meg
.endif

.control
set num_threads=1

* TUNE
set target = 100
benches/lib/tune_spare
alterparam vt=$vtune

* TWO WAKES FROM EN LOW
* On the bench as loaded, before any settled circuit with its nodesets and shunt.
alterparam en0=0
reset
save v(out) v(xdut.xn) v(xdut.xp) v(xdut.rst) v(xdut.rstb) v(vref) v(vdd)
tran 5u 12m 0 10u
* A transient that stopped gives no figure: the measures would read their presets.
let tend = time[length(time) - 1]
if tend ge 11.99e-3
  let vhalf = v(vdd)[0]/2
  set vhalf = "$&vhalf"
  let trel = 0
  meas tran trel when v(xdut.rst)=$vhalf fall=1
  let trelb = 0
  meas tran trelb when v(xdut.rstb)=$vhalf rise=1
  let skew = (trelb - trel)*1e6
  echo "release_skew_us = $&skew"
  let tq = trel - 1u
  meas tran xnq find v(xdut.xn) at=$&tq
  meas tran oq find v(out) at=$&tq
  meas tran xpq find v(xdut.xp) at=$&tq
  meas tran rq find v(vref) at=$&tq
  let xn_err_mv = 1000*(xnq - oq)
  let xp_err_mv = 1000*(xpq - rq)
  let pulse_us = (trel - 1m)*1e6
  echo "pulse_us = $&pulse_us"
  echo "xn_err_mv = $&xn_err_mv"
  echo "xp_err_mv = $&xp_err_mv"
  meas tran hi1 max v(out) from=2m to=7m
  meas tran lo1 min v(out) from=2m to=7m
  meas tran hi2 max v(out) from=9m to=12m
  meas tran lo2 min v(out) from=9m to=12m
  set hi1 = "$&hi1"
  set lo1 = "$&lo1"
  set hi2 = "$&hi2"
  set lo2 = "$&lo2"

  * SETTLE AND STEADY ENABLED VALUE
  alterparam en0=1
  reset
  set settle_time = 1
  set settle_step = 10m
  benches/lib/settle
  benches/lib/channel_fl
  let gain = 1 + 10^(gpk/20)
  set gain = "$&gain"
  let pingain = 10^(gpk/20)
  set pingain = "$&pingain"
  op
  let vsteady = v(out)
  set vsteady = "$&vsteady"
  echo "out_steady_v = $vsteady"
  set driftnodes = ( out xdut.xn xdut.xp xdut.gr )
  benches/lib/op_drift

  * NOISE SAMPLED AT RELEASE
  alterparam hold=1
  reset
  set settle_params = ( hold=1 )
  set settle_start_step = 50u
  set settle_time = 2m
  set settle_step = 20u
  benches/lib/settle
  unset settle_params
  unset settle_start_step
  alterparam gfac=$gain
  alterparam afac=$pingain
  reset
  noise v(sampled) vsig dec 10 10 100meg 1
  let sampled_sigma_mv = 1000*onoise_total
  echo "sampled_sigma_mv = $&sampled_sigma_mv"

  * RESIDUE
  let a1 = abs($hi1 - $vsteady)
  let b1 = abs($lo1 - $vsteady)
  let d1 = 500*(a1 + b1 + abs(a1 - b1))
  let a2 = abs($hi2 - $vsteady)
  let b2 = abs($lo2 - $vsteady)
  let d2 = 500*(a2 + b2 + abs(a2 - b2))
  echo "residue_first_mv = $&d1"
  echo "residue_second_mv = $&d2"
  let worst = 0.5*(d1 + d2 + abs(d1 - d2))
  echo "departure_mv = $&worst"
  let residue_mv = worst + 3*sampled_sigma_mv
  echo "residue_mv = $&residue_mv"
else
  echo "wake: the transient stopped at $&tend s, no figure"
end
.endc
.end
