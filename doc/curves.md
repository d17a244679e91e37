# Datasheet curves

The datasheet's four main curves are the channel's gain at four tunes, its input-referred noise, the wake transient and the low cutoff against the tune voltage. Each is a plain ngspice deck in `curves/`, and `scripts/curves.py` draws the PNGs below from the decks' `wrdata` files. The decks tune with the spare pseudo-resistor and settle with the benches' own control scripts (`benches/lib/tune_spare`, `settle` and `channel_fl`), so every curve starts from the settled enabled point, as the channel's benches do. A deck writes a curve only below a valid band, and the script stops without drawing anything if a file is missing or unreadable.

`curves/channel.toml` has the cells, layout keys and SPICE options of the channel's sign-off configuration and its three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). Every curve therefore simulates the extracted ota, pseudores and caparray and the schematics of leakcomp, bias and wake, which signoff calls "on the schematic". Every run is nominal, at signoff's fixed seed and without mismatch.

## Runs

Every figure in this note comes from one run of `make curves` on the sources of commit 6810c8a, made while other runs shared the machine. In that run the tuning deck at slow passed its 25-minute time-out, and it did again when the deck was rerun on its own. The tuning figures and plot therefore come from a third run of the deck at all three corners with `-j 3`, alone on the machine, with the 45 minutes that `curves/channel.toml` now allows it (27.7 minutes, set by slow). `make curves` runs each deck through `signoff sim curves/channel.toml` into its own folder under `build/curves/`.

| plot | deck | corners | settled points a run |
|---|---|---|---|
| `doc/gain.png` | `curves/gain.sp` | tt | 4 |
| `doc/noise.png` | `curves/noise.sp` | tt, slow, fast | 1 |
| `doc/wake.png` | `curves/wake.sp` | tt, slow, fast | 1 |
| `doc/tuning.png` | `curves/tuning.sp` | tt, slow, fast | 4 |

## Gain

![gain](gain.png)

The gain is out over v(in) - v(inref), with the benches' electrode models on both pins and 10 pF on out. The spare pseudo-resistor sets vt for fL at 1, 10, 100 and 300 Hz, and the channel settles at each tune before its AC run (`make curves`, `curves/gain.sp` at tt, extracted ota, pseudores and caparray, schematics of the other blocks).

| target | vt (V) | fL (Hz) | peak gain (dB) |
|---|---|---|---|
| 1 Hz | 0.3287 | 0.996 | 40.11 |
| 10 Hz | 0.4942 | 10.21 | 40.11 |
| 100 Hz | 0.6875 | 101.3 | 40.12 |
| 300 Hz | 0.7782 | 299.8 | 40.12 |

Below fL the gain falls at 20 dB a decade. The upper roll-off does not move with the tune, and the gain at 10 kHz is 37.96 to 38.09 dB at all four. Each tune's fL is within 2 % of its target. At the 1 Hz tune the reload at reltol 1e-3 missed (out at 0.02 V) and the one at 2e-3 landed within 1 mV of the settling transient's end. At that tune the noise deck, whose reload at 2e-3 lands 27 mV from its own settling transient, gives 0.955 Hz at the same vt, which is the drift at the 1 Hz tune that the design notes describe (Operating point and benches).

## Noise

![noise](noise.png)

The curve is ngspice's input-referred noise density from the source between in and vref, with inref on vref and fL at the 1 Hz tune (`make curves`, `curves/noise.sp` at tt, slow and fast, extracted ota, pseudores and caparray, schematics of the other blocks).

| corner | fL (Hz) | at 10 Hz (nV/rtHz) | at 1 kHz (nV/rtHz) | at 20 kHz (nV/rtHz) | 10 Hz to 5 kHz (uVrms) |
|---|---|---|---|---|---|
| tt | 0.96 | 723 | 59.1 | 37.1 | 4.70 |
| slow | 1.01 | 557 | 56.3 | 33.9 | 4.31 |
| fast | 1.02 | 1115 | 64.5 | 42.4 | 5.66 |

The integral over the noise row's band, 10 Hz to 5 kHz, agrees with the noise bench's figures in the README's Results (4.70, 4.31 and 5.66 uVrms). The density falls with frequency through the whole band and flattens only above a few kilohertz. At tt and slow the three parts of the band (10 to 100 Hz, 100 Hz to 1 kHz, 1 to 5 kHz) each give about a third of the noise power, while at fast the part from 10 to 100 Hz gives 46 %. Fast is the noisiest corner over the whole range, most of all at low frequency. Below fL the density rises steeply, because the gain falls.

## Wake

![wake](wake.png)

The deck tunes fL to 100 Hz, holds en low for 1 ms from ngspice's fallback point and then enables the channel, with steps of up to 10 us as in the wake bench. The time axis starts at the enable edge. The upper panel shows the pulse and the release, and each dotted line marks rst falling through vdd/2. The lower panel shows out less the settled enabled value, from a settle after the transient, from 1 ms to 6 ms, with the wake row's 10 mV band (`make curves`, `curves/wake.sp` at tt, slow and fast, extracted ota, pseudores and caparray, schematics of the other blocks).

| corner | fL (Hz) | out before enable (V) | release after enable (us) | settled out (V) | within 10 mV from (us) | departure from 1 ms (mV) |
|---|---|---|---|---|---|---|
| tt | 101.3 | 0.599 | 342 | 0.6001 | 55 | 0.11 |
| slow | 100.4 | 1.079 | 341 | 0.5402 | 146 | 3.19 |
| fast | 101.2 | 0.648 | 342 | 0.6600 | 90 | 0.72 |

With en low the amplifier is off, and out rests at a level the loop does not set, at the upper rail at slow. At enable the loop closes with both inputs held, and out swings for tens of microseconds (to the lower rail at slow, to 1.13 V at fast) before it settles. Out is within 10 mV of its settled value well before the release and stays there through it. From the release to 1 ms it departs by at most 0.51, 0.41 and 3.04 mV at tt, slow and fast. From 1 ms the slow corner drifts away from its settled value, by 3.2 mV at 6 ms, while tt and fast stay within 0.72 mV.

The release times agree with the wake bench's pulses (343, 341 and 343 us in the README's Results). The bench's departures over its two wakes were 0.15, 3.41 and 0.90 mV, within 0.22 mV of these. The settled value that both subtract moves by 0.5 to 1.7 mV in 10 s at this tune (design notes, Operating point and benches).

## Tuning

![tuning](tuning.png)

The lines are the spare pseudo-resistor, swept over vt from 0 to vdd in 120 steps and read as tune_spare reads it: fL = 1/(2 pi R C2), with R its transfer resistance at 1 mHz from the far end and C2 from a spare unit at the corner. The spare carries no input gate current, so the lines are the tune as designed. The markers are the channel's own fL at its settled point, one settle at each tune where the spare gives 1, 10, 100 and 300 Hz (`make curves`, `curves/tuning.sp` at tt, slow and fast, extracted ota, pseudores and caparray, schematics of the other blocks).

| corner | target | vt (V) | channel fL (Hz) |
|---|---|---|---|
| tt | 1 Hz | 0.329 | 0.996 |
| tt | 10 Hz | 0.494 | 10.2 |
| tt | 100 Hz | 0.687 | 101 |
| tt | 300 Hz | 0.778 | 300 |
| slow | 1 Hz | 0.393 | 1.03 |
| slow | 10 Hz | 0.543 | 10.2 |
| slow | 100 Hz | 0.686 | 100 |
| slow | 300 Hz | 0.763 | 297 |
| fast | 1 Hz | 0.048 | 0.990 |
| fast | 10 Hz | 0.273 | 10.1 |
| fast | 100 Hz | 0.797 | 101 |
| fast | 300 Hz | 0.894 | 300 |

The channel follows the spare within 2 % at every settled tune but the 1 Hz tune at slow, where it is 3 % above. The tune range reaches 1338, 629 and 1675 Hz at vt = vdd at tt, slow and fast.

- At tt and slow the curve has a knee just below the 1 Hz tune. At tt fL is 0.081 Hz at 0.31 V, 0.54 Hz at 0.32 V and 1.07 Hz at 0.33 V, and it falls to 0.0024 Hz toward vt = 0. At slow it is 0.080 Hz at 0.369 V, 0.74 Hz at 0.387 V and 1.13 Hz at 0.396 V. The 1 Hz tune therefore needs vt held to a few millivolts at both corners.
- At fast there is no knee. The spare gives 0.70 Hz at vt = 0, and fL stays between 14 and 34 Hz from 0.3 to 0.65 V, so the 10 and 100 Hz tunes lie 0.52 V apart.
- Points whose operating point did not converge in DC, so that ngspice took its transient fallback, are left out of the lines. These are the 41 points from 0 to 0.36 V at slow, so the slow line starts at the knee. Every point at tt and fast converged.
- The channel has no settled point below the 1 Hz tune, and its own low cutoff there, with the input gate current, is not shown.
