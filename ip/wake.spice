.subckt wake en ibwk rst rstb sleep sleepb vdd vss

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
xct ibwk vss cap_cmim w=39.5u l=39.5u $ 2.3 pF sets the pulse with 5 nA
xclra ibwk enb clear vss sg13_lv_nmos w=0.15u l=0.13u $ stacked for low leakage
xclrb clear enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ stacked for low leakage
xlat ibwk sb vdd vdd sg13_lv_pmos w=0.15u l=1u $ pulls the timer to vdd after the trip, weaker than the clear stack

* SCHMITT INVERTER
xsp1 sp ibwk vdd vdd sg13_lv_pmos w=0.6u l=0.5u $ small gate area for leakage
xsp2 sb ibwk sp vdd sg13_lv_pmos w=0.6u l=0.5u $ small gate area for leakage
xsp3 sp sb vss vdd sg13_lv_pmos w=0.3u l=0.5u $ falling threshold only, noncritical
xsn1 sn ibwk vss vss sg13_lv_nmos w=0.3u l=0.5u $ with xsn3 sets the rising threshold near 0.6 vdd
xsn2 sb ibwk sn vss sg13_lv_nmos w=0.3u l=0.5u $ same as xsn1
xsn3 sn sb vdd vss sg13_lv_nmos w=0.3u l=0.5u $ feedback, equal to xsn1

* INVERTER
xinp s sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum
xinn s sb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* RST DRIVER
* Pull-downs are Miller integrators. A long PMOS charges the gate node, and the
* output ramps at that current over the MIM capacitor. A long NMOS with its gate
* at vdd would leak tens of nA through the thin oxide at ff and 70 C.
xrsp rst s vdd vdd sg13_lv_pmos w=0.15u l=8u $ 1 pF in about 2.5 us
xrsn rst grst vss vss sg13_lv_nmos w=0.3u l=0.13u $ small gate area for leakage
xrsc grst rst cap_cmim w=11.5u l=11.5u $ 0.2 pF Miller capacitor, bottom plate on the driven side
xrgp grst sb vdd vdd sg13_lv_pmos w=0.15u l=65u $ about 60 nA into the Miller capacitor
xrgn grst sb vss vss sg13_lv_nmos w=0.15u l=2u $ slow enough for xrsn to hold rst

* RSTB DRIVER
* The mirror image of the rst driver, so that both gates of each reset switch ramp at the
* same rate and from the same instant.
xrbn rstb sb vss vss sg13_lv_nmos w=0.15u l=8u $ holds rstb low during the pulse
xrbp rstb grstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small gate area for leakage
xrbc grstb rstb cap_cmim w=11.5u l=11.5u $ 0.2 pF Miller capacitor, bottom plate on the driven side
xrbgn grstb s vss vss sg13_lv_nmos w=0.15u l=230u $ sinks about the xrgp current, so rst and rstb ramp together
xrbgp grstb s vdd vdd sg13_lv_pmos w=0.15u l=2u $ slow enough for xrbp to hold rstb

* WIRE LOADS
xwen enb vss cparasitic c=2f
xwsb sb vss cparasitic c=3f
xws s vss cparasitic c=3f
xwgr grst vss cparasitic c=1f
xwgb grstb vss cparasitic c=1f
.ends
