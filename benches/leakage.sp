leakage: net DC current into xn, xp and the pseudo-resistor chains at the 1 Hz tune
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1
ven ens 0 dc {en0*vdd}
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
cload out 0 10p

* CHANNEL WITH AMMETERS ON BOTH INPUTS
* Wired as the channel, with a 0 V source in series with every block pin on xn and xp and
* on the far end of each pseudo-resistor.
xcap in inref xn xp out vref 0 caparray
xpr xnpr outpr xppr vrefpr vtune_n vtune_p ibpr rst rstb sleep sleepb vdd 0 pseudores
xota xnota xpota gr out ibota vdd 0 ota
xlc xnlc xplc gr vref iblc sleep vdd 0 leakcomp
xbias ibias en ibota ibpr iblc ibwk ibtrip vdd 0 bias
xwake en ibwk ibtrip vref rst rstb sleep sleepb vdd 0 wake
vgn xn xnota dc 0
vgp xp xpota dc 0
vsn xn xnlc dc 0
vsp xp xplc dc 0
vprn xn xnpr dc 0
vprp xp xppr dc 0
vpro out outpr dc 0
vprr vref vrefpr dc 0

* WIRE LOADS AS IN THE CHANNEL
xwxn xn 0 cparasitic c=4f
xwxp xp 0 cparasitic c=4f
xwgr gr 0 cparasitic c=4f
xwout out 0 cparasitic c=8f

* TEMPERATURE FOR THE THERMAL VOLTAGE
btemp celsius 0 v=temper

.control
set num_threads=1

* TUNE AND SETTLE
set target = 1
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
benches/lib/settle
benches/lib/channel_fl

* CURRENTS AT THE 1 HZ TUNE
* Currents into a node are positive. The pair alone is the channel without cancellation.
op
let ig_pair_xn_pa = -1e12*i(vgn)
let ig_pair_xp_pa = -1e12*i(vgp)
let isink_xn_pa = 1e12*i(vsn)
let isink_xp_pa = 1e12*i(vsp)
let inet_xn_pa = ig_pair_xn_pa - isink_xn_pa
let inet_xp_pa = ig_pair_xp_pa - isink_xp_pa
let ichain_n_pa = -1e12*(i(vprn) + i(vpro))
let ichain_p_pa = -1e12*(i(vprp) + i(vprr))
let drop_xn_mv = 1000*(v(xn) - v(out))
let drop_xp_mv = 1000*(v(xp) - v(vref))
echo "ig_pair_xn_pa = $&ig_pair_xn_pa"
echo "ig_pair_xp_pa = $&ig_pair_xp_pa"
echo "isink_xn_pa = $&isink_xn_pa"
echo "isink_xp_pa = $&isink_xp_pa"
echo "inet_xn_pa = $&inet_xn_pa"
echo "inet_xp_pa = $&inet_xp_pa"
echo "ichain_n_pa = $&ichain_n_pa"
echo "ichain_p_pa = $&ichain_p_pa"
echo "drop_xn_mv = $&drop_xn_mv"
echo "drop_xp_mv = $&drop_xp_mv"

* CUTOFF FLOORS
* I / (2 pi C2 K n UT) with C2 = 2 pF, K = 8 sections and n = 1.3, for the current that each
* chain carries with and without cancellation.
let ut = 1.380649e-23*(v(celsius) + 273.15)/1.602177e-19
let scale = 1e-12/(2*pi*2p*8*1.3*ut)
let carried_n = abs(inet_xn_pa + ichain_n_pa)
let carried_p = abs(inet_xp_pa + ichain_p_pa)
let floor_xn_hz = carried_n*scale
let floor_xp_hz = carried_p*scale
let floor_nolc_xn_hz = abs(ig_pair_xn_pa + ichain_n_pa)*scale
let floor_nolc_xp_hz = abs(ig_pair_xp_pa + ichain_p_pa)*scale
echo "floor_xn_hz = $&floor_xn_hz"
echo "floor_xp_hz = $&floor_xp_hz"
echo "floor_nolc_xn_hz = $&floor_nolc_xn_hz"
echo "floor_nolc_xp_hz = $&floor_nolc_xp_hz"

* OPERATING POINT CHECK
set driftnodes = ( out xn xp gr )
benches/lib/op_drift
.endc
.end
