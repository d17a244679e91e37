caparray: C1, C2 and the bottom-plate load of both halves at 1 kHz
vsupply vdd 0 {vdd}
vin in 0 dc 0 ac 0
vinref inref 0 dc 0 ac 0
vout out 0 dc 0 ac 0
vref vref 0 dc 0 ac 0
vxn xn 0 dc 0
vxp xp 0 dc 0
xcap in inref xn xp out vref 0 caparray

.control
set num_threads=1

* ONE TERMINAL DRIVEN AT A TIME
alter @vin[acmag] = 1
ac lin 1 1k 1k
let c1n_pf = 1e12*abs(imag(i(vxn)))/(2*pi*1k)
let cbottom_pf = 1e12*abs(imag(i(vin)))/(2*pi*1k) - c1n_pf
echo "c1n_pf = $&c1n_pf"
echo "cbottom_pf = $&cbottom_pf"
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1k 1k
let c2n_pf = 1e12*abs(imag(i(vxn)))/(2*pi*1k)
echo "c2n_pf = $&c2n_pf"
alter @vout[acmag] = 0
alter @vinref[acmag] = 1
ac lin 1 1k 1k
let c1p_pf = 1e12*abs(imag(i(vxp)))/(2*pi*1k)
echo "c1p_pf = $&c1p_pf"
alter @vinref[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 1k 1k
let c2p_pf = 1e12*abs(imag(i(vxp)))/(2*pi*1k)
echo "c2p_pf = $&c2p_pf"
.endc
.end
