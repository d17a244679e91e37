pseudores: small-signal conductance, large-signal I-V and current noise of both chains at a tune
.param vt=0.5 vo=0
vsupply vdd 0 {vdd}
vxn xn 0 {vdd/2}
vout out 0 {vdd/2+vo} ac 1
vxp xp 0 {vdd/2}
vref vref 0 {vdd/2} ac 1
ib ib 0 100n
vrst rst 0 0
vrstb rstb 0 {vdd}
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vtn vtune_n 0 {vt}
vtp vtune_p 0 {vdd-vt}
xpr xn out xp vref vtune_n vtune_p ib rst rstb sleep sleepb vdd 0 pseudores

* CHAIN CURRENTS AS VOLTAGES
* In volts per ampere, for the noise analysis. The currents are read at the xn and xp ends,
* as the amplifier inputs see them.
hxn noisexn 0 vxn 1
hxp noisexp 0 vxp 1
rxn noisexn 0 1meg
rxp noisexp 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CONDUCTANCE AT 1 MHZ
* Each chain alone: out drives the xn chain, vref the xp chain.
alter @vref[acmag] = 0
ac lin 1 1m 1m
let gn_ps = 1e12*real(i(vxn))
echo "gn_ps = $&gn_ps"
alter @vout[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 1m 1m
let gp_ps = 1e12*real(i(vxp))
echo "gp_ps = $&gp_ps"

* I-V OF THE XN CHAIN
* Current from xn into the chain against v(xn) - v(out), out swept over +-0.5 V.
op
let low = v(xn) - 0.5
let high = v(xn) + 0.5
dc vout $&low $&high 0.01
let across = v(xn) - v(out)
let current = -i(vxn)
wrdata iv.dat across current

* CURRENT NOISE OF EACH CHAIN, ENDS HELD
alter @vref[acmag] = 0
alter @vout[acmag] = 1
noise v(noisexn) vout dec 10 0.1 100k
setplot previous
let chain_n = onoise_spectrum
wrdata noise_n.dat chain_n
noise v(noisexp) vout dec 10 0.1 100k
setplot previous
let chain_p = onoise_spectrum
wrdata noise_p.dat chain_p
.endc
.end
