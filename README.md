# Neural recording channel

One recording channel of a duty-cycled in-vitro microelectrode array chip, on IHP SG13G2 `sg13_lv` devices, for one supply of 1.08 to 1.32 V and 0 to 70 C. It is a capacitively coupled amplifier with capacitive feedback (gain -100, 40 dB), built on both inputs: the recording electrode and the reference electrode each drive their own C1 of 200 pF, and each amplifier input has its own C2 of 2 pF and an eight-section subthreshold pseudo-resistor. A wake one-shot holds the pseudo-resistors and two reset gates hard on for about 345 us after enable (block run of the wake schematic at tt, doc/crossings.md), then releases them to their tune values. Because both halves are alike, the release charge lands on both inputs and cancels at the output to the matching of the halves.

The thin-oxide input pair leaks tens of pA of gate current into the teraohm input nodes. A quarter-width replica of one input device shares the pair's tail and drain voltage, a small amplifier holds its gate at vref by sinking its gate current through one NMOS unit, and matched four-unit sinks take the same current, scaled up, from both inputs (`leakcomp`). The net DC current into each input is then about 1 pA instead of 10 to 30 pA (block runs of the OTA with leakcomp, schematic; 0.48 and 0.42 pA at fast in the channel's `leakage` bench of the clean-clone run).

The architecture is that of "Planar Microelectrode Array with CMOS Standard Process" (Materials and Method, Figs. 2, 3 and 5). The changes from it are listed under Changes below.

```
            C1 200 pF                  C2 2 pF
 in    o----||----+-----------+---------||---------+
                  |           +---[ PR, 8 sections ]+
                  |           +---[ reset gate ]----+
                  |  xn   [sink]<--+                |
                  +-------------( - )               |
                                 OTA >--------------+----o out   (10 pF load)
                  +-------------( + )|
                  |  xp   [sink]<--+-- leakcomp: replica gate gr held at vref
 inref o----||----+-----------+---------||---------+
            C1                +---[ PR, 8 sections ]+----o vref
                              +---[ reset gate ]----+
 ibias o--[ bias ]--> OTA 1 uA, pseudo-resistor 100 nA, leakcomp 100 nA, wake timer 5 nA
 en    o--[ wake ]--> rst, rstb: gates hard on while en is low and for the pulse; sleep, sleepb: en low
 vtune_n, vtune_p o--> pseudo-resistor gate offsets
```

## Pins

| pin | direction | description |
|---|---|---|
| in | input | recording electrode, AC coupled through C1 |
| inref | input | reference electrode, AC coupled through C1 |
| out | output | amplified signal, centred on vref, drives 10 pF |
| vref | input | mid-supply reference, vdd/2, decoupled |
| ibias | input | bias current, 1 uA nominal, sunk by an NMOS diode to vss |
| en | input | enable, CMOS level; low powers the channel down and holds both inputs at vref |
| vtune_n | input | NMOS gate drive of the pseudo-resistors, rises with the pin |
| vtune_p | input | PMOS gate drive of the pseudo-resistors, rises as the pin falls |
| vdd, vss | supply | 1.08 to 1.32 V |

The benches drive the two tune pins together, vtune_n = vt and vtune_p = vdd - vt. The pseudo-resistance falls as vt rises. An electrode sees C1 (200.9 pF) with 1.54 pF of bottom-plate capacitance to substrate on its pin, both from the extracted array at tt (`cap_ratio` bench of `signoff/caparray.toml` in the clean-clone run named under Results).

## Results

The table is the specification table of `.ci/run` on a clean clone of commit fc83a25 on 2026-12-25, which ended in SIGNOFF OPEN in 3208 s on 8 cores. The channel's rows simulate the extraction of ota, pseudores and caparray and the schematics of leakcomp, bias and wake; signoff calls such a figure "on the schematic" while any block is undrawn. After that run the noise and start-up benches lost two steps that read schematic device names and voided their runs, and the pending list was written from it; `.ci/run` was not run again after those changes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 kHz tone gain in a transient from enable, whole channel on transistors, typical corner | at least 39, at most 41 | 40.117 | dB | tt | 40.117 | 40.117 | met on the schematic |
| 1 kHz tone gain in a transient from enable, whole channel on transistors | at least 39, at most 41 | 40.128 | dB | fast | 39.971 | 40.128 | met on the schematic |
| midband gain at 1 kHz, 10 pF load | at least 39, at most 41 |  | dB |  |  |  | not measured |
| upper -3 dB cutoff, 10 pF load | at least 7500 |  | Hz |  |  |  | not measured |
| lowest low cutoff that the tune pins reach within the supply | at most 1 |  | Hz |  |  |  | not measured |
| highest low cutoff that the tune pins reach within the supply | at least 300 |  | Hz |  |  |  | not measured |
| input-referred noise 10 Hz to 5 kHz, input AC-grounded, low cutoff at 1 Hz | at most 6 |  | uVrms |  |  |  | not measured |
| input-referred noise 10 Hz to 5 kHz, stretch | at most 4 |  | uVrms |  |  |  | not measured (stretch) |
| largest output departure from the steady enabled value from 1 ms after enable, low cutoff at 100 Hz | at most 10 |  | mV |  |  |  | not measured |
| wake residue under mismatch, every sample | at most 10 |  | mV |  |  |  | not measured |
| THD at 0.8 Vpp output and 1 kHz, low cutoff at 1 Hz | at most 1 |  | % |  |  |  | not measured |
| supply rejection at 1 kHz | at least 50 |  | dB |  |  |  | not measured |
| supply current, enabled and settled, bench bias current excluded | at most 18 |  | uA |  |  |  | not measured |
| phase margin of the channel's feedback loop, 10 pF load, enabled after wake | at least 60 |  | deg |  |  |  | not measured |
| model's integrated input noise against the transistors, absolute difference | at most 1.5 |  | dB |  |  |  | not measured |
| phase margin of the feedback loop with the reset gates on, as during the wake pulse | at least 45 |  | deg |  |  |  | not measured |
| pseudo-resistor current departure from its small-signal line over +-0.4 V at the 1 Hz tune | at most 7.5 | 3.3277 | pA | slow | 3.3277 | 3.3277 | met |
| tail current source VDS - VDSAT with the input common mode at vref | at least 0.05 |  | V |  |  |  | not measured |
| net DC current into the inverting input from the amplifier and the cancellation at the 1 Hz tune, against the plan's 1.5 pA budget | at least -1.5, at most 1.5 |  | pA |  |  |  | not measured |
| net DC current into the non-inverting input from the amplifier and the cancellation at the 1 Hz tune, against the plan's 1.5 pA budget | at least -1.5, at most 1.5 |  | pA |  |  |  | not measured |
| largest move of out, xn, xp and gr in 10 s from the AC bench's operating point, which must be the enabled equilibrium | at most 1 |  | mV |  |  |  | not measured |
| output departure from 1 ms after enable, after a supply ramp from zero and after 100 ms with enable low, low cutoff at 100 Hz | at most 10 |  | mV |  |  |  | not measured |

Figures that the same run printed in runs that it counted or voided, per corner (tt, slow, fast; "voided" where a later step of the same run failed):

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| function gain (dB) | 40.12 | 39.97 | 40.13 | `function`, counted |
| PSRR at 1 kHz (dB) | 68.4 | no figure | 68.0 | `psrr`, counted |
| phase margin, released (deg) | 101 | no figure | 99.3, voided | `stability` |
| phase margin, reset gates on (deg) | 25.5 | no figure | 35.5, voided | `stability` |
| highest low cutoff (Hz) | 394.8 | no figure | 393.8 | `tune`, counted |
| input noise (uVrms) | 4.70 at fL 0.88 Hz, voided | no figure | 5.67 at fL 5.7 Hz, voided | `noise` |
| net current into xn, xp (pA) | no figure | no figure | 0.48, 0.42 | `leakage` |

The blocks' own configurations (extracted layout) all ran in the same CI run: `ota` and `pseudores` ended in SIGNOFF PASS, `caparray` in SIGNOFF OPEN on the kit's recommended MIM area rule only.

| block row | tt | slow | fast | run |
|---|---|---|---|---|
| OTA GBW as a follower, 10 pF (MHz) | 1.33 | 1.31 | 1.31 | `signoff/ota.toml` |
| OTA follower phase margin (deg) | 69.7 | 64.5 | 68.4 | `signoff/ota.toml` |
| pseudo-resistor departure, 1 Hz tune (pA) | | 3.33 | | `signoff/pseudores.toml` |
| inner-node current, xn chain (pA) | -0.08 | -0.04 | -0.54 | `signoff/pseudores.toml` |
| R_wake (kOhm) | 5.9 | 58 | 2.0 | `signoff/pseudores.toml` |
| release charge difference (fC) | 0.9 | 0.78 | 1.1 | `signoff/pseudores.toml` |
| C1/C2 ratio error (%) | 0.070 | 0.064 | 0.078 | `signoff/caparray.toml` |

## Area

| block | area | run |
|---|---|---|
| caparray | 0.486 mm2 | `signoff run signoff/caparray.toml`, extracted |
| ota | 0.146 mm2 | `signoff run signoff/ota.toml`, extracted |
| pseudores | 0.032 mm2 | `signoff run signoff/pseudores.toml`, extracted |
| leakcomp, bias, wake | not drawn | schematics with estimated wire loads |

The MIM array sits between Metal5 and TopMetal1 and can cover other circuits. It exceeds the kit's recommended total MIM area per chip (rule MIM.gR), which is listed as open.

## Use

```
make sim     # the function bench at tt: gain of a 1 kHz tone after wake
make test    # layout-rule tests, own rule check, then every sign-off configuration, then the open items
```

`make bench BENCH=wake CORNER=slow` runs one bench at one corner. `make gds` builds the three layouts into `build/gds/`, `make rules` measures LU.b and the wide-metal spacings on them with `scripts/layout_rules.py`, and `make check` runs that script's tests. `make` writes `build/ip/caparray.spice` from `scripts/caparray.py`, and sign-off checks that the committed `ip/caparray.spice` equals it.

## Tools

- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout 0.30 for the layouts, Magic and Netgen for extraction and LVS (run by `signoff`).
- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- GNU make, Python 3 with pytest and the klayout module.

These tools and the kit are part of the machine image. `.ci/run` installs make, rsync and Python from Debian and pytest and klayout from PyPI, checks that ngspice, KLayout, Magic, Netgen, `signoff` and the kit are present, and fails if one is missing.

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written subcircuit a block (`ota`, `pseudores`, `leakcomp`, `bias`, `wake`), `caparray` typed out by `scripts/caparray.py`, and `channel`, which wires them |
| `layout/` | KLayout scripts of the drawn blocks (`ota`, `pseudores`, `caparray`) |
| `benches/` | plain ngspice decks, one a bench, the shared fixtures (`electrode.spice`, `fixture.spice`, `spare.spice`) and the control scripts that decks call by name (`benches/lib/`) |
| `signoff/` | `neuroamp.limits.toml` (a copy of the locked limits), `neuroamp.toml` (the channel), `ota.toml`, `pseudores.toml` and `caparray.toml` (each drawn block alone, with DRC and LVS), and `pending` (open items) |
| `scripts/` | the capacitor-array netlist writer, the own rule check and the layout pictures |
| `tests/` | tests of the rule check (`tests/cases/` draws their layouts) and the planted layout fault (`tests/faults/`) |
| `doc/` | `design_review.rst`, `design_notes.md`, `crossings.md` and the layout pictures |

## Benches

| row | bench | what it does |
|---|---|---|
| function_typical, function | `function` | transient from en low through the wake, 1 kHz 1 mVpp tone from 2 ms, gain from 4 to 6 ms |
| gain, upper_cutoff, op_drift | `ac` | AC at the settled equilibrium with fL at 1 Hz; then 10 s of transient from that point |
| tune_low, tune_high | `tune` | channel fL where the spare pseudo-resistor puts it at 0.7 Hz and at 400 Hz |
| noise, noise_stretch | `noise` | `.noise` from 10 Hz to 5 kHz, inputs at vref, fL at 1 Hz; the share of each device group and each input's igs and igd |
| wake, wake_mismatch | `wake` | two wakes with fL at 100 Hz against the settled enabled value, plus three sigma of the noise sampled at release |
| thd | `thd` | 1 kHz tone for 0.8 Vpp at the output from the settled equilibrium, last two of five periods |
| psrr | `psrr` | AC gain from the input and from vdd at 1 kHz |
| supply_current | `supply` | mean vdd current over 1 ms, 10 ms after enable |
| stability, pm_wake | `stability` | loop gain at the amplifier output by Tian's method, released and with the reset gates on |
| gate_current_xn, gate_current_xp | `leakage` | net DC current into each input with and without cancellation, the chains' inner currents and the cutoff floors |
| headroom_tail | `headroom` | VDS - VDSAT of every amplifier device that must stay saturated, fL at 1 Hz |
| startup_residue | `startup` | supply ramped from zero, then en; the pair's share of the tail at release and the departure from 1 ms; a second wake after 100 ms |
| pr_nonlinear | `pr_iv` | pseudo-resistor at its 1 Hz tune, current departure over +-0.4 V with either end swept |
| (block rows) | `ota_follower`, `pr_range`, `pr_release`, `cap_ratio` | the drawn blocks alone, on their extraction |

Every figure at the enabled equilibrium comes from `benches/lib/settle`: a one-second transient, then the deck reloaded with the node voltages as nodesets, so that Newton converges at the equilibrium instead of ngspice's 10 us fallback. The design notes explain why.

## Changes from the published design

- Feedback network on both inputs, for cancellation of the release charge and rejection of the electrode common mode.
- Pseudo-resistor sections whose gate-source voltages follow their own nodes, eight to a side, for THD at 0.8 Vpp on 1.08 V.
- A two-stage class-AB amplifier on one 1.2 V supply in place of the published one on +-1.5 V.
- An enable one-shot and reset gates that clear the feedback capacitors at each wake, and hold gates that keep both inputs at vref while en is low.
- C1 and C2 scaled from 10 pF and 100 fF to 200 pF and 2 pF at the same ratio, and net gate-current cancellation, because the thin-oxide gate current sets the cutoff floor, the shot noise and the wake drop.

## Status

This is the revised channel: C1 = 200 pF, eight-section pseudo-resistors, gate-current cancellation, and the amplifier, pseudo-resistors and capacitor array drawn, DRC-clean (but for MIM.gR) and LVS-matched, with every channel row simulating their extraction. The function row is met at every corner. The open rows and the parts not built yet are in `signoff/pending`, which CI prints.

The main open problem is the loop with the reset gates on. Its feedback path from out to xn is R_wake into C1, a pole near the amplifier's crossover, which leaves 25 to 35 deg of phase margin and unstable cases in block runs. ngspice then stops with "timestep too small" at vref or runs out of time in most transients that pass through the wake pulse, and in some settle transients. The second is the enabled operating point, which converges only after the settle transient and a reload with nodesets, and not at every corner. Both are written up in the design notes, with the ways out.
