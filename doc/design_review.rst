Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. A second review of the plan added four cases (R1 to R4). Each finding has a bench that covers it, and the last column says what that bench shows on the schematic in the run named in the README. Findings that are still open are rows of ``signoff/pending``.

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
     - Pair chosen from measured gate current and noise (100/2 um, 5 um fingers). C1 and C2 at their largest scale, 30 pF and 300 fF.
     - ``leakage``, ``noise`` (shot share), ``pair``
     - Open. The inputs carry -10.2 and 4.8 pA at tt and up to 43.6 pA at slow (rows ``gate_current_xn`` and ``_xp``). The lowest valid cutoff is 2 kHz at tt and 247 Hz at fast. The noise at fast is 83 % gate shot noise.
   * - 2
     - Pseudo-resistor sections that share their gates act as one device and clamp the output near 0.25 V.
     - fatal
     - Each section's gates follow its own node through followers, offset from the tune pins.
     - ``pr_iv`` at slow, ``thd``
     - The out-end departure at slow is 2.8 pA against 7.5 pA (row ``pr_nonlinear``, met). Sweeping the xn end gives 49 pA in a block test outside CI. ``thd`` has no figure yet at slow.
   * - 3
     - With the reset gates on, the loop sits within a few degrees of oscillation.
     - serious
     - Nulling resistors in the Miller path, an amplifier stable at unity feedback with 10 pF, and a phase margin printed for the wake state.
     - ``stability`` (``pm_wake_deg``, own row ``pm_wake`` of 45 deg)
     - ``pm_wake_deg`` is 49.8 deg at tt, 36.3 at slow and 43.7 at fast with the real reset gates. The amplifier alone with 30 to 300 kOhm gave 0 to 11 deg in a block testbench outside CI.
   * - 4
     - At slow the sections alone give megohms of reset resistance, too slow for the pulse.
     - serious
     - A reset transmission gate beside each pseudo-resistor.
     - ``wake`` (``xn_err_mv``, ``xp_err_mv``)
     - R_wake is 13.5 kOhm at tt, 44 kOhm at slow and 7.8 kOhm at fast (block testbench outside CI). The voltage left across C2 before release is 0.05, 0.02 and 0.07 mV on the xn side at tt, slow and fast.
   * - 5
     - The balanced network cancels the release step only at the moment of release, since xp settles about 100 times slower than xn.
     - serious
     - Each half budgeted alone, and the steady value taken from an operating point with en high.
     - ``wake``
     - The residue row is open, see the pending list.
   * - 6
     - With the tune at the on rail no band exists, so a tune bench that looks for fL there cannot run.
     - serious
     - Sweep up from the highest resistance in 25 mV steps, stop at the first fL of 300 Hz or more, and accept only a band peak within 1 dB of 40 dB.
     - ``tune``
     - The sweep also passes over the steps below the first valid band, where the gate current saturates the pseudo-resistors.
   * - 7
     - Flicker and the input capacitance do not fit the noise line at fast.
     - serious
     - Noise budgeted at fast with the mirror given its own flicker share.
     - ``noise`` at every corner
     - Open, see the pending list. No pair size reaches 6 uVrms (``pair``).
   * - 8
     - The slow-corner headroom misses its own 50 mV margin.
     - minor
     - VSG and the tail's VDS taken from the model at the sized geometry.
     - ``headroom`` (own row ``headroom_tail`` of 50 mV)
     - Every amplifier device prints its VDS - VDSAT. The tail keeps 60 mV at slow, so ``headroom_tail`` is met. The class-AB sink and the mirror output have the smallest margins.
   * - 9
     - The electrode's 200 ms tail biases a wake reference taken late in the run.
     - minor
     - Reference from the operating point with en high.
     - ``wake``
     - Handled by the bench's reference.
   * - R1
     - At fast, 2 pA of gate current already puts the cutoff floor near 10 Hz, and the pair draws far more.
     - fatal
     - Same as finding 1. Cancellation of the net gate current is the next step.
     - ``leakage``, ``tune``
     - Held, and worse than the case: the inputs carry up to 43.6 pA. Still open.
   * - R2
     - The wake loop has about 8 deg of phase margin and no row holds it.
     - serious
     - Own row ``pm_wake`` at every corner.
     - ``stability``
     - Held for the plan's 300 kOhm. Row added; it is missed at slow and fast.
   * - R3
     - Gain, upper cutoff and noise would be signed off on schematics in a kind models configuration.
     - serious
     - Hold these rows in a kind analog configuration that loads the extracted ota, pseudores and caparray.
     - pending item ``extracted_rows``
     - Held. Not built yet: no block is drawn.
   * - R4
     - Noise sampled when the reset gates open is missing from the wake budget, since devices are silent in transient.
     - serious
     - ``.noise`` of the channel held in the reset state, referred to the output through (C1 + C2)/C2, and three sigma added to the residue.
     - ``stability`` (``sampled_sigma_mv``), pending item ``wake_sampled_noise``
     - Held. The estimate is printed by the stability bench. It is not yet added to ``residue_mv``, because the wake bench cannot hold the reset state in the same run.
