* pseudo-resistor tune to 1 Hz and large-signal I-V
.include ip/pseudores.spice

.param vt=0.5
vdd vdd 0 {vdd}
vxn xn 0 {vdd/2}
vout out 0 {vdd/2} ac 1
vxp xp 0 {vdd/2}
vref vref 0 {vdd/2}
ib ib 0 100n
vrst rst 0 0
vrstb rstb 0 {vdd}
vtn vtune_n 0 {vt}
vtp vtune_p 0 {vdd-vt}
xpr xn out xp vref vtune_n vtune_p ib rst rstb vdd 0 pseudores

.control
set num_threads=1

* SUPPLY AND TARGET
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all
set lo = 0
set hi = $vsup
* 1/(2 pi 1 Hz 300 fF)
set rtarget = 5.3052e11

* BISECTION ON THE SMALL-SIGNAL R
let count = 0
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

* LARGE-SIGNAL SWEEP OF OUT WITH XN HELD AT VREF
let vlow = $vsup/2 - 0.4
let vhigh = $vsup/2 + 0.4
set vl = "$&vlow"
set vh = "$&vhigh"
dc vout $vl $vh 0.01
let vacross = v(out) - v(xn)
let icenter = i(vxn)[40]
let departure = i(vxn) - icenter - vacross/$r1
let inl = maximum(abs(departure))*1e12
let rgohm = $r1/1e9
echo "inl_pa = $&inl"
echo "vt_1hz = $vt1"
echo "r_1hz_gohm = $&rgohm"
.endc
.end
