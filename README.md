# Neural recording channel

One recording channel of a duty-cycled in-vitro microelectrode array chip, on IHP SG13G2 `sg13_lv` devices, for one supply of 1.08 to 1.32 V and 0 to 70 C. It is a capacitively coupled amplifier with capacitive feedback (gain -100, 40 dB), built on both inputs: the recording electrode and the reference electrode each drive their own C1 of 200 pF, and each amplifier input has its own C2 of 2 pF and an eight-section subthreshold pseudo-resistor. A wake one-shot holds both pseudo-resistors hard on, and xp at vref through a reset gate, for about 345 us after enable (`make crossings`, wake schematic at tt, see the crossings note), then releases them to their tune values. xn has no reset gate of its own: a low-resistance gate from out to xn would put a pole at 1/(2 pi R C1) inside the amplifier's crossover, so xn resets through its own chain (a few megohms) with the loop closed, and the loop holds it at xp. Because both chains are alike, their release charge lands on both inputs and cancels at the output to the matching of the halves.

The thin-oxide input pair leaks tens of pA of gate current into the teraohm input nodes. A quarter-width replica of one input device shares the pair's tail and drain voltage, a small amplifier holds its gate at vref by sinking its gate current through one NMOS unit, and matched four-unit sinks take the same current, scaled up, from both inputs (`leakcomp`). The net DC current into each input of the nominal channel is then about 1 pA or less instead of 10 to 30 pA (block runs of the OTA with leakcomp, schematic; 0.17 and 0.10 pA at tt, -0.09 and 0.05 pA at slow and 0.27 and 0.19 pA at fast into xn and xp in the channel's `leakage` bench of the clean-clone run named under Results).

The architecture is that of "Planar Microelectrode Array with CMOS Standard Process" (Materials and Method, Figs. 2, 3 and 5). The changes from it are listed under Changes below.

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
 en    o--[ wake ]--> rst, rstb: PR gates and xp reset gate hard on while en is low and for the pulse; sleep, sleepb: en low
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
| en | input | enable, CMOS level; low powers the channel down and holds both inputs at vref. It must be low while vdd comes up and for at least 0.9 ms after vdd has reached its level, because only the hold gates reset xn |
| vtune_n | input | NMOS gate drive of the pseudo-resistors, rises with the pin |
| vtune_p | input | PMOS gate drive of the pseudo-resistors, rises as the pin falls |
| vdd, vss | supply | 1.08 to 1.32 V |

The benches drive the two tune pins together, vtune_n = vt and vtune_p = vdd - vt. The pseudo-resistance falls as vt rises. An electrode sees C1 (200.9 pF) with 1.54 pF of bottom-plate capacitance to substrate on its pin, both from the extracted array at tt (`cap_ratio` bench of `signoff/caparray.toml` in the clean-clone run named under Results).

## Results

The table is the specification table of `.ci/run` on a clean clone of commit 6810c8a on 2026-12-26, with an empty HOME and no other runs on the machine. It exited 0 in 2265 s on 8 cores, of which the channel's spec check took 1875 s and its faults check 240 s. A second `.ci/run` on a clean clone of commit 15390e0, in the same way, in which the tune bench reads its fine cutoff through `benches/lib/fine_fl`, gave the same tables to the last digit and exited 0 in 3229 s (spec check 2625 s, faults check 377 s). Each of its runs took about 45 % longer than in the first (the wake bench at tt 277 s against 182 s), so the machine's speed varied that much between the two. The channel configuration ended in SIGNOFF OPEN, with every failing row on the pending list, and both planted circuit faults were caught. The channel's rows simulate the extraction of ota, pseudores and caparray and the schematics of leakcomp, bias and wake; signoff calls such a figure "on the schematic" while any block is undrawn. After the second run only documents changed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 kHz tone gain in a transient from enable, whole channel on transistors, typical corner | at least 39, at most 41 | 40.116 | dB | tt | 40.116 | 40.116 | met on the schematic |
| 1 kHz tone gain in a transient from enable, whole channel on transistors | at least 39, at most 41 | 40.129 | dB | fast | 40.081 | 40.129 | met on the schematic |
| midband gain at 1 kHz, 10 pF load | at least 39, at most 41 | 39.957 | dB | slow | 39.957 | 39.959 | met on the schematic |
| upper -3 dB cutoff, 10 pF load | at least 7500 | 12795 | Hz | fast | 12795 | 13074 | met on the schematic |
| lowest low cutoff that the tune pins reach within the supply | at most 1 | 0.76494 | Hz | fast | 0.69119 | 0.76494 | met on the schematic |
| highest low cutoff that the tune pins reach within the supply | at least 300 | 391.9 | Hz | slow | 391.9 | 395.17 | met on the schematic |
| input-referred noise 10 Hz to 5 kHz, input AC-grounded, low cutoff at 1 Hz | at most 6 | 5.6566 | uVrms | fast | 4.3084 | 5.6566 | met on the schematic |
| input-referred noise 10 Hz to 5 kHz, stretch | at most 4 | 5.6566 | uVrms | fast | 4.3084 | 5.6566 | missed on the schematic (stretch) |
| largest output departure from the steady enabled value from 1 ms after enable, low cutoff at 100 Hz | at most 10 | 5.4458 | mV | slow | 2.6418 | 5.4458 | met on the schematic |
| wake residue under mismatch, every sample | at most 10 | 5.748 | mV | tt sample 16 | 2.664 | 5.748 | met on the schematic |
| THD at 0.8 Vpp output and 1 kHz, low cutoff at 1 Hz | at most 1 | 0.022816 | % | slow | 0.022816 | 0.022816 | met on the schematic |
| supply rejection at 1 kHz | at least 50 | 68.105 | dB | fast | 68.105 | 68.38 | met on the schematic |
| supply current, enabled and settled, bench bias current excluded | at most 18 | 11.182 | uA | tt | 11.182 | 11.182 | met on the schematic |
| phase margin of the channel's feedback loop, 10 pF load, enabled after wake | at least 60 | 99.349 | deg | fast | 99.349 | 102.12 | met on the schematic |
| model's integrated input noise against the transistors, absolute difference | at most 1.5 | 0.167 | dB | fast | 0.1519 | 0.167 | met on the schematic |
| phase margin of the feedback loop with the reset gates on, as during the wake pulse | at least 45 | 52.453 | deg | fast | 52.453 | 68.691 | met on the schematic |
| highest low cutoff that the tune pins reach within the supply, slow process with the supply at its top | at least 300 | 369.81 | Hz | slow vdd=1.32 | 369.81 | 369.81 | met on the schematic |
| pseudo-resistor current departure from its small-signal line over +-0.4 V at the 1 Hz tune | at most 7.5 | 3.3299 | pA | slow | 3.3299 | 3.3299 | met |
| tail current source VDS - VDSAT with the input common mode at vref | at least 0.05 |  | V |  |  |  | not measured |
| net DC current into the inverting input from the amplifier and the cancellation at the 1 Hz tune, against the plan's 1.5 pA budget | at least -1.5, at most 1.5 | 0.26848 | pA | fast | -0.087354 | 0.26848 | met on the schematic |
| net DC current into the non-inverting input from the amplifier and the cancellation at the 1 Hz tune, against the plan's 1.5 pA budget | at least -1.5, at most 1.5 | 0.18785 | pA | fast | 0.045277 | 0.18785 | met on the schematic |
| largest move of out, xn, xp and gr in 10 s from the AC bench's operating point, which must be the enabled equilibrium | at most 1 | 27.085 | mV | tt | 13.337 | 27.085 | missed on the schematic |
| output departure from 1 ms after enable, after a supply ramp from zero and after 100 ms with enable low, low cutoff at 100 Hz | at most 10 | 0.4644 | mV | fast | 0.1064 | 0.4644 | met on the schematic |
| midband gain at 1 kHz from the operating point that ngspice finds from its own start in a plain deck, fL near 1 Hz | at least 39, at most 41 |  | dB |  |  |  | not measured |
| upper -3 dB cutoff that the model predicts from the OTA block's open-loop gain and the feedback factor, 10 pF load | at least 7500 | 12533 | Hz | slow | 12533 | 12815 | met on the schematic |

A row has a value in this table only when every corner gave one. The figures that the run printed at each corner (extracted ota, pseudores and caparray):

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| function gain (dB) | 40.12 | 40.08 | 40.13 | `function` |
| midband gain (dB) | 39.96 | 39.96 | 39.96 | `ac` |
| upper cutoff (kHz) | 13.07 | 12.96 | 12.80 | `ac` |
| fL at the 0.7 Hz tune (Hz) | 0.691 | 0.722 | 0.765, at vt = 0 | `tune` |
| fL at the 400 Hz tune (Hz) | 395.2 | 391.9 | 395.2 | `tune` |
| fL at vt = vdd, slow process at 1.32 V (Hz) | | 369.8 | | `tune` |
| input noise (uVrms), at fL | 4.70, at 0.96 Hz | 4.31, at 1.01 Hz | 5.66, at 1.02 Hz | `noise` |
| wake residue (mV) | 2.64: departure 0.15, three sigma of 0.83 mV rms; pulse 343 us | 5.45: departure 3.41, three sigma of 0.68; pulse 341 us | 3.88: departure 0.90, three sigma of 0.99; pulse 343 us | `wake` |
| THD at 0.80 Vpp (%), at fL | | 0.023, at 1.03 Hz | | `thd` |
| PSRR at 1 kHz (dB) | 68.4 | 68.2 | 68.1 | `psrr` |
| supply current (uA) | 11.18 | | | `supply` |
| phase margin, released (deg) | 101.0 | 102.1 | 99.3 | `stability` |
| phase margin, reset state (deg) | 59.1 | 68.7 | 52.5 | `stability` |
| net current into xn, xp (pA) | 0.17, 0.10 | -0.09, 0.05 | 0.27, 0.19 | `leakage` |
| drift in 10 s from the settled point (mV) | 27.1 | 15.9 | 13.3 | `ac` |
| start-up residue (mV) | 0.11 | 0.23 | 0.46 | `startup` |
| model against channel: noise (uVrms) | 4.78 / 4.70 | 4.39 / 4.31 | 5.77 / 5.66 | `model` |
| model against channel: fH (kHz) | 12.81 / 13.29 | 12.53 / 13.20 | 12.63 / 12.99 | `model` |
| model against channel: fL at the 1 Hz tune (Hz) | 1.14 / 0.96 | 1.01 / 1.01 | 2.32 / 1.02 | `model` |
| model's wake residue (mV) | 2.08 | 2.04 | 2.45 | `model` |

At fast the spare pseudo-resistor does not reach 0.7 Hz within the supply, so the search ends at vt = 0 and the tune bench takes the channel's fL there. All 30 mismatch samples of the wake bench gave a figure, 2.66 to 5.75 mV, with pulses of 323 to 367 us and rstb 3.0 to 8.2 us after rst.

The blocks' own configurations (extracted layout) ran in the same CI run: `ota` and `pseudores` ended in SIGNOFF PASS, and `caparray` in SIGNOFF OPEN on the kit's recommended MIM area rule only.

| block row | tt | slow | fast | run |
|---|---|---|---|---|
| OTA GBW as a follower, 10 pF (MHz) | 1.33 | 1.31 | 1.31 | `signoff/ota.toml` |
| OTA follower phase margin (deg) | 69.7 | 64.5 | 68.4 | `signoff/ota.toml` |
| pseudo-resistor departure, 1 Hz tune (pA) | | 3.34 | | `signoff/pseudores.toml` |
| inner-node current, xn chain (pA) | -0.08 | -0.04 | -0.54 | `signoff/pseudores.toml` |
| xn chain at vt = vdd (MOhm) | 59.4 | 114.8 | 52.7 | `signoff/pseudores.toml` |
| xp reset gate (kOhm) | 5.86 | 58.0 | 2.01 | `signoff/pseudores.toml` |
| xn chain in reset (MOhm) | 3.75 | 5.96 | 3.11 | `signoff/pseudores.toml` |
| release charge difference, xn minus xp (fC) | -0.39 | 0.88 | -0.72 | `signoff/pseudores.toml` |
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
make test    # layout-rule, measurement and model tests, own rule check, then every sign-off configuration, then the open items
make records # the model's records: linearity, spectra, tuning and duty, into doc/records/
```

`make bench BENCH=wake CORNER=slow` runs one bench at one corner. `make crossings` runs each block's shortest bench at tt and at the corner crossings, outside CI, with the configurations in `crossings/`, and writes its logs to `build/crossings/`. `make curves` runs the decks in `curves/` through `signoff sim`, outside CI, into `build/curves/`, and `scripts/curves.py` draws `doc/gain.png`, `noise.png`, `wake.png` and `tuning.png` from those runs (see the curves note). `make gds` builds the three layouts into `build/gds/`, `make rules` measures LU.b and the wide-metal spacings on them with `scripts/layout_rules.py`, and `make check` runs that script's tests and those of the measurement scripts in `benches/lib/` with known answers, on decks of ideal sources and, for `tune_spare`, on the spare pseudo-resistor with the kit's tt models. `make check` also runs the model's tests (`tests/test_model.py`), which need numpy and scipy. `make linearity`, `make spectra`, `make tuning` and `make duty` write the model's records into `doc/records/`, each naming the run that made it and listing its failures; all four share one run of the model bench at tt, slow and fast in `build/records/`. `make` writes `build/ip/caparray.spice` from `scripts/caparray.py`, and sign-off checks that the committed `ip/caparray.spice` equals it.

## Simulating the channel

A plain deck of the channel, with its netlists, the kit's corner and `.option method=gear reltol=1e-4`, gets no operating point with en high. Newton, gmin stepping and source stepping all fail at every corner, and ngspice then goes on from the end of a short transient of its own, which it reports only in its log. That point is far from the enabled one. At the 1 Hz tune the solve needs the current into xn and xp to about a femtoampere, while the kit's standard MOSFET card and the series resistor of its MIM units leave it resolved only to tens or hundreds of femtoamperes, so nodesets inside the IP did not get the point either (see the design notes, Operating point and benches).

To reach the enabled point, a deck must settle the channel as our benches do:

1. Use the options of the sign-off configuration, `.option method=gear reltol=1e-4 abstol=1e-12 gmin=1e-15 rshunt=1e15 trtol=1`.
2. Give the deck a parameter `start` that holds en low for the first 0.5 ms when it is 1, and a parameter `vt` for the tune pins, as `benches/fixture.spice` does.
3. Name the deck `run.sp` and run ngspice in its folder, with `benches/` reachable from there, since the settle script builds each stage from the part of `run.sp` above `.control`.
4. In `.control`, set `vtune` (or call `benches/lib/tune_spare` with `target` set to the low cutoff in Hz), `settle_time = 1` and `settle_step = 10m`, and call `benches/lib/settle`.

The script runs 1.5 ms from ngspice's fallback point with 5 us steps (en low for 0.5 ms, then the wake and its release), then one second from the end of that with steps of up to 10 ms, and reloads the deck with the final node voltages as nodesets at reltol = 1e-3 and itl1 = 1000. If out then lands more than 0.15 V from the end of the transient, or any node more than 0.1 V from its own, it reloads again at reltol 2e-3, 5e-4 and 3e-3. Every later `op`, `ac` or `noise` starts from these nodesets. The `plain_op` bench runs exactly this after its own `op` and prints the gain at 1 kHz from it as `settle_gain_db`:

| corner | own `op` | xn, xp, gr, out from vref (mV) | settle_gain_db (dB) | fL after the settle (Hz) | reload |
|---|---|---|---|---|---|
| tt | fell back | -413, -429, +5, -542 | 39.96 | 1.00 | reltol 2e-3, after a miss at 1e-3 |
| slow | fell back | -458, -156, +4, -104 | 39.96 | 1.03 | reltol 2e-3, after a miss at 1e-3 |
| fast | fell back | -407, -415, 0, -549 | 39.96 | 0.99 | reltol 2e-3, after a miss at 1e-3 |

The figures come from the `plain_op` runs of the clean-clone run named under Results (extracted ota, pseudores and caparray, schematics of leakcomp, bias and wake). The row `plain_op` takes its gain only from the direct `op`, so it stays pending.

## Tools

- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout 0.30 for the layouts, Magic and Netgen for extraction and LVS (run by `signoff`).
- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- GNU make, Python 3 with pytest, numpy, scipy and the klayout module, and matplotlib for `make curves`.

These tools and the kit are part of the machine image. `.ci/run` installs make, rsync and Python from Debian and pytest, numpy, scipy and klayout from PyPI, checks that ngspice, KLayout, Magic, Netgen, `signoff` and the kit are present, and fails if one is missing.

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written subcircuit a block (`ota`, `pseudores`, `leakcomp`, `bias`, `wake`), `caparray` typed out by `scripts/caparray.py`, and `channel`, which wires them |
| `layout/` | KLayout scripts of the drawn blocks (`ota`, `pseudores`, `caparray`) |
| `benches/` | plain ngspice decks, one a bench, the shared fixtures (`electrode.spice`, `fixture.spice`, `spare.spice`), the control scripts that decks call by name (`benches/lib/`) and the model's block decks (`benches/model/`) |
| `model/` | the Python model of the channel (`channel.py`), its command bench (`bench.py`), the runner of its block decks (`blocks.py`) and the records (`records.py`) |
| `crossings/` | one configuration a block for the corner crossings, run by `make crossings` and never by CI |
| `curves/` | one deck a datasheet curve and `channel.toml`, the channel's cells and corners for them, run by `make curves` and never by CI |
| `signoff/` | `neuroamp.limits.toml` (a copy of the locked limits), `neuroamp.toml` (the channel), `ota.toml`, `pseudores.toml` and `caparray.toml` (each drawn block alone, with DRC and LVS), and `pending` (open items) |
| `scripts/` | the capacitor-array netlist writer, the own rule check, the layout pictures, the curve plots and the offsets over the mismatch samples |
| `tests/` | tests of the rule check, the measurement scripts and the model (`tests/cases/` draws their layouts and holds the decks of known signals) and the planted faults, one in the layout and two in circuits (`tests/faults/`) |
| `doc/` | `datasheet.md`, `design_review.rst`, `design_notes.md`, `crossings.md`, `curves.md`, the model's records (`records/`), the layout pictures and the curves |

## Benches

| row | bench | what it does |
|---|---|---|
| function_typical, function | `function` | transient from en low through the wake, 1 kHz 1 mVpp tone from 2 ms, gain from the tone fits of input and output from 4 to 6 ms |
| gain, upper_cutoff, op_drift | `ac` | AC at the settled equilibrium with fL at 1 Hz; then 10 s of transient from that point |
| tune_low, tune_high, tune_high_top | `tune` | channel fL where the spare pseudo-resistor puts it at 0.7 Hz and at 400 Hz (or at vt = vdd, where 400 Hz lies beyond the supply), the upper end read again on 1000 points a decade by `benches/lib/fine_fl`, which `make check` runs on a band of ideal elements with a known edge; tune_high_top holds that end at slow process with the supply at 1.32 V |
| noise, noise_stretch | `noise` | `.noise` from 10 Hz to 5 kHz, inputs at vref, fL at 1 Hz; the share of each device group and each input's igs and igd |
| wake, wake_mismatch | `wake` | 1 ms with en low, then two wakes with fL at 100 Hz against the settled enabled value, plus three sigma of the noise of the charges frozen at release; steps of up to 10 us throughout |
| thd | `thd` | 1 kHz tone for 0.8 Vpp at the output from the settled equilibrium, last three of five periods |
| psrr | `psrr` | AC gain from the input and from vdd at 1 kHz |
| supply_current | `supply` | mean vdd current over 1 ms, 10 ms after enable |
| stability, pm_wake | `stability` | loop gain at the amplifier output by Tian's method, released and with the reset gates on |
| gate_current_xn, gate_current_xp | `leakage` | net DC current into each input with and without cancellation, the chains' inner currents and the cutoff floors |
| headroom_tail | `headroom` | VDS - VDSAT of every amplifier device that must stay saturated, fL at 1 Hz |
| startup_residue | `startup` | supply ramped from zero, then en; the pair's share of the tail at release and the departure from 1 ms; a second wake after 100 ms |
| plain_op | `plain_op` | `op` from ngspice's own start at the 1 Hz tune, told from ngspice's fallback by the levels of the enabled point, then AC at 1 kHz; then the settle and the same AC, printed as `settle_gain_db` |
| pr_nonlinear | `pr_iv` | pseudo-resistor at its 1 Hz tune, current departure over +-0.4 V with either end swept |
| model_noise, model_fh | `model` | command bench (`python3 -m model.bench`): the block decks of `benches/model/`, `pr_release` and `wake_pulse` fill the model at the corner, and the channel's own `.noise` at its 1 Hz tune is the transistor figure; prints the model's noise, gain, fL, fH and residue beside the channel's |
| (block rows) | `ota_follower`, `pr_range`, `pr_release`, `cap_ratio` | the drawn blocks alone, on their extraction |
| (crossings) | `wake_pulse`, `bias_mirror`, `leakcomp_net` | the undrawn blocks alone at the corner crossings: wake pulse, release skew and swing past the rails; bias currents with en high and low; net current into each input with the inputs at vref |

Every figure at the enabled equilibrium comes from `benches/lib/settle`: a transient that starts from ngspice's fallback point with en low for 0.5 ms (neither the disabled nor the reset state converges in DC), so that the hold gates set the inputs, and then wakes the channel and runs through its release with 5 us steps, a one-second transient from its end, then the deck reloaded with the node voltages as nodesets, so that Newton converges near the equilibrium instead of at ngspice's 10 us fallback. The design notes explain why, and where it still fails.

The channel's configuration plants two circuit faults, each in a copy of the project (`tests/faults/`): both Miller capacitors of the OTA drawn at about 6 pF instead of 3 pF, which halves the gain-bandwidth and which the model's `model_fh` row catches, and a copy sink on xp with three units instead of four, which the `gate_current_xn` row catches. The capacitor array's configuration plants a layout fault that LVS catches.

The tone benches (`function`, `thd`) take amplitude and distortion from `benches/lib/tone`, a least-squares fit of offset, slope and the first nine harmonics together over whole periods. `make check` runs it on a deck of ideal sources (`tests/cases/tone.sp`) with known answers.

## Changes from the published design

- Feedback network on both inputs, for cancellation of the release charge and rejection of the electrode common mode.
- Pseudo-resistor sections whose gate-source voltages follow their own nodes, eight to a side, for THD at 0.8 Vpp on 1.08 V.
- A two-stage class-AB amplifier on one 1.2 V supply in place of the published one on +-1.5 V.
- An enable one-shot that drives both pseudo-resistors hard and closes a reset gate from xp to vref at each wake, and hold gates that keep both inputs at vref while en is low. xn resets through its own chain with the loop closed, since a gate across C2 made the loop unstable.
- C1 and C2 scaled from 10 pF and 100 fF to 200 pF and 2 pF at the same ratio, and net gate-current cancellation, because the thin-oxide gate current sets the cutoff floor, the shot noise and the wake drop.

## Status

This is the revised channel: C1 = 200 pF, eight-section pseudo-resistors, gate-current cancellation, and the amplifier, pseudo-resistors and capacitor array drawn, DRC-clean (but for MIM.gR) and LVS-matched, with every channel row simulating their extraction. The open rows and the parts not built yet are in `signoff/pending`, which CI prints.

In the clean-clone run named under Results every specification row that has a bench is met at every corner where it is judged, and the wake row on all 30 mismatch samples, except the tail headroom, which has no figure (the headroom bench cannot read the extracted amplifier's devices, a `tool:` item). The stretch noise goal of 4 uVrms is missed (4.31 to 5.66 uVrms). The wake timer and leakcomp's hold timer trip by steering currents with a differential pair on their ramps, so no node slews rail to rail and every transient runs through each wake with steps of 5 us or more (10 us in the wake bench), at every corner and on all 30 samples. What is still open, each written up in the design notes:
- At the 1 Hz tune the settled point drifts by 13 to 27 mV in 10 s (own row `op_drift`, limit 1 mV); at the 100 Hz tune by 0.54 to 1.67 mV (wake, psrr and stability benches).
- `.ci/run` took 2265 s and then 3229 s on 8 cores in the two clean-clone runs named under Results, so it does not keep within 30 minutes (`ci_time` in the pending list). The runs of the channel's benches add up to about 13,400 s, and the wake bench is half of that (33 runs of 180 to 370 s). A wake run spends about 55 s in its 12 ms transient, 35 s in the settle's first transient, which repeats a wake, and 33 s settling the reset state for the sampled noise, and each settle's first transient opens with about 12 s of failed DC attempts (scratch run of the wake bench's deck from that run at tt, extracted ota, pseudores and caparray). The run times are read from the run folders of the same CI run. The headroom bench now stops before its settle, since the extracted amplifier has no devices by the names it reads. The faults check, whose runs changed only by the pseudo-resistor's wider lift device, took 240 s against 172 to 198 s in the three clean-clone runs before, so this run also met a slower machine.
- Every bench starts from ngspice's transient fallback, as signoff notes: no state of the channel converges in DC from ngspice's own start, and a user's deck must settle the channel as described under Simulating the channel (own row `plain_op`, pending). The figures at the enabled equilibrium come from the settled transients and the reload, and count only with a valid band; the function bench's tone gain is taken 4 to 6 ms after an enable that follows 100 us of en low from the fallback point.
- With both inputs held at vref, the cancellation leaves -7.3 pA in each input at ff, 1.08 V and 70 C (`make crossings`, see the crossings note), against the plan's 1.5 pA. In the channel the inputs settle where the current is small.
- The model agrees with the channel's noise within 0.15 to 0.17 dB, but puts fL at fast at 2.3 Hz against the channel's 1.02 Hz, since its input-current deck with both inputs on ideal sources meets the cancellation miss above. The datasheet and the design notes give the details.
