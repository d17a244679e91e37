* pseudo-resistor tune range, inner-node currents, reset resistance and supply current
.include ip/pseudores.spice

.param vt=0.5 reset=0
vtn vtune_n 0 {vt}
vtp vtune_p 0 {vdd-vt}
vrst rst 0 {reset*vdd}
vrstb rstb 0 {vdd-reset*vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vref vref 0 {vdd/2}

* RESISTANCE, OUT DRIVEN AND XN HELD
vdd vdd 0 {vdd}
vxn xn 0 {vdd/2}
vout out 0 {vdd/2} ac 1
vxp xp 0 {vdd/2}
ib ib 0 100n
xpr xn out xp vref vtune_n vtune_p ib rst rstb sleep sleepb vdd 0 pseudores

* INNER NODES HELD AT VREF
* A second copy holds every inner node of both chains at vref, so that each source
* carries the net current into its node.
vddf vddf 0 {vdd}
vxnf xnf 0 {vdd/2}
voutf outf 0 {vdd/2}
vxpf xpf 0 {vdd/2}
ibf ibf 0 100n
xpf xnf outf xpf vref vtune_n vtune_p ibf rst rstb sleep sleepb vddf 0 pseudores
vn1 xpf.n1 vref 0
vn2 xpf.n2 vref 0
vn3 xpf.n3 vref 0
vn4 xpf.n4 vref 0
vn5 xpf.n5 vref 0
vn6 xpf.n6 vref 0
vn7 xpf.n7 vref 0
vp1 xpf.p1 vref 0
vp2 xpf.p2 vref 0
vp3 xpf.p3 vref 0
vp4 xpf.p4 vref 0
vp5 xpf.p5 vref 0
vp6 xpf.p6 vref 0
vp7 xpf.p7 vref 0

.control
set num_threads=1

* ENDS OF THE RANGE
* The resistance is taken from out to xn, so a current lost from the inner nodes counts.
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all
alterparam vt = 0
reset
ac lin 1 1m 1m
let rlow = 1/real(i(vxn))/1e9
set r_vt0 = "$&rlow"
destroy all
alterparam vt = $vsup
reset
ac lin 1 1m 1m
let rhigh = 1/real(i(vxn))/1e9
set r_vdd = "$&rhigh"
destroy all

* BISECTION FOR THE 1 HZ TUNE
* 1/(2 pi 1 Hz 2 pF)
set rtarget = 7.9577e10
set lo = 0
set hi = $vsup
set n = 0
while $n < 20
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
let middle = ($lo + $hi)/2
set vt1 = "$&middle"
unlet middle

* CURRENTS AT THE 1 HZ TUNE
* The supply current leaves out the 100 nA that ib takes.
alterparam vt = $vt1
reset
op
let innern = (i(vn1) + i(vn2) + i(vn3) + i(vn4) + i(vn5) + i(vn6) + i(vn7))*1e12
let innerp = (i(vp1) + i(vp2) + i(vp3) + i(vp4) + i(vp5) + i(vp6) + i(vp7))*1e12
let endn = i(vxnf)*1e12
let endp = i(vxpf)*1e12
let idd = -i(vdd)*1e9 - 100
set inner_n = "$&innern"
set inner_p = "$&innerp"
set end_n = "$&endn"
set end_p = "$&endp"
set idd_1hz = "$&idd"
destroy all

* RESET RESISTANCE
* xp resets to vref through its gate. xn resets through its chain alone, with the gates
* driven hard, which is megohms.
alterparam reset = 1
reset
alter vxp acmag=1
ac lin 1 1m 1m
let rwake = -1/real(i(vxp))/1e3
set r_wake = "$&rwake"
let rchain = 1/real(i(vxn))/1e6
set r_chain = "$&rchain"
destroy all

echo "r_vt0_gohm = $r_vt0"
echo "r_vdd_gohm = $r_vdd"
echo "vt_1hz = $vt1"
echo "inner_n_pa = $inner_n"
echo "inner_p_pa = $inner_p"
echo "end_xn_pa = $end_n"
echo "end_xp_pa = $end_p"
echo "idd_na = $idd_1hz"
echo "r_wake_kohm = $r_wake"
echo "r_reset_xn_mohm = $r_chain"
.endc
.end
