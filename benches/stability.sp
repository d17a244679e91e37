stability: loop gain at the amplifier output by Tian's method, released and in wake, fL at 100 Hz
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 rston=0
ven ens 0 dc {vdd}
vrst rst 0 dc {rston*vdd}
vrstb rstb 0 dc {vdd - rston*vdd}
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
cload out 0 10p

* CHANNEL WITH THE LOOP OPENED AT THE AMPLIFIER OUTPUT
* rst and rstb come from the bench, so that the wake state can be held for AC.
xcap in inref xn xp out vref 0 caparray
xpr xn out xp vref vtune_n vtune_p ibpr rst rstb vdd 0 pseudores
xota xn xp drive ibota vdd 0 ota
xbias ibias en ibota ibpr ibwk vdd 0 bias
vwk ibwk 0 dc 0
vprobe drive out dc 0 ac 0
iprobe 0 drive dc 0 ac 0

* NOISE FROZEN AT RELEASE
* Charge frozen on both inputs when the reset gates open reaches the output as (C1 + C2)/C2
* times v(xn) - v(xp), less v(out). The amplifier's input capacitance (about 2 % of C1) is
* left out of the factor.
.param gfac=101
esampled sampled 0 vol='gfac*(v(xn) - v(xp)) - v(out)'


* SPARE PSEUDO-RESISTOR FOR THE TUNE SEARCH
vspare spare vref dc 0 ac 1
xspare spare vref sparep vref vtune_n vtune_p sparebias 0 vdd vdd 0 pseudores
ispare sparebias 0 dc 100n

* Operating points start from the reset state of the high-impedance nodes.
.nodeset v(xn)={vdd/2} v(xp)={vdd/2} v(out)={vdd/2}

.control
set num_threads=1

set target = 100
* TUNE FOR FL = TARGET ON A SPARE PSEUDO-RESISTOR
* Bisection on the spare's small-signal resistance at 1 mHz against 1/(2 pi fL C2), C2 = 300 fF.
* The spare carries no gate current, so this is the tune as designed.
op
let vmax = v(vdd)
set vmax = "$&vmax"
let rtarget = 1/(2*pi*$target*300f)
set rtarget = "$&rtarget"
set vtlo = 0
set vthi = $vmax
set k = 0
while $k lt 16
  let mid = ($vtlo + $vthi)/2
  set mid = "$&mid"
  alterparam vt=$mid
  reset
  ac lin 1 1m 1m
  let rspare = -1/real(i(vspare))
  if rspare gt $rtarget
    set vtlo = $mid
  else
    set vthi = $mid
  end
  let next = $k + 1
  set k = "$&next"
end
let vtune = ($vtlo + $vthi)/2
set vtune = "$&vtune"
alterparam vt=$vtune
reset
ac dec 20 0.1 100k
let g = db(v(out)/(v(in) - v(inref)))
let gpk = 0
let fl = 0
meas ac gpk max g
let edge = gpk - 3
meas ac fl when g=$&edge rise=1
echo "vt_v = $vtune"
echo "fl_hz = $&fl"
echo "band_peak_db = $&gpk"
alter vspare acmag=0

* TIAN'S TWO RUNS IN EACH STATE, AND THE RESET-STATE NOISE
let gfac = 1 + 10^(gpk/20)
alterparam gfac=$&gfac
alter vsig acmag=0
set label = ( pm_deg pm_wake_deg )
set state = ( released wake )
set flag = ( 0 1 )
set idx = 1
while $idx le 2
  alterparam rston=$flag[$idx]
  reset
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
  if $idx eq 2
    alter vsig acmag=1
    noise v(sampled) vsig dec 10 10 100meg
    let sigma_mv = 1000*onoise_total
    echo "sampled_sigma_mv = $&sigma_mv"
  end
  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
