ota_follower: open-loop gain of the OTA alone as a unity-gain follower at vdd/2 with 10 pF

vsupply vdd 0 dc {vdd}
vin inp 0 dc {vdd/2}
vgr gr 0 dc {vdd/2}
iib ib 0 dc 1u
cload out 0 10p
xdut inn inp gr out ib vdd 0 ota

* LOOP
* The follower loop is closed by a 0 V source that injects the AC test signal. inn is a
* gate, so the open-loop gain is -v(out)/v(inn) without a correction for loading.
vinject inn out dc 0 ac 1

* START POINT
* The DC solve often fails from ngspice's own start, so the nodes are set near the typical
* operating point. Where it still fails, the transient fallback runs 100 us instead of 10 us,
* long enough for the load lift loop on its 2 pF to settle. The values are literal, because
* nodesets written as expressions did not help the solve.
.nodeset v(out)=0.6 v(inn)=0.6
.nodeset v(xdut.cn)=0.36 v(xdut.cp)=0.94
.nodeset v(xdut.dc)=0.36 v(xdut.drep)=0.36
.nodeset v(xdut.e1)=0.17 v(xdut.e2)=0.20
.nodeset v(xdut.et)=0.71 v(xdut.gn)=0.36
.nodeset v(xdut.gp)=0.94 v(xdut.ls)=0.12
.nodeset v(xdut.nm)=0.28 v(xdut.nt)=0.58
.nodeset v(xdut.pm)=0.62 v(xdut.pu)=0.92
.nodeset v(xdut.tail)=0.90
.nodeset v(xdut.asleep)=0 v(xdut.awake)=1.2

.control
set num_threads=1
optran 1 1 1 100n 100u 0
op
let offset_mv = (v(out) - v(inp))*1e3
let idd_ua = -i(vsupply)*1e6
print offset_mv idd_ua
let lift_error_mv = (v(xdut.dc) - v(xdut.gn))*1e3
print lift_error_mv

ac dec 20 1 100meg
let gain = -v(out)/v(inn)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let magnitude = mag(gain)
meas ac gain_10k find magnitude at=10k
let gbw_mhz = gain_10k*1e4/1e6
let pm_deg = 180 + phase_ugf
print dc_gain_db gbw_mhz ugf_mhz pm_deg
.endc
.end
