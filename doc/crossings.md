# Corner crossings

CI runs three corners, and in each the transistors, supply, temperature and passives move together: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The ranges of the specification also allow the combinations below. Before the corners count as closed, we ran each block's shortest bench once at each of them, outside CI, with tt beside them as a reference.

The runs below predate the change of the xn reset (xn now resets through its own chain, design review finding 3) and the move of the hold PMOS wells to vdd. They were not repeated after those changes, so the pseudo-resistor and wake figures here describe the previous reset.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.08 | 0 | typ |
| ff_hot_low | ff | 1.08 | 70 | typ |
| ss_passives_bcs | ss | 1.08 | 0 | bcs |
| ff_passives_wcs | ff | 1.32 | 70 | wcs |

Note that ss_cold differs from CI's slow corner only in its passives, because slow is already ss at 1.08 V and 0 C. HBT corners stay typical, since the IP has no HBT.

The drawn blocks were run through `signoff run` on scratch copies of their own analog configurations, with the corner tables replaced by the crossings and tt and nothing else changed. Every figure of the OTA, the pseudo-resistors and the capacitor array therefore comes from the extracted layout, after an LVS match. Each of these runs read the same layout, schematic and bench as the project's own run of that block, so the figures at the corners that both share agree exactly. The wake one-shot and the bias block have no bench of their own, so each was run in a plain ngspice deck per crossing against its schematic, with the kit's corner libraries.

| run | what it is | netlist |
|---|---|---|
| scratch run `ota_cross` | the OTA configuration, bench `ota_follower` | extracted |
| scratch run `pseudores_cross` | the pseudo-resistor configuration, bench `pr_iv` | extracted |
| scratch run `caparray_cross` | the capacitor array configuration, bench `cap_ratio` | extracted |
| scratch deck `prfloor/floor_CROSSING.sp` | small-signal R of one pseudo-resistor with the tune pins at the high-resistance rail (vt = 0), on the netlist extracted in `pseudores_cross` | extracted |
| scratch deck `wake/wake_CROSSING.sp` | en driven through 10 kOhm with a 1 us edge, 5 nA into ibwk from vdd, 1 pF on rst and on rstb, 1 ms transient | schematic |
| scratch deck `bias/bias_CROSSING.sp` | 1 uA into ibias, outputs held at 0.6 V, operating point with en high and then with en low | schematic |

## OTA

These OTA runs used the amplifier before its class-AB bias and compensation were resized for noise and phase margin (see the design notes). The crossings were not run again with the final amplifier, whose follower margin on the extracted layout is 64.5 to 69.7 deg at CI's corners.

GBW is the open-loop gain at 10 kHz times 10 kHz with 10 pF on out. The limit is that of the project's own row on the extracted OTA. The follower's phase margin and DC gain have no limit in this bench and are listed for comparison with CI, where the slow and fast corners give 1.94 and 1.93 MHz and 35.9 and 36.5 deg. Every operating point converged in DC.

| crossing | figure | value | limit | met |
|---|---|---|---|---|
| tt | gbw_mhz | 1.97 | at least 1 | yes |
| ss_cold | gbw_mhz | 2.13 | at least 1 | yes |
| ff_hot_low | gbw_mhz | 1.73 | at least 1 | yes |
| ss_passives_bcs | gbw_mhz | 2.37 | at least 1 | yes |
| ff_passives_wcs | gbw_mhz | 1.59 | at least 1 | yes |
| tt | pm_deg (follower) | 37.2 | none | |
| ss_cold | pm_deg (follower) | 29.7 | none | |
| ff_hot_low | pm_deg (follower) | 37.2 | none | |
| ss_passives_bcs | pm_deg (follower) | 24.7 | none | |
| ff_passives_wcs | pm_deg (follower) | 46.8 | none | |

All figures are from scratch run `ota_cross`, extracted. DC gain is 81.3 to 84.0 dB, the follower offset 0.36 to 0.64 mV and the supply current 9.0 to 10.4 uA over the crossings.

## Pseudo-resistors

The bench bisects the tune to 80 GOhm (1 Hz on 2 pF) and sweeps each end over +-0.4 V. The 7.5 pA budget is a project row held at slow only, because the THD row that it serves is specified at slow process, 1.08 V and 0 C. The highest resistance that the tune reaches, with vt = 0, must stay above the 80 GOhm of the 1 Hz tune for the tune_low row.

| crossing | figure | value | limit or expected | met | run |
|---|---|---|---|---|---|
| tt | inl_pa | 5.0 | at most 7.5 | yes | `pseudores_cross`, extracted |
| ss_cold | inl_pa | 3.3 | at most 7.5 | yes | `pseudores_cross`, extracted |
| ff_hot_low | inl_pa | 38.3 | at most 7.5 | no | `pseudores_cross`, extracted |
| ss_passives_bcs | inl_pa | 3.3 | at most 7.5 | yes | `pseudores_cross`, extracted |
| ff_passives_wcs | inl_pa | 15.4 | at most 7.5 | no | `pseudores_cross`, extracted |
| tt | vt_1hz (V) | 0.329 | inside 0 to vdd | yes | `pseudores_cross`, extracted |
| ss_cold | vt_1hz (V) | 0.391 | inside 0 to vdd | yes | `pseudores_cross`, extracted |
| ff_hot_low | vt_1hz (V) | 0.023 | inside 0 to vdd | yes, 23 mV from the rail | `pseudores_cross`, extracted |
| ss_passives_bcs | vt_1hz (V) | 0.391 | inside 0 to vdd | yes | `pseudores_cross`, extracted |
| ff_passives_wcs | vt_1hz (V) | 0.061 | inside 0 to vdd | yes | `pseudores_cross`, extracted |
| tt | R at vt = 0 (GOhm) | 33100 | above 80 | yes | `floor_tt.sp`, extracted |
| ss_cold | R at vt = 0 (GOhm) | 9540 | above 80 | yes | `floor_ss_cold.sp`, extracted |
| ff_hot_low | R at vt = 0 (GOhm) | 105 | above 80 | yes, by 1.3x | `floor_ff_hot_low.sp`, extracted |
| ss_passives_bcs | R at vt = 0 (GOhm) | 9540 | above 80 | yes | `floor_ss_passives_bcs.sp`, extracted |
| ff_passives_wcs | R at vt = 0 (GOhm) | 126 | above 80 | yes, by 1.6x | `floor_ff_passives_wcs.sp`, extracted |

The block contains no resistor or capacitor of the kit, so its figures do not move with the passives. ss_passives_bcs equals ss_cold, and ff_passives_wcs equals CI's fast corner (R at vt = 0 is 126 GOhm in both). At ss, two of the bisection's 25 operating points (vt = 0.27 and 0.34 V, both on the high-resistance side of the result) and the floor deck's one came from ngspice's transient fallback. The bisection's direction at those two steps is plain, and the final tune point and both sweeps converged in DC.

## Capacitor array

| crossing | figure | value | limit | met | run |
|---|---|---|---|---|---|
| tt | ratio_error_pct | 0.070 | at most 1 | yes | `caparray_cross`, extracted |
| ss_cold | ratio_error_pct | 0.070 | at most 1 | yes | `caparray_cross`, extracted |
| ff_hot_low | ratio_error_pct | 0.070 | at most 1 | yes | `caparray_cross`, extracted |
| ss_passives_bcs | ratio_error_pct | 0.078 | at most 1 | yes | `caparray_cross`, extracted |
| ff_passives_wcs | ratio_error_pct | 0.064 | at most 1 | yes | `caparray_cross`, extracted |

C2 is 2.008, 1.807 and 2.208 pF at cap typ, bcs and wcs. The bottom-plate parasitic of each C1 is 1.53 to 1.54 pF at every crossing, because the extracted wiring capacitance is a fixed value that does not follow the cap corner. The run's DRC fails on MIM.gR (recommended total MIM area per chip), as the project's own caparray run does. That is not a matter of the crossings.

## Wake one-shot

The pulse is taken from en rising through vdd/2 at the pin to rst falling through vdd/2. The skew is the time from that rst fall to rstb rising through vdd/2 (negative when rstb leads). The expected pulse is the 250 to 450 us of the architecture's budget (Budgets). rst was high and rstb low before the edge, and both ended at their rails, at every crossing.

| crossing | figure | value | expected | met | run |
|---|---|---|---|---|---|
| tt | pulse_us | 345.1 | 250 to 450 | yes | `wake_tt.sp`, schematic |
| ss_cold | pulse_us | 322.7 | 250 to 450 | yes | `wake_ss_cold.sp`, schematic |
| ff_hot_low | pulse_us | 300.2 | 250 to 450 | yes | `wake_ff_hot_low.sp`, schematic |
| ss_passives_bcs | pulse_us | 290.8 | 250 to 450 | yes | `wake_ss_passives_bcs.sp`, schematic |
| ff_passives_wcs | pulse_us | 398.6 | 250 to 450 | yes | `wake_ff_passives_wcs.sp`, schematic |
| tt | skew_us | 0.08 | no limit | | `wake_tt.sp`, schematic |
| ss_cold | skew_us | -0.32 | no limit | | `wake_ss_cold.sp`, schematic |
| ff_hot_low | skew_us | 0.11 | no limit | | `wake_ff_hot_low.sp`, schematic |
| ss_passives_bcs | skew_us | -0.26 | no limit | | `wake_ss_passives_bcs.sp`, schematic |
| ff_passives_wcs | skew_us | 0.54 | no limit | | `wake_ff_passives_wcs.sp`, schematic |

The timer capacitor sets the spread, so the two passive crossings give the shortest and the longest pulse.

## Bias

The output currents are measured into 0.6 V with 1 uA into ibias and en high. The expected values are the nominal currents of the architecture (Signals).

| crossing | ibota (uA) | ibpr (nA) | iblc (nA) | ibwk (nA) | run |
|---|---|---|---|---|---|
| tt | 1.005 | 100.5 | 100.5 | 5.06 | `bias_tt.sp`, schematic |
| ss_cold | 1.005 | 100.5 | 100.5 | 5.04 | `bias_ss_cold.sp`, schematic |
| ff_hot_low | 1.003 | 100.3 | 100.3 | 5.04 | `bias_ff_hot_low.sp`, schematic |
| ss_passives_bcs | 1.005 | 100.5 | 100.5 | 5.04 | `bias_ss_passives_bcs.sp`, schematic |
| ff_passives_wcs | 1.004 | 100.4 | 100.4 | 5.07 | `bias_ff_passives_wcs.sp`, schematic |
| expected | 1 | 100 | 100 | 5 | |
| met | yes | yes | yes | yes | |

With en low the outputs still pass current, and far more at ff and 70 C.

| crossing | ibota (pA) | ibpr (pA) | iblc (pA) | ibwk (pA) | run |
|---|---|---|---|---|---|
| tt | 279 | 27.9 | 27.9 | 0.29 | `bias_tt.sp`, schematic |
| ss_cold | 19.8 | 1.98 | 1.98 | 0.02 | `bias_ss_cold.sp`, schematic |
| ff_hot_low | 4490 | 449 | 449 | 9.0 | `bias_ff_hot_low.sp`, schematic |
| ss_passives_bcs | 19.8 | 1.98 | 1.98 | 0.02 | `bias_ss_passives_bcs.sp`, schematic |
| ff_passives_wcs | 4490 | 449 | 449 | 9.6 | `bias_ff_passives_wcs.sp`, schematic |

## Misses and weak points

- **pr_iv departure at fast.** 38.3 pA at ff_hot_low and 15.4 pA at ff_passives_wcs against the 7.5 pA budget, which is 3.3 pA at ss. Both crossings tune close to the low rail (vt = 23 and 61 mV), and over the five runs the departure is larger the closer the tune lies to that rail. The mechanism is not yet clear. The THD row is specified at slow only, so this misses the budget and no row. It should become a listed row at fast if THD at fast is ever asked for.
- **Little tune range at fast and low supply.** At ff_hot_low the pseudo-resistor reaches only 105 GOhm with the tune pins at their rails, so the lowest cutoff on 2 pF is 0.76 Hz before any net input current is added. The net current that leakcomp leaves on xn and xp lowers the resistance further (architecture, The design problem), so tune_low has little margin at this crossing. The channel's tune bench should be run there and kept as a row.
- **OTA phase margin with passives at bcs.** The follower's margin falls to 24.7 deg at ss_passives_bcs against 35.9 deg at CI's slow corner. The Miller capacitors (cap_cmim) and the nulling resistors (rppd) both fall at bcs, so GBW rises toward the second pole while the lead zero moves up. The bench has no limit, but the channel's pm_wake row (at least 45 deg, with the loop near unity feedback) is judged by CI with bcs passives only at ff. The stability bench should be run at ss_passives_bcs and kept as a row.
- **Bias outputs leak with en low.** At ff and 70 C the disabled mirrors pass 4.5 nA on ibota, 0.45 nA on ibpr and iblc and 9 pA on ibwk, at both supplies. The long 20 um NMOS mirror devices conduct at VGS = 0 (halo implants). No row covers it, but the architecture's operation assumes every current is zero while en is low. Because the block's only passives are wire loads, the same holds at CI's fast corner.

Caparray and the wake one-shot met every figure at every crossing.

## Not run

- `leakcomp` has no block bench, so it was not run at the crossings.
- No channel bench (tune, wake residue, stability, noise, THD, PSRR) was run at the crossings. Only the block benches above were.
- No mismatch sample was run. Every figure is one nominal run at seed 1.
- The wake one-shot and the bias block are schematics with estimated wire loads, since neither is drawn.
