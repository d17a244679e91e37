.subckt ota inn inp out ib vdd vss

* INPUT PAIR
xpinn dc inn tail tail sg13_lv_pmos w=100u l=2u ng=20 ; least gate current at the flicker line
xpinp gn inp tail tail sg13_lv_pmos w=100u l=2u ng=20

* MIRROR LOAD
* Only the output side is cascoded. The diode side keeps the pair drains near 0.27 V at slow,
* and gn sits at one NMOS gate-source voltage, which leaves no room for a second cascode.
xnld dc dc vss vss sg13_lv_nmos w=40u l=20u ng=8 ; long channel for its own flicker share
xnlo so dc vss vss sg13_lv_nmos w=40u l=20u ng=8
xnco gn nc so vss sg13_lv_nmos w=10u l=1u ng=2 ; weak inversion, low saturation voltage
xncb nc nc vss vss sg13_lv_nmos w=0.6u l=20u ; puts so one overdrive above the mirror knee
xnsnk so nm vss vss sg13_lv_nmos w=8u l=16u ng=2 ; class-AB return current, below the cascode

* BIAS MIRROR
xpref ib ib vdd vdd sg13_lv_pmos w=15u l=1u ng=3
xptail tail ib vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ; 4 uA, about 0.1 V saturation at slow
xpsrc gp ib vdd vdd sg13_lv_pmos w=30u l=4u ng=6 ; long, its flicker reaches the input
xpfeed nt ib vdd vdd sg13_lv_pmos w=15u l=4u ng=3
xpcas nc ib vdd vdd sg13_lv_pmos w=3.75u l=1u

* CLASS-AB BIAS STACKS
xnst nt nt nm vss sg13_lv_nmos w=0.3u l=1u
xnsb nm nm vss vss sg13_lv_nmos w=4u l=16u ; also the reference of xnsnk
xnfeed pm nm vss vss sg13_lv_nmos w=4u l=16u
xpst pu pu vdd vdd sg13_lv_pmos w=4u l=2u ; sets the quiescent output current
xpsb pm pm pu pu sg13_lv_pmos w=5u l=1u

* FLOATING CONTROL PAIR
xnfl gp nt gn vss sg13_lv_nmos w=2u l=1u
xpfl gn pm gp gp sg13_lv_pmos w=5u l=1u

* OUTPUT STAGE
xnout out gn vss vss sg13_lv_nmos w=2u l=2u ; narrow to lift gn above the cascode knee
xpout out gp vdd vdd sg13_lv_pmos w=60u l=2u ng=12

* POWER-DOWN CLAMPS
* With ib at zero, asleep is pulled up by the leakage of xpleak, which is sized to beat the
* long xnsense at every corner. Both output gates then go to their off rails.
xnsense asleep nm vss vss sg13_lv_nmos w=0.3u l=20u
xpleak asleep vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xpinv awake asleep vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xninv awake asleep vss vss sg13_lv_nmos w=0.3u l=0.13u
xnclamp gn asleep vss vss sg13_lv_nmos w=0.3u l=0.13u
xpclamp gp awake vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* COMPENSATION
* The nulling resistors are well above 1/gm of the output stage. The zero that this leaves
* gives phase lead, which keeps the 10 pF phase margin near 65 deg with 4 uA in the output.
xccn cn out cap_cmim w=36.5u l=36.5u ; 2 pF
xrzn cn gn vss rppd w=0.5u l=190u ; about 100 kOhm
xccp cp out cap_cmim w=36.5u l=36.5u
xrzp cp gp vss rppd w=0.5u l=190u
.ends
