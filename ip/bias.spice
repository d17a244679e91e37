.subckt bias ibias en ibota ibpr iblc ibwk ibtrip vdd vss

* ENABLE INVERTER
xenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, drives three gates
xenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives three gates

* INPUT DIODE
* Every NMOS mirror branch is a self-cascode: a long bottom device for matching
* and a wide top device on the same gate that pins the bottom drain near 0.15 V.
xdib dinput ibias vss vss sg13_lv_nmos w=5u l=20u ng=10 $ ten 0.5/20 units at 100 nA each
xdit ibias ibias dinput vss sg13_lv_nmos w=50u l=1u ng=10 $ ten 5/1 cascode units

* GATE LINE SWITCHES
xgon nbias en ibias vss sg13_lv_nmos w=1u l=1u $ carries no DC current, only the line charge
xgoff nbias enb vss vss sg13_lv_nmos w=0.5u l=1u $ holds the line at vss when disabled
xpoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=1u $ holds the PMOS line at vdd when disabled

* OTA BIAS 1 UA
xotb dota nbias vss vss sg13_lv_nmos w=5u l=20u ng=10 $ ten units, 1:1 with the diode
xott ibota nbias dota vss sg13_lv_nmos w=50u l=1u ng=10 $ ten cascode units

* PSEUDO-RESISTOR BIAS 100 NA
xprb dpr nbias vss vss sg13_lv_nmos w=0.5u l=20u $ one unit
xprt ibpr nbias dpr vss sg13_lv_nmos w=5u l=1u $ one cascode unit

* CANCELLATION BIAS 100 NA
xlcb dlc nbias vss vss sg13_lv_nmos w=0.5u l=20u $ one unit
xlct iblc nbias dlc vss sg13_lv_nmos w=5u l=1u $ one cascode unit

* WAKE TRIP BIAS 100 NA
* One unit without its cascode, so that the trip pair's tail, 0.24 V above vss at slow before
* the trip, has the headroom of a single device.
xtrb ibtrip nbias vss vss sg13_lv_nmos w=0.5u l=20u $ one unit

* WAKE TIMER BIAS 5 NA
xfdb dfeed nbias vss vss sg13_lv_nmos w=0.5u l=20u $ one unit feeds the PMOS diode
xfdt pbias nbias dfeed vss sg13_lv_nmos w=5u l=1u $ one cascode unit
xwkd pbias pbias vdd vdd sg13_lv_pmos w=10u l=8u ng=20 $ twenty 0.5/8 units at 5 nA each
xwko ibwk pbias vdd vdd sg13_lv_pmos w=0.5u l=8u $ one unit, 20:1

* WIRE LOADS
xwnb nbias vss cparasitic c=5f
xwpb pbias vss cparasitic c=3f
xwen enb vss cparasitic c=2f
xwib ibias vss cparasitic c=2f
.ends
