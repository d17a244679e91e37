# Neural recording channel: datasheet

One recording channel of a duty-cycled in-vitro microelectrode array chip, on IHP SG13G2 `sg13_lv` devices, for one supply of 1.08 to 1.32 V and 0 to 70 C. It is a capacitively coupled amplifier with capacitive feedback and a gain of -100 (40 dB). The low cutoff is set by two tune pins from below 1 Hz to above 300 Hz, and a wake one-shot brings the channel from disabled to recording within 1 ms.

## Design

```
            C1 200 pF                  C2 2 pF
 in    o----||----+-----------+---------||---------+
                  |           +---[ PR, 8 sections ]+
                  |  xn   [sink]<--+                |
                  +-------------( - )               |
                                 OTA >--------------+----o out   (10 pF load)
                  +-------------( + )|
                  |  xp   [sink]<--+-- leakcomp: replica gate gr held at vref
 inref o----||----+-----------+---------||---------+
            C1                +---[ PR, 8 sections ]+----o vref
                              +---[ reset gate ]----+
 ibias o--[ bias ]--> OTA 1 uA, pseudo-resistor 100 nA, leakcomp 100 nA, wake timer 5 nA and trip 100 nA
 en    o--[ wake ]--> rst, rstb: PR gates and xp reset gate hard on while en is low and for the pulse
 vtune_n, vtune_p o--> pseudo-resistor gate offsets
```

The architecture is that of "Planar Microelectrode Array with CMOS Standard Process" (Materials and Method, Figs. 2, 3 and 5): an input capacitor C1, a feedback capacitor C2 in a 100:1 ratio, and a subthreshold transmission-gate pseudo-resistor across C2. We build that network on both amplifier inputs. The recording electrode drives C1 into xn, the reference electrode drives its own C1 into xp, and xp has its own C2 and pseudo-resistor to vref.

| block | contents | view in the results |
|---|---|---|
| `ota` | PMOS input pair (200/3 um a side) with NMOS mirror load and a lift loop that equalises the drains, quarter-width gate-current replica, Miller-compensated class-AB output | extracted layout |
| `pseudores` | two eight-section pseudo-resistors, each section's gate-source voltage held from its own node and the tune pins, the xp reset gate and the hold gates of both inputs | extracted layout |
| `caparray` | 2 x C1 and 2 x C2 from one 2 pF `cap_cmim` unit, common-centroid, with a ring of dummies | extracted layout |
| `leakcomp` | amplifier that holds the replica's gate gr at vref, its sense sink, four-unit copy sinks on xn and xp, gr reset and hold timer | schematic with wire loads |
| `bias` | NMOS input diode on ibias and the mirrors of every block, all off while en is low | schematic with wire loads |
| `wake` | one-shot timed by a `cap_cmim` charged from the bias, a current-steering pair that compares its ramp with vref, and the drivers of rst and rstb | schematic with wire loads |

The thin-oxide input pair leaks tens of pA of gate current into the teraohm input nodes. Three measures answer it. C1 and C2 are scaled up 20 times from the published 10 pF and 100 fF, so the shot noise on C1 and the cutoff floor on C2 fall. Each pseudo-resistor has eight sections, which halves the floor again. The `leakcomp` block measures the gate current of a replica device that shares the pair's tail and drain voltage and sinks the same current, scaled up, from both inputs, so the net current into each input is a fraction of a picoampere at every corner on the nominal channel, and a few picoamperes under mismatch (design review, finding 19).

## Normal operation

With en high the channel amplifies in - inref by -C1/C2 between fL and fH. fL = 1/(2 pi R C2), where R is the resistance of one pseudo-resistor chain, which falls as vt rises (vtune_n = vt, vtune_p = vdd - vt). fH is set by the amplifier's gain-bandwidth and the feedback factor C2/(C1 + C2 + Cin). out sits at vref plus the output offset, which is the amplifier's offset plus the net input current times R.

The input-referred noise is the amplifier's input noise times (C1 + C2 + Cin)/C1, plus the shot noise of the net input currents and the sinks, and the pseudo-resistors' current noise, each divided by 2 pi f C1. At the 1 Hz tune the amplifier's flicker and white noise make 86 %, 94 % and 69 % of the noise power in 10 Hz to 5 kHz at tt, slow and fast, and the shot noise of the input currents most of the rest (model bench, see Results).

## Wake

While en is low every mirror is off, both pseudo-resistors and the xp reset gate are driven hard on, the leakcomp sinks are clamped off, and hold gates keep xn, xp and gr at vref. Both C2 are shorted, so each wake starts from the same state.

When en rises the bias starts, the amplifier settles as a follower with xp held at vref, and xn follows through its own chain in reset (a few megohms) with the loop closed. xn has no reset gate of its own, since a low-resistance gate across C2 puts a pole at 1/(2 pi R C1) inside the loop's crossover. leakcomp's hold timer releases gr about 19 us after en (14 to 26 us over the corners), and its loop settles inside the pulse. At the end of the pulse, when the timer ramp passes vref, the drivers ramp rst down and then rstb up a few microseconds later, at currents copied from the trip pair, and release both pseudo-resistors and the reset gate. The charges that the release puts on xn and xp are alike and cancel at the output to within the difference of the two halves, and the xn half then settles with R C2 (1.6 ms at the 100 Hz tune).

en must be low while vdd comes up and for at least 0.9 ms after vdd has reached its level, as the `startup` bench runs it. xn has no reset gate, and only the hold gates set it to vref while en is low. A channel powered up with en already high starts with xn far from vref, its chain in reset does not bring xn to vref before the pulse ends, and the channel fails the wake row.

The residue that the specification holds is the output's largest departure from its steady enabled value from 1 ms after enable, with fL at 100 Hz. It is the release step that is left after 1 ms plus three sigma of the noise frozen on both inputs when the gates open.

## Changes from the published design

| change | why |
|---|---|
| The feedback network is built on both inputs, each with its own C1, C2 and pseudo-resistor. | The release charge lands on both inputs and cancels at the output, and the reference electrode's common mode is rejected. |
| C1 = 200 pF and C2 = 2 pF instead of 10 pF and 100 fF, at the same ratio. | The thin-oxide gate current sets the cutoff floor on C2, and its shot noise falls with C1 squared. The release charge and the noise sampled at release land on a larger C2. |
| Net gate-current cancellation (`leakcomp`), which the published design does not need. | Without it the gate current saturates the pseudo-resistors at the 1 Hz tune and there is no valid band at slow. |
| Eight pseudo-resistor sections a side, each with its gate-source voltage held from its own node. | The published sections share their gates and act as one device. Held gates keep the conductance independent of the signal, for THD at 0.8 Vpp on 1.08 V, and eight sections halve the floor. |
| A two-stage Miller-compensated class-AB amplifier on one 1.2 V supply, instead of the published amplifier and output follower on +-1.5 V. | The supply is 1.08 to 1.32 V and the output must swing close to both rails. |
| An enable one-shot, reset gates and hold gates. | The published design has no wake. A duty-cycled array must record within 1 ms of enable. |

## Pins

| pin | direction | range | description |
|---|---|---|---|
| in | input | AC coupled | recording electrode, through C1 |
| inref | input | AC coupled | reference electrode, through C1 |
| out | output | about 0.05 V to vdd - 0.05 V | amplified signal around vref, drives 10 pF |
| vref | input | vdd/2 | mid-supply reference, decoupled (100 pF on the benches) |
| ibias | input | 1 uA | bias current, sunk by an NMOS diode to vss |
| en | input | CMOS level | high enables; low powers the channel down and holds both inputs at vref. Must be low while vdd comes up and for at least 0.9 ms after vdd has reached its level (see Wake) |
| vtune_n | input | 0 to vdd | NMOS gate drive of the pseudo-resistors, R falls as it rises |
| vtune_p | input | 0 to vdd | PMOS gate drive of the pseudo-resistors, R falls as it falls |
| vdd, vss | supply | 1.08 to 1.32 V | |

Every figure below is taken under these conditions unless its row says otherwise:
- corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives at wcs) and fast (ff, 1.32 V, 70 C, passives at bcs);
- ibias 1 uA from an ideal source, vref from vdd/2 through 1 kOhm with 100 pF, en and the tune pins through 10 kOhm with 1 us edges;
- 10 pF on out, and in and inref each through the electrode model (10 kOhm in series with 2 nF parallel 100 MOhm, with a 50 mV half-cell offset on in), except where the inputs are AC-grounded;
- fL at 1 Hz for gain, noise and THD, and at 100 Hz for the wake rows, found by the benches' tune search;
- every figure at the settled enabled operating point.

## Results

The channel's figures come from the sign-off run of `.ci/run` on a clean clone of commit 6810c8a (the first of the two runs that the README's Results name, which gave the same figures), where every channel row simulates the extracted ota, pseudores and caparray and the schematics of leakcomp, bias and wake. The model's figures come from the `model` bench of the same run. The specification's limits are in the README's table.

| figure | tt | slow | fast | run | from |
|---|---|---|---|---|---|
| midband gain at 1 kHz (dB) | 39.96 | 39.96 | 39.96 | `ac` | extracted core |
| gain of a 1 kHz tone after a wake (dB) | 40.12 | 40.08 | 40.13 | `function` | extracted core |
| upper -3 dB cutoff (kHz) | 13.07 | 12.96 | 12.80 | `ac` | extracted core |
| fL at the 0.7 Hz tune (Hz) | 0.691 | 0.722 | 0.765, at vt = 0 | `tune` | extracted core |
| fL at the 400 Hz tune (Hz) | 395.2 | 391.9 | 395.2 | `tune` | extracted core |
| fL at vt = vdd, slow process at 1.32 V and 0 C (Hz) | | 369.8 | | `tune` | extracted core |
| input noise, 10 Hz to 5 kHz, fL at 1 Hz (uVrms) | 4.70 | 4.31 | 5.66 | `noise` | extracted core |
| wake residue, fL at 100 Hz (mV) | 2.64 | 5.45 | 3.88 | `wake` | extracted core |
| wake residue over 30 mismatch samples at tt (mV) | 2.66 to 5.75 | | | `wake` | extracted core |
| start-up residue after a supply ramp with en low (mV) | 0.11 | 0.23 | 0.46 | `startup` | extracted core |
| THD at 0.80 Vpp and 1 kHz, fL at 1.03 Hz (%) | | 0.023 | | `thd` | extracted core |
| PSRR at 1 kHz (dB) | 68.4 | 68.2 | 68.1 | `psrr` | extracted core |
| supply current, bias current excluded (uA) | 11.18 | | | `supply` | extracted core |
| phase margin, released (deg) | 101.0 | 102.1 | 99.3 | `stability` | extracted core |
| phase margin, reset gates on (deg) | 59.1 | 68.7 | 52.5 | `stability` | extracted core |
| net DC current into xn, xp (pA) | 0.17, 0.10 | -0.09, 0.05 | 0.27, 0.19 | `leakage` | extracted core |
| drift in 10 s from the settled point, fL at 1 Hz (mV) | 27.1 | 15.9 | 13.3 | `ac` | extracted core, limit of the own row not met |

"Extracted core" means the extracted ota, pseudores and caparray with the schematics of leakcomp, bias and wake, which signoff reports as a figure on the schematic while any block is undrawn.

Further figures of the same run and of the drawn blocks:

| figure | value | run | from |
|---|---|---|---|
| output offset at the 100 Hz tune, untrimmed, 30 mismatch samples at tt | -2.49 to +3.87 mV, mean 0.05 mV, sigma 1.46 mV | `wake`, read by `scripts/offsets.py` | extracted core |
| input capacitance that an electrode sees, at tt | C1 of 200.9 pF, with 1.54 pF of bottom plate to substrate on the pin | `cap_ratio` of `signoff/caparray.toml` | extracted caparray |
| area of the drawn blocks | caparray 0.486 mm2, ota 0.146 mm2, pseudores 0.032 mm2 | `signoff/caparray.toml`, `ota.toml`, `pseudores.toml` | extracted layouts |
| area of leakcomp, bias and wake | not drawn, no figure | | |

The offset above is taken at the 100 Hz tune. At the 1 Hz tune the untrimmed offset is the net input current times about 80 GOhm, and under mismatch it reaches hundreds of millivolts (design review, finding 19), so in some samples at slow 0.8 Vpp no longer fits the output range.

The MIM array sits between Metal5 and TopMetal1 and can cover other circuits. It exceeds the kit's recommended total MIM area per chip (rule MIM.gR), which is listed as open.

### Model against the channel

The model computes the channel from block decks run at the same corner (`model` bench). Its noise is held within 1.5 dB of the channel's `.noise` (row `model_noise`), and its fH at 7.5 kHz or more (own row `model_fh`). The other figures are printed beside the channel's and no row holds them.

| figure | tt model / channel | slow model / channel | fast model / channel |
|---|---|---|---|
| input noise, 10 Hz to 5 kHz (uVrms) | 4.78 / 4.70 | 4.39 / 4.31 | 5.77 / 5.66 |
| difference (dB) | 0.15 | 0.16 | 0.17 |
| gain at 1 kHz (dB) | 39.96 / 39.96 | 39.96 / 39.96 | 39.96 / 39.96 |
| fL at the 1 Hz tune (Hz) | 1.14 / 0.96 | 1.01 / 1.01 | 2.32 / 1.02 |
| fH (kHz) | 12.81 / 13.29 | 12.53 / 13.20 | 12.63 / 12.99 |
| wake residue (mV), channel from `wake` | 2.08 / 2.64 | 2.04 / 5.45 | 2.45 / 3.88 |

The model's noise splits into the amplifier (4.44, 4.27 and 4.79 uVrms at tt, slow and fast), the shot noise of the input currents (1.74, 1.02 and 3.19 uVrms) and each pseudo-resistor chain (0.19, 0.16 and 0.32 uVrms). The noise-equivalent current of i(xp) - i(xn), which is what reaches the output, is 148, 61 and 405 pA. The model's fL at fast is more than twice the channel's because the block deck, with both inputs on ideal sources at vref, puts -4.9 and -5.0 pA into xn and xp, against 0.27 and 0.19 pA in the channel. Its residue is the release step left at 1 ms and the kT/C noise of both inputs' charges, and it leaves out the error that the settling of the OTA and of leakcomp leaves on xn at release, which the `wake` bench includes.

## Curves

Each plot is drawn by `scripts/curves.py` from a run of `make curves`, which the curves note names with its figures. They simulate the extracted ota, pseudores and caparray and the schematics of leakcomp, bias and wake, at the settled enabled point, without mismatch.

![gain](gain.png)

Gain against frequency at tt, at the tunes where the spare pseudo-resistor puts fL at 1, 10, 100 and 300 Hz.

![noise](noise.png)

Input-referred noise density at tt, slow and fast, inputs AC-grounded, fL at 1 Hz.

![wake](wake.png)

out through a wake at tt, slow and fast with fL at 100 Hz, and its departure from the steady enabled value from 1 ms after enable.

![tuning](tuning.png)

fL against the tune voltage at tt, slow and fast: the channel at six settled tunes, and the spare pseudo-resistor alone between them.

The three layouts, each drawn by `scripts/layout_png.py` from `make gds`:

![ota](ota.png) ![pseudores](pseudores.png) ![caparray](caparray.png)

## Records

The records that are too long for CI come from the model, with its parameters from one run of the model bench at tt, slow and fast, and are written by `make records` into `records/`, each naming its run:
- linearity: THD against output amplitude from 0.1 to 1 Vpp at 1 kHz. The model gives 0.026 %, 0.027 % and 0.042 % at 0.8 Vpp at tt, slow and fast, and at slow it rises to 0.40 % at 1 Vpp, where the output stage reaches the rail. The channel's `thd` bench gives 0.023 % at slow.
- spectra: the input-referred density from 0.1 Hz to 20 kHz at fL of 1, 10 and 100 Hz, beside the channel's own spectrum at 1 Hz.
- tuning: fL against vt. fL = 1 Hz at vt = 0.331, 0.394 and 0.048 V and 300 Hz at 0.778, 0.764 and 0.895 V at tt, slow and fast.
- duty: the residue over a hundred cycles of 10 ms awake and 90 ms asleep. It is the same in every cycle within 0.01 mV, because en low clears both inputs and both C2 each time.

## Open items

Every item still open is listed in `signoff/pending`, which CI prints. Those that bear on this datasheet:
- the settled point at the 1 Hz tune drifts by 13 to 27 mV in 10 s (own row `op_drift`), so figures at that tune carry that uncertainty;
- the tail headroom has no figure on the extracted amplifier (a `tool:` item);
- the MIM area rule MIM.gR;
- leakcomp, bias and wake are not drawn, and the net input current under mismatch misses the plan's 1.5 pA (design review, finding 19) and has no rows yet;
- the channel does not yet find its operating point in a user's plain deck.
