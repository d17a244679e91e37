* pseudo-resistor tune to 1 Hz and large-signal I-V
.include ip/pseudores.spice

.param vt=0.5 vx=0 vo=0
vdd vdd 0 {vdd}
vxn xn 0 {vdd/2+vx}
vout out 0 {vdd/2+vo} ac 1
vxp xp 0 {vdd/2}
vref vref 0 {vdd/2}
ib ib 0 100n
vrst rst 0 0
vrstb rstb 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vtn vtune_n 0 {vt}
vtp vtune_p 0 {vdd-vt}
xpr xn out xp vref vtune_n vtune_p ib rst rstb sleep sleepb vdd 0 pseudores

.control
set num_threads=1

* SUPPLY AND TARGET
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all
set lo = 0
set hi = $vsup
* 1/(2 pi 1 Hz 2 pF)
set rtarget = 7.9577e10

* BISECTION ON THE SMALL-SIGNAL R
* The resistance is taken from out to xn, so a current lost from the inner nodes counts.
set n = 0
while $n < 24
  let middle = ($lo + $hi)/2
  set vtm = "$&middle"
  alterparam vt = $vtm
  reset
  ac lin 1 1m 1m
  let rsmall = 1/real(i(vxn))
  set rv = "$&rsmall"
  destroy all
  unlet rsmall
  unlet middle
  if $rv > $rtarget
    set lo = $vtm
  else
    set hi = $vtm
  end
  let count = $n + 1
  set n = "$&count"
  unlet count
end

* SMALL-SIGNAL R AT THE RESULT
let middle = ($lo + $hi)/2
set vt1 = "$&middle"
unlet middle
alterparam vt = $vt1
reset
ac lin 1 1m 1m
let rsmall = 1/real(i(vxn))
set r1 = "$&rsmall"
destroy all
unlet rsmall

* SWEEP OF THE OUT END WITH XN AT VREF
let vlow = $vsup/2 - 0.4
let vhigh = $vsup/2 + 0.4
set vl = "$&vlow"
set vh = "$&vhigh"
dc vout $vl $vh 0.01
let vacross = v(out) - v(xn)
let icenter = i(vxn)[40]
let departure = i(vxn) - icenter - vacross/$r1
let inlout = maximum(abs(departure))*1e12
set inl_out = "$&inlout"
destroy all

* SWEEP OF THE XN END WITH OUT AT VREF
dc vxn $vl $vh 0.01
let vacross = v(xn) - v(out)
let icenter = i(vout)[40]
let departure = i(vout) - icenter - vacross/$r1
let inlxn = maximum(abs(departure))*1e12
set inl_xn = "$&inlxn"
destroy all

set worst = $inl_out
if $inl_xn > $inl_out
  set worst = $inl_xn
end
let rgohm = $r1/1e9
echo "inl_pa = $worst"
echo "inl_out_pa = $inl_out"
echo "inl_xn_pa = $inl_xn"
echo "vt_1hz = $vt1"
echo "r_1hz_gohm = $&rgohm"
.endc
.end
