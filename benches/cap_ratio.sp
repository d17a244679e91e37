cap_ratio: C1/C2 of each half and the bottom-plate parasitics of the capacitor array

* EVERY PORT ON ITS OWN SOURCE
vin in 0 dc {vdd/2} ac 0
vinref inref 0 dc {vdd/2} ac 0
vxn xn 0 dc {vdd/2}
vxp xp 0 dc {vdd/2}
vout out 0 dc {vdd/2} ac 0
vvref vref 0 dc {vdd/2} ac 0
xdut in inref xn xp out vref 0 caparray

.control
set num_threads=1
let w = 2*pi*1k

* Each value is kept in a set variable, because every ac run makes a new plot.
* One plate net is driven at a time, so each top-plate current is the transcapacitance
* from that net alone, and the driving source's own current adds its stray capacitance.
alter @vin[acmag] = 1
ac lin 1 1k 1k
let value = abs(imag(i(vxn)))/w
set c1n = "$&value"
let value = abs(imag(i(vin)))/w
set cin = "$&value"
alter @vin[acmag] = 0

alter @vinref[acmag] = 1
ac lin 1 1k 1k
let value = abs(imag(i(vxp)))/w
set c1p = "$&value"
let value = abs(imag(i(vinref)))/w
set cinref = "$&value"
alter @vinref[acmag] = 0

alter @vout[acmag] = 1
ac lin 1 1k 1k
let value = abs(imag(i(vxn)))/w
set c2n = "$&value"
alter @vout[acmag] = 0

alter @vvref[acmag] = 1
ac lin 1 1k 1k
let value = abs(imag(i(vxp)))/w
set c2p = "$&value"

* FIGURES
let c1n_pf = $c1n*1e12
let c1p_pf = $c1p*1e12
let c2n_pf = $c2n*1e12
let c2p_pf = $c2p*1e12
let ratio_n = $c1n/$c2n
let ratio_p = $c1p/$c2p
let error_n = 100*abs(ratio_n/100 - 1)
let error_p = 100*abs(ratio_p/100 - 1)
let ratio_error_pct = error_n
if error_p > error_n
  let ratio_error_pct = error_p
end
let bottom_in_ff = ($cin - $c1n)*1e15
let bottom_inref_ff = ($cinref - $c1p)*1e15
print c1n_pf c1p_pf c2n_pf c2p_pf
print ratio_n ratio_p ratio_error_pct
print bottom_in_ff bottom_inref_ff
.endc
.end
