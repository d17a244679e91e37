plain_op: enabled operating point from ngspice's own start, then gain at 1 kHz, fL near 1 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1
ven ens 0 dc {en0*vdd}
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

.control
set num_threads=1

* TUNE
set target = 1
benches/lib/tune_spare
alterparam vt=$vtune
reset

* OPERATING POINT FROM NGSPICE'S OWN START
* When Newton, gmin and source stepping fail, ngspice takes the end of a short transient of its
* own as the operating point and says so only in its log. A direct solve is told from it by the
* levels that the enabled point has by design: the hold timer run out, xn and xp within 100 mV
* of vref and within 1 mV of each other (the loop holds them together), gr within 5 mV of vref
* and out within 300 mV of vref. The fallback left xn 330 to 470 mV below vref at tt, slow and
* fast, or xn and xp 400 mV apart.
op
let vmid = v(vref)
let hold_v = v(xdut.xlc.hold)
let xn_mv = 1000*(v(xdut.xn) - vmid)
let xp_mv = 1000*(v(xdut.xp) - vmid)
let gr_mv = 1000*(v(xdut.gr) - vmid)
let out_mv = 1000*(v(out) - vmid)
echo "op: hold $&hold_v V; xn $&xn_mv, xp $&xp_mv, gr $&gr_mv, out $&out_mv mV from vref"
let centred = (abs(xn_mv) lt 100)*(abs(xp_mv) lt 100)*(abs(xn_mv - xp_mv) lt 1)
let direct = (hold_v lt 0.1)*centred*(abs(gr_mv) lt 5)*(abs(out_mv) lt 300)
set direct = "$&direct"
echo "op_direct = $direct"

* GAIN AT THE DIRECT POINT
* Each ac solves the operating point again from the same start, so it lands on the same point.
if $direct eq 1
  benches/lib/channel_fl
  set valid = "$&band_valid"
  ac lin 3 999 1001
  let g = db(v(out)/(v(in) - v(inref)))
  meas ac gain_direct_db find g at=1k
  if $valid eq 1
    echo "gain_db = $&gain_direct_db"
  else
    echo "plain_op: no valid band at the direct point, no figure"
  end
else
  echo "plain_op: ngspice fell back to its transient, no figure"
end

* SETTLED POINT
* What a user runs instead, as the README describes it: the settle of the other benches, then
* the same gain. It is printed under its own name, since it is not the direct solve.
set settle_time = 1
set settle_step = 10m
benches/lib/settle
benches/lib/channel_fl
set valid = "$&band_valid"
ac lin 3 999 1001
let g = db(v(out)/(v(in) - v(inref)))
meas ac gain_any_band_db find g at=1k
if $valid eq 1
  echo "settle_gain_db = $&gain_any_band_db"
else
  echo "plain_op: no valid band at the settled point, no figure"
end
.endc
.end
