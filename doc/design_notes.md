# Design notes

Each entry is a failure we met on the way, with its cause and the fix or the reason it is still open. Figures of a single block come from block testbenches run outside CI (scratch runs, schematic unless marked extracted). Figures of the channel come from the sign-off run named in the README. The attempts at rows that are still missed are listed at the end.

## Input pair and gate current

**A 100 um single-finger PMOS gave a nonsense operating point.** VSG rose with W at fixed current (0.56 V for 100/0.5 at 3 uA, 0.30 V with 10 fingers). The kit's PSP card is not meant for fingers much wider than 10 um. Every wide device has fingers of 5 um or less.

**The gate shot noise is not 2q times the DC gate current.** PSP splits the gate current into a gate-source and a gate-drain part (`igs` and `igd`). With the drain below the gate the two DC parts have opposite signs and partly cancel, while their shot noise adds. The noise bench therefore takes the shot share from the `igs` and `igd` generators of `.noise`, never from the DC current.

**The first channel's gate current set its low cutoff near 2 kHz.** A 100/2 um pair drew -10 to 44 pA into teraohm nodes. The channel now has C1 = 200 pF and C2 = 2 pF, eight sections in each pseudo-resistor, and net-current cancellation (`leakcomp`).

**A 240/2 um pair changes the sign of its net gate current at a 0.3 V drain drop at fast**, because the drain-overlap part grows with W. The pair is 200/3 um in 40 fingers (600 um2 a device), which keeps the sink direction up to about 0.39 V of drop and gave the least flicker plus shot noise at fast among 120/4, 160/3, 200/3, 240/2 and 240/3.

## Gate-current cancellation

**The replica could match only one input.** With a plain diode load the pair's drains sat 0.28 to 0.49 V below the gates and the output-side drain (gn) 0.14 V higher still. The output cascode was removed and a slow loop (xpe1, xpe2, xnls) lifts the load sources until dc equals gn, so both inputs and the replica agree within 1 mV. Still open: the drain drop follows the gate voltage of xnout (0.14 V at slow, 0.24 V at tt, 0.35 V at fast), not the plan's 0.25 to 0.3 V.

**The lift loop had a second state with every node near vdd.** The diode side had risen above the error amplifier's input range. A 36 kOhm rppd from the lifted source node to vss removes it.

**A gr shortfall recovered only at the replica's own current**, 1 to 3 V/s on 2.2 pF, which took 0.4 to 3 ms. The gr amplifier's first stage now integrates on a 40 fF capacitor, and a switch keeps it balanced while gr is held.

**Releasing gr with sleep kicked it by -280 and +60 mV at tt.** The OTA tail starts after en and couples through the replica's gate capacitance. A small hold timer inside leakcomp (5 nA into 0.2 pF) releases gr and the sink clamp about 16 us after en. The loop then settles 86, 121 and 200 us after en at tt, slow and fast, inside the shortest wake pulse.

**The hold timer's inverters stopped transients with NaN solutions.** Two minimum inverters on the tm ramp switched hold and holdb rail to rail in nanoseconds, and since the kit's PSP103 has no Newton limiting, a transient could stop there. The input-current deck of the `model` bench stopped at slow with 2 us steps, 22.5 us after sleep fell, with "timestep too small" at ibota and every node NaN (`signoff sim` of the model bench at slow, schematic leakcomp with the extracted OTA). The inverters are gone. A PMOS pair compares tm with vref and steers a 20 nA tail off holdb; a 10 nA source then ramps holdb up on 25 fF, and once holdb has turned off the small pull-up xpk, a 10 nA sink ramps hold down on another 25 fF. The PMOS reset gate therefore opens first and the sink clamp last. The bias is off while sleep is high, so a small switch on sleep holds holdb low and xpk holds hold high. The pair adds 20 nA to the supply current once the timer has tripped.

After sleep falls none of the nodes tm, st, ca, holdb, hold, sg, y, d, rs, nb and ib moves faster than 1.3 V/us. hold falls at 0.37 to 0.89 V/us and holdb rises at 0.31 to 0.41 V/us, and sg, which moves by about 0.25 V, reaches 1.23 V/us at fast (scratch runs of the crossing deck's circuit at tt, slow and fast with 50 ns steps, schematic leakcomp with the extracted OTA).

The delay was set by the capacitor on tm, with the gr excursion after the release as the measure (scratch runs of the leakage bench's channel from en low with 2 us steps, schematic leakcomp, bias and wake with the extracted blocks):

| tm capacitor | release after en, tt / slow / fast | gr after release, tt | slow | fast |
|---|---|---|---|---|
| inverters, 0.2 pF | 15.5 / 23.4 / 9.4 us | -0.18 to 0.88 mV | -5.53 to -0.11 mV | -1.91 to 0.64 mV |
| 0.1 pF | 13.9 / 18.9 / 10.5 us | -0.21 to 0.67 mV | -5.99 to -0.36 mV | -1.91 to 0.49 mV |
| 0.13 pF | 16.9 / 23.1 / 12.5 us | -0.18 to 0.73 mV | -5.62 to -0.32 mV | -1.91 to 0.69 mV |
| 0.15 pF (kept) | 19.0 / 26.1 / 13.7 us | -0.18 to 0.75 mV | -5.35 to -0.09 mV | -1.91 to 0.61 mV |
| 0.2 pF | slow only: 33.0 us | not run | -4.92 to -0.07 mV | not run |

The dip at slow shrinks as the release moves later, which points at the sinks starting while the amplifier's bias still settles. Twice the hold sink (20 nA) with 0.1 pF left it at -6.00 mV. With 0.15 pF every excursion is within that of the inverters, and the release still leaves the loop about 310 us of the 324 us pulse at fast.

With the new trip the input-current deck ran through at tt, slow and fast with the first settling transient's largest step at 1, 2, 3, 4, 5, 10 and 20 us. The same deck with the inverters stopped at slow with 20 and 4 us steps, 16 and 21 us after sleep fell, near the trip, though not with 2 us steps in this form (scratch runs of the deck as the model bench composes it, schematic leakcomp with the extracted OTA). The net current into xn moved by up to 0.12 pA from one step size to another with either trip, which is the tolerance of the reloaded point.

The channel's figures with the new trip (`signoff sim` of each bench at tt, slow and fast, no mismatch samples, schematic leakcomp, bias and wake with the extracted blocks):

| figure | tt | slow | fast |
|---|---|---|---|
| net current into xn / xp, `leakage` | 0.17 / 0.10 pA | -0.09 / 0.04 pA | 0.27 / 0.19 pA |
| wake residue, `wake` | 3.05 mV | 5.26 mV | 4.39 mV |
| start-up residue, `startup` | 0.21 mV | 0.35 mV | 1.26 mV |
| loop pulse, `wake` | 342 us | 354 us | 324 us |

The wake residue at fast rose from 3.83 mV, but not through the release: in runs of the unchanged and the changed channel the output in the first window reads 658.58 to 660.02 mV and 658.56 to 660.03 mV, while the steady value that the residue is taken against came out of its reload at 659.43 and 659.98 mV. That is the reload's tolerance (op_drift 1.5 mV), not the trip. The leakage bench at tt reads 0.12 pA into xn on the unchanged channel and 0.17 pA on the changed one, with the drop across the xn chain at 0.29 and -11.95 mV, again two reloaded points. The start-up residue at slow (0.21 mV unchanged, 0.35 mV changed) differs the same way: the output's extremes agree within 0.03 mV and the steady values within 0.14 mV. In the leakcomp crossing deck (`signoff run` of its configuration, as `make crossings` runs it) the rows are missed at ff as before, -7.35 and -7.38 pA at ff, 1.08 V, 70 C and -4.84 and -5.07 pA at ff, 1.32 V, 70 C with passives at wcs (-7.25, -7.27, -4.97 and -5.13 pA with the inverters).

**The gr amplifier's second stage could not turn off at fast.** A 4/4 um NMOS carried 100 nA at VGS = 84 mV. It is 1.1/8 um now.

With cancellation the net current into xn and xp is -1.15/-0.85 pA at tt, -0.45/-0.35 pA at slow and -1.19/-0.36 pA at fast, against 29, 15 and 10 pA of gate current (OTA and leakcomp block runs, schematic). The rst, rstb and sleepb pins of the first cut were never used and are gone from the port list.

**Open: with both inputs at vref the cancellation is too strong at ff and 70 C.** The net current into xn and xp is -7.3 pA at ff, 1.08 V, 70 C and -5.0 pA at ff, 1.32 V, 70 C with passives at wcs, where the gr amplifier leaves gr 1.7 to 2.3 mV below vref, and the net current moves by about 1.8 pA per mV of input level against gr (`make crossings` and scratch runs of its leakcomp deck, leakcomp schematic with the extracted OTA). In the channel the inputs settle where the current is small (0.27 and 0.19 pA at fast in the leakage bench of the clean-clone run named in the README). See the crossings note.

## Amplifier

- **Output current 6.9 uA instead of 3, DC gain 69.6 dB, cascode bias that did not hold over corners.** Fixed in the first channel by resizing the class-AB stacks and shortening the output devices. The output cascode is now gone, replaced by the lift loop above.
- **The 15/1 reference was copied into 30/4 and 15/4 devices.** Every bias-mirror PMOS now has L = 4 um, or 16 um where its flicker matters.
- **The class-AB bias put 3.56 uVrms on the input at fast**, as much as the pair's flicker. xnsnk copied the feed current into gn at 2:1, and the 4 um feeds were flicker-dominated. The feeds are 16 um long, the sink copies 1:1, and every class-AB bias current is halved. The share is 1.16 uVrms, and the OTA with leakcomp in an ideal network measures 5.88 uVrms at fast and 4.74 at tt (block run, schematic).
- **The follower had 39 to 41 deg of phase margin.** The 100 kOhm nulling resistors put the lead zero too high. 3 pF and 150 kOhm give 64.5 to 69.7 deg on the extracted OTA. 200 kOhm read higher but overshot 24 % at slow.
- **Extraction first cost 9.7 deg of follower margin**, from Metal2 tracks on gn and gp. A 1.2 um track pitch, an empty track beside gn and gp, and the nulling resistors next to the routing columns brought most of it back.

## Pseudo-resistors

- **Doubling K to 8 did not fix the departure with the xn end swept.** It was 31 to 53 pA, because each section's common-mode level shifted the conductance 50-fold over +-0.4 V. Sections 5 to 8 are turned round so both ends look alike, and the PMOS sits in its own well on its b node. The departure is 2.3 to 3.3 pA at slow with either end swept.
- **The follower gates leaked 2.3 pA into every inner node at fast**, by gate-drain edge tunnelling in the 3 um and 1 um followers. They are 0.15/1 um now, and the summed inner-node current per chain at the 1 Hz tune is -0.08, -0.04 and -0.54 pA at tt, slow and fast (extracted).
- **Cascoding the followers broke vt = 0**: the cascode gate fell below b and the PMOS turned hard on. The cascodes were dropped.
- **R at vt = 0 was only 58 GOhm at fast.** The long NMOS pull-downs leaked 1.2 nA. They are 0.13 um stacks now, with a 1 nA bleed on nc and a 16 um pass PMOS, for 126 GOhm (extracted).
- **The reset-gate PMOS put 5 pA into xn at fast.** The reset gates are NMOS 1.5/0.13 and PMOS 0.45/0.13 um, and the hold PMOS sits in a well on vref. R_wake is 5.9, 58 and 2.0 kOhm at tt, slow and fast.
- **The first layout left 3.6 fC between the release charges of the two halves**, because the xn track ran beside the swinging gn track. The tracks are ordered alike in every row with vss as a screen, for 0.8 to 1.1 fC.
- **The top of the tune range fell to 299.4 Hz at slow process with the supply at 1.32 V.** At the top both drives of the sections stand at their current caps, and the NMOS sections' bulk stays at vss while their sources follow vref, so the same capped lift gives more resistance at the higher supply: from out to xn at vt = vdd, 136 MOhm at 1.08 V (`make crossings` before the change, ss_cold) and 238 MOhm at 1.32 V (ss, 0 C, scratch run of the extracted block alone). At 27 and 70 C the same point gives 180 and 156 MOhm (scratch runs, schematic), so 0 C is the worst. CI's slow corner is at 1.08 V, no crossing puts slow process at 1.32 V, and `channel_fl`'s 20 points a decade read a cutoff near 300 Hz about 1 Hz high, so no bench showed it. The own row `tune_high_top` holds the tune bench's upper end at slow process and 1.32 V, read on 1000 points a decade by `benches/lib/fine_fl` (tested in `make check` on a band of ideal elements, within 0.01 Hz of the known edge), and gave 299.37 Hz before the fix. The lift sets the top: doubling its cap took R from 257 to 109 MOhm, and doubling the PMOS tune cap only to 248 MOhm (scratch runs of the spare at ss, 1.32 V, 0 C, schematic). xla is 3 um wide now, for a cap near 12 nA, and fL at vt = vdd is 369.8 Hz there (`signoff sim` of `tune` at slow with vdd = 1.32, extracted ota, pseudores and caparray, and the same in the clean-clone run named in the README; first attempt). The lift current at the 1 Hz tune is set by the tune devices, not by the cap.
- **Open: the departure at fast is 15.4 pA (38.3 pA at ff, 1.08 V, 70 C)**, where the 1 Hz tune sits within 23 to 61 mV of its rail. No row holds it, since THD is specified at slow only (see the crossings note).

## Capacitor array

- **Open: the array breaks the kit's recommended total MIM area per chip (MIM.gR, 174,800 um2).** C1 = 200 pF on each input needs 269,000 um2 before dummies and 367,701 um2 with them. The scale is what the noise and the cutoff floor need, so the rule is listed as open.
- **Via arrays larger than 3 by 3 failed V3.b1 and V4.b1.** They use a 0.3 um space now.
- **The p-half bottom plates came out open in the first extraction**, because a mirrored box had its x coordinates reversed and got no vias. The via-fill function sorts the corners.

## Bias and wake

- **The timer stalled at fast and the long NMOS drivers leaked through their gates.** Fixed in the first channel (stacked 0.13 um clear switch, Miller-integrator drivers).
- **rstb released 0.8 to 2.5 us before rst**, because rstb was pulled up directly while rst ramped on a Miller capacitor. The rstb driver is now the mirror image of the rst driver (Miller PMOS pull-up, 0.15/230 um NMOS sink), and the skew is -0.36 to +0.46 us at the three corners (block run, schematic) and -0.42 to +0.44 us at tt and the crossings (`make crossings`, schematic, loaded by the extracted pseudo-resistors).
- **The reset drivers kicked their lines past the rails when the timer tripped, and transients stopped there.** The trip was a Schmitt inverter and a minimum inverter on the timer ramp, and the drivers' long current devices switched with them. Their channel charge landed on the Miller nodes, so rst rose 81 to 152 mV above vdd and rstb fell 48 to 114 mV below vss at the crossings, and the inverters slewed rail to rail in nanoseconds, where ngspice stopped with NaN solutions (see Operating point and benches). The trip is now a current-steering pair. An NMOS pair compares the ramp with vref and steers a 100 nA tail, a new bias output (ibtrip), from the reference half to the ramp half. Copies of the two halves hold rst high, rstb low and both Miller nodes off during the pulse, and after the trip they charge grst and discharge grstb, so both lines ramp at a copied current. Nothing in the block moves faster than its copied currents allow. With the trip at vref instead of about 0.6 vdd, the timer capacitor went from 2.3 to 2.8 pF, which centres the pulse in its 250 to 450 us budget over the crossings. With en low the bias is off, so four minimum switches on en and enb hold the lines. The block draws about 200 nA more once the timer has tripped.
- **With L = 4 um copies the NMOS copies came out about 30 % strong, and rstb led rst by up to 14 us.** Each Miller node turns where its rising current passes its falling one. For grst the rising current is a PMOS copy and for grstb an NMOS copy, so any difference between the two kinds of copy moves the two edges apart, and it moved with the corner (rstb 8.7 us ahead at tt, 5.9 at ss_cold and 13.8 at ff_passives_wcs; scratch runs of the wake_pulse deck, schematic). With rstb up while rst was still high, the pseudo-resistor sections pushed rstb 75 to 216 mV above vdd at the top of its ramp at ff and ss, and they did not with capacitors in their place. The copies are 8 um long now, and the two PMOS copies that turn the Miller nodes are 1.5 times as wide as the rest, so grst turns at a lower ramp than grstb and rstb follows rst by 3.5 to 7.0 us at tt and the crossings (scratch runs of the same deck). The skew does not reach the output, since both halves of the channel are released by the same two lines.
- **Open: the disabled mirrors pass 4.5 nA on ibota at ff and 70 C** (0.45 nA on ibpr and iblc). The long NMOS mirror devices conduct at VGS = 0.

## Operating point and benches

**The enabled channel does not converge in DC from ngspice's own start.** Direct Newton, gmin stepping and source stepping all fail, and ngspice falls back to a 10 us transient that leaves xn and xp far from their equilibrium. The built-in pseudo-transient (`optran`) stopped with "timestep too small" from any start we gave it. What works (`benches/lib/settle`): a first transient starts from the fallback's nodes with en low, so the hold gates set the inputs, and runs through a wake and its release with 5 us steps (an earlier form started in the reset state, held by a bench-only sink on the wake timer; see below). A second transient starts from its end state, given as `.ic` and held for its own operating point, and runs for one second with 10 ms steps. The deck is then reloaded with the final node values as nodesets and reltol = 1e-3, and Newton converges directly. Each stage is a fresh copy of the bench, so the script works the same whatever circuit the deck holds.

**Open: a plain deck gets no operating point from ngspice's own start.** A deck with the channel's netlists, the kit's corner and `.option method=gear reltol=1e-4`, with en high and the 1 Hz tune, falls back to ngspice's transient at tt, slow and fast. The `plain_op` bench tells that fallback from a direct solve by the levels of the enabled point (hold timer run out, xn and xp within 100 mV of vref and 1 mV of each other, gr within 5 mV of vref, out within 300 mV). ngspice expands a `.nodeset` written inside a subcircuit to every instance, so the IP could carry its own start. The first two attempts were nodesets:
- Nodesets at design levels inside the IP, the same at every corner: xn, xp, out and gr at 0.6 V (vref at 1.2 V), the wake lines and leakcomp's hold timer in their tripped states, rs at 0.3 V (one NMOS gate-source voltage below vref), sg and the gr amplifier's stage one at 0.25 V, its tail at 0.95 V, and in the amplifier tail at 0.9 V, dc and gn at 0.35 V and gp at 0.85 V. Newton, gmin and source stepping still failed at all three corners. The fallback left xn 329, 463 and 457 mV below vref and a gain at 1 kHz of -13.3, -69.6 and +13.7 dB at tt, slow and fast (`signoff sim` of `plain_op`, extracted ota, pseudores and caparray). The nodesets were taken out again.
- Nodesets on every node at its value at the end of the settle's one-second transient (504 nodes), the most that nodesets can give, in the plain deck at tt and at slow. Newton still failed at reltol = 1e-4, also with itl1 = 1000. At tt it converged only with reltol = 1e-3 and itl1 = 1000 together, and with either alone it failed, with and without the configuration's gmin and rshunt (scratch runs, extracted blocks).

So Newton fails next to the point, not on its way there. Started from the settled transient's end, with out within 40 mV of the point that the reload finds, it needs more than 100 iterations to meet reltol = 1e-3 and does not meet 1e-4 within 1000. The cause, traced in the third attempt below: at the 1 Hz tune 1 fA into xn moves out by 80 uV, more than the 60 uV that reltol = 1e-4 allows between iterations at 0.6 V, so the device currents at xn would have to agree from one iteration to the next within a femtoampere. The resistance matters: in the same plain deck at tt with the tune at 1.0 V, source stepping found the point from ngspice's own start, and at the 100 Hz tune with nodesets on every node from a settled transient there, true gmin stepping found it, while at the 1 Hz tune nothing did (scratch runs, extracted blocks). A circuit that only keeps leakcomp's loop inside its range during the solve would not change this, and was not tried. Until a cure is found, the README (Simulating the channel) gives users the settle procedure, and `plain_op` runs it after its own `op` and prints its gain as `settle_gain_db`, 39.96 dB at tt, slow and fast with fL of 1.09, 0.99 and 1.01 Hz (`signoff sim` of `plain_op`, extracted ota, pseudores and caparray).

A third attempt looked for the loop that Newton loses before changing the IP, in scratch decks of the plain deck at tt (extracted ota, pseudores and caparray, schematic leakcomp, bias and wake, the sign-off options). Leakcomp's loop is not the cause. With gr and the copy sinks' gate on ideal sources at their solved levels, the channel still fell back from its own start at the 1 Hz tune. The loop does make Newton's work harder: at vt = 0.665 V, from nodesets on all 504 nodes at the channel's solved point, Newton converged in 66 iterations without the loop and not within 100 with it, where true gmin stepping then found the point. What Newton loses is the current into the teraohm nodes, which two parts of the kit's models leave resolved far more coarsely than the femtoampere that reltol = 1e-4 needs at the 1 Hz tune:

- The standard PSP card (rfmode = 0) has no gate resistance (rshg and rgo are zero). It resolves the gate current of one 200/3 um PMOS in 40 fingers in steps of 57 fA, and that of the same pair drawn as 40 instances of 5/3 um, as the extracted OTA has it, jumps by up to 0.75 pA between 0.1 mV steps of a DC sweep of the gate. With the RF card (rfmode = 1), or with the standard card given the RF card's rshg = 3 and rgo = 40, the same sweep falls smoothly by 36 fA a step. With 80 GOhm from the 40 gates to 0.6 V, direct Newton failed at reltol = 1e-4 even from a nodeset at the solution (dynamic gmin stepping found it), and it converged in 7 iterations with 800 MOhm or with the RF card.
- Each MIM unit has a 55 mOhm series resistor to an internal node, and the caparray puts 101 units (18 S each) on each of xn and xp. A node held by 80 GOhm with 101 such units and 1 pA into it solved 1.5 mV away from the same deck with 55 Ohm in each unit, whose DC point is the same, an error of about 18 fA in one linear solve. Both figures come from scratch decks of ideal sources with the kit's tt models.

With these models changed in scratch decks of the channel (extracted blocks), as a test of the cause only:

| models in the scratch deck | vt = 0.665 V at tt, from a solved point | 1 Hz tune, from ngspice's own start |
|---|---|---|
| the kit's | Newton fails within 100 iterations, true gmin stepping finds it; out spreads 0.26 mV over five solves | falls back at tt |
| MIM units with 55 Ohm | 14 iterations | tune steps from 0.665 V with itl1 = 1000 stop at 0.37 V |
| RF card on every MOSFET | | falls back at tt |
| both | | converges by source stepping at tt (xn -1.3, out +3.3 mV from vref) and fast (xn -2.7, out -2.6 mV), falls back at slow |

Neither model can be changed inside the IP without weakening it. The pair and the pseudo-resistor followers are ordinary devices, which the extraction gives the standard card, and the MIM's series resistor is on the top plate, which the caparray puts on xn and xp, since the bottom plate carries about 1.5 pF to the substrate (on in). Nodesets cannot help while Newton does not converge from the solved point itself, and with the kit's models the tune stepped down from 1.0 V with itl1 = 1000, each step from the last point's nodesets, stopped at 0.534 V at tt, so there was no exact point at the 1 Hz tune to take nodesets from. A `.nodeset` value can be an expression of parameters but not of node voltages, so it cannot follow vref either. No change was made to the IP, and `plain_op` stays pending: the `signoff sim` runs of `plain_op` at tt, slow and fast on commit b86b340 (extracted ota, pseudores and caparray) fell back, with xn 392 to 467 mV below vref, and the settle procedure gave 39.96 dB at every corner. With the current-steered trips the fallback leaves xn 341 to 458 mV below vref (`plain_op` in the clean-clone run named in the README). The same resolution is a likely cause of the reload's spread and of the open drift at the 1 Hz tune (0.1 pA of solver error is 8 mV at out); this was not traced. Note also that `rshunt` puts 1e15 Ohm on each of the 101 internal MIM nodes of xn and of xp, about 60 fA at 0.6 V on each input, which the per-node figure below understates.

**Transients through the release stopped with "timestep too small" at node vref.** A 100 pF decoupling capacitor on the reference pin got the first transients through. With the revised reset the stop came back at every corner, at the instant the wake Schmitt trigger regenerates, and it moved with any small change of the circuit. reltol = 1e-4 and a shunt of 1e15 Ohm on every node (`rshunt`, 0.6 fA at mid-supply, well below every current budget) get the supply transient through at tt, slow and fast in scratch runs of the channel (schematic). A larger gmin, a larger itl4, trap integration or breakpoints every 5 us did not help on their own. Steps above 5 us through the release still stop, and 5 us steps stopped too in many mismatch samples, so transients through a release now take 2 us steps (see the NaN solutions below).

**At slow every settle transient used to stop at vref, 1.2 to 3.4 ms in.** The old settle tripped the wake timer at t = 0, so its operating point at t = 0 was the released channel, which does not converge, and the transient started from the fallback's nodes with out at the rail. Settling from the reset state (above) removed it.

**Every transient timepoint needed about 38 Newton iterations.** With abstol = 1e-14 the solver chased currents far below any that matter. abstol = 1e-13 took 2 to 3 iterations a point on the schematic, but with the extracted blocks, rshunt and reltol = 1e-4 it took 15.6 (41453 iterations for 2648 timepoints in the function bench's 6 ms transient at tt, 307 s), and most runs hit their time-outs. abstol = 1e-12, ngspice's default, takes 3.4 iterations a point and 58 s for the same transient, with the same gain (40.1148 against 40.1146 dB; scratch runs of the channel at tt, extracted blocks). abstol bounds the change of a device current between two Newton iterations, not the current itself: a converged point still solves the linearised circuit exactly. With it the wake transient at tt also gets through its releases, where at 1e-13 it stopped with "timestep too small" at vref.

**The reload of the settled point fell back to the 10 us transient at the 1 Hz tune.** Direct Newton from the nodesets needed more than ngspice's 100 iterations (itl1), then gmin and source stepping lost the nodesets, and the fallback put out at the rail with rst high (ac bench at tt: no valid band). The reload now allows 1000 iterations, and Newton converges from the nodesets at reltol = 1e-3 (not at 1e-4), though not always: in a clean-clone run at the 1 Hz tune the reload fell back at slow in the ac, noise and tune benches, and at fast in the ac bench it landed on a point with out at 0.04 V and no gain. The settle now checks the reloaded point against the end of its transient and, if out is more than 0.15 V away, reloads with reltol 2e-3, then 5e-4, then 3e-3: in scratch runs at the three corners every such miss converged at 2e-3, and the ac, noise and tune benches gave their figures at every corner. The wake transient with steps of up to 20 or 50 us instead of 5 us still stopped at a release at every corner (scratch runs, extracted blocks), so the 5 us steps stayed; they are 2 us now (below).

**The output rings for about 0.15 ms after each enable.** With en low, out sits at a rail. At enable the amplifier starts with the reset gates on and its loop closed through the chains in reset, so out slews to the other rail and comes back as the step response of that loop: at slow it swings to -539 mV from vref at 20 us, overshoots to +246 mV at 70 us, is within 20 mV at 130 us and within 0.3 mV at 200 us after the enable edge, about one and a half periods of 100 us, as a phase margin near 69 deg gives (scratch run of the wake bench's first wake at slow, extracted blocks, 10 us steps). All of it is over before the release (about 340 us), so it does not reach the residue, and no run of the wake bench stopped in it with steps of up to 10 us (clean-clone run named in the README, and the 30 samples at slow under the NaN solutions below).

**At slow the reload fell back to ngspice's transient and the check let it through.** With both trips current-steered, the reload at reltol = 1e-3 fell back at slow in the ac, tune, leakage and thd benches, all at the 1 Hz tune, and landed with out only 0.07 to 0.09 V from the settled value, inside the 0.15 V that the check allowed, while the wake timer and leakcomp's hold timer sat in their reset states (a node 1.08 V from its settled value). The transients from that point then stopped at their first step with a NaN solution, so those benches gave no figure at slow and the planted sink fault could not be told from the clean channel (clean-clone run of the first commit with both trips, extracted blocks). The check now also compares every node of the reloaded point with the end of the settling transient (`benches/lib/settle_gap.awk`), and a node more than 0.1 V away is a miss. `make check` runs the comparison on .ic files with known differences and the whole reload on a deck whose slow node lands a known step away (`tests/cases/settle.sp`): 0.03 V is kept at the first try, 0.3 V is a miss at all four tolerances, and without the comparison script the run stops with an error. Over 211 reloads in the CI run, the curves and the crossings, every converged reload differed by at most 53 mV at any node, while the misses differed by 0.41 V or more. A first bound of 0.5 V let one of them through: at fast the noise bench's reload, and the model's channel deck, kept out within 2 mV of its settled value with leakcomp's sinks off (its stage one 0.41 V and the timer ramp 0.35 V from their settled values), which the 0.1 V bound catches. In the ac and leakage benches at slow the next try at reltol = 2e-3 converged in the ac, leakage and thd benches. In the tune bench's first settle 2e-3 put out at 0.02 V with a node 0.63 V off, also a miss, and 3e-3 converged (`signoff sim` of the four benches at slow, extracted blocks).

**The noise sampled at release read six times its estimate, because the bench counted the electrode's noise.** The sampled output was (C1 + C2 + Cin)/C2 (v(xn) - v(xp)) - v(out), which holds the voltages of the input pins at the instant of release. 85 % of its power came from the 10 kOhm spreading resistances of the two electrode models, whose noise reaches the pins through C1 in series with the few picofarads at xn: their shares at the output, 2.5 and 1.4 mV rms, are about 25 and 14 uVrms at in and inref through the gain of 100. That noise is not frozen: it goes on after the release as the channel's input noise, which the noise row holds. What the release freezes is the charge on each input, so the bench now takes G (v(xn) - v(xp)) - A (v(in) - v(inref)) - (v(out) - v(vref)) with A the band peak and G = 1 + A. The sampled noise at tt fell from 4.22 to 0.82 mV rms (scratch run of the wake bench's sampled-noise step, extracted blocks).

**The stops with "timestep too small" at vref were NaN solutions.** At the stop of a mismatch sample (tt sample 4, first release) every node but the sources reads NaN, so some device evaluation returns NaN and the solve spreads it; vref is only the first node in ngspice's list. The stop comes at the same accepted timepoint (421.657 us) with itl4 = 100, so it is not a matter of Newton iterations, and no step size from there converges. Any small change moves it: gmin = 1e-14 or 1e-12, vntol = 1e-5, pivrel = 1, 1 nF on vref, the MIM units without their 55 mOhm series resistor, or ideal resistors for the OTA's three rppd devices each got sample 4 through its first release, but under every one of these changes that we ran on other samples (gmin = 1e-12, the MIM change, vntol, pivrel and the rppd change), sample 3, 6 or 16 still stopped at its first or second release (scratch runs of the wake bench, extracted blocks). Which device returns NaN is not found yet. About half of the 30 samples stop this way, and single runs at slow (tune, psrr, wake settle) stop in their settling transients. The wake bench's stops come at the wake timer's trip: the nominal deck at tt stopped at 1.338 ms with the Schmitt trigger's internal node sn mid-flip, and in a 30-sample run at tt every stop came at the first or second trip (1.32 to 1.35 ms, 8.32 to 8.33 ms) or in a settle (scratch runs, extracted blocks). ngspice's interface to the compiled device models evaluates them at the last Newton iterate, with no predicted start after a rejected step, so one diverged iterate, for example on a node of a few femtofarads whose devices switch, plausibly leaves every later try at NaN. Two circuit changes at the trip were tried and taken back: 20 fF on the Schmitt trigger's internal nodes (as ideal capacitors they got the nominal deck through both trips; as MIM capacitors the nominal deck stopped at its first trip again, and at least 12 of 30 samples stopped), and a trip chain without hysteresis (a stacked inverter and three inverters): 12 of the first 15 samples stopped, now 20 us before the release as the first inverter's output fell through 1 V. The tune bench's stop at slow (10.35 ms into its second settle) was a slew from a bad start, which the settle now avoids (below). What does help is a smaller step through the trip: the nominal deck at tt and samples 3, 4, 7, 9 and 13 of that run, each of which had stopped at a trip with 5 us steps, all ran through the wake bench's 12 ms transient with 1 us and with 2 us steps (scratch runs, extracted blocks; 160 to 190 s a run instead of about 100 s). The settle's first transient now takes 2 us steps, the wake bench's transient 2 us steps around each trip (below), and the start-up bench, whose 112 ms transient takes 20 us steps, has breakpoints every 2 us for 0.6 ms where each wake trips. Both timers now trip by steering currents with a pair on their ramps (Bias and wake, Gate-current cancellation), and nothing in either block slews faster than 1.6 V/us after the enable edge (scratch runs of the wake_pulse deck with 50 ns steps at tt, ss_cold and ff_passives_wcs, schematic). The settle's first transient takes 5 us steps, the wake and start-up benches steps of up to 10 and 20 us without marks, the supply bench steps of up to 10 us and the function bench 5 us steps. In the clean-clone run of commit 338e08a (named in the README) every bench at every corner and all 30 wake samples ran through without a NaN stop. The wake bench at slow with 30 mismatch samples, which CI does not run and where the review's run had stopped twice, finished every sample as well, with residues of 3.75 to 5.80 mV, pulses of 320 to 367 us and rstb 5.2 to 10.9 us after rst (`signoff sim` of the wake bench at slow on commit 5e993c2, whose circuit and wake bench are those of the README's run, extracted blocks).

**At slow the settle's release left out at the rail.** The settle's first transient started from ngspice's fallback point in the reset state with en high, held only by a bench sink on the timer, so xn began wherever the fallback had put it (0.07 V in the tune bench at slow). xn resets through its own chain, about 6 MOhm on 203 pF at slow (1.2 ms), longer than the 0.54 ms pulse, so the release left xn 130 mV below vref and out at the rail, and the second transient slewed back with millisecond steps until it stopped with a NaN solution. The first transient now starts with en low for 0.5 ms (a source in series with the en pin, only while a bench settles), so the hold gates set xn and xp to vref (about 46 us at slow) and the channel then wakes as it does for a user. With it the tune bench at slow gives a 0.754 Hz lowest cutoff and the ac bench at slow 39.96 dB and 12.96 kHz (scratch runs, extracted blocks), where both had given nothing.

**The wake bench's settling crawled, because of its own noise sources.** The sampled-noise output was a chain of ideal controlled sources whose nodes had nothing but the 1e15 Ohm shunts, so the chain was near singular: the initial transient solution read 2 kA in it, and at fast the second settling transient ran for over 11 minutes instead of about 30 s. The sources now exist only when their gain is set (`.if (gfac > 0)`), that is in the noise analysis, with 1 MOhm loads that give their currents a value and add no noise at the outputs that they hold. The wake bench at fast then takes 236 s and gives a residue of 4.89 mV: 1.89 mV of departure and three sigma of 1.00 mV rms (scratch run, extracted blocks).

**The first wake started from ngspice's fallback point.** The disabled channel does not converge in DC either, and the bench's transient began with only 100 us of en low, so the inputs need not have reached vref at the first enable. The transient now starts with 1 ms of en low, many times the hold gates' time constant (about 46 us at slow).

**In some mismatch samples the cancellation loop latched with its sinks hard on.** xn_err_mv read -79 to -349 mV in samples 8, 16, 19 and 25 of the clean-clone run, and their residue 56 to 390 mV. At the release of gr by the hold timer the gr amplifier's first stage swung low, so sg went to the rail and every sink turned hard on. The copy sinks then drew microamperes from xn and xp, which the reset gates still held, into the shared raised source rs; its follower, biased at 25 nA, could only source, so rs rose to 0.599 V, next to gr, the sense sink could no longer pull gr below vref, and y never came back. The nominal channel at tt reproduces the latch with -5 or -10 mV forced in series with the gate of the gr amplifier's vref input (scratch runs of the wake transient, extracted blocks): out climbed to 0.72 V by the end of the pulse. A first fix, a wide NMOS diode from sg to rs, made it worse, since the diode poured the second stage's 100 nA pull-up into rs (rs and gr at 0.66 V). The fix: the same diode (`xcl`, 50/2 um, fifty times a sink unit) with the follower bias raised to 200 nA (`xnfolb` 8/4 um). sg can then rise only until the diode takes the 100 nA, so each sink unit carries at most about 2 nA, 18 nA in all, which the follower absorbs: rs stays near 0.30 V. With -10, -5, 0, +5 and +10 mV forced, gr settles 10 and 5 mV below, at, and 5 and 9 mV above vref, and out ends within 0.3 mV of vref at 1.5 ms (same scratch runs). In operation sg sits just below rs (0.25 V against 0.30 V at tt, same scratch runs), where the diode carries fifty times one sink's current out of the second stage's balance; that current was not measured, and it does not touch the sinks' match. The follower bias costs 175 nA more; the supply row read 10.98 uA, against 10.47 uA before the change (clean-clone runs of commit d86f966 and of the release before it); with the current-steered trips it reads 11.14 uA (clean-clone run named in the README). In the 30 mismatch samples at tt after the fix (scratch run of the wake bench, extracted blocks; the added devices change every later draw, so these are other samples) no sample latched: xn_err_mv is 0.45 to 0.64 mV in every sample that reached the release.

**The tune bench's second spare search stopped with "No internal deck available".** Both `alterparam` and `reset` fail on a circuit that has been reset before and is returned to by `remcirc`. The search now alters the spare's two tune sources in place (`alter`, no reload), gives only vtune, and leaves the caller's circuit alone; the benches that need vt on their own circuit set it and reset. The searches give the same vtune as before (0.705286 V at 100 Hz and 0.328674 V at 1 Hz at tt) in about half the time.

**The reset state does not converge in DC either.** With the wake timer held low the direct solve, gmin and source stepping fail and ngspice falls back to its 10 us transient, with out at the rail and xn at 0.16 V (scratch run at tt with abstol 1e-12 and 1e-13). The settle script's first transient therefore starts from the fallback's nodes; the wake pulse (about 0.34 ms) is shorter than the reset time constant of xn (3.7 MOhm on about 203 pF, 0.75 ms), so the release leaves xn off its equilibrium and the second transient does the settling.

**Open: at the 1 Hz tune the point drifts by tens of millivolts in 10 s.** In the leakage bench at tt the reloaded point moved out by -23 to +32 mV, while xn and xp moved together by -1.5 to +3 mV and gr held within 0.01 mV; the same transient with reltol = 1e-4 or 10 ms steps moved as much, and the reload at reltol = 1e-4 put out 6 mV from the reload at 1e-3 (scratch runs, extracted blocks). At this tune each input's DC level is its net current times about 80 GOhm, and the output's the sum of both, so 10 fA of net current is 0.8 mV on each input and 1.6 mV at out. A current tolerance of tens of femtoamperes in the solves then moves out by millivolts. Both inputs move together over seconds, as a source common to both, such as the shared sinks, would make them; this is not traced. With 5 s of settling instead of 1 s the ac bench at tt still drifted 22.7 mV (scratch run, extracted blocks). The op_drift row holds this point; at the 100 Hz tune the drift is 0.7 to 1.7 mV in the wake, psrr and stability benches (clean-clone run named in the README). After the settle change (en low first) the ac bench gives 22.5 and 38.9 mV at slow and fast and the noise bench 23.6 and 26.4 mV, while psrr and stability at the 100 Hz tune give 0.53 to 1.59 mV (scratch runs, extracted blocks). A 20 s second settling transient with 100 ms steps at the 1 Hz tune, to bring the nodesets nearer the equilibrium, had not finished after 20 minutes at slow in the tune and ac benches, and was stopped; so was the thd bench at slow with the 1 s settle, whose second transient crawled past signoff's 15-minute time-out. Whether the reloaded point is only tolerance-limited was tried in the ac bench at tt: a second solve from the first one's point (out 0.634 V, 39 mV from the settled transient) at reltol 1e-4, 3e-4 or 1e-5 landed on out at 0.07, 0.03 V or the fallback at the rail, each drifting by hundreds of millivolts (scratch runs, extracted blocks). A tighter solve is therefore no way to the equilibrium at this tune.

**The noise and headroom benches voided every run on the extracted amplifier.** They read devices by their schematic names (`@n.xdut.xota.xpinn...`, and the per-device noise vectors for the group shares), and the extraction keeps none of them. The noise bench now prints only the total, and the group shares come from the amplifier's block run in an ideal C1/C2 network (schematic): at fast pair flicker 3.45, gate shot 3.54, class-AB bias 1.16, mirror load 1.87, pair thermal 1.77 and leakcomp 0.79 uVrms, 5.88 in all; at tt 3.32, 1.58, 1.04, 1.71, 1.55 and 1.16, 4.74 in all. The headroom bench is listed with a `tool:` reason, and the start-up bench prints the replica's gate against the inputs at release in place of the tail share. The headroom bench still settled for about 560 s at each corner before it reached its first probe and stopped. It now looks the devices up by name before the settle, and on the extracted amplifier it stops in 3 to 4 s a corner (clean-clone run named in the README), while on the schematic it runs through (`signoff sim` of `headroom` at tt with `--schematic`, 76 s, tail margin 0.194 V).

**Two shared measurements could print a figure from a failed step.** `op_drift` started its maximum from zero, so a transient that stopped still printed 0 mV, and `channel_fl` preset fL to zero, which could have passed for a low cutoff if the measure failed below a valid band. `op_drift` now starts from the first node's move, so a stopped transient gives an error and no figure, and a band counts only with a measured fL above zero. The ac bench no longer presets its gain.

**At fast the spare pseudo-resistor search bottomed out at vt = 0.** Measured from its driven end the spare read about 0.6 times the out-to-xn resistance of the chain, because its inner nodes leak. The search now reads the current at the far end (`vsparefar`), as xn sees it. It also runs in a deck of its own behind the corner's header, since solving the whole channel at each step was slow and, disabled at slow, fell back to the transient operating point. In scratch runs of the channel (schematic) the spare then gives fL of 0.98 Hz at the 1 Hz tune at tt and 0.99 Hz at fast on the channel (schematic).

**The tune searches were copied into ten decks.** They are one control script each now, called by name (`benches/lib/tune_spare`, `settle`, `channel_fl`, `op_drift`, `noise_groups`). The spare pseudo-resistor is bisected against 1/(2 pi fL C2) with C2 read from a spare unit at the corner, and the channel's own fL is printed at the settled point.

**The loop with the reset gates on was unstable at tt and fast.** With a gate from out to xn, the feedback path is R_wake into C1 + Cin (about 203 pF), a pole at 1/(2 pi R_wake C1) between 13 and 400 kHz, inside the OTA's crossover. C2 across the gate gives a zero at 1/(2 pi R_wake C2), which helps only above about 4 MOhm. No size of the gate closes this: below 0.3 kOhm the gate's off leakage and release charge would swamp the teraohm node. xn now resets through its own chain alone, with the section gates driven hard (3.7, 6.0 and 3.1 MOhm at tt, slow and fast, extracted `pr_range`). The loop then crosses near 20 kHz, where the feedback factor has fallen to C2/(C1 + C2 + Cin). The xn gate pair stays as a dummy with its gates tied off. xp keeps its gate to vref, since no loop closes around it. pm_wake is 59.6, 69.6 and 54.0 deg at tt, slow and fast in the channel's `stability` bench (scratch runs, schematic), and 58.9, 68.9 and 52.8 deg on the extracted blocks in the clean-clone run, where each run was later cut off at its time-out. The release charges of the two halves still match within 0.9 fC (extracted `pr_release`). The cost: the chains' own gate current in reset (0.15, 0.02 and 1.25 nA an end at tt, slow and fast) drops across the chain and leaves up to about 6 mV on C2 at release at fast, where the xp gate leaves nothing. The plan's "R_wake at most 100 kOhm at slow" now holds for the xp gate only (58 kOhm).

**The clean-clone run after the reset change gave few figures.** Its causes and what became of them:
- The runs were too slow for their time-outs. abstol = 1e-12 made them four to five times faster (above).
- Releases stopped with "timestep too small" at vref. These are NaN solutions and are still open (above).
- At tt the ac and noise benches reloaded a point that was not the equilibrium. The reload fell back to the 10 us transient; it now converges with up to 1000 Newton iterations, except at slow in the ac bench (above). The drift from the reloaded point at the 1 Hz tune is still open (above).
- The tune bench's second spare search stopped with "No internal deck available". Fixed (above).
- The noise sampled at release read six times its estimate. The bench counted the electrode's noise, which is not frozen; fixed (above).

**Three ngspice traps stopped benches after the reset change.** A behavioural source (`vol=`) for the sampled-noise output of the wake bench stopped its transient at the release; it is three linear sources now, which exist only in the noise analysis (above). `remcirc` back to a circuit that had been reset once, followed by another reset, stopped with "No internal deck available"; the start-up bench therefore loads a fresh copy of the bench for its ramp, and the settle script loads fresh copies for each stage, and the spare search no longer resets the caller's circuit (above). The wake and start-up benches measured with preset values after a transient that had stopped, and printed a pulse of -100 us and a residue of 600 mV; they now give no figure unless the transient reached its end.

**The noise, THD and AC benches printed figures from a point off the named cutoff.** At tt and slow the noise run counted 4.70 and 4.31 uVrms at fL of 7.2 and 4.5 kHz. The benches now print the row's figure only when the band is valid, and for noise and THD only when fL is within a factor of two of 1 Hz, and give the other value under its own name.

**The THD bench crawled past its time-out because its tone was on while it settled.** The deck's tone source carried its 4 mV amplitude from the start, so the settle's one-second transient had to follow a 0.8 Vpp swing at 1 kHz and took microsecond steps. The tone amplitude is now zero until the settled point is reached. The bench at slow then takes 3.2 minutes instead of passing its 15 minutes (`signoff sim` of the thd bench at slow, extracted blocks).

**The tone analysis read percent-level distortion on a clean tone.** The thd and function benches subtracted a straight line fitted to the tone itself and then projected onto the harmonics. Over whole periods a sine's own fitted slope is not zero, so the subtracted line was a sawtooth with harmonics of several percent, and the fundamental came out about 7 % low. On the settled channel at slow it read 13.1 % at an apparent 0.68 Vpp, where the output swung 0.136 to 0.936 V. Both benches now call one script, `benches/lib/tone`, which fits offset, slope and the first nine harmonics together by least squares over whole periods. It reads 0.026 % at 0.80 Vpp on the same waveform, as an independent fit of the saved waveform did (scratch runs, extracted blocks). A deck of ideal sources (`tests/cases/tone.sp`, run by `make check`) holds it to a pure sine, 1 % of third harmonic, a sine on a ramp, no tone and a missing signal. The function gain at tt moved from 40.1148 to 40.1166 dB.

**The wake bench took two thirds of the simulation time of a CI run.** Its 33 runs (three corners and 30 samples) each spent most of their time in the 12 ms two-wake transient, held to 2 us steps everywhere because 5 us steps across the timer's trip had stopped with NaN solutions. Breakpoints every 2 us over the whole 0.75 ms after each enable cost more than they saved, since ngspice shortens the step after every breakpoint (6025 against 7919 timepoints, 77 against 83 s at tt); the same marks in the settle's first transient were tried once and dropped for that reason. Breakpoints every 2 us from 280 to 424 us after each rising edge of en, around the trip (pulse 322 to 360 us over the corners and samples), with steps of up to 20 us elsewhere, take 3266 timepoints and 60 s; most of them now lie in the first 250 us after each edge of en, where the step control itself asks for them (scratch runs of the transient at tt, extracted blocks). In a run of the bench over its three corners and 30 samples every run finished, samples 16 and 29 included, which had stopped at a trip with 2 us steps throughout; the trip itself is unchanged, so its NaN stops are not explained (`signoff sim` of the wake bench, extracted blocks). With the current-steered trip the marks are gone, and the transient takes steps of up to 10 us: 3052 timepoints in 47 s at tt, where steps of up to 20 us took 2500 timepoints but 50 s (scratch runs of the transient at tt, extracted blocks). A wake run takes about 150 s in a CI run, and the wake bench is still about half of its simulation time (5066 of 10280 s of run time in the CI run of the first commit with both trips).

**Open: `.ci/run` took 2265 s on 8 cores, over its 30 minutes, and 3229 s in a second clean-clone run with the same figures.** The runs of the channel's benches add up to about 13,400 s, and the wake bench is half of that; the longest own-row runs (the tune bench at slow and 1.32 V, 441 s, and `startup` at slow, 416 s) start last (run folders of that run). In a wake run at tt about 55 s go to the two-wake transient, 35 s to the settle's first transient, which repeats a wake, and 33 s to the reset-state settle for the sampled noise (clean-clone run named in the README and a scratch run of its wake deck at tt, extracted blocks). The faults check took 240 s against 172 to 198 s in the runs before, with the same benches, and in the second run every run took about 45 % longer again, so the machine's speed varies widely. Two cuts that leave every figure's definition alone are still to try: the wake bench's steady-value settle starting from the end of its own wake transient, and the own rows with the longest benches listed first.

**The tuning curve at slow passed its 25-minute time-out.** Its deck sweeps the spare over 121 tunes, 41 of which fall back to ngspice's transient at slow, and settles the channel four times, each settle taking several minutes at slow. Twice it ended with three of four settles done. The curve's configuration allows it 45 minutes now, and the deck took 27.7 minutes alone on the machine (`make curves`, curves note).

**A current-steered hold trip in leakcomp moved the wake timer's NaN stops.** A PMOS pair on the hold timer's ramp that steers fixed currents onto holdb and hold, instead of two minimum inverters, ran the model's input-current deck through at every corner with first steps of 1 to 20 us, and kept the leakage, wake and start-up rows (block and channel runs of `signoff sim`). In the channel's CI run with it, the first settling transient of `tune` at fast and of wake sample 14 stopped with a NaN solution at about 0.82 ms, where the wake timer trips, although both had run through before. The new devices change the mismatch draws and the solver's path, and the wake timer's trip is the NaN source that is left. The trip was left out of the channel until the wake timer's trip is redesigned too, and the model's input-current deck keeps its 1 us first steps. With the wake trip current-steered too, both trips are in the channel, and in the clean-clone run of commit 338e08a `tune` at fast and every wake sample ran through.

## Model

The model (`model/`) computes the channel from its equations, with parameters from block decks run by the `model` bench at each corner. Its noise agrees with the channel's `.noise` within 0.15 to 0.17 dB at tt, slow and fast (model bench, `signoff sim` at the three corners, extracted core).

- **The input-current deck read the amplifier's own voltage noise as current noise.** With xn on the follower, the amplifier's input noise reaches xn and drives current through the input capacitance into the ammeter, which grows with frequency. The noise analysis now opens the loop at AC through 1 TH and holds xn at AC ground through 1 F, from the settled point (out moves by under 0.001 mV).
- **Each input's current noise is mostly the replica's, copied to both inputs.** The noise-equivalent current into each input is 472 pA at tt, but the copies are correlated and cancel at the output, which sees i(xp) - i(xn): 148 pA at tt, 61 pA at slow and 405 pA at fast (`inputs` deck). The model takes the spectrum of that difference.
- **The input-current deck stopped at slow with a NaN solution** 22 us after sleep fell, at leakcomp's hold timer trip, with 2 us steps. The crossing deck with the same circuit passed, with the elements in another order. The deck took 1 us steps in its first settling transient until the trip was redesigned (see Gate-current cancellation). It then took the settle's 2 us steps (5 us since the wake trip was redesigned too), and the model bench ran at tt, slow and fast (`signoff sim` of the model bench, 357 s for the three corners one at a time, schematic leakcomp with the extracted blocks). The input currents are -0.76 / -1.06 pA at tt, -0.02 / -0.25 pA at slow and -4.77 / -4.94 pA at fast, with 148, 61 and 405 pA in the output's noise-equivalent current.
- **A DC sweep of the OTA's static transfer stopped near a rail**, first at slow when it started with out at the rail, then at fast with the planted Miller fault, where the bench gave no figure instead of catching the fault. The transfer now comes from a slow transient ramp of the follower's loop source (0.7 V in 100 ms, under 1 uV of Miller input), which runs through both rails.
- **The model bench took 4 to 6 minutes a corner in CI**, the channel deck and the block decks one after the other, and with its planted fault the run passed 30 minutes (34 min). The channel deck now runs beside the block decks, for about 2 minutes a corner.
- **Open: the model's fL at fast is 2.2 Hz against the channel's 1.02 Hz.** With both inputs on ideal sources at vref the block deck puts -4.7 pA into each input at fast (0.34 and 0.19 pA in the channel's `leakage` bench), and the chain's slope at that current is twice its slope at zero. This is the cancellation miss at ff of the crossings note (`crossing_leakcomp`).
- The model's fH is 3 to 5 % below the channel's. The model takes the OTA's open-loop gain from its follower deck with 10 pF on out and treats the output as ideal, so the loading of out by the feedback network differs from the channel's. The difference was not traced further, since no row compares the two.

## Layout

- **The OTA's first build had 117 pSD.b errors**, PMOS fingers 0.5 um apart. The finger gap is 0.7 um.
- **Open: the OTA is 0.146 mm2 after the noise rework**, whose 16 um feed fingers share the matched mirror rows. The plan budgets 0.02 mm2 for the OTA, leakcomp and the pseudo-resistors together.

## Attempts at missed rows

The first attempt at every row was the first channel (C1 = 30 pF, four sections, no cancellation), recorded in the README of that run. The second attempt is this channel: C1 = 200 pF, eight sections, cancellation, the reworked OTA and the equilibrium operating point. The figures of the second attempt are in the README of the previous release and in the design review.

The third attempt is the revised reset: xn resets through its own chain, the benches settle from the reset state in two transients, the spare search reads the far end of a spare in a deck of its own, and the transients run with reltol = 1e-4, trtol = 1 and a 1e15 Ohm shunt on every node, with the hold PMOS wells on vdd. Its figures were those of the clean-clone run named in that release's README. Rows still missed after it stay pending with their best figure. For the own rows `op_drift` and `startup_residue` it is the second attempt.

After the third attempt the rows stay pending with their best figures, but the benches were mended further, with no change to the circuit: abstol = 1e-12, the reload with up to 1000 Newton iterations, the spare search in place, the frozen-charge noise and the wake bench's noise sources only in the noise analysis. With them the function and noise rows are met at every corner, and gain, upper cutoff, both tune rows, PSRR, pm_wake, both gate-current rows and the wake row are met at tt or fast or both, while slow mostly stops with a NaN solution. For `op_drift` and `startup_residue` this was the third attempt: the drift at the 1 Hz tune stayed at 31 to 69 mV, and the start-up residue is 0.063 mV at tt while slow and fast stop with a NaN solution.

A further round changed the circuit once and the benches three times: the limit on leakcomp's sink gates (latched state), the settle from en low through a real wake, 2 us steps through every trip of the wake timer, and the checked reload with a second reltol. In the clean-clone run of commit 2349ee7 (named in that release's README) gain, upper cutoff, both tune ends, the wake row, PSRR, both phase margins, both net input currents and the start-up residue are met at every corner, where most of them had no figure at slow before. Still missed: THD at slow (no figure, time-out in the settle), the wake row under mismatch (28 of 30 samples at 2.63 to 5.04 mV, two NaN stops at a trip), and `op_drift` at the 1 Hz tune (33.8 to 64.6 mV).

The next round changed no circuit, only benches: the tone analysis of the thd and function benches, the thd bench's settle without its tone, and the wake bench's steps (above). In the clean-clone run of commit ef56bed (named in that release's README) THD at slow is met at 0.026 % and the wake row is met on all 30 mismatch samples (2.67 to 4.94 mV), so both left the pending list. `op_drift` at the 1 Hz tune is still missed (33.8 to 64.6 mV) and stays pending after its third attempt.

The round after that changed two circuits and the benches' steps: both timers trip by current steering, and every transient runs through each wake with steps of 5 us or more. In the clean-clone run of commit 338e08a every row that was met stays met, the wake row reads 3.17 to 5.16 mV at the corners and 2.66 to 4.86 mV on the 30 samples, and `op_drift` reads 21.7 to 31.9 mV, still missed after its third attempt. `plain_op` had its third attempt in this round, recorded under Operating point and benches, and stays pending with the settle procedure's 39.96 dB at every corner.

The last round changed one device: the pseudo-resistors' lift cap (xla) went from 2.5 to 3 um for the new own row `tune_high_top` (Pseudo-resistors, above). In the clean-clone run of commit 6810c8a (named in the README) that row reads 369.8 Hz, every row that was met stays met, the wake row reads 2.64 to 5.45 mV at the corners and 2.66 to 5.75 mV on the 30 samples, the stretch noise row is unchanged at 5.66 uVrms, and `op_drift` reads 13.3 to 27.1 mV. At fast the spare no longer reaches 0.7 Hz within the supply, so the tune bench takes fL at vt = 0, 0.765 Hz.
