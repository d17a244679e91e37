ammeters: known currents from ideal sources
vxn xn 0 0.6
vxp xp 0 0.6
vout out 0 0.6

* INTO XN 3 PA, OUT OF IT 1 PA
vgn xn gatexn dc 0
igatexn 0 gatexn dc 3p
vsn xn sinkxn dc 0
isinkxn sinkxn 0 dc 1p

* INTO XP 1 PA, OUT OF IT 4 PA
vgp xp gatexp dc 0
igatexp 0 gatexp dc 1p
vsp xp sinkxp dc 0
isinkxp sinkxp 0 dc 4p

* 2.5 UA SUNK FROM OUT
vsink out sinkout dc 0
isinkout sinkout 0 dc 2.5u

.control
op

echo "ammeters case known"
set ammeters = ( ig_xn_pa vgn -1e12 ig_xp_pa vgp -1e12 isink_xn_pa vsn 1e12 isink_xp_pa vsp 1e12 isink_out_ua vsink 1e6 )
set ammeter_nets = ( inet_xn_pa ig_xn_pa isink_xn_pa inet_xp_pa ig_xp_pa isink_xp_pa )
benches/lib/ammeters

echo "ammeters case missing"
set ammeters = ( ig_xn_pa vnosuch -1e12 isink_xn_pa vsn 1e12 )
set ammeter_nets = ( inet_xn_pa ig_xn_pa isink_xn_pa )
benches/lib/ammeters

echo "ammeters case garbled"
set ammeters = ( ig_xn_pa vgn pico )
benches/lib/ammeters

echo "ammeters case pairs"
set ammeters = ( ig_xn_pa vgn isink_xn_pa vsn )
benches/lib/ammeters

echo "ammeters case unset"
benches/lib/ammeters
.endc
.end
