.subckt wake en ibwk ibtrip vref rst rstb sleep sleepb vdd vss

* ENABLE INVERTER
xenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, drives two gates
xenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives two gates

* SLEEP LINES
xslp1 sleep1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsln1 sleep1 en vss vss sg13_lv_nmos w=0.15u l=0.13u
xslp2 sleepb sleep1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the hold and clamp gates
xsln2 sleepb sleep1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xslp3 sleep sleepb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsln3 sleep sleepb vss vss sg13_lv_nmos w=0.3u l=0.13u

* TIMER
* The clear switch is a stack of two minimum-length devices. Longer NMOS leak
* more here (halo implants), and a single device at ff and 70 C takes nA from
* the 5 nA timer current.
xct ibwk vss cap_cmim w=43.2u l=43.2u $ 2.8 pF reaches vref about 335 us after en with 5 nA
xclra ibwk enb clear vss sg13_lv_nmos w=0.15u l=0.13u $ stacked for low leakage
xclrb clear enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ stacked for low leakage

* TRIP
* No node of the trip slews rail to rail in nanoseconds. An inverter on the slow ramp did,
* and since the kit's PSP103 has no Newton limiting, transients stopped there with NaN
* solutions. A pair compares the ramp with vref and steers the 100 nA of ibtrip from the
* reference half to the ramp half over about 0.1 V of ramp, that is some tens of microseconds.
* Copies of the two halves then charge and discharge the Miller nodes of the reset drivers,
* so rst and rstb ramp at a current and not at a gate's edge.
xta da ibwk ibtrip vss sg13_lv_nmos w=2u l=1u $ wide, keeps ibtrip above its sink's knee at slow
xtb db vref ibtrip vss sg13_lv_nmos w=2u l=1u $ matches xta
xpla da da vdd vdd sg13_lv_pmos w=2u l=8u $ ramp half, 100 nA after the trip
xplb db db vdd vdd sg13_lv_pmos w=2u l=8u $ reference half, 100 nA during the pulse

* HALF COPIES
* Every copy is 8 um long against drain-voltage effects. A 1 um copy of a 2 um diode carries
* half its current, about 50 nA.
xrfb nbd db vdd vdd sg13_lv_pmos w=1u l=8u $ half of the reference half
xndb nbd nbd vss vss sg13_lv_nmos w=1u l=8u $ diode for the NMOS copies below
xrfa nad da vdd vdd sg13_lv_pmos w=1u l=8u $ half of the ramp half
xnda nad nad vss vss sg13_lv_nmos w=1u l=8u $ diode for the NMOS copies below

* RST DRIVER
* The reference half holds rst high during the pulse. After the trip the ramp half charges
* grst, and rst falls at that current over the Miller capacitor.
xrsu rst db vdd vdd sg13_lv_pmos w=1u l=8u $ holds rst high during the pulse
xrsn rst grst vss vss sg13_lv_nmos w=0.3u l=0.13u $ small gate area for leakage
xrsc grst rst cap_cmim w=11.5u l=11.5u $ 0.2 pF Miller capacitor, bottom plate on the driven side
xrgu grst da vdd vdd sg13_lv_pmos w=1.5u l=8u $ wider than xrgd, so grst turns at a lower ramp than grstb, see below
xrgd grst nbd vss vss sg13_lv_nmos w=1u l=8u $ holds grst low during the pulse

* RSTB DRIVER
* The mirror image of the rst driver. rstb must not rise before rst falls: with rst still high,
* the pseudo-resistor sections pushed rstb up to 0.2 V past vdd at the end of its ramp at slow
* and fast. The wide PMOS copies make each Miller node turn at a lower ramp for rst than for
* rstb, so rstb follows rst by a few microseconds at every crossing.
xrbd rstb nbd vss vss sg13_lv_nmos w=1u l=8u $ holds rstb low during the pulse
xrbp rstb grstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small gate area for leakage
xrbc grstb rstb cap_cmim w=11.5u l=11.5u $ 0.2 pF Miller capacitor, bottom plate on the driven side
xrbgd grstb nad vss vss sg13_lv_nmos w=1u l=8u $ ramps rstb up
xrbgu grstb db vdd vdd sg13_lv_pmos w=1.5u l=8u $ holds grstb high during the pulse, wide as xrgu

* DISABLED STATE
* With en low the bias is off and no mirror carries current, so these switches hold the
* reset lines on and their Miller nodes off.
xrsh rst en vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, only holds a static line
xrgh grst enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, only holds a static line
xrbh rstb enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, only holds a static line
xrbgh grstb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, only holds a static line

* WIRE LOADS
xwen enb vss cparasitic c=2f
xwgr grst vss cparasitic c=1f
xwgb grstb vss cparasitic c=1f
xwda da vss cparasitic c=1f
xwdb db vss cparasitic c=1f
.ends
