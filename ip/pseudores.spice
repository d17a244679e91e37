.subckt prsection a b pa nb nc rst rstb vdd vss
xmn a gn b vss sg13_lv_nmos w=0.15u l=10u $ narrow and long for teraohm
xmp a gp b vdd sg13_lv_pmos w=0.15u l=10u $ narrow and long for teraohm
xfa vss b y y sg13_lv_pmos w=1u l=1u ng=1 $ own well, lifts the node one PMOS threshold
xsa y pa vdd vdd sg13_lv_pmos w=0.25u l=10u $ mirror of the lift current
xfb vdd y gn vss sg13_lv_nmos w=0.15u l=20u $ narrow and long, drops the gate below the node at fast
xsb gn nb m vss sg13_lv_nmos w=0.3u l=10u $ mirror of the tail current
xsm m nb vss vss sg13_lv_nmos w=0.3u l=10u $ stacked to cut leakage at fast
xrb gn rstb vdd vdd sg13_lv_pmos w=0.15u l=4u $ long for low leakage when off
xfc tc b gp vss sg13_lv_nmos w=3u l=1u $ wide for a small gate drop
xcc tc rst vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ opens the follower in reset
xsc gp nc k vss sg13_lv_nmos w=0.3u l=10u $ mirror of the PMOS tune current
xsk k nc vss vss sg13_lv_nmos w=0.3u l=10u $ stacked to cut leakage at fast
xrc gp rst r vss sg13_lv_nmos w=0.15u l=4u $ long for low leakage when off
xrr r rst vss vss sg13_lv_nmos w=0.15u l=4u $ stacked to cut leakage at fast
.ends

.subckt pseudores xn out xp vref vtune_n vtune_p ib rst rstb vdd vss

* BIAS REFERENCE
xref ib ib vdd vdd sg13_lv_pmos w=5u l=2u $ takes the 100 nA from ib

* NMOS GATE TUNE
* The NMOS gate drive rises with vtune_n and the PMOS source-gate drive rises as vtune_p falls.
xrf nf ib vdd vdd sg13_lv_pmos w=0.5u l=10u $ 2 nA for the lift limiter
xnf nf nf vss vss sg13_lv_nmos w=0.5u l=10u $ 2 nA for the lift limiter
xta pa vtune_n sa3 vss sg13_lv_nmos w=0.15u l=10u $ lift current rises with vtune_n
xta2 sa3 vtune_n sa2 vss sg13_lv_nmos w=0.15u l=10u $ stacked against leakage at fast
xda sa2 sa2 sa vss sg13_lv_nmos w=0.15u l=10u $ halves the tune slope
xla sa nf vss vss sg13_lv_nmos w=1.25u l=10u $ caps the lift current near 5 nA
xpa pa pa vdd vdd sg13_lv_pmos w=0.5u l=10u $ twice the section sources
xlb sb ib vdd vdd sg13_lv_pmos w=1.5u l=4u $ caps the tail current near 15 nA
xdb sb2 sb2 sb vdd sg13_lv_pmos w=0.3u l=3u $ halves the tune slope
xtb nb vtune_n sb2 vdd sg13_lv_pmos w=0.3u l=3u $ tail current falls as vtune_n rises
xnb nb nb nbm vss sg13_lv_nmos w=0.3u l=10u $ matches the section mirrors
xnbm nbm nb vss vss sg13_lv_nmos w=0.3u l=10u $ stacked like the section mirrors

* PMOS GATE TUNE
xlc sc ib vdd vdd sg13_lv_pmos w=0.5u l=4u $ caps the tune current near 5 nA
xtc nc vtune_p sc vdd sg13_lv_pmos w=0.3u l=3u $ source-gate voltage is vdd - vtune_p
xnc nc nc ncm vss sg13_lv_nmos w=0.3u l=10u $ matches the section mirrors
xncm ncm nc vss vss sg13_lv_nmos w=0.3u l=10u $ stacked like the section mirrors

* XN TO OUT, FOUR SECTIONS
xsn1 xn n1 pa nb nc rst rstb vdd vss prsection
xsn2 n1 n2 pa nb nc rst rstb vdd vss prsection
xsn3 n2 n3 pa nb nc rst rstb vdd vss prsection
xsn4 n3 out pa nb nc rst rstb vdd vss prsection

* XP TO VREF, FOUR SECTIONS
xsp1 xp p1 pa nb nc rst rstb vdd vss prsection
xsp2 p1 p2 pa nb nc rst rstb vdd vss prsection
xsp3 p2 p3 pa nb nc rst rstb vdd vss prsection
xsp4 p3 vref pa nb nc rst rstb vdd vss prsection

* RESET GATES
xrnn xn rst out vss sg13_lv_nmos w=0.3u l=0.3u $ small for low release charge
xrnp xn rstb out vdd sg13_lv_pmos w=0.6u l=0.3u $ small for low release charge
xrpn xp rst vref vss sg13_lv_nmos w=0.3u l=0.3u $ small for low release charge
xrpp xp rstb vref vdd sg13_lv_pmos w=0.6u l=0.3u $ small for low release charge
.ends
