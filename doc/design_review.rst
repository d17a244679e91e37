Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. A second review added four cases (R1 to R4), and the revised plan (C1 = 200 pF, eight sections, gate-current cancellation, figures at the enabled equilibrium) was read once more, which gave findings 10 to 14. The reset of xn was then changed (finding 3), and that change was reviewed in the same way by a reader who had only the specification, the plan and the change, which gave R5 to R8. A review of the drawn channel, with a clean-clone run and plain decks of the kind a user writes, gave findings 15 to 19, and a run at slow process with the supply at 1.32 V gave finding 20. Each finding has a bench or run that covers it. The last column says what that bench shows now, in the clean-clone run named in the README unless a block run or a scratch run is named. Findings that are still open are rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 14 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - What the run shows now
   * - 1
     - A flicker-sized thin-oxide input pair draws tens of pA of gate current. It sets a floor on the low cutoff, adds shot noise on C1 and shifts xp after each wake.
     - fatal
     - C1 = 200 pF and C2 = 2 pF, eight sections, net-current cancellation, pair 200/3 um with its drains below the gates.
     - ``leakage``, ``noise`` (group shares)
     - The net currents into xn and xp are 0.17 and 0.10 pA at tt, -0.09 and 0.05 pA at slow and 0.27 and 0.19 pA at fast (met). On xp at every corner and on xn at fast the cutoff floor falls from 4.4 to 7.8 Hz without cancellation to 0.003 to 0.03 Hz with it (``leakage``). On xn at tt and slow the bench reads 0.76 and 3.9 Hz, because the reload at reltol 1e-3 leaves the xn chain's two end currents 2.4 and 11.9 pA apart, against -0.08 and -0.04 pA of inner current in the pseudores block. The lowest cutoff that the tune reaches is 0.69 to 0.77 Hz (``tune``). A latched state of the cancellation loop in four mismatch samples is fixed by a limit on the sink gates (design notes). Noise, see finding 7.
   * - 2
     - Pseudo-resistor sections that share their gates act as one device and clamp the output near 0.25 V.
     - fatal
     - Each section's gates follow its own node, eight sections a side, sections 5 to 8 turned round.
     - ``pr_iv`` at slow (rows ``pr_nonlinear`` and ``pr_nonlinear_extracted``), ``thd``
     - 3.3 pA at slow on the schematic channel and on the extracted block (rows ``pr_nonlinear`` and ``pr_nonlinear_extracted`` met). ``thd`` figures in the README.
   * - 3
     - With the reset gates on, the loop sits within a few degrees of oscillation.
     - serious
     - xn resets through its own chain alone, driven hard (3.1 to 6.0 MOhm), so the loop crosses where the feedback factor is C2/(C1 + C2 + Cin); the xn gate pair is a dummy with its gates tied off. Own row ``pm_wake``.
     - ``stability``
     - pm_wake 59.1, 68.7 and 52.5 deg at tt, slow and fast on the extracted blocks (``stability``, met). A gate from out to xn of 2 to 58 kOhm gave 10 to 40 deg, since the pole 1/(2 pi R_wake C1) fell inside the crossover.
   * - 4
     - At slow the sections alone give megohms of reset resistance, too slow for the pulse.
     - serious
     - A reset transmission gate from xp to vref. xn keeps its chain alone (finding 3), and the loop settles it.
     - ``pr_range`` (row ``reset_resistance``), ``wake`` (``xn_err_mv``)
     - The xp gate is 5.9, 58 and 2.0 kOhm and the xn chain in reset 3.7, 6.0 and 3.1 MOhm at tt, slow and fast (extracted ``pr_range``). xn is within 0.39 and 0.02 mV of out before release at tt and slow; at fast the chains' own gate current leaves 3.3 mV on C2 (``wake``, ``xn_err_mv``).
   * - 5
     - The balanced network cancels the release step only at the moment of release, since xp settles about 100 times slower than xn.
     - serious
     - Each half budgeted alone, and the steady value taken from the settled operating point with en high.
     - ``wake``, ``pr_release`` (row ``release_charge_match``), ``model`` (residue with both time constants)
     - The release charges of the two halves differ by 0.39 to 0.88 fC on the extracted block (at most 0.44 mV on C2). Wake figures in the README. The model's residue, from the release charges, tau_n = C2/gn, tau_p = (C1 + C2 + Cin)/gp and the kT/C noise of both inputs, is 2.08, 2.04 and 2.45 mV at tt, slow and fast against 2.64, 5.45 and 3.88 mV in ``wake``; it leaves out the settling error on xn at release.
   * - 6
     - With the tune at the on rail no band exists, so a tune bench that looks for fL there cannot run.
     - serious
     - Each end of the tune range is taken where the spare pseudo-resistor puts fL a margin beyond the limit (0.7 Hz and 400 Hz), and a cutoff counts only below a band that peaks within 1 dB of 40 dB.
     - ``tune``
     - 0.691, 0.722 and 0.765 Hz at the 0.7 Hz tune (at fast at vt = 0, where the spare stays above 0.7 Hz) and 395.2, 391.9 and 395.2 Hz at the 400 Hz tune at tt, slow and fast (met).
   * - 7
     - Flicker and the input capacitance do not fit the noise line at fast.
     - serious
     - Pair at 600 um2 a device, class-AB bias devices long and at half current, noise budgeted at fast with passives at bcs.
     - ``noise`` at every corner
     - 4.70, 4.31 and 5.66 uVrms at tt, slow and fast with fL at 0.96, 1.01 and 1.02 Hz (met). The OTA and leakcomp alone give 5.88 uVrms at fast in a block run.
   * - 8
     - The slow-corner headroom misses its own 50 mV margin.
     - minor
     - Tail at L = 4 um and 240 um wide, VSG taken at the sized geometry.
     - ``headroom`` (own row ``headroom_tail``)
     - The bench reads device probes that the extracted amplifier does not keep (pending, tool). The OTA block run on the schematic keeps 73 mV of tail margin at slow.
   * - 9
     - The electrode's 200 ms tail biases a wake reference taken late in the run.
     - minor
     - Reference from the settled operating point with en high.
     - ``wake``
     - Handled by the bench's reference.
   * - 10
     - A long NMOS sink at VGS = 0 passes more than the gate current, so the copy sinks cannot be turned down far enough.
     - fatal
     - The sinks' common source follows vref one NMOS gate-source voltage down, about 0.3 V above vss, so the amplifier drives their gates below it; sinks of 1/2 um units.
     - ``leakage`` (rows ``gate_current_xn`` and ``_xp``), leakcomp block run
     - The sense sink spans 23 pA to 15.6 uA at tt, 1.7 pA to 18 uA at slow and 352 pA to 10 uA at fast (block run). The channel's net input currents are in the README.
   * - 11
     - The first wake pushes charge through the electrode, because xn follows the floating output while en is low.
     - serious
     - Hold gates tie xn and xp to vref while en is low.
     - ``wake``, ``startup`` (own row ``startup_residue``)
     - Built (228 kOhm hold at slow). Wake and start-up figures in the README.
   * - 12
     - The replica's gate can be pulled down but not up, so the pair is starved after power-up.
     - serious
     - gr is reset to vref by a gate that a hold timer inside leakcomp releases about 19 us after en at tt (14 to 26 us over the corners, design notes), so the loop settles during the pulse.
     - ``startup`` (``tail_share_pct``)
     - gr settles 86, 121 and 200 us after en at tt, slow and fast (block run). Start-up figures in the README.
   * - 13
     - The noise budget at fast was over the limit and assumed the wrong bias.
     - serious
     - Every term budgeted at fast with passives at bcs, drains below the gates.
     - ``noise`` (group shares, igs and igd of each input)
     - The noise bench prints the total only, because the extracted blocks keep no device names; the group shares come from the OTA's block run (design notes). Totals in the README.
   * - 14
     - The reset gates are too weak for C1 = 200 pF.
     - serious
     - R_wake at most 100 kOhm at slow for the xp gate, with the hold gates of finding 11. xn, see finding 3.
     - ``pr_range`` (row ``reset_resistance``), ``wake`` (``xn_err_mv``)
     - 58 kOhm at slow on the extracted block (row ``reset_resistance`` of ``signoff/pseudores.toml``, met).
   * - R1
     - At fast, 2 pA of gate current already puts the cutoff floor near 10 Hz.
     - fatal
     - Same as finding 1.
     - ``leakage``, ``tune``
     - Same as findings 1 and 10.
   * - R2
     - The wake loop has about 8 deg of phase margin and no row holds it.
     - serious
     - Own row ``pm_wake`` at every corner.
     - ``stability``
     - Held at every corner; figures in the README.
   * - R3
     - Gain, upper cutoff and noise would be signed off on schematics.
     - serious
     - ota, pseudores and caparray are drawn; each has its own kind analog configuration with DRC and LVS, and the channel's rows simulate their extraction.
     - ``signoff/ota.toml``, ``pseudores.toml``, ``caparray.toml``
     - DRC and LVS pass on all three but for the kit's recommended MIM area rule on the array (open).
   * - R4
     - Noise sampled when the reset gates open is missing from the wake budget.
     - serious
     - ``.noise`` of the channel held in the reset state, referred to the output through (C1 + C2 + Cin)/C2, three sigma added to ``residue_mv``.
     - ``wake`` (``sampled_sigma_mv``)
     - Built into the wake bench (``sampled_sigma_mv``). The bench first took the voltages of the input pins at the release, and so counted the electrode's noise, which is not frozen: 4.2 mV rms at tt. The charges that the release freezes give 0.82 mV rms at tt (scratch run, extracted blocks; design notes). Wake figures in the README.
   * - R5
     - With xn reset through its chain, out relaxes with the closed loop's envelope (27 to 35 us), not with R C2, and a slow start-up leaves only 7 to 9 time constants in a 250 us pulse.
     - serious
     - None needed at the pulse lengths built (324 to 354 us), as long as the xn error at release stays small.
     - ``wake`` (``pulse_us``, ``xn_err_mv``)
     - Pulse 343, 341 and 343 us at tt, slow and fast with xn within 0.39, 0.02 and 3.3 mV of out before release, and wake residue 2.64, 5.45 and 3.88 mV (met); at fast the error is the chains' own gate current, not settling. All 30 mismatch samples give 2.66 to 5.75 mV (met).
   * - R6
     - While the xp gate is still on, it drains part of the chain's release charge on xp but not on xn, so the halves no longer cancel.
     - serious
     - Release the xp gate ahead of the chains if the match is lost.
     - ``pr_release`` (row ``release_charge_match``)
     - The halves differ by -0.39, 0.88 and -0.72 fC at tt, slow and fast on the extracted block, because the xp gate turns off early in the edge while the chain gates fall slowly. No change was made.
   * - R7
     - The xp gate's own release charge has no counterpart on xn.
     - minor
     - A half-width dummy shorted on xn, driven with the xp gate.
     - ``pr_release``
     - Included in the figures of R6, which stay inside 2 fC (1 mV at out). Not built.
   * - R8
     - pm_wake depends on the electrode's 10 kOhm; from a 0 Ohm source it would be 43 to 49 deg.
     - minor
     - Drive the chains less hard in reset, or show the margin from a low-impedance source.
     - ``stability``
     - The bench uses the electrode model of the specification. A 0 Ohm source was not run.
   * - 15
     - A user's plain deck (netlists, the kit's corner, ``method=gear reltol=1e-4``) gets no operating point at any corner. At slow the fallback leaves the channel with -17.9 dB of gain.
     - serious
     - The IP carries what Newton needs: a circuit whose point it finds, or nodesets inside its subcircuits.
     - ``plain_op`` (op, then AC at 1 kHz) at every corner, with an own row of 39 to 41 dB
     - Built, and still open after three attempts: ngspice's own ``op`` falls back to its transient at tt, slow and fast (xn 341 to 458 mV below vref in ``plain_op``), with design-level nodesets in the IP and without. The third attempt traced the cause to the solver's resolution of the current into xn and xp, which the kit's standard MOSFET card (no gate resistance) and the MIM units' series resistor leave at tens to hundreds of femtoamperes where the 1 Hz tune needs about one (design notes, scratch runs). The README's section on simulating the channel gives the settle procedure, which ``plain_op`` also runs, for 39.96 dB at every corner (``plain_op`` pending).
   * - 16
     - A plain transient with 5 us steps stops with a NaN solution where the wake timer trips, since the kit's PSP103 has no Newton limiting. Two mismatch samples stopped there with 2 us steps, and the trip kicks rst and rstb past the rails.
     - serious
     - Trips in which no node slews rail to rail in nanoseconds, for example a differential pair on the timer ramp that steers the drivers' currents.
     - ``wake`` with 5 us steps, every corner and all 30 samples
     - Fixed. The wake timer and leakcomp's hold timer each trip by a pair on the ramp that steers copied currents into the drivers' Miller nodes, and no node of either block moves faster than 1.6 V/us after the enable edge (scratch runs, schematic). The wake bench takes steps of up to 10 us without marks and the settle's first transient 5 us steps, and every corner and all 30 samples finish, with residues of 2.64 to 5.45 mV at the corners and 2.66 to 5.75 mV on the samples. 30 samples at slow, outside CI, finish too, with 3.75 to 5.80 mV (design notes). rst and rstb now pass the rails by at most 12 and 14 mV, against 81 to 152 and 48 to 114 mV before, and rstb follows rst by 3.8 to 7.5 us (``make crossings``, wake schematic).
   * - 17
     - At the 1 Hz tune the reloaded point sits tens of millivolts from where a transient settles, so ``op_drift`` reads the reload's tolerance.
     - minor
     - Figures from ``op`` once finding 15 is fixed. Until then ``op_drift`` keeps its 1 mV and its pending reason says what it reads.
     - ``ac`` ``op_drift_mv`` at every corner
     - Still open: ``op_drift`` reads 27.1, 15.9 and 13.3 mV at tt, slow and fast (pending), and 0.54 to 1.67 mV at the 100 Hz tune in ``wake``, ``psrr`` and ``stability``. At slow the reload fell back to ngspice's transient with out only 0.07 to 0.09 V off and the timers in their reset states, which the settle's check now catches by comparing every node (design notes).
   * - 18
     - The tone analysis subtracts a line fitted to the tone itself. Over whole periods a sine's fitted slope is not zero, so a pure sine reads 5.3 % THD and the fundamental about 7 % low.
     - serious
     - One analysis script for the tone benches, ``benches/lib/tone``, fitting offset, slope and the first nine harmonics together, with a test deck of known signals.
     - ``tests/cases/tone.sp`` in ``make check``; ``thd`` at slow
     - In a run of the deck it read under 1e-11 % on a pure sine, 1.000 % with 1 % of third harmonic, the amplitude of a sine on a ramp within 5 ppm, and gave no figure without a tone or with a missing signal; ``make check`` holds these bounds. ``thd`` at slow read 0.026 % at 0.80 Vpp with fL at 0.99 Hz from the same run (met) in 199 s, where the bench had passed its 15-minute time-out while its tone was on during the settle. In the clean-clone run named in the README it reads 0.023 % at 0.80 Vpp with fL at 1.03 Hz.
   * - 19
     - Under mismatch the net current into xn spreads -1.6 to +2.0 pA at slow and -1.9 to +3.2 pA at fast, and flows through the feedback chain. out then sits up to 318 mV from xn at slow, where 0.8 Vpp leaves 0.14 V to each rail.
     - serious
     - Copy sinks matched to the pair's gate current within about 0.15 pA sigma, common-centroid with the sense sink, and leakcomp drawn.
     - ``leakage`` on 30 samples at slow and fast with own rows on every sample; THD at slow on the samples with the largest offset
     - Not built. With both inputs held at vref, the net current is -7.3 pA at ff, 1.08 V, 70 C (``make crossings``, leakcomp schematic with the extracted amplifier), so the block bench that this needs will also bind at the crossings.
   * - 20
     - At slow process, 1.32 V and 0 C the pins reach only 299.4 Hz, since both tune drives stand at their caps.
     - serious
     - Lift cap near 12 nA (xla 3 um).
     - ``tune`` (own row ``tune_high_top``)
     - 369.8 Hz (met).
