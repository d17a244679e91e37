stability: loop gain at the amplifier output by Tian's method, released and in wake, fL at 100 Hz
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 en0=1 rston=0 start=0
ven ens 0 dc {en0*vdd}

* RESET AND SLEEP LINES
* rston holds either state for AC. start = 1 starts a transient as a wake does: sleep high
* (and en low, in the fixture) for 0.5 ms, so the hold gates set xn and xp to vref, then the
* reset lines high until 0.85 ms, released with 2 us edges.
vrst rst 0 pwl(0 {max(rston, start)*vdd} 0.85m {max(rston, start)*vdd} 0.852m {rston*vdd})
vrstb rstb 0 pwl(0 {vdd - max(rston, start)*vdd} 0.85m {vdd - max(rston, start)*vdd} 0.852m {vdd - rston*vdd})
vsleep sleep 0 pwl(0 {start*vdd} 0.5m {start*vdd} 0.501m 0)
vsleepb sleepb 0 pwl(0 {vdd - start*vdd} 0.5m {vdd - start*vdd} 0.501m {vdd})
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
cload out 0 10p

* CHANNEL WITH THE LOOP OPENED AT THE AMPLIFIER OUTPUT
* rst, rstb and the sleep lines come from the bench, so that either state can be held for AC.
xcap in inref xn xp out vref 0 caparray
xpr xn out xp vref vtune_n vtune_p ibpr rst rstb sleep sleepb vdd 0 pseudores
xota xn xp gr drive ibota vdd 0 ota
xlc xn xp gr vref iblc sleep vdd 0 leakcomp
xbias ibias en ibota ibpr iblc ibwk ibtrip vdd 0 bias
vwk ibwk 0 dc 0
vtr ibtrip 0 dc 0
vprobe drive out dc 0 ac 0
iprobe 0 drive dc 0 ac 0

* WIRE LOADS AS IN THE CHANNEL
xwxn xn 0 cparasitic c=4f
xwxp xp 0 cparasitic c=4f
xwgr gr 0 cparasitic c=4f
xwout out 0 cparasitic c=8f

.control
set num_threads=1

set target = 100
benches/lib/tune_spare
alterparam vt=$vtune

* TIAN'S TWO RUNS IN EACH STATE
alter vsig acmag=0
* The wake state runs first, so that the released state's settled point also serves the drift check.
set label = ( pm_wake_deg pm_deg )
set state = ( wake released )
set flag = ( 1 0 )
set idx = 1
while $idx le 2
  alterparam rston=$flag[$idx]
  set settle_params = ( rston=$flag[$idx] )
  reset
  set settle_time = 1
  set settle_step = 10m
  benches/lib/settle
  alterparam rston=$flag[$idx]
  reset
  alter vsig acmag=0
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 0.1 100meg
  set acv = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 0.1 100meg
  set aci = $curplot
  let tv = {$acv}.i(vprobe)
  let vv = {$acv}.v(drive)
  let ti = {$aci}.i(vprobe)
  let vi = {$aci}.v(drive)
  let tloop = -1/(1 - 1/(2*(tv*vi - vv*ti) + vv + ti))
  let mag = db(tloop)
  let ph = 180*cph(tloop)/pi
  let fc = 0
  let phc = -180
  meas ac fc when mag=0 fall=1
  meas ac phc find ph at=$&fc
  let pm = 180 + phc
  echo "$label[$idx] = $&pm"
  echo "fc_$state[$idx]_hz = $&fc"
  let next = $idx + 1
  set idx = "$&next"
end

* OPERATING POINT CHECK, RELEASED
alter vprobe acmag=0
alter iprobe acmag=0
set driftnodes = ( out xn xp gr )
benches/lib/op_drift
.endc
.end
