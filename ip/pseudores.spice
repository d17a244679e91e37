* ONE SECTION
* The follower gates sit on b, so the ends of a chain carry none of their gate current.
.subckt prsection a b pa nb nc rst rstb vdd vss
xmn a gn b vss sg13_lv_nmos w=0.15u l=10u $ narrow and long for teraohm
xmp a gp b b sg13_lv_pmos w=0.15u l=16u $ own well on b, longer than xmn to stay off at fast
xfa vss b y y sg13_lv_pmos w=0.15u l=1u $ own well; narrow against gate-drain tunnelling into b
xsa y pa vdd vdd sg13_lv_pmos w=0.25u l=10u $ half of the lift reference
xfb vdd y gn vss sg13_lv_nmos w=0.15u l=20u $ narrow and long, drops the gate below the node at fast
xsb gn nb m vss sg13_lv_nmos w=0.3u l=10u $ mirror of the tail current
xsm m nb vss vss sg13_lv_nmos w=0.3u l=10u $ stacked to cut leakage at fast
xrb gn rstb vdd vdd sg13_lv_pmos w=0.15u l=4u $ long for low leakage when off
xfc tc b gp vss sg13_lv_nmos w=0.15u l=1u $ narrow against gate-drain tunnelling into b
xcc tc rst vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ opens the follower in reset
xsc gp nc k vss sg13_lv_nmos w=0.15u l=10u $ mirror of the PMOS tune current
xsk k nc vss vss sg13_lv_nmos w=0.15u l=0.13u $ short, since long NMOS leak more at fast
xrc gp rst r vss sg13_lv_nmos w=0.15u l=0.13u $ short, since long NMOS leak more at fast
xrr r rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ stacked to cut leakage at fast
.ends

.subckt pseudores xn out xp vref vtune_n vtune_p ib rst rstb sleep sleepb vdd vss

* BIAS REFERENCE
xref ib ib vdd vdd sg13_lv_pmos w=5u l=2u $ takes the 100 nA from ib
xrf nf ib vdd vdd sg13_lv_pmos w=0.5u l=10u $ 2 nA for the limiters
xnf nf nf vss vss sg13_lv_nmos w=0.5u l=10u $ 2 nA for the limiters

* NMOS GATE TUNE
* The NMOS gate drive rises with vtune_n and the PMOS source-gate drive rises as vtune_p falls.
xta pa vtune_n sa3 vss sg13_lv_nmos w=0.15u l=10u $ lift current rises with vtune_n
xta2 sa3 vtune_n sa2 vss sg13_lv_nmos w=0.15u l=10u $ stacked against leakage at fast
xda sa2 sa2 sa vss sg13_lv_nmos w=0.15u l=10u $ halves the tune slope
xla sa nf vss vss sg13_lv_nmos w=3u l=10u $ caps the lift current near 12 nA, for 300 Hz at slow and 1.32 V
xpa pa pa vdd vdd sg13_lv_pmos w=0.5u l=10u $ twice the section sources
xlb sb ib vdd vdd sg13_lv_pmos w=1.5u l=4u $ caps the tail current near 15 nA
xdb sb2 sb2 sb vdd sg13_lv_pmos w=0.3u l=3u $ halves the tune slope
xtb nb vtune_n sb2 vdd sg13_lv_pmos w=0.3u l=3u $ tail current falls as vtune_n rises
xnb nb nb nbm vss sg13_lv_nmos w=0.3u l=10u $ matches the section mirrors
xnbm nbm nb vss vss sg13_lv_nmos w=0.3u l=10u $ stacked like the section mirrors

* PMOS GATE TUNE
* The bleed takes the first nanoampere, so that the leakage of the tune devices at fast
* cannot turn the PMOS sections on at vt = 0.
xlc sc ib vdd vdd sg13_lv_pmos w=1u l=4u $ caps the tune current near 10 nA
xtc sc2 vtune_p sc vdd sg13_lv_pmos w=0.3u l=3u $ source-gate voltage is vdd - vtune_p
xtc2 nc vtune_p sc2 vdd sg13_lv_pmos w=0.3u l=3u $ stacked against leakage at fast
xbc nc nf vss vss sg13_lv_nmos w=0.25u l=10u $ 1 nA bleed
xnc nc nc ncm vss sg13_lv_nmos w=0.15u l=10u $ matches the section mirrors
xncm ncm nc vss vss sg13_lv_nmos w=0.15u l=0.13u $ stacked like the section mirrors

* XN TO OUT, EIGHT SECTIONS
* The outer halves take their gates from the inner nodes, so that the chain is the same
* seen from either end and the end nodes carry no follower gates.
xsn1 xn n1 pa nb nc rst rstb vdd vss prsection
xsn2 n1 n2 pa nb nc rst rstb vdd vss prsection
xsn3 n2 n3 pa nb nc rst rstb vdd vss prsection
xsn4 n3 n4 pa nb nc rst rstb vdd vss prsection
xsn5 n5 n4 pa nb nc rst rstb vdd vss prsection
xsn6 n6 n5 pa nb nc rst rstb vdd vss prsection
xsn7 n7 n6 pa nb nc rst rstb vdd vss prsection
xsn8 out n7 pa nb nc rst rstb vdd vss prsection

* XP TO VREF, EIGHT SECTIONS
xsp1 xp p1 pa nb nc rst rstb vdd vss prsection
xsp2 p1 p2 pa nb nc rst rstb vdd vss prsection
xsp3 p2 p3 pa nb nc rst rstb vdd vss prsection
xsp4 p3 p4 pa nb nc rst rstb vdd vss prsection
xsp5 p5 p4 pa nb nc rst rstb vdd vss prsection
xsp6 p6 p5 pa nb nc rst rstb vdd vss prsection
xsp7 p7 p6 pa nb nc rst rstb vdd vss prsection
xsp8 vref p7 pa nb nc rst rstb vdd vss prsection

* RESET GATES
* xn resets through its own chain, driven hard (3 to 6 MOhm). A low-resistance gate from out
* to xn would put a pole at 1/(2 pi R C1) inside the loop's crossover, so the xn pair is tied
* off and only matches the load and off leakage of the xp pair. xp has no loop around it and
* resets to vref through the gate.
xrnn xn vss out vss sg13_lv_nmos w=1.5u l=0.13u $ dummy of xrpn
xrnp xn vdd out vdd sg13_lv_pmos w=0.45u l=0.13u $ dummy of xrpp
xrpn xp rst vref vss sg13_lv_nmos w=1.5u l=0.13u $ 58 kOhm at slow
xrpp xp rstb vref vdd sg13_lv_pmos w=0.45u l=0.13u $ balances the NMOS gate-edge current at fast

* HOLD GATES
* The xp pair only matches the load and leakage of the xn pair, since the reset gate holds xp.
* The PMOS wells are on vdd. With the wells on vref ngspice stopped at every release with
* "timestep too small" at vref. The drain junctions of these small devices then face vdd.
xhnn xn sleep vref vss sg13_lv_nmos w=0.3u l=0.13u $ small, holds xn while en is low
xhnp xn sleepb vref vdd sg13_lv_pmos w=0.15u l=0.13u $ balances the NMOS gate-edge current
xhpn xp sleep vref vss sg13_lv_nmos w=0.3u l=0.13u $ matches xhnn
xhpp xp sleepb vref vdd sg13_lv_pmos w=0.15u l=0.13u $ matches xhnp
.ends
