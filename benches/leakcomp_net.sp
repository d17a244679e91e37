leakcomp_net: net DC current into xn and xp from the amplifier and the cancellation, en high
.include ip/ota.spice
.include ip/leakcomp.spice

.param start=0
vsupply vdd 0 {vdd}
vref vref 0 {vdd/2}
iota ibota 0 dc 1u
ilc iblc 0 dc 100n
xota xnota xpota gr out ibota vdd 0 ota
xlc xnlc xplc gr vref iblc sleep vdd 0 leakcomp
cload out 0 10p
xwgr gr 0 cparasitic c=4f

* SLEEP
* While the deck settles (start = 1), sleep stays high for the first 0.5 ms, as en low holds
* it in the channel. It is 0 V otherwise.
vsleep sleep 0 pwl(0 {start*vdd} 0.5m {start*vdd} 0.501m 0)

* INPUTS
* xp sits on a vref source. xn sits on the amplifier output, as a follower: a source on
* xn as well would leave the offset to the open-loop gain and rail the output, which moves
* the drains of the pair and so their gate current. 0 V sources split each input's current
* between the pair and the sinks.
vxp xp vref dc 0
vloop out xn dc 0
vgn xn xnota dc 0
vgp xp xpota dc 0
vsn xn xnlc dc 0
vsp xp xplc dc 0

.control
set num_threads=1

* SETTLE
* The cancellation loop does not converge in DC at ss, and ngspice's transient fallback
* leaves gr unsettled with the sinks off, so the point comes from a settled transient.
set settle_time = 20m
set settle_step = 100u
benches/lib/settle

* CURRENTS INTO EACH INPUT
* Currents into a node are positive, as in the channel's leakage bench. The last solve takes
* abstol = 1e-14, since the currents are picoamperes; the transients keep 1e-12, at which the
* 10 s check below stopped with "timestep too small".
option abstol=1e-14
op
set ammeters = ( ig_pair_xn_pa vgn -1e12 ig_pair_xp_pa vgp -1e12 isink_xn_pa vsn 1e12 isink_xp_pa vsp 1e12 )
set ammeter_nets = ( inet_xn_pa ig_pair_xn_pa isink_xn_pa inet_xp_pa ig_pair_xp_pa isink_xp_pa )
benches/lib/ammeters
let offset_mv = 1000*(v(xn) - v(vref))
let gr_error_mv = 1000*(v(gr) - v(vref))
echo "offset_mv = $&offset_mv"
echo "gr_error_mv = $&gr_error_mv"

* OPERATING POINT CHECK
option abstol=1e-12
set driftnodes = ( out gr )
benches/lib/op_drift
.endc
.end
