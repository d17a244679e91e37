* charge that the release of the reset gates puts on xn and xp, at the 100 Hz tune
.include ip/pseudores.spice

.param vt=0.8
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vout out 0 {vdd/2}
ib ib 0 100n
vtn vtune_n 0 {vt}
vtp vtune_p 0 {vdd-vt}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
xpr xn out xp vref vtune_n vtune_p ib rst rstb sleep sleepb vdd 0 pseudores

* COPY FOR THE TUNE SEARCH
vxnt xnt 0 {vdd/2}
voutt outt 0 {vdd/2} ac 1
vxpt xpt 0 {vdd/2}
ibt ibt 0 100n
xtune xnt outt xpt vref vtune_n vtune_p ibt 0 vdd 0 vdd vdd 0 pseudores

* INPUT SIDE OF EACH HALF
* C1 to an AC-grounded electrode and the input capacitance of the amplifier; C2 of the xp
* half goes to vref, that of the xn half to the held output.
c1n xn 0 200p
c1p xp 0 200p
c2p xp vref 2p
c2n xn out 2p
cin xn 0 3p
cip xp 0 3p

* RELEASE WITH 2 US EDGES
vrst rst 0 pwl(0 {vdd} 100u {vdd} 102u 0)
vrstb rstb 0 pwl(0 0 100u 0 102u {vdd})

.control
set num_threads=1

* 100 HZ TUNE
* 1/(2 pi 100 Hz 2 pF)
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all
set rtarget = 7.9577e8
set lo = 0
set hi = $vsup
set n = 0
while $n < 16
  let middle = ($lo + $hi)/2
  set vtm = "$&middle"
  alterparam vt = $vtm
  reset
  ac lin 1 1m 1m
  let rsmall = 1/real(i(vxnt))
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
let middle = ($lo + $hi)/2
set vt100 = "$&middle"
unlet middle

* RELEASE
alterparam vt = $vt100
reset
* The transient starts from the reset state's operating point, where xn sits off out by the
* chain's own current times its resistance.
tran 0.1u 140u
meas tran vn0 find v(xn) at=99u
meas tran vn1 find v(xn) at=140u
meas tran vp0 find v(xp) at=99u
meas tran vp1 find v(xp) at=140u
* Each node carries 205 pF, so its step gives the charge.
let qn = (vn1 - vn0)*205e-12*1e15
let qp = (vp1 - vp0)*205e-12*1e15
let qdiff = qn - qp
echo "vt_100hz = $vt100"
echo "charge_xn_fc = $&qn"
echo "charge_xp_fc = $&qp"
echo "charge_difference_fc = $&qdiff"
.endc
.end
