.subckt channel in inref out vref ibias en vtune_n vtune_p vdd vss

* FEEDBACK NETWORK
xcap in inref xn xp out vref vss caparray
xpr xn out xp vref vtune_n vtune_p ibpr rst rstb sleep sleepb vdd vss pseudores

* AMPLIFIER AND GATE-CURRENT CANCELLATION
xota xn xp gr out ibota vdd vss ota
xlc xn xp gr vref iblc sleep vdd vss leakcomp

* BIAS AND WAKE
xbias ibias en ibota ibpr iblc ibwk ibtrip vdd vss bias
xwake en ibwk ibtrip vref rst rstb sleep sleepb vdd vss wake

* WIRE LOADS BETWEEN BLOCKS
xwxn xn vss cparasitic c=4f
xwxp xp vss cparasitic c=4f
xwgr gr vss cparasitic c=4f
xwout out vss cparasitic c=8f
xwrst rst vss cparasitic c=6f
xwrstb rstb vss cparasitic c=6f
xwslp sleep vss cparasitic c=6f
xwslpb sleepb vss cparasitic c=6f
xwota ibota vss cparasitic c=3f
xwpr ibpr vss cparasitic c=3f
xwlc iblc vss cparasitic c=3f
xwwk ibwk vss cparasitic c=3f
.ends
