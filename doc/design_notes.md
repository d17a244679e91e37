# Design notes

Each entry is a failure we met on the way, with its cause and the fix or the reason it is still open. All figures are from the schematic. Figures of a single block come from block testbenches run outside CI at tt, slow and fast; figures of the channel and of the `pair` bench come from the sign-off run named in the README.

## Input pair and gate current

**A 100 um single-finger PMOS gave a nonsense operating point.** VSG rose with W at fixed current (0.56 V for 100/0.5 at 3 uA, 0.30 V with 10 fingers). The kit's PSP card is not meant for fingers much wider than 10 um. Every wide device now has fingers of 5 um or less.

**The gate shot noise is not 2q times the DC gate current.** PSP splits the gate current into a gate-source and a gate-drain part (its `igs` and `igd` noise generators). With the drain below the gate the two DC parts have opposite signs and partly cancel, while their shot noise adds. On a 100/2 device at 2 uA and tt the net current is 15 pA and the noise-equivalent current is 29 pA; at fast they are 23 pA and 106 pA (`pair` bench). The noise bench therefore takes the shot share from the `igs` and `igd` contributions of `.noise`, never from the DC current.

**No input pair meets the noise row.** Input-referred flicker of one device is about 4.2 uVrms at 200 um2 from 10 Hz to 5 kHz and scales as 1/sqrt(area), while the gate noise grows with area. The `pair` bench estimates the pair's flicker and gate shot noise on C1 = 30 pF at 9.4 uVrms for 100/2 at tt, against 6 uVrms for the whole channel. At fast the best of the three sizes is 50/2 at 13.8 uVrms. We kept 100/2, the best at tt, and carry the noise row as open with its figure.

## Amplifier

- **Output current 6.9 uA instead of 3.** The two loops that set the class-AB current did not track, because of body effect and moderate inversion. The stacks were resized, and `xpst` now sets the current.
- **DC gain 69.6 dB at tt.** The kit's NMOS has an Early voltage of 1 to 4 V even at L = 10 to 20 um. The output devices went to L = 2 um and the mirror output got a cascode.
- **The cascode bias did not hold over corners.** A resistor-biased cascode on both sides had a 40 mV window, and a gate taken from the NMOS stack moved from 0.35 to 0.64 V. Only the output side is cascoded now, from its own long diode `xncb`.
- **Phase margin 30 to 45 deg with 10 kOhm nulling resistors.** About 100 kOhm (`rppd` 0.5/190) places a lead zero and gives 61 to 67 deg with 10 pF. At 500 um the third pole came in and the margin fell to 42 deg.
- **Output gates floated with ib at zero.** gp sat at 0.52 to 0.64 V. A detector on the NMOS bias line (a long NMOS against a short, wide PMOS leaker) now clamps both output gates to their off rails.
- **PSRR -54 dB at slow, then noise 11.3 uVrms.** The class-AB return current came from a 1.25:1 mirror while the tail sat near triode. A separate sink `xnsnk` fixed the PSRR, and making the small bias devices long (L = 4 um PMOS, 16 um NMOS) removed their flicker from the output gates.

## Pseudo-resistors

- **A PMOS follower on the NMOS gate could not reach 1 Hz at fast.** At ff and 70 C the NMOS gate must sit about 0.18 V below its node. A PMOS follower that lifts the node and a long NMOS follower that drops it again give either sign of offset.
- **An NMOS transconductor on vtune_n gave a 1000x corner spread.** It added a second threshold. The drop-follower current now comes from a PMOS referenced to vdd, so it falls as vt rises, and the lift current rises with vt.
- **At fast, off NMOS mirrors and switches leaked 0.7 to 1.9 nA each**, so R at vt = 0 was only 40 to 240 GOhm. Mirror outputs, pull-downs and the transconductor are stacked.
- **Supply current 630 nA at fast.** The tune current caps went down to 5, 15 and 5 nA, for 413 nA.
- **Open: 49 pA departure at slow when the xn or xp end is swept over +-0.4 V.** The out end, which is what swings in the channel, gives 2.8 pA and meets the 7.5 pA budget. Doubling K to 8 is the fix.
- **The sections were first typed out eight times.** They are now one hand-written `prsection` subcircuit, instanced four times per half. The `pr_iv` figures did not change.

## Bias and wake

- **The timer stalled at fast.** A 1/1 um clear switch leaked 5 nA at ff and 70 C, as much as the timer current; longer NMOS leak more here (halo implants). The clear switch is a stack of two 0.15/0.13 um devices (about 80 pA).
- **Long NMOS drivers leaked through their gates** (16 nA at fast for 0.15/15 um with the gate at vdd). The rst and rstb pull-downs are Miller integrators: a small NMOS, a 0.2 pF MIM capacitor and a 0.15/65 um PMOS charging the gate.
- **The Miller drivers kicked rst and rstb 0.25 to 0.31 V past the rails.** The capacitor went to 0.2 pF and the gate discharge device to 0.15/2 um. About 0.1 V is left, always in the direction that holds the gates harder.
- **A plain long NMOS mirror moved 8 to 20 % over its output range.** Every NMOS branch is a self-cascode (0.5/20 under 5/1 um), within -0.3 to +0.9 %.
- **The first pulse was 408 us at tt and 508 us at ss, 1.32 V, 70 C.** The trip point follows about 0.6 vdd. The timer capacitor went to 2.3 pF, for 273 to 417 us over the five corners and 319 to 376 us over 30 mismatch samples.
- **Open:** rstb crosses vdd/2 0.8 to 2.5 us before rst at release.

## Channel and benches

- **The default current tolerance hid the gate currents.** With abstol = 1 pA, ngspice accepts a KCL error as large as the currents that matter on xn and xp. All runs use abstol = 1e-14 and gmin = 1e-15.
- **The enabled operating point of the whole channel does not converge in DC.** Gmin and source stepping fail, and ngspice falls back to a transient operating point in most AC and noise runs (the run logs say "Transient op started"). That point is the power-up state with the fast nodes settled and xn and xp near their reset values, not their DC equilibrium. Nodesets on the wake one-shot's latch let a reduced circuit converge, but not the whole channel. Open: the AC figures (gain, upper cutoff, PSRR, phase margins, noise) rest on that state, and the low cutoff at the DC equilibrium is what the leakage and tune benches show.
- **The gate current sets a floor on the low cutoff far above 1 Hz.** The pseudo-resistors must carry 5 to 15 pA from each input. Near their highest resistance they cannot, and the channel has no linear operating point, so every tune search first looks for a band that peaks within 1 dB of 40 dB. This is the fatal finding of the review, still open.
- **A copy of the blocks held in the reset state, added to the wake bench for the noise sampled at release, broke the transient.** Powered up, its loop rang through the shared vref and ngspice stopped with "timestep too small" at release. Powered down, it still made one wake run take more than 20 minutes on an idle machine. The estimate moved to the stability bench, which already holds the reset state (`sampled_sigma_mv`), and the wake residue does not include it yet.
- **The 33 wake runs of a sign-off run would have taken about 40 minutes on 8 cores.** The record went from 20 ms, 2 ms off and 10 ms to 6 ms, 1 ms off and 4 ms, and one run now takes about 2.5 minutes on an idle machine.
- **The wake residue is measured against a railed reference.** The operating point with en high comes from the transient fallback above and puts the output near 0.07 V at tt, while the transient itself settles near vref. The residue row stays open until the DC solve converges.
- **Search loops lost their variables.** Vectors made with `let` belong to the plot that is current, and each `ac` makes a new one, so counters and bounds vanished after the first step. Loop state lives in `set` variables. An early `setplot noise2` also voided the noise runs, since ngspice names noise plots by count; the integrated plot is simply the current one after `.noise`.
- **The leakage bench's spare chain, fed from current sources, made the operating point fail outright.** The bench now prints the current into each input, the drop across each pseudo-resistor and the floor I / (2 pi C2 K n UT) with K = 4 and n = 1.3.
- **The spare pseudo-resistor search converged to vt = 0.** The AC current of a source that drives the spare flows out of its positive node, so the resistance is -1/i. Fixed.
