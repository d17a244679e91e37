# Neural recording channel

One recording channel of a duty-cycled in-vitro microelectrode array chip, on IHP SG13G2 `sg13_lv` devices, for one supply of 1.08 to 1.32 V and 0 to 70 C. It is a capacitively coupled amplifier with capacitive feedback (gain -100, 40 dB), built on both inputs: the recording electrode and the reference electrode each drive their own C1, and each amplifier input has its own C2 and subthreshold pseudo-resistor. A wake one-shot holds the pseudo-resistors and two reset gates hard on for about 340 us after enable (339.9 us at tt in the sign-off run named under Results), then releases them to their tune values. Because both halves are alike, the release charge lands on both inputs and cancels at the output to the matching of the halves.

The architecture is that of "Planar Microelectrode Array with CMOS Standard Process" (Materials and Method, Figs. 2, 3 and 5). The changes from it are listed under Changes below.

```
            C1 30 pF                   C2 300 fF
 in    o----||----+-----------+---------||---------+
                  |           +---[ PR, 4 sections ]+
                  |           +---[ reset gate ]----+
                  |  xn                             |
                  +-------------( - )               |
                                 OTA >--------------+----o out   (10 pF load)
                  +-------------( + )
                  |  xp
 inref o----||----+-----------+---------||---------+
            C1                +---[ PR, 4 sections ]+----o vref
                              +---[ reset gate ]----+
 ibias o--[ bias ]--> OTA 1 uA, pseudo-resistor 100 nA, wake timer 5 nA
 en    o--[ wake ]--> rst, rstb: gates hard on while en is low and for the pulse
 vtune_n, vtune_p o--> pseudo-resistor gate offsets
```

## Pins

| pin | direction | description |
|---|---|---|
| in | input | recording electrode, AC coupled through C1 |
| inref | input | reference electrode, AC coupled through C1 |
| out | output | amplified signal, centred on vref, drives 10 pF |
| vref | input | mid-supply reference, vdd/2 |
| ibias | input | bias current, 1 uA nominal, sunk by an NMOS diode to vss |
| en | input | enable, CMOS level; low powers the channel down |
| vtune_n | input | NMOS gate drive of the pseudo-resistors, rises with the pin |
| vtune_p | input | PMOS gate drive of the pseudo-resistors, rises as the pin falls |
| vdd, vss | supply | 1.08 to 1.32 V |

The benches drive the two tune pins together, vtune_n = vt and vtune_p = vdd - vt. The pseudo-resistance falls as vt rises.

## Results

The table is `spec/table.md` of the last whole sign-off run: `.ci/run` on a clean clone on 2026-12-24, which ended in SIGNOFF OPEN and took 1011 s on 8 cores. Every figure comes from the schematic with estimated wire loads; no block is drawn yet. Most AC operating points were reached only through ngspice's transient fallback (see the design notes), so the AC figures at slow and fast are not yet trustworthy. The open rows, with their figures per corner, are in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 kHz tone gain in a transient from enable, whole channel on transistors, typical corner | at least 39, at most 41 | 40.047 | dB | tt | 40.047 | 40.047 | met on the schematic |
| 1 kHz tone gain in a transient from enable, whole channel on transistors | at least 39, at most 41 |  | dB |  |  |  | not measured |
| midband gain at 1 kHz, 10 pF load | at least 39, at most 41 | -40.818 | dB | slow | -40.818 | 40.057 | missed on the schematic |
| upper -3 dB cutoff, 10 pF load | at least 7500 |  | Hz |  |  |  | not measured |
| lowest low cutoff that the tune pins reach within the supply | at most 1 | 2014.5 | Hz | tt | -1 | 2014.5 | missed on the schematic |
| highest low cutoff that the tune pins reach within the supply | at least 300 | -1 | Hz | slow | -1 | 2014.5 | missed on the schematic |
| input-referred noise 10 Hz to 5 kHz, input AC-grounded, low cutoff at 1 Hz | at most 6 | 96580 | uVrms | slow | 10.963 | 96580 | missed on the schematic |
| input-referred noise 10 Hz to 5 kHz, stretch | at most 4 | 96580 | uVrms | slow | 10.963 | 96580 | missed on the schematic (stretch) |
| largest output departure from the steady enabled value from 1 ms after enable, low cutoff at 100 Hz | at most 10 | 572.33 | mV | tt | 0.511 | 572.33 | missed on the schematic |
| wake residue under mismatch, every sample | at most 10 |  | mV |  |  |  | not measured |
| THD at 0.8 Vpp output and 1 kHz, low cutoff at 1 Hz | at most 1 |  | % |  |  |  | not measured |
| supply rejection at 1 kHz | at least 50 | 15.396 | dB | slow | 15.396 | 53.514 | missed on the schematic |
| supply current, enabled and settled, bench bias current excluded | at most 18 | 10.582 | uA | tt | 10.582 | 10.582 | met on the schematic |
| phase margin of the channel's feedback loop, 10 pF load, enabled after wake | at least 60 | 8.1778 | deg | fast | 8.1778 | 102.47 | missed on the schematic |
| model's integrated input noise against the transistors, absolute difference | at most 1.5 |  | dB |  |  |  | not measured |
| phase margin of the feedback loop with the reset gates on, as during the wake pulse | at least 45 | 36.293 | deg | slow | 36.293 | 49.826 | missed on the schematic |
| pseudo-resistor current departure from its small-signal line over +-0.4 V at the 1 Hz tune | at most 7.5 | 2.8178 | pA | slow | 2.8178 | 2.8178 | met on the schematic |
| tail current source VDS - VDSAT with the input common mode at vref | at least 0.05 | 0.060275 | V | slow | 0.060275 | 0.26451 | met on the schematic |
| DC gate current of the inverting input at the lowest valid tune, against the plan's 2 pA budget | at least -2, at most 2 | 31.292 | pA | fast | -10.175 | 31.292 | missed on the schematic |
| DC gate current of the non-inverting input at the lowest valid tune, against the plan's 2 pA budget | at least -2, at most 2 | 43.556 | pA | slow | 1.819 | 43.556 | missed on the schematic |
| flicker and gate shot noise of one 100/2 input device pair on C1 = 30 pF, 10 Hz to 5 kHz, estimate | at most 6 | 15.143 | uVrms | fast | 7.1348 | 15.143 | missed (stretch) |

## Use

```
make sim     # the function bench at tt: gain of a 1 kHz tone after wake
make test    # the whole sign-off run, then the open items
```

`make bench BENCH=wake CORNER=slow` runs one bench at one corner. `make` writes `build/ip/caparray.spice` from `scripts/caparray.py`, and sign-off checks that the committed `ip/caparray.spice` equals it.

## Tools

- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, Magic and Netgen, for the layouts to come.
- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- GNU make and Python 3.

These tools and the kit are part of the machine image. `.ci/run` installs make, rsync and Python from Debian, checks that ngspice, `signoff` and the kit are present, and fails if one is missing.

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written subcircuit a block (`ota`, `pseudores`, `bias`, `wake`), `caparray` typed out by `scripts/caparray.py`, and `channel`, which wires them |
| `benches/` | plain ngspice decks, one a bench, with the electrode model and the common sources in `electrode.spice` and `fixture.spice` |
| `signoff/` | `neuroamp.limits.toml` (a copy of the locked limits), `neuroamp.toml` (benches and own rows) and `pending` (open items) |
| `doc/` | `design_review.rst` (the review findings and what covers them) and `design_notes.md` (failures met and their fixes) |

## Benches

| row | bench | what it does |
|---|---|---|
| function_typical, function | `function` | transient from en low through the wake, 1 kHz 1 mVpp tone from 2 ms, gain from the last two periods |
| gain, upper_cutoff | `ac` | AC at the lowest low cutoff the tune reaches |
| tune_low, tune_high | `tune` | 25 mV steps up from the highest resistance to the first fL of 300 Hz or more |
| noise, noise_stretch | `noise` | `.noise` from 10 Hz to 5 kHz, inputs at vref, fL at 1 Hz or the lowest reachable; prints the gate shot share |
| wake, wake_mismatch | `wake` | two wakes with fL at 100 Hz (6 ms on, 1 ms off, 4 ms on); departure from 1 ms after each enable against the enabled operating point |
| thd | `thd` | 1 kHz tone for 0.8 Vpp at the output, Fourier of the last two of five periods |
| psrr | `psrr` | AC gain from the input and from vdd at 1 kHz, vref on its own source |
| supply_current | `supply` | mean vdd current over 1 ms, 10 ms after enable |
| stability, pm_wake | `stability` | loop gain at the amplifier output by Tian's method, released and with the reset gates on; also the noise sampled at release |
| pr_nonlinear | `pr_iv` | pseudo-resistor at its 1 Hz tune, current departure over +-0.4 V at the output end |
| headroom_tail | `headroom` | VDS - VDSAT of every amplifier device that must stay saturated |
| gate_current_xn, gate_current_xp | `leakage` | gate current of each input at the lowest valid tune, and the low-cutoff floor it implies |
| pair_noise (stretch) | `pair` | gate current and noise of three input device sizes |

Every deck tunes the channel itself. Benches at a 100 Hz cutoff bisect on a spare pseudo-resistor's small-signal resistance. Benches at the lowest cutoff scan up from the highest resistance for the first band that peaks within 1 dB of 40 dB.

## Changes from the published design

- Feedback network on both inputs, for cancellation of the release charge and rejection of the electrode common mode.
- Pseudo-resistor sections whose gate-source voltages follow their own nodes, for THD at 0.8 Vpp on 1.08 V.
- A two-stage class-AB amplifier on one 1.2 V supply in place of the published one on +-1.5 V.
- An enable one-shot and reset gates that clear the feedback capacitors at each wake.
- C1 and C2 scaled from 10 pF and 100 fF to 30 pF and 300 fF at the same ratio, because the thin-oxide gate current sets the cutoff floor, the shot noise and the wake drop.

## Status

This is the first channel on transistors. No block is drawn yet, so every figure comes from the schematic with estimated wire loads. The open rows and the parts not built yet are in `signoff/pending`, which CI prints. The design notes explain the two main open problems: the input gate current, which sets the low cutoff far above 1 Hz, and the enabled operating point, which ngspice reaches only through its transient fallback in most AC runs.
