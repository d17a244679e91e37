.subckt leakcomp xn xp gr vref ib sleep vdd vss

* BIAS MIRROR
xpref ib ib vdd vdd sg13_lv_pmos w=4u l=4u ; 100 nA
xptail tail ib vdd vdd sg13_lv_pmos w=4u l=4u
xpload sg ib vdd vdd sg13_lv_pmos w=4u l=4u
xpfeed nb ib vdd vdd sg13_lv_pmos w=1u l=4u ; 25 nA
xnbias nb nb vss vss sg13_lv_nmos w=1u l=4u

* RAISED SINK SOURCE
* The sink sources follow vref one NMOS gate-source voltage down, so every sink keeps
* its drain-source voltage, and the sink gates can still be driven well below their source.
xnfol vdd vref rs vss sg13_lv_nmos w=1u l=1u
xnfolb rs nb vss vss sg13_lv_nmos w=8u l=4u ; 200 nA, above the clamp's 100 nA and the sinks' clamped 18 nA

* GR AMPLIFIER
* The gr input device is small because its own gate current adds to the replica's.
* Stage one integrates on cfb, so the charge that a sink step takes from gr comes through
* cfb and gr stays near vref while the sink gates settle.
xpgr y gr tail vdd sg13_lv_pmos w=2u l=1u
xpvr d vref tail vdd sg13_lv_pmos w=2u l=1u
xnmd d d vss vss sg13_lv_nmos w=0.5u l=8u ; narrow and long, so d stays well above the knee at fast
xnmy y d vss vss sg13_lv_nmos w=0.5u l=8u
xcfb y gr cap_cmim w=5.2u l=5.2u ; about 40 fF, sets the loop bandwidth
xncs sg y vss vss sg13_lv_nmos w=1.1u l=8u ; a little over twice the load, so the sinks start just off

* SINK GATE LIMIT
* When stage one swings low, xpload lifts sg until this diode takes its 100 nA. Each sink
* then carries at most 1/50 of that, 2 nA, which xnfolb absorbs: rs stays one gate-source
* voltage below vref, and the sense sink can still pull gr below vref. Without the limit
* the copy sinks drew microamps through the reset gates into rs and the loop latched.
* In operation sg sits just below rs (0.25 V against 0.30 V at tt), where the diode carries
* fifty times one sink's current out of xpload's balance; the sinks' match is untouched.
xcl sg sg rs vss sg13_lv_nmos w=50u l=2u ; 50 times a sink, sets the 2 nA ceiling

* SENSE SINK
xsense gr sg rs vss sg13_lv_nmos w=1u l=2u

* COPY SINKS, FOUR UNITS EACH
xsn1 xn sg rs vss sg13_lv_nmos w=1u l=2u
xsn2 xn sg rs vss sg13_lv_nmos w=1u l=2u
xsn3 xn sg rs vss sg13_lv_nmos w=1u l=2u
xsn4 xn sg rs vss sg13_lv_nmos w=1u l=2u
xsp1 xp sg rs vss sg13_lv_nmos w=1u l=2u
xsp2 xp sg rs vss sg13_lv_nmos w=1u l=2u
xsp3 xp sg rs vss sg13_lv_nmos w=1u l=2u
xsp4 xp sg rs vss sg13_lv_nmos w=1u l=2u

* HOLD TIMER
* hold stays high while sleep is high and for about 19 us after it falls at tt (14 to 26 us
* over the corners). gr is released by hold, not by the reset gates, so the loop settles
* inside the wake pulse while xn and xp are still held. The delay lets the amplifier tail
* start first, since the replica's gate capacitance would otherwise kick gr by a few hundred
* mV after release.
xptm tm ib vdd vdd sg13_lv_pmos w=0.2u l=4u ; 5 nA
xctm tm vss cap_cmim w=10u l=10u ; 0.15 pF, reaches vref about 16 us after sleep falls at tt
xntm tm sleep vss vss sg13_lv_nmos w=0.3u l=0.13u

* HOLD TRIP
* The tm ramp drives no inverter. A minimum inverter slewed rail to rail in nanoseconds on
* it, and since the kit's PSP103 has no Newton limiting, transients stopped there with NaN
* solutions. A pair steers its tail off holdb as tm passes vref, and fixed currents then
* ramp holdb up and hold down on their own capacitors at 0.3 to 0.9 V/us. hold falls only
* once holdb has turned xpk off, so the clamp opens last. The bias is off while sleep is
* high, and xnslp and xpk then hold both lines.
xpst st ib vdd vdd sg13_lv_pmos w=0.8u l=4u ; 20 nA
xpta ca tm st vdd sg13_lv_pmos w=1u l=1u ; pair in subthreshold, steers over about 0.2 V of tm
xptb vss vref st vdd sg13_lv_pmos w=1u l=1u ; matches xpta
xnca ca ca vss vss sg13_lv_nmos w=0.3u l=4u ; long, so ca moves slowly as its current dies
xnhb holdb ca vss vss sg13_lv_nmos w=0.3u l=4u ; 20 nA down while tm is below vref
xphb holdb ib vdd vdd sg13_lv_pmos w=0.4u l=4u ; 10 nA up
xnslp holdb sleep vss vss sg13_lv_nmos w=0.15u l=1u ; small, only needs to beat leakage
xpk hold holdb vdd vdd sg13_lv_pmos w=0.15u l=1u ; small, outruns the 10 nA only while holdb is low
xnhd hold nb vss vss sg13_lv_nmos w=0.4u l=4u ; 10 nA down
xchb holdb vss cap_cmim w=4.1u l=4.1u ; 25 fF
xchd hold vss cap_cmim w=4.1u l=4.1u ; 25 fF

* SINK CLAMP AND GR RESET
* The sinks start slightly weak when the clamp opens. A shortfall is made up by the replica
* gate current, while an excess would pull gr far below vref and take milliseconds to recover.
xclamp sg hold vss vss sg13_lv_nmos w=0.3u l=0.5u
xbal y hold d vss sg13_lv_nmos w=0.3u l=0.13u ; stage one leaves the hold balanced instead of slewing on cfb
xgrn gr hold vref vss sg13_lv_nmos w=0.15u l=0.13u ; on hold, not on rst, see the timer
xgrp gr holdb vref vdd sg13_lv_pmos w=0.15u l=0.13u

* WIRE LOADS
xwsg sg vss cparasitic c=4f
xwy y vss cparasitic c=1f
xwrs rs vss cparasitic c=3f
xwhd hold vss cparasitic c=2f
xwhb holdb vss cparasitic c=2f
.ends
