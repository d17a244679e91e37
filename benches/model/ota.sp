ota: open-loop gain, input capacitance and input noise density of the amplifier alone
vsupply vdd 0 dc {vdd}
vin inp 0 dc {vdd/2}
vgr gr 0 dc {vdd/2}
iib ib 0 dc 1u
cload out 0 10p
xdut inn inp gr out ib vdd 0 ota

* LOOP
* A unity-gain follower closed through a 0 V source that injects the test signal, so the
* open-loop gain is -v(out)/v(inn). The source's current is the current into inn, so the
* same run gives the input admittance with inp held (current into inn is -i(vinject)).
vinject inn ramp dc 0 ac 1

* OUTPUT RAMP
* Zero in the DC and AC analyses. In the transient it walks out from vdd/2 down past the
* bottom rail and then up past the top one, slowly enough that the Miller capacitors need
* under 1 uV of input.
vramp ramp out pwl(0 0 20m 0 120m 0.7 320m -0.7)

* START POINT
* The nodesets of the OTA's own block bench; the DC solve often fails from ngspice's start.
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
set wr_singlescale
set wr_vecnames
optran 1 1 1 100n 100u 0
op
let offset_mv = 1000*(v(out) - v(inp))
echo "offset_mv = $&offset_mv"

* OPEN-LOOP GAIN
ac dec 20 1m 100meg
let gain = -v(out)/v(inn)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata gain.dat gain_re gain_im
let admittance = i(vinject)/v(inn)
let cin = -imag(admittance)/(2*pi*frequency)
meas ac cin_1k find cin at=1k
let cin_pf = 1e12*cin_1k
echo "cin_pf = $&cin_pf"
let magnitude = mag(gain)
meas ac gain_10k find magnitude at=10k
let gbw_mhz = gain_10k*1e4/1e6
echo "gbw_mhz = $&gbw_mhz"
meas ac gain_1 find magnitude at=1
let a0_db = db(gain_1)
echo "a0_db = $&a0_db"

* STATIC TRANSFER
* v(inp) - v(inn) is the input that each output level needs, rails included, read on the
* rising ramp. A DC sweep of the loop source stopped near a rail at fast.
tran 20u 320m 120m 20u
let input = v(inp) - v(inn)
let output = v(out)
wrdata transfer.dat input output

* INPUT NOISE
alter @vinject[acmag] = 0
alter @vin[acmag] = 1
noise v(out) vin dec 20 0.1 1meg
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end
