tuning: small-signal conductance of the xn chain against the tune voltage
vsupply vdd 0 {vdd}
vxn xn 0 {vdd/2}
vout out 0 {vdd/2} ac 1
vxp xp 0 {vdd/2}
vref vref 0 {vdd/2}
ib ib 0 100n
vrst rst 0 0
vrstb rstb 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vtn vtune_n 0 0
vtp vtune_p 0 {vdd}
xpr xn out xp vref vtune_n vtune_p ib rst rstb sleep sleepb vdd 0 pseudores

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* SWEEP
* One line a point: the tune voltage and the conductance in siemens.
set step = 0
while $step lt 61
  let vt = $step*$supply/60
  let vtpv = $supply - vt
  alter vtn dc = $&vt
  alter vtp dc = $&vtpv
  set vtnow = "$&vt"
  ac lin 1 1m 1m
  let conductance = real(i(vxn))
  echo "tuning point $vtnow $&conductance"
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
