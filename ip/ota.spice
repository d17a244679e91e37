.subckt ota inn inp gr out ib vdd vss

* INPUT PAIR
xpinn dc inn tail tail sg13_lv_pmos w=200u l=3u ng=40 ; least flicker plus gate shot noise at fast
xpinp gn inp tail tail sg13_lv_pmos w=200u l=3u ng=40

* GATE-CURRENT REPLICA
xprep drep gr tail tail sg13_lv_pmos w=50u l=3u ng=10 ; quarter of one input device
xnrep drep drep ls vss sg13_lv_nmos w=10u l=20u ng=2 ; quarter of the diode load

* MIRROR LOAD
* The output side has no cascode. Its drain sits at gn, and the lift loop puts the diode side
* there too, so the mirror pair sees equal drain voltages.
xnld dc dc ls vss sg13_lv_nmos w=40u l=20u ng=8 ; long channel for its own flicker share
xnlo gn dc ls vss sg13_lv_nmos w=40u l=20u ng=8
xnsnk gn nm vss vss sg13_lv_nmos w=4u l=32u ; class-AB return current, 1:1 with xnsb

* LOAD SOURCE LIFT
* gn sits one xnout gate-source voltage above vss, well above the diode voltage of the long
* load. A slow loop lifts the load sources until dc equals gn, so both input devices and the
* replica see the same gate-drain voltage and so the same gate current.
xpet et ib vdd vdd sg13_lv_pmos w=6u l=4u ng=2 ; 0.1 uA
xpe1 e1 dc et vdd sg13_lv_pmos w=10u l=2u ng=2
xpe2 e2 gn et vdd sg13_lv_pmos w=10u l=2u ng=2
xne1 e1 e1 vss vss sg13_lv_nmos w=2u l=4u
xne2 e2 e1 vss vss sg13_lv_nmos w=2u l=4u
xnls ls e2 vss vss sg13_lv_nmos w=20u l=1u ng=4 ; takes the load current near 0.1 V
xrls ls vss vss rppd w=0.5u l=140u ; keeps dc inside the error amplifier range at start-up
xcls e2 vss cap_cmim w=36.5u l=36.5u ; 2 pF keeps the loop well below the amplifier band

* BIAS MIRROR
* The tail has the reference length, so its ratio holds over corners. The two class-AB
* feeds are four times as long, for gate area against their flicker, which reaches the
* input through the output stage gates. Their ratio moves by a few percent over corners.
xpref ib ib vdd vdd sg13_lv_pmos w=60u l=4u ng=12
xptail tail ib vdd vdd sg13_lv_pmos w=240u l=4u ng=48 ; 4 uA
xpsrc gp ib vdd vdd sg13_lv_pmos w=72u l=16u ng=16 ; 0.3 uA
xpfeed nt ib vdd vdd sg13_lv_pmos w=72u l=16u ng=16 ; 0.3 uA

* CLASS-AB BIAS STACKS
xnst nt nt nm vss sg13_lv_nmos w=0.75u l=1u ; its width trims the quiescent output current
xnsb nm nm vss vss sg13_lv_nmos w=4u l=32u ; also the reference of xnsnk
xnfeed pm nm vss vss sg13_lv_nmos w=4u l=32u ; 0.3 uA
xpst pu pu vdd vdd sg13_lv_pmos w=4u l=2u ; sets the quiescent output current
xpsb pm pm pu pu sg13_lv_pmos w=5u l=1u

* FLOATING CONTROL PAIR
xnfl gp nt gn vss sg13_lv_nmos w=1u l=1u
xpfl gn pm gp gp sg13_lv_pmos w=2.5u l=1u

* OUTPUT STAGE
xnout out gn vss vss sg13_lv_nmos w=2u l=2u ; narrow, its gate voltage sets the pair drains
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
* The nulling resistors are well above 1/gm of the output stage, and the zero that this
* leaves gives phase lead with the 10 pF load.
xccn cn out cap_cmim w=44.7u l=44.7u ; 3 pF
xrzn cn gn vss rppd w=0.5u l=285u ; about 150 kOhm
xccp cp out cap_cmim w=44.7u l=44.7u
xrzp cp gp vss rppd w=0.5u l=285u
.ends
