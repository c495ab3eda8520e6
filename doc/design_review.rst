Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and received only the specification and the plan. They worked concrete cases through it at the worst corners and reported the faults they could show. The plan was then fixed. Later changes to the architecture got one reviewer each, who received the specification, the plan and the proposed change.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A plain subthreshold pseudo-resistor conducts 50 to 100 times more at ff_hot than at ss_cold. Sized for ss_cold headroom it puts the high-pass corner near 2 kHz at ff_hot (gain_1k 7 dB low). Sized for ff_hot it drops 0.2 V at ss_cold and the input pair's tail leaves saturation.
     - serious
     - The pseudo-resistor is gate-biased from a replica fed by ipr and held near 8 GOhm at every corner. Cf is 400 fF, for a 40 to 60 Hz corner.
     - op bench (input node voltages, drops, gate currents) at every corner. Rows gain_1k and function at ff_hot, and ac.hpf_hz at every corner.
   * - R2
     - Gate tunnelling shot noise of 20 pA per input through 20 pF gives 9 uVrms, and the total exceeds 10 uVrms at ff_hot.
     - serious
     - Cin is 40 pF and Cf 400 fF. The plan's 5 pA bound on the gate current could not be kept (see the design notes), so the shot noise is measured rather than budgeted.
     - Row noise at every corner, with the tunnelling part printed as noise.gate_uvrms.
   * - R3
     - The settle switches force zero drop while the operating point holds each input's own drop. Leakage mismatch times a 120 GOhm pseudo-resistor gives 69 mV at out on a one-sigma sample.
     - serious
     - The pseudo-resistance stays at or below 10 GOhm and the gate current is not nulled. The sub-hertz stretch row is expected to stay unmet.
     - Row wake_baseline over 40 samples at every corner. Row hpf_70c printed with its corner.
   * - R4
     - At ss_cold a 0.4 mV input gives 0.4 V peak at out, and a swing of vref plus or minus 0.4 V with 30 mV of offset clips about 2 % THD.
     - moderate
     - The out offset is budgeted at 100 mV (3 sigma) and the output stage must swing vref plus or minus 0.46 V at 1.08 V.
     - Row thd at every corner, and op.out_offset_mv.
   * - R5
     - The thermal noise line of the first budget was 3.5 uVrms. With a folded-branch excess of 1.5 it is 3.9 uVrms at tt and 4.5 uVrms at 70 C.
     - moderate
     - The budget uses 4.5 uVrms at ff_hot.
     - Row noise at ff_hot.
   * - R6
     - The wake rows take 120 transients. A wake run over about 35 s, or a planted fault aimed at a wake row, pushes CI past 30 minutes.
     - moderate
     - One wake run is held under about 30 s and faults aim at short benches.
     - The README records the wall time and the number of simulations of the last full sign-off run.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With settle closed the OTA is a follower on Cin. Its noise over the follower's 156 kHz noise bandwidth leaves about 18 uVrms on Cin, which the release freezes and the channel multiplies by 1000. The baseline moves by about 18 mVrms, and the non-inverting side's kT/C adds to it. A transient cannot see this, because ngspice's devices are silent in transient.
     - serious
     - The wake bench now adds three sigma of the release noise to baseline_err_mv. It is found by a .noise run with settle held closed, taking the voltage between the OTA's two inputs from 50 Hz upwards, referred to out by the channel's 1 kHz gain. A staggered release (C2 below) was reviewed and rejected. A soft release of the inverting side is the next candidate.
     - Row wake_baseline (wake.release_sigma_mv and wake.baseline_det_mv are printed apart).
   * - S2
     - A single gate-biased pseudo-resistor conducts I0 (1 - exp(-v/UT)). A 0.4 mV input at ss_cold gives 40 mV at pre, the even-order term rectifies, and pre shifts by about 15 mV (146 mV at out) over about 3 ms. The second harmonic alone is about 1.2 % at tt.
     - moderate
     - Each pseudo-resistor is an NMOS and a PMOS in parallel, each with its own replica, so that the pair conducts 2 I0 sinh(v/UT) (C1 below). The thd bench measures after five high-pass time constants.
     - Row thd at every corner.

S1 is still open. The wake bench adds three sigma of the release noise to the baseline error. The release noise is 19 to 26 mVrms at out over the samples whose operating point converged, so wake_baseline misses at every corner (full sign-off run, schematic). S2 is built: the pseudo-resistors are complementary pairs, and the thd bench measures after five high-pass time constants. THD is 0.87 % at tt, 2.9 % at ss_cold and 0.32 % at ff_hot (same run). At ss_cold the output is still drifting in the window and clips (see the design notes), so the stretch row is unmet.

Review of the plan changes
--------------------------

Two changes followed from the second review. C1 makes each pseudo-resistor an NMOS and a PMOS in parallel with one replica for each kind. C2 opened the non-inverting side's settle switches a few microseconds before the inverting side's, so that the inverting side's reset would take up the non-inverting side's sampled noise and injection. The reviewer made six single-device and device-pair simulations and worked the rest by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1-1
     - Two 0.15u/10u devices gated for 8 GOhm with 5 pA of gate current give a drop difference of 22 mV at out at one sigma (67 mV at three sigma) at ff_hot, against 25 mV. The single device of the plan gives about the same.
     - serious
     - Each pseudo-resistor device is made about ten times larger in area, and larger still for the gate current that the noise limit forces (see the design notes).
     - op bench over mismatch samples, and row wake_baseline.
   * - C1-2
     - At ff_hot with 6.6 GOhm and Cf at cap_bcs the high-pass corner is 67 to 70 Hz, and the step droops 0.38 dB in 100 us.
     - minor
     - The replica targets 7.4 to 9.0 GOhm.
     - ac.hpf_hz at every corner, and row wake_step.
   * - C1-3
     - The pair's shot noise with 5 pA through it is 1.38 times 4kT/R, which gives 3.1 uVrms instead of 2.5 uVrms.
     - minor
     - None needed. The total stays under the limit.
     - Row noise.
   * - C1-4
     - With the NMOS and PMOS currents mismatched by 1.3 and a 5 mV offset at pre, the rectified shift is 37 mV at out and THD near -46 dB.
     - minor
     - None needed.
     - Row thd.
   * - C1-5
     - Five high-pass time constants at ss_cold take a 22 ms transient, 73 times a wake run.
     - moderate
     - The thd run is timed. If it takes more than a few minutes it moves to a make target on the preamplifier alone, with a recorded result.
     - Wall time of the thd bench in the sign-off log.
   * - C2-1
     - Once the non-inverting side has opened, the inverting side's frozen follower noise alone is 16 mVrms at out at tt and 17 mVrms at ff_hot (49 and 52 mV at three sigma). With the drop and injection allowances the wake baseline reaches 84 to 87 mV.
     - serious
     - C2 is rejected. A soft release is proposed instead: after the switch opens, hold the inverting side's pseudo-resistor pair near 50 MOhm for about 60 us, then return its gates to the replica. It needs an earlier settle fall and a review of its own.
     - Row wake_baseline.
   * - C2-2
     - A delayed edge that arrives 10 us late leaves 15 % of the release step settling after 150 us, which with the droop uses up the 1 dB step allowance.
     - moderate
     - Moot, C2 is rejected.
     - Row wake_step.
   * - C2-3
     - A delay cell built from an rhigh and a cap_cmim moves from 4.3 us to 10.2 us over the corners, against a 5 to 10 us window.
     - minor
     - Moot, C2 is rejected.
     - None.
   * - C2-4
     - A .noise run with both switches closed includes the non-inverting side's own kT/C, which the stagger would have removed.
     - minor
     - With C2 rejected both sides open together, so the wake bench takes the noise on the two input capacitors with both switches closed.
     - wake.release_sigma_mv.
   * - C2-5
     - A minimum-width complementary switch is about 0.7 MOhm at ss_cold and settles the input node with a 27 us time constant, leaving 2.5 % of its power-down offset at 100 us.
     - minor
     - The settle switches are at least 0.5 um wide.
     - Row wake_baseline at ss_cold.

Review of the first landing
---------------------------

The first landing was read by a reviewer who had not built it, with one full sign-off run and single runs of the channel. Its findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - No operating point at ss_cold for ac, noise, trim and start, none for the loop bench at any corner, and none in 32 of 120 wake samples. Converged solutions depended on the solver's path by several mV at pre.
     - serious
     - The released state is continued from the settle-closed one (benches/released_op.inc), vss sits vdd/2 below the simulator's ground for every operating point, and itl1 was 10000 (3000 since the released state is solved afresh from nodesets). No tolerance was loosened. pre now agrees with a 1.5 s transient within a fraction of a mV (design notes, operating point of the channel). On the extracted preamplifier the nodesets' defaults were moved to mid-supply above the shifted vss, gn and gp got nodesets, the released state is solved afresh from the settle-closed nodesets, the loop, wake and trim decks set rshunt=1e15 (and the ac, noise, start and op decks too, once the replica drain switch was removed), and the trim deck tries three starts in turn (design notes, operating points on the extracted preamplifier).
     - Every bench at every corner and sample of the sign-off run, with the post scripts refusing a transient fallback. The ac bench prints pre and out against vref.
   * - V2
     - The release freezes at least kT/C on each 42 pF input, 42 mV at out at three sigma, and the OTA follower adds to it. The release term alone is 19 to 26 mVrms at out.
     - serious
     - None in the product. Three recorded attempts (design notes, release noise attempts): twice the Cin gives 15.5 mVrms at tt, a passive reset with pre clamped 14.9 mVrms, and a two-step release through 24 MOhm an estimated 10.5 mVrms, against 22.5 mVrms. None meets the row, because the measured part (drop difference of the pseudo-resistors) alone reaches 54 to 73 mV. Only four times the Cin with the passive reset closes on paper, at nearly twice the preamplifier's area. The row stays unmet and printed, in signoff/pending.
     - Row wake_baseline, with wake.release_sigma_mv and wake.baseline_det_mv printed apart. benches/attempts/release_noise.sp for the release term alone.
   * - V3
     - Noise is 10.3 uVrms at ff_hot, 5.4 uVrms of it gate tunnelling shot noise.
     - serious
     - Met on the current cells with no change aimed at it: 8.68, 7.84 and 9.97 uVrms at tt, ss_cold and ff_hot (noise bench, schematic) and 8.62, 7.90 and 9.60 uVrms with the extracted preamplifier. The margin at ff_hot is small. Twice the Cin (release attempt A) gives 8.56 uVrms there, with the tunnelling part halved.
     - Row noise at every corner, with noise.gate_uvrms. `signoff sim signoff/arela.toml noise --corner ff_hot --schematic` on 2026-12-23 (f2f86f8) gave 9.97 uVrms, 4.73 uVrms of it tunnelling.
   * - V4
     - The high-pass corner is 78 Hz at tt, 184 Hz at ss_cold and 43 Hz at ff_hot (ac bench, clean-clone sign-off run of 8aa1314, schematic), not 40 to 60 Hz, because the single 1u/46u pseudo-resistor is no multiple of the replica's 1u/4u finger.
     - moderate
     - The replicas are 48 units of the pseudo-resistor's own 1u/46u, fed by 90 pA from PMOS stacks 48 units long. The corner is 41.8 Hz at tt, 47.6 Hz at ss_cold and 58.7 Hz at ff_hot, and 50 to 59 Hz at 70 C (`signoff sim signoff/arela.toml ac trim --corner tt,ss_cold,ff_hot` on bfbc923 with the rdiv nodeset, schematic). The wake step droops 0.04 to 0.13 dB (wake bench, tt and ff_hot, two samples each).
     - ac.hpf_hz at every corner, row wake_step.
   * - V5
     - The op bench never ran in CI, so the drops, gate currents and offsets were not in the sign-off log.
     - moderate
     - The ac bench prints the drops and offsets. The op bench, which also prints the input pair's gate currents and the input common mode, now runs at every corner under the project's own row out_offset, which holds the nominal device's out offset to the architecture's 100 mV budget at out. That budget is a three-sigma one over mismatch, which the row does not test.
     - ac and op bench figures at every corner in the sign-off log, row out_offset.
   * - V6
     - The input nodes fell to ground in power-down, and every wake-up slewed 42 pF through the electrode.
     - moderate
     - The settle switches stay closed while en is low and pre is parked at vref.
     - wake.gp_down_mv, gn_down_mv and pre_down_mv, row power_down.
   * - V7
     - Input impedance is not stated. 42 pF is 3.8 MOhm at 1 kHz.
     - minor
     - The datasheet states Cin from each input to the preamplifier's virtual ground, its impedance at 1 kHz, and the electrode that every figure assumes.
     - The datasheet's input section.
   * - V8
     - Device comments in the netlists told what had been tried before.
     - minor
     - The comments now give the reason for a size, and the history is in the design notes.
     - Reading cells/ at the next review.

Findings of the second landing
------------------------------

These were found while tracing the wake step at ff_hot on the extracted preamplifier (design notes, wake step at ff_hot on the extracted preamplifier), not by an outside reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The pseudo-resistor gate-line bias settles about 1 ms after the enable edge, not within the 150 us wake-up. The PMOS servo winds up, vgp overshoots 0.2 to 0.3 V below its operating point between 400 and 600 us, and the output loses a 100 uV step there at tt, ss_cold and ff_hot (hand runs of the wake deck extended to 1 ms, extracted preamplifier). The wake rows measure at 150 and 250 us only.
     - serious
     - The plan was revised (wake-up revision, below). Each replica is now 480 of the pseudo-resistor's 1u/46u units at 0.72 nA, with its sink and its servo's input beside it, the servos are compensated at their outputs and the followers run at about 0.5 uA.
     - Rows wake_bias (gate lines within 0.01 to 1.01 mV at 150 us over 120 samples), wake_window (every step to 1 ms within 0.36 dB) and stability_servo (60 to 62 degrees), clean-clone sign-off run of 1de5942, extracted preamplifier.
   * - W2
     - The replica drain's power-down switch stepped rd to vdd at the enable edge, and 327 fF of routing beside srn lifted srn by up to 0.5 V, to as much as 0.17 V above vref. The NMOS servo then sat at its rail for over 1 ms at tt and ss_cold.
     - moderate
     - The switch is removed and the replica drain is on vdd; the off stack under srn stops the replica's current in power-down. srn and srp are routed with spare tracks, which halves their wiring capacitance.
     - Row power_down; wake.gate_n_err_mv.
   * - W3
     - The op bench was run by no row, so signoff skipped it and its gate currents were not in the sign-off log. On the extracted preamplifier it also lost its operating point at tt.
     - minor
     - The project's own row out_offset runs it at every corner, and it sets rshunt=1e15 as the other decks on the extracted preamplifier do.
     - Row out_offset.

Review of the wake-up revision
------------------------------

The revision of the plan that follows W1 (the pseudo-resistor bias settled inside the settle phase, and a release that keeps the OTA's autozero) had one reviewer, who received the specification and the plan only. Cases X1 to X5 are the reviewer's. X6 came from a common-mode run of the landed channel. X1, X2, X3 and X5 concern the release and were taken up with the two-step release, which the product now has (design notes, two-step release).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - A passive reset with pre clamped to vref takes the OTA out of the reset loop. After release pre steps by about 107 times the OTA's offset, so 0.3 mV of offset puts out about 320 mV from its operating point at 150 us.
     - serious
     - The passive reset is dropped. The OTA stays in the reset loop and the inverting side is released in two steps through a bandwidth-limiting path.
     - Row wake_baseline over 40 samples at every corner on the extracted preamplifier (clean-clone sign-off run of 2ffe736). The OTA stays in the reset loop, and the measured part stays within the spread that the breakdown explains without a term in the OTA's offset times 107. The row itself is still missed (signoff/pending).
   * - X2
     - At the kT/C floor the release term needs more than k = 2 to fit 30 mV at three sigma (31.4 mV at 27 C and 33.6 mV at 70 C at k = 2), and the abrupt follower reset would need k above 6.3.
     - serious
     - The two-step release, whose term is set by the OTA's input noise below the release path's corner. k is set from the ff_hot figure of the release that is kept.
     - wake.release_sigma_mv at every corner and sample, and the block bench preamp_release at ff_hot for each candidate (design notes, attempts on the two-step release). With the input network at k = 2 the two-step release gives 10.2 to 10.4 mVrms at ff_hot (clean-clone sign-off run of ef92585, extracted, 40 samples), 31 mV at three sigma.
   * - X3
     - Scaling the input network by k costs gain through the electrode's 1 nF (0.71 dB at k = 2, 1.04 dB at k = 3) and cuts the preamplifier's bandwidth by a third at k = 2.
     - serious from k = 3
     - The Cin unit count is recentred on 60 dB at the chosen k and the OTA's current follows its load.
     - k is 2, for the noise row (design notes, noise at fast, hot devices with the low supply): 222 Cin units a side and a 3 uA tail give gain_1k of 59.73 to 59.86 dB and a preamplifier loop crossover of 51.3 to 55.0 kHz (loop bench), clean-clone sign-off run of ef92585, extracted.
   * - X4
     - A short replica at 5 to 10 nA moves the resistance by about 20 % between the supply corners through DIBL, and a bias kept alive in power-down needs a local reference within 16 % of ipr.
     - serious
     - Each replica keeps the 46 um length and is ten times wider, as 480 fingers of exactly the pseudo-resistor's 1 um width (a 10 um wide finger conducts 11 to 47 times a 1 um one, so wide fingers do not track). Its source carries about 0.3 pF of its own diffusion, not the 30 to 100 fF of the plan, so the second pole of the servo loop sits near 13 kHz. Each servo is compensated at its output and crosses over at 11 to 12 kHz with 60 to 71 degrees of phase margin on the extracted wiring (loop bench, clean-clone sign-off run of 1de5942). The loop-break points are four ports of arela_preamp (servo_n, follow_n, servo_p, follow_p), joined one level up.
     - Rows wake_bias, wake_window and stability_servo, ac.hpf_hz at every corner (42.7 to 58.9 Hz, clean-clone sign-off run of 1de5942) and make crossings (42.7 to 58.3 Hz on the block bench, doc/crossings.rst).
   * - X5
     - A clamp on pre released with the settle switches injects without a counterpart, and each 0.1 fC left on the inverting node moves out by 2.5 mV.
     - moderate
     - No clamp on pre is released at the settle edge. Any later switch on pre or an input node opens after the settle switches.
     - wake.baseline_det_mv over 40 samples at every corner (clean-clone sign-off run of 2ffe736), and the breakdown at ff_hot (make breakdown), in which injection and the gate lines leave at most 2.3 mV of the measured part in any of 40 samples (schematic, run on c25b7ba, whose cells are those of 2ffe736). The late switches open after the settle switches, at the fbk and vref ends of their paths.
   * - X6
     - Both electrodes driven alike through 10 kOhm and 1 nF give out at +0.7 dB at tt on the extracted preamplifier, against -21.9 dB on the schematic, so the common-mode rejection at 1 kHz is about 59 dB. About 40 fF of unbalanced wiring on gn or gp against the 400 fF Cf is enough.
     - moderate
     - The layout gives gn and gp the same parasitic capacitance to every other net: the array columns run ABBA BAAB, both inputs run side by side between vss shields in every channel and trunk, and their buses are of equal length. The difference fell from 41.8 fF to about 1 fF (design notes, common-mode rejection of the extracted preamplifier).
     - Row cmrr (the project's own, at least 70 dB at every corner): 80.0 to 83.3 dB in the clean-clone sign-off run of 1de5942, extracted preamplifier.

Review of the third landing
---------------------------

The third landing's review found Y1 in the landed design. Its other findings concern the revision that moves the last release to the gain stage, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Y1
     - Noise is 10.12 uVrms at ff, 1.08 V, 70 C against 10 (extracted).
     - moderate
     - Input network at twice its size, OTA tail at 3 uA.
     - Rows noise and noise_low_supply, clean-clone sign-off run of ef92585.
