inputs: net DC current and current noise into xn and xp from the amplifier and the cancellation
.param start=0 acground=0
vsupply vdd 0 {vdd}
vref vref 0 {vdd/2}
iota ibota 0 dc 1u
ilc iblc 0 dc 100n
xota xnota xpota gr out ibota vdd 0 ota
xlc xnlc xplc gr vref iblc sleep vdd 0 leakcomp
cload out 0 10p
xwgr gr 0 cparasitic c=4f

* SLEEP
* High for the first 0.5 ms while the deck settles (start = 1), as en low holds it in the
* channel, and 0 V otherwise.
vsleep sleep 0 pwl(0 {start*vdd} 0.5m {start*vdd} 0.501m 0)

* INPUTS
* xp sits on a vref source. xn sits on the amplifier output as a follower, so the pair's
* drains sit where the channel's loop puts them. 0 V sources split each input's current
* between the pair and the sinks.
vxp xp vref dc 0
vgn xn xnota dc 0
vgp xp xpota dc 0
vsn xn xnlc dc 0
vsp xp xplc dc 0

* FOLLOWER, OPEN FOR THE NOISE ANALYSIS
* With acground = 1 the loop closes through 1e18 H, a short at DC and open at every frequency
* of the analysis, and xn is held at AC ground through 1 F, so the current noise into xn is
* read in vxnac as that into xp is in vxp. In the follower itself the amplifier's own voltage
* noise would reach xn and drive current through the input capacitance. With 1e12 H the
* open-loop output noise still drove 0.3 pA/sqrt(Hz) through it at 0.1 Hz.
* Each input's current then appears as a voltage, in volts per ampere. What reaches the
* output is the difference, xp less xn, through 1/(j w C2) either way, so the copies of the
* replica's noise cancel there.
.if (acground > 0)
lloop out xn 1e18
vnoisein noisein 0 dc 0 ac 1 ; input of the noise analyses, drives nothing
rnoisein noisein 0 1k
vxnac xn xnac dc 0
cxnac xnac 0 1
hxn noisexn 0 vxnac 1
hxp noisexp 0 vxp 1
hdifference noisedifference 0 poly(2) vxp vxnac 0 1 -1
rxn noisexn 0 1meg
rxp noisexp 0 1meg
rdifference noisedifference 0 1meg
.else
vloop out xn dc 0
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SETTLE
* The cancellation loop does not converge in DC at ss, and ngspice's transient fallback
* leaves gr unsettled with the sinks off, so the point comes from a settled transient.
set settle_time = 20m
set settle_step = 100u
benches/lib/settle

* DC CURRENTS INTO EACH INPUT
* Positive into the node. The last solve takes abstol = 1e-14, since the currents are
* picoamperes.
option abstol=1e-14
op
let ig_pair_xn_pa = -1e12*i(vgn)
let ig_pair_xp_pa = -1e12*i(vgp)
let isink_xn_pa = 1e12*i(vsn)
let isink_xp_pa = 1e12*i(vsp)
let inet_xn_pa = ig_pair_xn_pa - isink_xn_pa
let inet_xp_pa = ig_pair_xp_pa - isink_xp_pa
let offset_mv = 1000*(v(xn) - v(vref))
let gr_error_mv = 1000*(v(gr) - v(vref))
echo "ig_pair_xn_pa = $&ig_pair_xn_pa"
echo "ig_pair_xp_pa = $&ig_pair_xp_pa"
echo "inet_xn_pa = $&inet_xn_pa"
echo "inet_xp_pa = $&inet_xp_pa"
echo "offset_mv = $&offset_mv"
echo "gr_error_mv = $&gr_error_mv"
let vout_settled = v(out)
set vout_settled = "$&vout_settled"

* CURRENT NOISE
* The loop is opened at AC from the settled point; the new solve is checked against it.
alterparam acground=1
reset
op
let moved_mv = 1000*abs(v(out) - $vout_settled)
echo "acground_move_mv = $&moved_mv"
* Spectra of the difference and of each input; their densities at 100 Hz, above the
* flicker corner, give the noise-equivalent currents, S/(2 q).
noise v(noisedifference) vnoisein dec 10 0.1 100k
setplot previous
let difference = onoise_spectrum
wrdata difference.dat difference
let ieq_difference_pa = 1e12*difference[30]^2/(2*1.602177e-19)
echo "ieq_difference_pa = $&ieq_difference_pa"
noise v(noisexn) vnoisein dec 10 100 1k
setplot previous
let ieq_xn_pa = 1e12*onoise_spectrum[0]^2/(2*1.602177e-19)
echo "ieq_xn_pa = $&ieq_xn_pa"
noise v(noisexp) vnoisein dec 10 100 1k
setplot previous
let ieq_xp_pa = 1e12*onoise_spectrum[0]^2/(2*1.602177e-19)
echo "ieq_xp_pa = $&ieq_xp_pa"
.endc
.end
