function: 1 kHz tone through the channel in a transient from enable, fL at 100 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 en0=1 start=0
ven ens 0 pwl(0 {en0*vdd} 100u {en0*vdd} 101u {vdd})
vsig sig bath dc 0 ac 1 sin(0 0.5m 1k 2m)
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

.control
set num_threads=1

set target = 100
benches/lib/tune_spare
alterparam vt=$vtune

* TRANSIENT FROM EN LOW, TONE FROM 2 MS
alterparam en0=0
reset
save v(out) v(in) v(inref)
* 2 us steps through the wake timer's trip: with 5 us steps ngspice stopped there with a NaN solution.
tran 2u 6m 0 2u
linearize v(out) v(in) v(inref)
let t = time
let w = (t ge 4m) * (t lt 6m)
let n = mean(w)
let tm = mean(w*t)/n
let vo = v(out)
let vi = v(in) - v(inref)
let om = mean(w*vo)/n
let im = mean(w*vi)/n
let so = mean(w*(t - tm)*(vo - om))/mean(w*(t - tm)*(t - tm))
let si = mean(w*(t - tm)*(vi - im))/mean(w*(t - tm)*(t - tm))
let vod = vo - om - so*(t - tm)
let vid = vi - im - si*(t - tm)
let ph = 2*pi*1k*t
let ao = 2*sqrt(mean(w*vod*sin(ph))^2 + mean(w*vod*cos(ph))^2)/n
let ai = 2*sqrt(mean(w*vid*sin(ph))^2 + mean(w*vid*cos(ph))^2)/n
let gain = 20*log10(ao/ai)
echo "gain_db = $&gain"
.endc
.end
