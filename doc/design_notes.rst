Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix. Figures are schematic figures of the bench named in the entry, unless the entry says otherwise.

Flicker noise against gate leakage of the input pair
----------------------------------------------------

The plan sized the input pair at 40u/1u for 4 uVrms of flicker noise and held the gate current at 5 pA per device. The gm/ID tables (``make tables``) show that the kit's PMOS flicker noise is about 23 uV um/rtHz at 1 Hz, referred to the gate and scaled by the square root of the area, nearly independent of L. A 40 um2 pair therefore gives about 12 uVrms over the pass band, more than the whole noise limit. Sized for 7 uVrms the pair needs about 100 to 150 um2 per device, and such a device at 1 uA with its gate at mid-supply leaks about 10 pA at tt and up to 30 pA (igs) and 18 pA (igd) at ff_hot, found with a single-device operating point.

The 5 pA bound therefore cannot hold together with the noise limit. We took the area that the noise limit needs and accepted the larger gate current, which raises each pseudo-resistor's drop to about 100 mV at ff_hot. Two consequences follow. The drops must match more closely (about 1 % of the pseudo-resistance) to keep the wake baseline, so the pseudo-resistor devices are made large. The gate tunnelling shot noise grows, so the noise bench prints it apart (gate_uvrms).

The channel's noise figure is the output noise integrated from 10 Hz to 10 kHz, divided by the midband gain at 1 kHz, as it would be measured on a bench.

Power-down leakage of the bias outputs
--------------------------------------

In power-down the loads clamp their PMOS diodes, so the bias outputs sit at vdd. The long NMOS mirror units leak 2 to 3 nA per um of width at ff_hot with their gates at vss, and the outputs alone drew 25 nA there against the 30 nA budget of the whole channel (bias_pd). A minimum-length NMOS switch on en now sits between each cascode and its mirror, with a matching switch in the reference branch, and the block draws 0.8 nA at ff_hot.

Bench values lost between analyses
----------------------------------

In the bias DC bench every ``op`` opened a new plot, and the vectors made in the control block were lost between runs. The results now stay in one plot of their own, so that a failed run cannot leave a plausible current behind.

Gain stage
----------

- The input pair was first wired with the signal on the mirror side, which made it the inverting input, and out sat at the rail. The pair's drains were swapped.
- One off clamp on the mirror node leaked about 1.5 nA at ff_hot and put 12 mV of offset at out. A matching clamp on stage1, which sits at the same voltage, cancels it (0.6 mV left).
- With out parked in power-down the output NMOS leaked 14 nA from vref with its gate at vss. A 1u/2u footer on en cut it to 1.7 nA.
- With a 1u/10u mirror load the NMOS VGS at ff_hot was only 0.1 V and the loop gain at code 0 fell to 29 dB. A 0.5u/20u load raises VGS to 0.22 V and the loop gain to 38 dB.

Preamplifier
------------

- The folding sinks and the PMOS mirror added about 24 % of the flicker power. They were lengthened (sinks 9u/30u, mirror 12u/20u).
- An L = 1 um NMOS cascode has a gm/gds of about 23 in this kit, and the OTA's DC gain was 67 dB. L = 5 um cascodes bring it to 72 dB.
- The two fold nodes differed by 5 mV and the input gate current moves 120 to 190 pA/V with drain voltage at ff_hot, which put 6 mV of offset at pre (60 mV at out). PMOS cascodes between the input pair and the fold nodes fixed it.
- A diode-connected replica cannot set the NMOS pseudo-resistor gate, which must sit about 0.1 V below vref at ff_hot. Each replica is a source follower whose source a 5 nA servo holds at vref.
- At ff_hot nA NMOS diodes sat below 2 UT and off NMOS clamps leaked 0.5 to 2.6 nA into the servo nodes. The NMOS units became 0.15u/10u and the clamps on vgn and div were removed.
- The PMOS servo output started at vss after power-down and held the PMOS pseudo-resistors fully on for about 250 us. It is now parked at vref in power-down.
- The replica drew 100 nA in power-down at ff_hot, through a sink that has since been replaced by an eight-device stack that is off in power-down. A PMOS switch on the replica drain cut it then, and was removed later (wake step at ff_hot on the extracted preamplifier).
- The replica's R times I depends on its VDS, and the PMOS replica read about 40 % high at ff_hot. The finger counts (41 NMOS, 67 PMOS) were set against the simulated high-pass corners instead.

Operating point of the channel
------------------------------

The channel's DC operating point first did not converge in ngspice. ngspice does not report that as an error: after Newton iteration, gmin stepping and source stepping fail it runs a 10 us transient from zero and carries on with its end state as the operating point, so the figures that follow look valid. The benches' post scripts and the trim bench fail any run whose log shows that fallback.

At the first landing the fix was numerical (itl1 = 3000, gminfactor = 3) and it left ss_cold, the loop bench and a quarter of the wake samples without an operating point. We traced it further with single ngspice runs of the channel, each with one change:

- With settle held closed the channel converged at every corner. Only the released state failed, where each input node is held by a pseudo-resistor that carries 6 to 64 pA of gate current at GOhm.
- With the pseudo-resistor gate lines fixed by ideal sources the released state converged at ss_cold and still failed at ff_hot, so the replica servos are not the only cause.
- The preamplifier with the bias block converged without the gain stage, and the gain stage with an ideal pre converged on its own. Together they failed. In the failing runs the rhigh model warned that its internal nodes exceeded its 9.9e9 V limit, so Newton was taking unbounded steps (the kit's OSDI models carry no voltage limiting). With ideal resistors in place of the rhigh chain one failing trim run converged.
- Runs that did converge disagreed. At ff_hot pre came out between 7 mV below and 6 mV above vref depending on the start and on the trim code, which the preamplifier cannot see. With reltol at 1e-3 Newton stops when a 0.7 V node moves by less than 0.7 mV, and a GOhm node is still several mV from its solution then. reltol of 1e-4 or less did not converge from any start.
- A 1.5 s transient released from the settle-closed state at tt and at ff_hot ended with both drops equal (68 mV and 81 mV) and pre within 0.3 mV of vref. That is the reference we hold the operating point to.

Three changes to the benches, none to a tolerance, made every run of the sign-off converge:

- benches/released_op.inc solves the settle-closed state first, records the pseudo-resistor gate lines and the gain-stage nodes as nodesets for any later reset, and then opens the settle source with alter, so that Newton starts the released state from the settle-closed solution.
- For an operating point the circuit's ground vss sits vdd/2 below the simulator's ground (benches/channel_tb.inc), so vref and the input nodes are near 0 V and the relative tolerance resolves them to microvolts. The offset is a Norton source, because a voltage source there, even at 0 V, made every transient stop with "timestep too small". Transients run with the offset at zero, because the same tolerance near 0 V makes their steps very short.
- itl1 was 10000, because some released solutions continued from the settle-closed one needed more than 3000 Newton iterations. Since the released state is solved afresh from nodesets it is 3000, the least at which every run of the sign-off converged (wake bench run time).

With these the operating point no longer depends on the path. pre lies within 0.4 mV of vref at tt, ss_cold and ff_hot and at every trim code, and the two drops agree within 0.35 mV (ac bench, schematic). Against the long transient, out agrees within a few mV. The drops themselves read 72 mV and 83 mV against the transient's 68 mV and 81 mV, a common error that cancels at pre. We keep the recipe because it was checked on every bench and sample of the sign-off, but it rests on Newton's path. A DC solution that is well conditioned in the circuit itself needs pseudo-resistors that carry the gate current in their linear region, which the present leakage and high-pass corner rule out.

Wake-up transients that stop
----------------------------

In the sign-off run of commit 8aa1314, two of the 120 wake samples (tt sample 5, ss_cold sample 27) stopped with 'timestep too small' at vss in the wake-up transient. A few others spent up to 24 min in that transient, where most take one or two minutes. The transients run with vss tied to the simulator's ground through the 1 Ohm of the shift's Norton source. With a 0 V source in its place every transient failed, and with vss as the simulator's ground itself the func run passed, so the bench's vss node was the first suspect. The cause turned out to be the convergence of fA branch currents in power-down (see the channel benches on the extracted preamplifier, below), and the wake transient now runs at abstol 1e-13 with the trim bits as Norton sources.

Pseudo-resistor length
----------------------

A single 1u/16u device conducted 2.9 times more than the four-unit stack of the same W/L, and the high-pass corner rose from 49 Hz (preamp_ac, stack) to 139 Hz (ac bench at tt). At 1u/46u it was 83 Hz at tt and 57 Hz at tt and 70 C (ac bench). The replica was still made of 1u/4u fingers, so the corner no longer tracked it.

High-pass tracking
------------------

With the 1u/46u pseudo-resistor and 1u/4u replica fingers the corner was 74 Hz at tt, 182 Hz at ss_cold and 46 Hz at ff_hot (preamp_ac, schematic). We found two causes with a diagnostic copy of preamp_ac that prints the replica currents:

- The short and the long unit differ in threshold by process, so the ratio of their conductances moved with the corner. With the pseudo-resistor cut to the replica's own 1u/4u unit the corner was 281, 338 and 266 Hz, a spread of 1.27, which is the ratio of UT between 0 C and 70 C.
- The NMOS replica current, meant to be 417 pA, was 972, 1304 and 819 pA. The 0.15u/120u sink took its gate from the 5 nA diode, which works in moderate inversion, so the length ratio did not divide by twelve. The PMOS side, divided by length in weak inversion, held 402 pA at every corner.

The replicas are now 48 units of the pseudo-resistor's 1u/46u each. Their currents, about 90 pA, come from PMOS stacks 48 units long, and the NMOS sink is a 1:1 mirror of such a stack into stacks of equal NMOS units. A 1:1 NMOS mirror at 90 pA still sits at 51 mV of VGS at ff_hot, under 2 UT, so its diode carries less than its output there. The single 0.15u/480u diode of the first try sat at 34 mV and gave 65 Hz at ff_hot, and the 0.15u/120u stacks give 59 Hz. Gate tunnelling into the large PMOS replica adds another 40 pA at ff_hot.

The corner is now 41.8 Hz at tt, 47.7 Hz at ss_cold and 58.5 Hz at ff_hot, and 50 to 59 Hz at 70 C for each process (ac bench, single runs on the schematic). The replicas' gate area grew from 430 um2 to 4400 um2, about 8 % of the Cin arrays.

With the replica stacks in place the settle-closed operating point failed at ss_cold and 27 C for code 16 of the trim search, where Newton went through the stacks' 90 pA inner nodes. The NMOS mirror as single 0.15u/120u devices converged but sat at too little VGS at ff_hot and put the corner at 98 Hz. The stacks stay, and the channel benches start the divider's diode (rdiv) 0.3 V above vss with a nodeset, which brought every corner of the ac and trim benches to its operating point.

The loop bench then lost its operating point at tt after changing the trim code with a plain reset. Each code is now solved from its own settle-closed state, as the first operating point is.

Input nodes in power-down
-------------------------

In power-down gn and pre sat at a few mV and gp at 0.19 V (tt), so every wake-up slewed each 42 pF input by 0.4 to 0.6 V through the electrode. The settle switches are now closed whenever en is low (the first settle gate is a NOR of settle and enb), and a complementary switch parks pre at vref. The wake bench reads gp, gn and pre within 3 uV of vref in power-down at tt (two mismatch samples), and the power-down current is unchanged at 2.6 nA.

Release noise
-------------

The wake bench first took the noise between the OTA's two inputs with settle held high. That includes the electrode resistors' noise, which reaches both inputs through Cin up to tens of MHz and is not stored on Cin, and it gave 125 mVrms at out. The bench now takes the voltage across each Cin, the inverting side's minus the non-inverting side's, which is the charge that the release leaves behind. That gives 22 mVrms at out at tt (wake bench, one run).

Release noise attempts
----------------------

The wake baseline row adds three sigma of the release noise to the measured part, and the release noise alone is 22 to 26 mVrms at out. With settle closed the OTA is a follower on Cin, and the switches freeze what is on each Cin when they open. The floor of an abrupt release is kT/C on each input node, 14 mVrms at out for the two 42 pF nodes at 27 C, and the follower adds its own noise over its bandwidth of a few hundred kHz. The measured part is the drop difference of the two pseudo-resistors (design review, R3) plus injection, 0 to 73 mV over the 118 samples of the last full sign-off run.

We made three attempts, each on a copy of the cells, and kept the product circuit. Every figure below is from the schematic, run on 2026-12-23.

Short benches
~~~~~~~~~~~~~

benches/attempts/release_noise.sp repeated the enabled operating point, the 1 kHz gain and the release .noise of the wake bench, without its transient, and printed release_sigma_mv in about 35 s. On the product cells of that time it gave 22.50 mVrms at tt and 25.48 mVrms at ff_hot. A run of the wake bench on the same cells (``signoff sim signoff/arela.toml wake --corner tt --schematic``) was stopped after 10 of its 40 samples, and those gave release_sigma_mv of 22.30 to 22.75 and baseline_det_mv of 11.1 to 54.1, so the short bench reproduced the wake bench's release term. The attempts' benches and their copies of the cells lived in benches/attempts/ up to commit 307d622 and were removed once the two-step release was in the product. The release bench is now a block bench of the preamplifier on the product cells (two-step release, below).

The noise row was rerun on the product cells for ff_hot (``signoff sim signoff/arela.toml noise --corner ff_hot --schematic``) and gave 9.97 uVrms, of which 4.73 uVrms is gate tunnelling shot noise.

Attempt A, larger Cin
~~~~~~~~~~~~~~~~~~~~~

Cin is doubled with the electrode loss made up (222 units a side), Cf is two units, and each side has two feedback networks (pseudo-resistor pairs and settle switches) in parallel, so that R Cf and the gain stay as they are. Commit 1f823c9, reverted by d00cd18.

.. list-table::
   :header-rows: 1

   * - Figure
     - Product, tt
     - A, tt
     - Product, ff_hot
     - A, ff_hot
   * - release_sigma_mv (release bench)
     - 22.50
     - 15.46
     - 25.48
     - 17.42
   * - three sigma (mV)
     - 67.5
     - 46.4
     - 76.4
     - 52.3
   * - gain_1k_db (release bench)
     - 59.84
     - 59.86
     - 59.82
     - 59.88
   * - hpf_hz (release bench)
     - 41.97
     - 41.88
     - 58.63
     - 58.39
   * - noise.vn_uvrms (noise bench)
     - 8.68
     - 7.96
     - 9.97
     - 8.56
   * - noise.gate_uvrms (noise bench)
     - not run
     - 1.17
     - 4.73
     - 2.44

The noise figures of A come from ``signoff sim signoff/arela.toml noise --corner CORNER --schematic`` on 1f823c9, and the product's tt figure from the layout comparison above. The release noise falls as 1/sqrt(Cin) (0.69 for twice the capacitance), because both the kT/C part and the follower's part are charge noise on Cin. The noise row improves because the tunnelling shot noise and the pseudo-resistors' noise refer to the input through Cin.

The cost is 116 more units and one more Cf unit a side, about 0.084 mm2 at the array's 19 um pitch before the dummy ring grows, so about a quarter more than the drawn preamplifier's 0.313 mm2 (estimate, not drawn). The input capacitance doubles to 88 pF, 1.8 MOhm at 1 kHz.

One mismatch sample of the wake bench on A (``signoff sim signoff/arela.toml wake --corner tt --schematic --samples 2 -j 1``, 22 min) gave baseline_err_mv 72.0, of which 15.33 mVrms of release noise and 26.0 mV measured. The second sample stopped with 'timestep too small' at node bt3#branch (a trim bit source) 5.7 us into the wake-up, another case of the wake transient failure noted above. A does not meet the row. The three-sigma term alone is close to the limit, and the measured part is not reduced enough to leave room for it.

Attempt B, passive reset
~~~~~~~~~~~~~~~~~~~~~~~~

The output park switch is driven by the settle gates (s and sb) instead of en, so pre is clamped to vref whenever the settle switches are closed. Both input nodes are then reset to vref through the switches and the clamp, and the OTA only drives the clamp. Commit dbf3685, reverted by 68b1270.

release_sigma_mv is 14.87 at tt and 16.20 at ff_hot (release bench), against 22.50 and 25.48. That is within 10 % of the kT/C floor of the two input nodes, so the follower's excess is gone and only the switches' thermal noise is frozen. It still leaves 44.6 mV at three sigma at tt, and the measured part comes on top. B was not run in the wake bench, so the transient of releasing the clamp together with the switches was not measured. B does not meet the row.

Attempt C, two-step release
~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the inverting side is released through a resistance R2 across Cf instead of at once, the OTA loop stays closed and the abrupt step relaxes with R2 Cf. What is frozen when R2 finally opens is the OTA's input noise below 1/(2 pi R2 Cf), referred to the input with unit gain, plus kT/Cf at pre. The non-inverting side still opens abruptly. Its kT/C appears on both input capacitors once the inverting side has followed it, so it cancels.

The attempt adds 24 MOhm of rhigh (eight 0.5u/920u units) with a switch pair across the inverting side's Cf, driven by a second settle signal (settle_slow) that falls 50 us after settle, about five times R2 Cf. In the product this needs a second edge or a delay inside the channel, and the two phases must fit inside the 150 us of the wake-up.

ngspice's devices are silent in a transient, so two decks of benches/attempts/ (release_abrupt.sp and release_slow.sp, up to commit 307d622) put seeded noise into a copy of the preamplifier (with its own bias currents, electrodes and a 100 fF load at pre):

- the OTA's input-referred noise as a voltage in series with its inverting input, one tone per third of an octave from 50 Hz to 1 MHz with Gaussian weights, sized from a .noise of the OTA alone as a follower in the same deck;
- the thermal noise of each settle switch pair and of the rhigh path as a current across it, held Gaussian samples of 100 ns sized from the conductance of a replica in the same deck (11.0 kOhm and 23.8 MOhm at tt), on only while that path is closed.

A deck simulates one seed, so an ensemble is a set of identical preamplifiers in one transient, each with its own sources. The figure is the charge on the two input nodes, as a voltage on Cin, averaged over 20 us once every path is open. Its spread over the cells is the release noise, and its mean is the deterministic injection. The sources leave out the noise above 1 MHz (about 5 % of the .noise power of the abrupt release), the gate shot noise and the pseudo-resistors, which add little in 100 us. At commit 307d622 the two decks were run by::

    signoff sim benches/attempts/attempts.toml release_abrupt --corner tt --out build/sim/c_release_abrupt_tt
    signoff sim benches/attempts/attempts.toml release_slow --corner tt --out build/sim/c_release_slow4_tt

The method check did not complete. The first 20-cell run of release_slow.sp stopped with 'timestep too small' at the series noise source of cell 12 at the instant of release (20 us), after 14 min. A 4-cell rerun of the two-step case with the sign-off tolerances (abstol 1e-15) in place of the deck's own stopped the same way 0.3 us into the transient, at the sizing follower's source vtest. The 20-cell abrupt run was stopped by hand after 50 min without a result. Neither the abrupt ensemble against .noise nor the two-step figure is therefore recorded from a transient. The abrupt run's own .noise of the preamplifier alone gives 22.45 uVrms at the input, 22.0 mVrms at out with the channel's 981 gain, against 22.50 mVrms for the channel. A first 2-cell trial with a different source model ran both cases to the end in 7 min, which shows that the bench runs, but two cells give no spread. The time per cell is about 2 s per microsecond of transient, so a 20-cell ensemble of the two-step case takes about an hour.

The figure for C at tt is therefore the estimate in the next section, 10.5 mVrms at out (31.5 mV at three sigma), and C is not shown to meet the row.

Analysis of the row
~~~~~~~~~~~~~~~~~~~

The row needs the measured part plus three sigma to stay below 50 mV in every sample, and we take 40 mV as the target that leaves margin for ss_cold, which none of these runs covers. At tt the release term behaves as follows (release bench unless noted, schematic):

.. list-table::
   :header-rows: 1

   * - Case
     - release_sigma_mv, tt
     - three sigma (mV)
   * - product
     - 22.50
     - 67.5
   * - A, 2 times Cin
     - 15.46
     - 46.4
   * - A, 4 times Cin (build copy)
     - 10.49
     - 31.5
   * - B
     - 14.87
     - 44.6
   * - A and B, 2 times Cin (build copy)
     - 9.91
     - 29.7
   * - A and B, 4 times Cin (build copy)
     - 6.30
     - 18.9
   * - C (estimate from .noise)
     - 10.5
     - 31.5

The build copies were made by a script from the product cells and were not committed. The C estimate integrates the OTA follower's input-referred density from 50 Hz under a first-order low-pass at 16.5 kHz (R2 Cf) and adds kT/Cf, which gives 10.7 uVrms at the input, 10.5 mVrms at out with the 981 gain.

The measured part is the larger problem. It reaches 54 mV at tt in 10 samples and 73 mV in the full sign-off run, so it alone breaks the limit before any noise is added. It is ten times the drop difference of the two pseudo-resistors, which is set by the gate current mismatch of the input pair times the resistance. The resistance is fixed by Cf and the 40 to 60 Hz corner, and the gate current by the pair's area, which the noise row needs. Only A scales it, as R falls with the number of feedback networks, and we expect the measured part to fall as 1/k for k times Cin (not checked beyond the single sample above).

With that scaling, 4 times Cin together with the passive reset gives about 19 mV of release term and 18 mV of measured part at worst (73/4), 37 mV in all at tt, and about 40 mV at ff_hot. That is the only combination that closes on paper. It costs about 0.29 mm2 of capacitor array (the preamplifier nearly doubles), puts 194 pF on each input (0.8 MOhm at 1 kHz), and neither the 1/k scaling of the measured part nor the release of the clamp has been run in a transient. C does not reduce the measured part at all, and its own term is set by the OTA's noise below 1/(2 pi R2 Cf), which a 150 us wake-up cannot push much lower.

The row is therefore not in reach in this architecture at the present area and input capacitance. It stays printed as unmet with the product's figure.

Slow recovery of the non-inverting input
----------------------------------------

After the settle switches open, the inverting side's drop recovers with R Cf (about 3 ms) and the non-inverting side's with R (Cin + Cf) (about 0.3 s). Between the two, pre moves by up to the inverting side's drop, and out moves ten times as far. In the func run at tt, out falls from 0.650 V to 0.591 V over the 2.16 to 6.16 ms window. In the thd runs the window (17 to 21 ms) sits about 90 mV above vref at tt and 84 mV above it at ss_cold, where the 0.4 V peak then reaches 1.03 V of the 1.08 V supply and THD is 2.9 %. The wake rows only look at 150 us and 250 us, so they do not see it. The two sides need matched recovery, or the non-inverting side must keep its drop through the release.

Budgets at tt
-------------

The plan's budgets were the targets at tt. These are missed (figures from the clean-clone sign-off run of commit 8aa1314, schematic):

- Noise is 7.87 uVrms against 7 uVrms. The input pair's flicker noise sets it (see the first note), and at ff_hot the gate tunnelling shot noise (5.5 uVrms) takes the total to 10.4 uVrms.
- The high-pass corner is 78 Hz against 40 to 60 Hz, because the single-device pseudo-resistor no longer tracks the replica's fingers (see above).
- The wake baseline error is 67 to 95 mV against 25 mV. Three sigma of release noise (22.1 to 22.7 mVrms) is most of it, as case S1 of the design review predicted. The measured part is 0 to 28 mV over 39 samples.

Met at tt: gain 59.82 dB (ac), active power 8.74 uW, power-down current 2.6 nA, and the wake step error at most 0.58 dB over 39 samples (0.35 dB was the target, which a few samples miss).

Layout
------

The preamplifier (arela_preamp) is drawn by layout/arela_preamp.py with the kit's own PCells, placed in rows and joined by straight routes. With the late paths it measures 420 um by 826 um, 346,929 um2 in signoff's figure (``signoff run signoff/arela_preamp.toml``). Before them it covered 315,010 um2 (416 um by 757 um), and with the 48-finger replicas and before the common-mode balance it measured 420 um by 767 um.

- The Cin and Cf arrays sit at the bottom, a grid of 18 by 16 cap_cmim units of 16.3 um at a 19 um pitch. The two sides take whole columns in the pattern ABBA BAAB, so each side's centroid lies on the array's centre line and the gp half is the mirror image of the gn half. Each side has 106 Cin units and one Cf unit, which sits in the top row in that side's column nearest the centre, so the two Cf units are neighbours. Five spare units per side, at the outer ends of the top row, are dummies. A ring of dummy units surrounds the array, with the dummies' plates tied to vss.
- The top plates (gn, gp) run up each column on TopMetal2 to a bus above the array, and the bottom plates (inp, inr) leave downwards on Metal4 to Metal3 buses below it. Above the array lie, from the ring upwards, the Cf lines (fb, vref) on Metal4 under a TopMetal1 band tied to the ring, the gn bus, the gp bus and a TopMetal1 vss shield, 2 um apart. Every column strip runs up to the gp bus, and each Cf unit rises to its line on the side facing the centre.
- The transistor rows sit above the array: the input pair, the rest of the OTA, the feedback rows with the pseudo-resistors, settle switches and their dummies for both sides, then the bias section: the NMOS replica, its current sink, the servo input pairs, the PMOS current source, the PMOS replica, a row with the servo loads, the NMOS follower with its bias, the NMOS clamps and both compensation capacitors, the ipr mirrors, and a row with the PMOS follower in its own n-well, its bias and the PMOS clamps. Each row has its own gate and drain channels of Metal2 tracks, and every net leaves on a Metal3 trunk at the right-hand side, where the ports are labelled.
- The input pair is one row of 16 fingers of 9u/2u in the order ABBA, with a dummy finger at each end. In every channel that carries gn or gp, both run side by side between two vss shield tracks, and their trunks lie between two vss trunks.
- The replica current stacks take one row each, the NMOS sink (the diode and five 0.3u/60u units) just above the NMOS replica's source bus and the PMOS source (the diode's feed and five 1.43u/10u units) just below the PMOS replica's, with the servo input pairs (XMAN2 on srn, XMAP2 on srp) between them.
- The two late paths take a row of their own above the feedback rows. Each is a serpentine of 48 straight rhigh units of 0.5u/154.3u at a 0.9 um pitch, 24.0 MOhm at tt by the kit's model, with the units' pSD and EXTBlock merged over the block. The gp block is the mirror image of the gn block about the row's centre line, and both ends of each serpentine lie on its inner edge, gn or gp on the top unit and the switch end on the bottom one. The late switches, their dummies and the timer's transistors sit in the feedback rows, and the timer capacitor beside the servo capacitors. The switch ends (late_cn, late_cp) follow gn and gp through 24 MOhm at 1 kHz, so they are routed as a pair between vss shields, as the inputs are. Routed apart, they differed by about 20 fF to ground and the extracted common-mode rejection at tt fell to 66.4 dB. The timer's ramp carries about 215 fF of wiring on the extracted layout by Magic's coupling capacitors, mostly beside the s and lateb tracks of the feedback rows, and with 10 nA on the ramp the late phase ended 138 us after the enable edge at tt against 121 us on the schematic (wake bench), too close to the 140 us allowed. The delays with 0.42 pF and 0.24 pF drawn put the ramp's extra load nearer 0.3 pF. The ramp now takes 20 nA (four 5 nA units) on the 0.42 pF unit, and the last release comes at 119.0 to 119.6 us at the three corners on the extracted preamplifier (``signoff sim signoff/arela.toml wake --corner CORNER --samples 0``, commit c25b7ba). On the schematic alone the late phase is about 40 % shorter.
- Every NMOS row has its own substrate tap, every PMOS bulk its own n-well and tap, and a substrate ring tied to vss surrounds the rows.

Each replica is 480 fingers of the pseudo-resistor's own 1u/46u unit. Drawn one 8-finger piece a row, as the 48-finger replicas were, each would take 60 rows and the macro would grow by more than 1 mm. We draw each replica instead as a dense block of 60 copies of the kit's 8-finger PCell (w=8u l=46u ng=8), stacked at 1.21 um, which leaves the 0.21 um minimum of Activ spacing between copies, with the poly of neighbouring copies merged. The S/D strips of all copies line up in x and are joined into Metal1 columns. The drain columns end on a Metal2 bus on one side of the block and the source columns on a bus on the other side, so srn and srp each get a single bus facing their current stack and servo input, with spare tracks around it. The copies form three segments of 20. Each segment has a poly bar along its lower edge, contacted once a finger and tied to its own Metal2 gate line, and a tap row (substrate for the NMOS replica, n-well for the PMOS one) runs below and above every segment, so that no Activ is more than about 13 um from a tie (LU.a and LU.b allow 20 um). The S/D columns cross the tap rows on Metal1, and the taps are contacted between them. The NMOS block measures 371 um by 82 um and the PMOS block 372 um by 84 um. signoff's Magic and netgen and the kit's KLayout deck (``make lvs-klayout``) both merge each block into one device of w=480u ng=480.

The bias devices that sat in the feedback rows (MR4, MR6, MFP, MFN and the clamps MK1 to MK3) were moved to the bias rows, so the feedback rows now hold only the feedback network. On the replica layout alone the NMOS dummy carried each input's Metal1 area (11.75 um2 with 147.6 um of perimeter). On the layout merged with the common-mode balance, Magic picks the PMOS dummy on both gn and gp instead, with 11.58 um2 and 142.2 um each (build/extracted/arela_preamp.spice of commit 1de5942), so the two inputs still carry the same junction. The offset at pre at 70 C is 0.16 mV at tt, -0.007 mV at ss and 0.19 mV at ff (ac bench, clean-clone sign-off run of 1de5942), as it was with the NMOS pick (offset of the extracted preamplifier at 70 C, below). With the late row above the feedback rows, Magic picks the NMOS dummy on both gn and gp again (12.71 um2 each), and the PMOS late dummy on both late_cn and late_cp (8.66 um2 each). With the late row below the feedback rows it picked the PMOS dummy on gn and the NMOS one on gp.

Wiring capacitance of the bias nets and the input nodes, summed over the coupling capacitors of each net in build/signoff/arela_preamp/netlists/arela_preamp.spice (``signoff run signoff/arela_preamp.toml`` on commit 9a83486):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - srn
     - 81.8
     - vss 41.9, vgn 25.7
   * - srp
     - 92.7
     - vss 30.3, vgp 26.1, vdd 25.2
   * - vgn
     - 2843
     - vss 2715
   * - vgp
     - 2850
     - vdd 2669
   * - servo_n
     - 147.5
     - servo_p 58.6
   * - servo_p
     - 151.9
     - servo_n 58.6
   * - gn
     - 676.4
     - inp 261.2, vss 201.1, gp 156.8
   * - gp
     - 636.3
     - inr 262.9, vss 168.5, gn 156.8

The wiring on the replica sources stays well below their own 0.3 pF of diffusion. Most of the gate lines' wiring is not the poly between the copies: going from a 1.25 um to a 1.21 um pitch took only 76 fF off vgn, and we have not traced the rest. With the extracted preamplifier, ``signoff sim signoff/arela.toml ac --corner tt`` on commit 9a83486 gives gain_1k_db 59.649, hpf_hz 51.36 and pre_offset_mv 0.430 at 27 C, and 59.581 dB, 57.86 Hz and 0.122 mV at 70 C. At the 1.25 um pitch (commit e7948f3) the same bench gave 0.131 mV and 51.24 Hz at 27 C, with the same gain and the same figures at 70 C. We have not traced the change in offset at 27 C. These figures are from the replica layout before it was merged with the common-mode balance (next section), which changed the inputs' wiring and not the bias nets.

``signoff run signoff/arela_preamp.toml`` passes drc, lvs and pex, with the preamplifier's gain at 1 kHz through the electrodes at 39.90 to 39.96 dB over the three corners (extracted). The kit's own KLayout LVS deck runs from ``make test``. The planted fault tests/faults/cin_unit_open.patch, which leaves one Cin unit's top plate unconnected, is caught by both LVS runs.

The first circuit fault gave the inverting side a second Cf unit in cells/arela_preamp.sp. With the preamplifier simulated from its layout, that slip in the schematic alone would be caught by LVS and never reach the gain row, so the fault now shortens the gain stage's R2 chain by one rhigh unit (tests/faults/gain_r2_unit_short.patch, 19.1 dB in place of 20 dB), a block that is still simulated as a schematic, and row gain_1k must catch it.

Before the replicas were widened the extracted netlist carried 8.83 pF of wiring capacitance, and the replica blocks add about 5.7 pF of it on the gate lines. Most of it belongs to the capacitor plates (gn 0.76 pF, gp 0.76 pF, of which 0.21 pF lies between the two, inp 0.72 pF, inr 0.72 pF) and to ipr (0.78 pF, of which 0.61 pF is to vdd). The coupling from gn to fb is 2.5 fF, under 1 % of Cf. The channel's estimated wire loads on pre, ipre and ipr were removed, since these nets run between the preamplifier and one neighbour and the extraction now carries their wiring. The loads on en, enb, vref, igain and out stay.

Extracted against schematic, from ``signoff sim signoff/arela.toml ac --corner CORNER`` and ``signoff sim signoff/arela.toml noise --corner CORNER`` on 2026-12-23. The extracted columns are from the layout of commit e477ec6, with the shorted dummies reordered (next note). The schematic columns are from the same benches with ``--schematic`` on commit e3b917f, which still had the three loads, and were not rerun.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_1k, schematic (dB)
     - gain_1k, extracted (dB)
     - noise, schematic (uVrms)
     - noise, extracted (uVrms)
   * - tt
     - 59.838
     - 59.649
     - 8.681
     - 8.617
   * - ss_cold
     - 59.807
     - 59.635
     - 7.840
     - 7.896
   * - ff_hot
     - 59.822
     - 59.614
     - 9.973
     - 9.692

The gain falls by about 0.2 dB, as the wiring adds to Cf and to the input nodes. The noise at ff_hot falls because the gate tunnelling part does (gate_uvrms 4.73 against 3.96 uVrms), which we have not traced. Before the dummies were reordered (commit 889dff7) the extracted noise was 8.615, 7.896 and 9.598 uVrms, and the gain at ff_hot 59.613 dB. The extracted preamplifier of commit 889dff7 also put 2.3 to 3.5 mV of offset at pre at 70 C (23 to 35 mV at out), where the schematic gives at most 0.33 mV. The next note gives the cause and the fix.

Offset of the extracted preamplifier at 70 C
--------------------------------------------

At ff_hot and 70 C the extracted preamplifier put 3.31 mV of offset at pre. The pseudo-resistor drop was 51.93 mV on the gp side and 48.64 mV on the gn side, while the schematic's drops agree within 0.35 mV.

Each input node carries two shorted dummies, an NMOS on sb and a PMOS on s, with source and drain on the node. Magic writes the second terminal of a shorted device without an area of its own, and ext2spice then fills in the net's whole area in that terminal's resistance class. The kit's Magic technology file has its diffusion classes commented out, so the class is Metal1's, and the value is all Metal1 and contact area of the net, 13.28 um2 with 166.8 um of perimeter on both gn and gp. It goes to the first shorted terminal in ext2spice's device order, once per net, and the other dummy gets as=0, for which the kit's model computes its own area. On gn the first was the NMOS dummy, a junction to vss, and on gp the PMOS dummy, a junction from the n-well at vdd. At 70 C their leakage pulled gn down and gp up.

We confirmed the cause with a scratch copy of the extracted netlist in which those two areas were set to zero, run through the ac bench at ff_hot. It gave 0.19 mV at pre.

ext2spice's device order follows a hash of each device's position, so the layout cannot state it. With the dummies placed between the pseudo-resistors and the settle switches in both feedback rows, the NMOS dummy is picked on both nets, and gn and gp now carry the same devices with the same junction areas, device by device. The junction (13.28 um2 then, 13.12 um2 since the common-mode balance) is not drawn and stays in the netlist on both sides, where its leakage adds equally to both drops. The pick must be checked in build/extracted/arela_preamp.spice after any change to the feedback rows.

Extracted preamplifier at ff_hot and 70 C, from ``signoff sim signoff/arela.toml ac --corner ff_hot`` on 2026-12-23, before on commit f2f86f8 and after with the rows reordered:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - drop_p_mv
     - 51.926
     - 51.295
   * - drop_n_mv
     - 48.641
     - 51.125
   * - pre_offset_mv
     - 3.306
     - 0.191
   * - out_offset_mv
     - 33.453
     - 2.502
   * - hpf_hz
     - 61.15
     - 57.73

At 70 C the offset at pre is now 0.15 mV for tt, 0.003 mV for ss and 0.19 mV for ff (the ac bench's 70 C runs of the same three corners, extracted).

``signoff run signoff/arela_preamp.toml`` still passes drc, lvs, pex and faults after the change, with gain_1k at 39.737 to 39.76 dB over the three corners (extracted).

Common-mode rejection of the extracted preamplifier
---------------------------------------------------

A 1 kHz tone on both electrodes, each through its own 10 kOhm and 1 nF, reached out at +0.7 dB at tt on the extracted preamplifier, against -21.9 dB on the schematic. In a capacitive-feedback stage the common-mode gain at out is about ten times the difference between the wiring capacitance of gn and of gp over Cf, counting every net but the two inputs and the other input node, so 4 fF of imbalance costs 20 dB. The extracted netlist gave gn 41.8 fF more than gp, and 38 fF of it came from the array (a clipped extraction of the array alone). With columns in the order ABBA both edge columns were gn's, and their top plates faced the vss ring, which gp's never did. The rest came from the gn bus lying closer to the ring than the gp bus, from fb running beside the gn bus and the gn tracks, and from whatever nets the sorted track order put next to gn and gp in the row channels (db next to gn and tail next to gp in the pair row).

The layout now gives gn and gp the same surroundings by construction:

- The columns follow ABBA BAAB, which keeps both centroids on the centre line and makes the gp half of the array the mirror image of the gn half. Each side has one edge column and its Cf unit next to the centre, and each Cf unit rises on the side facing the centre.
- Above the array the Cf lines lie under a TopMetal1 band tied to the ring. The gn bus has the band on one side and the gp bus on the other, and the gp bus has the gn bus and a vss shield, all 2 um apart and of the same length. Every column strip runs up to the gp bus.
- In any channel that carries gn or gp, both run side by side between two vss shield tracks, with tracks of equal length. A stub of any other net crosses both or neither. A channel that needs only one of them gets the other as a track without stubs.
- The gn and gp trunks lie between two vss trunks and have the same span, so every other track crosses both or neither.
- The stubs of gn and gp are drawn alike (both run to the farther input track, with a pad at each), so that both nets keep the same Metal1 area and the shorted dummies the same junction, 13.12 um2 on the NMOS dummy of each (previous note).

The input group takes the place that gn had in the sorted order of each channel and of the trunks, so that the other nets keep the neighbours they had. A first version put the group next to the devices and the input trunks first, which made fb the neighbour of s in the feedback rows (18 fF in place of 0.7 fF) and of ipr (19 fF in place of 0.7 fF). Now the nets that border the shields gain capacitance to vss (fb 30 fF, tail 19 fF, db 14 fF, ipr 9 fF, s 9 fF, vref 6 fF). No other pair of nets changes by more than 4.3 fF, the coupling between the two Cf lines, which now run 1.25 um apart under the band.

Two wake samples at tt (``signoff sim signoff/arela.toml wake --corner tt --samples 2``) gave baseline_err_mv of 85.6 and 103.5 and step_err_db of 0.53 and 0.82, against 77.6 and 85.3 mV and 0.49 and 0.62 dB on commit 80c8aee, and 145.4 and 88.7 mV and 0.78 and 1.36 dB with the first version. These runs do not compare the layouts sample by sample. The kit draws the mismatch of each device instance from the seed, and Magic renumbers and reorders the devices with every change to the layout, so sample 1 of one layout need not be the same draw as sample 1 of the next. Whether the balance moves the wake rows can only be told from the full 40 samples a corner, which were not run.

The junction pick follows the device positions. With the rows 6 um above the shield the PMOS dummy was picked on both inputs, and at 6.75 um the NMOS dummy on gp and the PMOS dummy on gn. The rows now start 7 um above it, where the NMOS dummy was picked on both. After the bias rows changed (preamplifier layout, above) the PMOS dummy is picked on both, which keeps the inputs alike. The pick must still be checked after any change to the rows.

The only differences left are between nets that play mirrored parts, fb against vref and each side's own drain of the input pair. Capacitance on gn and gp by the net on the other side, from the extracted netlist of ``signoff sim signoff/arela.toml ac --corner tt``, in fF:

.. list-table::
   :header-rows: 1

   * - Other net
     - gn, before
     - gp, before
     - gn, after
     - gp, after
   * - own input (inp, inr)
     - 261.16
     - 262.88
     - 259.50
     - 259.50
   * - other input
     - 7.03
     - 7.03
     - 9.55
     - 9.55
   * - other input node
     - 157.78
     - 157.78
     - 212.70
     - 212.70
   * - vss
     - 201.50
     - 168.87
     - 251.03
     - 250.89
   * - fb
     - 11.78
     - 0.78
     - 2.50
     - 0.51
   * - vref
     - 6.89
     - 7.62
     - 1.82
     - 2.93
   * - own drain of the pair (db, da)
     - 5.06
     - 3.01
     - 2.60
     - 2.81
   * - other drain of the pair
     - 0.27
     - 0.24
     - 0.25
     - 0.04
   * - tail
     - 22.21
     - 25.57
     - 21.26
     - 21.33
   * - all others
     - 4.80
     - 4.59
     - 2.35
     - 2.33
   * - sum without the two inputs and the other input node
     - 252.51
     - 210.67
     - 281.81
     - 280.84

The channel with the extracted preamplifier, from ``signoff sim signoff/arela.toml cmrr --corner tt,ss_cold,ff_hot`` and ``signoff sim signoff/arela.toml ac --corner tt,ss_cold,ff_hot``, before on commit 80c8aee and after with the balanced layout:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - cmrr_db
     - 58.95
     - 80.14
     - 59.85
     - 82.68
     - 58.07
     - 79.66
   * - cm_gain_db
     - 0.70
     - -20.31
     - -0.22
     - -22.87
     - 1.55
     - -19.84
   * - gain_1k_db
     - 59.649
     - 59.836
     - 59.635
     - 59.805
     - 59.614
     - 59.822
   * - hpf_hz
     - 41.33
     - 41.80
     - 46.62
     - 47.48
     - 57.74
     - 59.15
   * - pre_offset_mv
     - 0.361
     - -0.226
     - -0.005
     - -0.092
     - 0.198
     - 0.192

The schematic gives 81.7 dB at tt (cm_gain_db -21.9, with ``--schematic``), so the extracted figure is now within 2 dB of it. The gain rose by about 0.2 dB and the high-pass corner by up to 2.4 %, because gn's coupling to fb, which added to Cf, fell from 11.8 fF to 2.5 fF. At ff_hot the corner is 59.2 Hz, close to the 60 Hz that the ac bench is held to. At 70 C the offset at pre is 0.16 mV for tt, -0.20 mV for ss and 0.19 mV for ff (the same ac runs).

The balance was also checked on a scratch copy of the layout script with the rows reordered and three extra devices on new nets, one of them with its source on gn. The imbalance grew from 1.0 fF to 1.5 fF, a quarter of it the extra device on gn itself.

The cmrr deck drives each electrode with 0.1 mA into the node between its 10 kOhm and its 1 nF, which is 1 V behind that 10 kOhm. The harness is therefore unchanged, and no deck gets a voltage source in series with an electrode. From one released operating point it runs the .ac with the recording electrode alone, as the ac deck does, then with both, and prints dm_gain_db, cm_gain_db and cmrr_db at 1 kHz. Row cmrr (the project's own) holds cmrr_db to at least 70 dB at every corner.

Benches on the flat extracted netlist
-------------------------------------

The first channel runs on the extracted preamplifier stopped with ".nodeset syntax error", because benches/channel_tb.inc and benches/released_op.inc named the pseudo-resistor gate lines through the preamplifier's hierarchy (xdut.xpre.xnet.vgn), and the extracted netlist is flat. vgn and vgp are now nets of arela_preamp itself, passed to arela_preamp_net as ports, so both netlists call them xdut.xpre.vgn and xdut.xpre.vgp. The ac bench also read the input pair's gate current by device name. Those prints were taken out of it.

The op bench, which prints that gate current, first ran only with ``--schematic``, because Magic names every finger of the flat netlist freely (X26, X72 and so on) and a renumbering follows any change to the layout. It is now a command bench (benches/op.py). It reads the netlist that signoff hands it, finds the PMOS devices below arela_preamp whose gate is gp or gn, and writes their igs and igd terms into the deck. The schematic gives one device a side (xota.xmp1, xota.xmp2) and the extracted netlist eight fingers a side. Like the post script, it fails a run whose log shows "Transient op started".

Channel benches on the extracted preamplifier
---------------------------------------------

Each bench was run alone with ``signoff sim signoff/arela.toml BENCH --corner CORNER`` on 2026-12-23, on the extracted preamplifier of commit e477ec6 and later.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Result
   * - op, tt
     - input_cm_v 0.6468 V, drops 46.82 and 46.48 mV, pre_offset 0.353 mV, out_offset 3.67 mV, ig_p_net 11.60 pA, ig_n_net 11.60 pA, supply 7.282 uA
   * - op, ss_cold
     - input_cm_v 0.5663 V, drops 26.28 and 26.28 mV, pre_offset -0.002 mV, out_offset 0.16 mV, ig_p_net 5.18 pA, ig_n_net 5.18 pA, supply 7.217 uA
   * - op, ff_hot
     - input_cm_v 0.7113 V, drops 51.30 and 51.13 mV, pre_offset 0.191 mV, out_offset 2.50 mV, ig_p_net 16.26 pA, ig_n_net 16.25 pA (gross 39.52 pA each), supply 7.327 uA
   * - start, tt
     - settle_us 81.9
   * - loop, tt
     - pm_pre 91.0 deg, pm_gain 86.4 deg, crossovers 65.4 kHz (pre), 3.60 and 10.53 kHz (gain, codes 0 and 31), with rshunt (below)
   * - power, func, thd, tt
     - no figures: the transient stops with "timestep too small" at bt3#branch within the first 0.3 us

The loop bench's first settle-closed operating point fell back to a transient one on the extracted preamplifier, and the trim bench's did at code 8. The loop deck now sets ``rshunt=1e15``, which puts 1e15 Ohm from every node to ground, five decades above the GOhm input nodes. With it every operating point of the loop bench converged. The trim deck sets the same option. Its run at tt then passed code 8 and converged in its first nine solutions, but had not ended when this was recorded, so trim has no figure on the extracted preamplifier yet.

The three transients that start from an operating point in power-down stop at once, while start, which ramps the supply from zero, runs. The schematic's power bench still passes (8.738 uW and 2.615 nA, ``--schematic``), so the extracted netlist tips a marginal case. Copies of the power deck were run by hand for the first microsecond. These did not help: reltol 1e-4, abstol 1e-14 or 1e-13 (which moves the failure to vss), a 1 uOhm shift resistor, 1 mOhm in place of the 1 kOhm control resistors, and the extracted netlist without its wiring capacitors, without junction areas or with pre_layout=1. Two changes passed the first microsecond. With vss as the simulator's own ground the 500 us power run did not end in 10 min, and with rshunt=1e15 it did not end in 15 min, where the schematic takes about 1.5 min. Both point to the 1 Ohm tie of vss that the wake samples already stop at (wake-up transients that stop, above). The cause was the convergence test on branch currents, not vss itself. Each trim bit was a voltage source in series with 1 kOhm, and in power-down the branch current of that source is a few fA of gate current, which Newton had to resolve to abstol (1e-15 A) through the jitter of the node voltages. The bits are now Norton sources (a current bit times vdd over 1 kOhm, into 1 kOhm), with no branch current to converge. The failure then moved to the electrode's source (vsig#branch), so the transient decks run at abstol 1e-13, which is 0.1 pA against the nA and uA that they measure, and the power bench ties sig to vss through 1 Ohm in place of its 0 V source. At ss_cold the power bench then stopped at the supply's own branch (0.29 nA in power-down), and it runs at abstol 1e-12, 0.3 % of that current, which gave 0.287 nA by hand where the two mismatch samples gave 0.293 and 0.288 nA at 1e-13. With both, the power run at tt ended in 35 s with 2.583 nA and 8.738 uW, against 2.615 nA and 8.738 uW on the schematic, and func and thd gave 59.64 dB and 0.245 % (``signoff sim signoff/arela.toml BENCH --corner tt``, extracted, 2026-12-23). The 1 Ohm tie of vss stays.

Operating points on the extracted preamplifier
----------------------------------------------

With the extracted preamplifier, two runs lost their released operating point. ngspice fell back to a transient one and the bench refused the run (``signoff sim signoff/arela.toml BENCH --corner CORNER``, one bench and corner at a time, on 2026-12-23 at commit f2f86f8):

- The trim bench at ss_cold at code 8, the second step of the search, and at tt at code 12, the third. On the schematic the same search converged at every corner in the clean-clone run of 8aa1314, and at tt on this commit with ``--schematic`` (code 14, 7.30 kHz), so the failure comes with the extracted netlist.
- The wake bench at tt, mismatch sample 1. There the released solution of benches/released_op.inc converged, and the ac analysis that follows it, which solves its own operating point, failed. Sample 2 converged.

ngspice writes its convergence notes to stderr and its results to stdout, so the order in a bench log misleads. Run by hand with the two streams apart, the failing state differed from case to case: the settle-closed state at tt code 12 and at ss_cold code 12, the released state continued from it at ss_cold code 8, and the fresh operating point of the ac analysis in the wake case. Source stepping also reported a singular matrix at an internal node of the rhigh chain of R2. Three faults of the benches' start were found, none of them in the circuit:

- The nodesets' defaults were {vdd/2} above the simulator's ground. With vss shifted vdd/2 below it, that is the top rail, so the first operating point started every gain-stage node and both gate lines at vdd. The defaults are now mid-supply above vss, wherever vss is placed.
- The released state was continued from the settle-closed one by Newton alone, while every later analysis (.ac, .noise, .tran) solves its own operating point from the nodesets. The two paths could end apart or one of them fail. benches/released_op.inc now resets the circuit with the settle-closed values as nodesets and solves the released state from them, as every later analysis does, and the decks no longer repeat the op after it.
- gn and gp had no nodeset. They now start at mid-supply for the first operating point and at their settle-closed levels for the released one, which is a few mV from the released solution. A nodeset on pre was tried too and dropped, because the loop bench breaks the channel at pre and has no node of that name.

Even so, the released state of wake sample 2 at tt and the trim search at ss_cold (27 C, code 24) stopped once more with a singular matrix at the internal nodes of the rhigh units of R2. The loop, wake and trim decks (and the model bench's trim, which uses the same deck) now set rshunt=1e15, which puts 1e15 Ohm from every node to ground, five decades above the GOhm input nodes and a few fA at most. The power bench runs without it, because with it its 100 us power-down transient ran for over 6 min instead of 35 s. After the replica drain switch was removed (wake step at ff_hot on the extracted preamplifier), the released state at tt lost its operating point in the ac, noise and start decks with itl1 at 1000 and at 10000 alike, and they set rshunt=1e15 as well, as does the op bench; with it they converge at every corner, and noise at ss_cold and ff_hot moved by less than 0.01 % (7.8957 and 9.6915 uVrms without it, 7.8958 and 9.6912 uVrms with it). The trim deck tries three starts in turn (rshunt 1e15, none, rshunt 1e14) and takes the first whose operating points all converge, because at ss_cold code 8 the first two both lost the released state and the third converged.

With the first three changes the trim decks that had failed (tt code 12, ss_cold codes 8 and 12) converged by hand. With rshunt as well both wake samples at tt gave their figures (``signoff sim signoff/arela.toml wake --corner tt --samples 2 -j 2``, extracted, baseline error 69.2 and 79.6 mV, step error 0.06 and 0.18 dB), and the model bench at ss_cold gave model_lpf 1.18 % with the transistors trimmed to code 14. The gain at ss_cold is the same 59.635 dB as before the change (ac bench, extracted).

Model noise lost in .noise
--------------------------

The model's first noise source was a voltage on an internal node, added to the input inside the preamplifier's ddt term. ngspice's .noise gave exactly zero output noise from it, while .ac through the same equations was right. Small test modules showed the cause. ngspice drops the reactive part of an OSDI contribution on a branch to ground in .noise, so a ddt of a noise node, or a filter state written as I(node) <+ ... ddt(V(node)), carries no noise. A capacitor between the two terminals of an OSDI module was correct, with one terminal grounded outside it. Every state with a ddt term in the model is now a branch to vss, and the noise enters through low-pass states without a ddt of its own. The model's output density now agrees with a hand-computed one within 0.5 % from 0.1 Hz to 100 kHz (tests/test_model.py).

A three-term fit of white, 1/f and 1/f^2 noise at the OTA input missed the preamplifier's output density by up to 48 % below 1 Hz at tt, because the pseudo-resistors' noise is flat at the output up to the high-pass corner. The model now carries that noise as its own term, low-passed at g/Cf, and the four-term fit is within 2.6 % at every corner (model sweep).

Wake bench run time
-------------------

The clean-clone run of 8aa1314 spent most of its 72 minutes in the wake bench, and some samples took over 20 minutes. A hand run of tt sample 1 of the wake deck (extracted preamplifier, 2026-12-23) took 4523 time points for its 270 us transient, and 1794 of them fell in the 10 us of power-down before the enable edge, where nothing moves. The steps there were a few nanoseconds long, driven by picoampere residues of the power-down operating point (the tail node of the bias mirror, the DAC switch gates and vss jittered at 1e-12 V). The transient starts from that operating point, so a shorter power-down interval changes nothing physical. The enable edge is now at 1 us, and the run took 2551 points and 133 s instead of 274 s, with out at 150 us and 250 us after the edge within 27 uV and 61 uV of the 10 us run (the step within 0.01 dB).

A longer print step (0.5 us, which is also the largest time step) was tried too. It cut the run to 1763 points but moved the 100 uV step at out by 1.9 % (0.17 dB), so the step stays at 0.2 us. A looser charge tolerance (chgtol 1e-16) saved only 10 % of the points and was not kept.

After that change a wake sample still took about 85 s at ff_hot on two cores, and the transient only 7 s of it. Each of its five operating points spent about 15 s before ngspice's dynamic gmin stepping began and about 0.3 s in it: the direct Newton solve from the nodesets fails, and with itl1 at 10000 it failed only after 10000 iterations. itl1 also bounds each gmin step. Three settings were each run as a whole ``signoff run signoff/arela.toml --only spec`` on 2026-12-24, on the cells and benches of f44245f with only itl1 changed (the first of them also before the ac, noise and start decks had rshunt):

- itl1 1000: 618 s instead of 3238 s, but the gmin stepping of ss_cold sample 5 of the wake bench failed and ngspice fell back to a transient operating point, which the benches refuse. By hand that sample failed at 2000 and converged at 3000 and 10000.
- noopiter (no direct solve, gmin stepping first) with itl1 10000: 634 s, and the operating point was lost in func and thd at ss_cold, the loop bench at tt and three wake samples, so the direct solve helps there. By hand ss_cold sample 5 took 47 s instead of 119 s with it.
- itl1 3000: 949 s, and every run of every bench converged.

itl1 is now 3000 in signoff/arela.toml. It rests on Newton's path as before: a later change to the circuit can need more, and then a run fails plainly.

The wake window bench (benches/wake_window.sp) runs one nominal wake-up a corner, with a 1.11 ms transient at the wake bench's 0.2 us print step and no .noise. A run took 38 s at tt, 41 s at ss_cold and 38 s at ff_hot (5876 to 5951 time points), and the three corners took 80 s of wall time with the extraction (``signoff sim signoff/arela.toml wake_window --corner tt,ss_cold,ff_hot -j 2``, 2026-12-24, with other simulations sharing the cores).

Wake step at ff_hot on the extracted preamplifier
-------------------------------------------------

In the clean-clone sign-off run of 9734a5d, the first on the extracted preamplifier with all 120 wake samples converged, the wake step error at ff_hot was 0.49 to 1.22 dB over 40 samples, against the 1 dB limit, where tt gave 0.02 to 0.37 dB and ss_cold 0.005 to 0.27 dB. The schematic gives 0.02 to 0.07 dB at ff_hot (``signoff sim`` of the wake bench with the layout key taken out of a copy of signoff/arela.toml, two samples, 2026-12-24).

The first suspect, leakage on the input nodes, was wrong: equal currents into gn and gp cancel at pre, and gn and gp moved by less than 0.1 mV in the window. We reran sample 1 of each corner by hand (the run.sp of ``signoff sim signoff/arela.toml wake --corner C --samples 2``, with the transient extended to 0.6 ms and 1 ms and the servo nodes saved). The cause is the bias of the pseudo-resistors' gate lines, vgn and vgp, which had not settled when the step came:

- After the enable edge the two replica servos slew. The servo outputs on and op move at about 2.5 mV/us (5 nA into the 2 pF compensation capacitors), and the gate lines at about 2 mV/us (the 10 nA follower currents into about 5 pF of replica gate). vgp starts at vdd and must fall 0.7 to 0.8 V; vgn starts near 0.22 V and must rise about 0.33 V.
- The replica sources srn and srp carry 90 pA. In the extracted netlist srn carries 486 fF of wiring (327 fF of it to the replica's drain strap rd, which runs beside it over six rows of 380 um), against about 0.1 pF on the schematic. Its time constant, C times n UT over 90 pA, is about 0.2 to 0.3 ms, below the servo's unity-gain frequency, so the loop overshoots.
- The power-down switch on the replica's drain turned on at the enable edge and stepped rd from near vss to vdd. Through the 327 fF it lifted srn by 0.35 V at tt and 0.5 V at ss_cold, to 0.09 V and 0.17 V above vref, and srn can come down only at 90 pA. The NMOS servo then sat at its lower rail with vgn at its lowest level for more than 1 ms. At ff_hot the kick was 75 mV and the loop overshot instead: vgn reached 0.655 V at 250 us against 0.545 V at the operating point, so the NMOS pseudo-resistors conducted far more than designed, the high-pass corner rose for the length of the window and the step drooped.

So the passing figures at tt and ss_cold came from a servo stuck at a rail, and the miss at ff_hot from an overshoot. Four attempts, each run as ``signoff sim signoff/arela.toml wake --corner tt,ss_cold,ff_hot --samples 2`` on the extracted preamplifier after ``make layout`` and ``signoff extract``, 2026-12-24 (step error in dB, samples 1 and 2):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change
     - tt
     - ss_cold
     - ff_hot
     - kept
   * - none (9734a5d, 40 samples of the clean-clone run)
     - 0.02 to 0.37
     - 0.005 to 0.27
     - 0.49 to 1.22
     -
   * - 1: replica drain on vdd, power-down switch removed
     - 0.69, 1.26
     - 1.29, 1.94
     - 0.69, 0.77
     - yes
   * - 2: as 1, and vgp parked at vref in power-down instead of vdd
     - 1.34, 1.99
     - not run
     - 1.19, 1.46
     - no
   * - 3: as 1, and srn and srp routed with two spare tracks on each side
     - 0.49, 0.62
     - 0.63, 0.66
     - 0.17, 0.41
     - yes
   * - 4: as 3, and follower currents four times larger (40 nA)
     - 15.3, 16.1
     - 12.2, 14.4
     - 7.3, 6.1
     - no

Attempt 1 takes away the kick. The power-down current stays at 28.4 nA at ff_hot (power bench, schematic), because in power-down the off eight-device stack under srn already stops the replica's current; the switch dated from a sink that no longer exists. Without the kick the NMOS servo no longer sits at its rail, and its slew now crosses the window at tt and ss_cold. Attempt 2 brings vgp to its final level sooner, and the PMOS pseudo-resistors overshoot into the window. Attempt 3 halves the replica sources' wiring (486 fF to 239 fF on srn, 476 fF to 232 fF on srp) and gives the smallest worst case of the four. Attempt 4 makes the gate lines follow their servos closely, and both loops then overshoot inside the window with the pseudo-resistors far on.

Attempts 1 and 3 are kept, as they remove a layout-borne kick and half of a GOhm node's wiring, not because of the window. Over 40 samples at each corner (``signoff run signoff/arela.toml --only spec`` on the cells of f44245f, 2026-12-24, and the same figures in the clean-clone sign-off run of f44245f) attempt 3 gives 0.48 to 0.98 dB at tt, 0.63 to 1.15 dB at ss_cold (9 of 40 above 1 dB) and 0.17 to 0.77 dB at ff_hot. Its worst case, 1.15 dB, is below the 1.22 dB of 9734a5d, but more samples miss, now at ss_cold, so the row stays in signoff/pending. The wake bench now prints gate_n_err_mv and gate_p_err_mv, the gate lines at 250 us against their enabled operating point. In the same run they are 35 to 86 mV and 187 to 524 mV over the three corners: the bias has not settled in the window at any corner, which the next section takes up.

Settling of the pseudo-resistor bias after wake-up
--------------------------------------------------

The hand runs above, extended to 1 ms with attempt 3, show the gate-line bias settling about 1 ms after the enable edge at tt, ss_cold and ff_hot. The PMOS servo winds up: op runs to vss while vgp is still slewing down at 10 nA, and vgp then overshoots 0.2 to 0.3 V below its operating point between 400 and 600 us. The PMOS pseudo-resistors conduct hard for that time, and the output loses the 100 uV step: out goes from about -80 mV to -10 mV against vref between 400 and 600 us at all three corners. On 9734a5d the same happens at ff_hot (out from -65 mV to -9 mV between 500 and 600 us). At tt and ss_cold its 0.6 ms runs ended with the NMOS servo still at its rail and vgp still moving (0.28 V at tt against 0.39 V at the operating point, 0.58 V at ss_cold against 0.25 V), so the bias had not settled there either. The rows look only at 150 and 250 us and do not see it.

The limit is the replica current. Each replica source node settles with C times n UT over 90 pA: about 45 us with the schematic's 0.1 pF and 100 to 300 us with the extracted wiring. A stable servo around it has to be slower than that, so from a cold power-down the bias cannot settle within 150 us in this form, and faster slewing (attempt 4) only moves the overshoot into the window. Remedies need a change to the plan: keep the pseudo-resistor bias alive in power-down (its servos, followers, replicas and divider draw about 35 nA, but they are mirrored from the 100 nA of ipr, which the bias block stops in power-down, so this needs a scaled reference within the 100 nA limit), or a replica at a larger current that still tracks the pseudo-resistor over the corners. Neither was made in this landing. The finding stands in signoff/pending and in the design review (second landing, W1).

Pseudo-resistor bias inside the settle phase
--------------------------------------------

The gate lines now settle within the settle phase. Each replica is 480 of the pseudo-resistor's own 1u/46u units at 0.72 nA (1.5 pA a unit), its servo is compensated at its output, and each gate line is driven by a follower at about 0.5 uA.

- The replica keeps the pseudo-resistor's finger as well as its length. A single 10u/46u NMOS finger carried 32, 47 and 11 times a 1u/46u one at tt, ss_cold and ff_hot (the unit's current near 1.9 pA, scratch DC sweep of the kit's models), where ten 1 um fingers carry 10.00 times at every corner. So the replica is 480 unit fingers and not 48 wide ones.
- The replica's source carries about 0.3 pF of its own diffusion at 0.9 nA (0.31 pF for the NMOS, 0.36 pF for the PMOS, from a scratch .ac of the device alone), not the 30 to 100 fF that the plan assumed. Its pole, I/(C UT), sits near 13 kHz with the wiring, and it is the loop's second pole. Each servo is compensated by 2.65 pF at its output and crosses over at 12.6 to 14 kHz with 68 to 78 degrees of phase margin (loop bench on the schematic, three corners).
- The gate lines carry 29 pF (vgn) and 39 pF (vgp) of replica gate. They start from their power-down levels (vgn near vss, vgp at vdd), which is the direction in which each follower only sources its bias current, so the followers run at about 0.5 uA from short mirrors behind minimum-length switches. Without the switches the 50 um wide mirrors leaked 380 nA at ff_hot in power-down.
- The servo outputs start from vss (servo_n) and vref (servo_p), on the side of their final level from which the follower drives hard.
- The replica currents come from five 1.43u/10u units in series off ipr. The NMOS sink mirrors one such unit into five 0.3u/60u units in series. With 1u/10u NMOS units the sink was 20 % high at ff_hot, because the diode sat at 60 mV of VGS, and with 0.3u/60u units the two replica currents agree within 1 % at every corner. The first sink, a stack of 1u/20u units off a 1 nA diode with 160 um2 of gate, added a 45 us tail to the settling.

Attempts on a scratch bench of the bias section alone (ideal ipr, the pseudo-resistors as loads, 100 fF of wiring on each replica source), with the gate lines' error at 150 us after the enable edge:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - vgn error (mV)
     - vgp error (mV)
   * - replicas of 480 units, servo tails 20 nA with 4u/4u NMOS loads, followers at 0.2 uA (NMOS) and 0.1 uA (PMOS)
     - 0.1 to 0.9
     - 410 to 620
   * - followers at 0.5 uA and 1 uA, servo_p parked at vref, 0.5u/20u NMOS loads
     - 0.8 to 2.0
     - 0.1 to 0.2
   * - replica sink from a 5 nA diode instead of a 1 nA one
     - under 0.01
     - 0.1 to 0.2
   * - no lead resistor in series with the compensation capacitor
     - under 0.1
     - under 0.2

The 4u/4u NMOS loads of the first try sat at 11 mV of VGS at ff_hot, where they no longer mirror, and the servo was 58 mV off. The loads are 0.5u/40u. A 2 um long clamp on servo_n leaked 1.2 nA into the 10 nA branch at ff_hot (4 mV of servo offset). A stack of two long clamps leaked less, but the operating point of wake sample 1 at ss_cold failed with it on the schematic and converged once the stack was a single 0.15u/20u device, so the floating middle node of the stack was the cause.

On the schematic of the channel (``signoff sim signoff/arela.toml BENCH --corner tt,ss_cold,ff_hot --schematic``, two wake samples a corner), the gate lines are within 0.15 mV of their operating point at 150 us, the wake step error is 0.003 to 0.19 dB, the high-pass corner is 44.5, 44.7 and 59.4 Hz at 0.75 nA, and the power-down current is 57.9 nA at ff_hot against 28 nA before. The replica current was then lowered to 0.72 nA, which put the block bench's high-pass corner (preamp_ac) at 44.3 to 60.2 Hz over the corners and crossings before the change. The extracted figures are in the results.

Power-down transients on the extracted replicas
-----------------------------------------------

The first clean-clone run with the wide replicas (commit b78c073) was stopped unfinished. The power bench's transients had run for 24 minutes at all three corners when the run was stopped, and wake samples took about 2.5 minutes each with eight runs sharing the cores. Magic writes every finger of a device as an instance of its own, so the extracted preamplifier held 960 replica fingers and 1,134 MOS instances in all, against 593 before. A copy of the power deck at tt, cut to its first 2 us of power-down, had not finished after 10 minutes with the extracted netlist, and neither with rshunt=1e15, with abstol 1e-13 or with gmin 1e-15 (2.5 minutes each). The same deck with the schematic took 3 s, and with the extracted netlist in which only the replica fingers were joined into one instance each it took 7 s for the same 59 time points.

The channel benches now simulate Magic's extraction with the fingers of each device merged: ``make extracted`` runs ``signoff extract signoff/arela_preamp.toml`` and layout/merge_fingers.py, which joins instances of one model with the same gate, bulk, length and finger width and the same two diffusion nets in either order, and sums their widths, finger counts and junction areas and perimeters. The wiring capacitors are kept as extracted. signoff/arela.toml names the merged netlist as the preamplifier's extraction. The drawn block's own configuration (signoff/arela_preamp.toml) still simulates Magic's netlist as it is. In a mismatch sample a merged device gets one draw for its whole area in place of one draw a finger, which is the same spread for the device. With it the power bench at tt took 10 s and gave 5.93 nA and 10.51 uW, and two wake samples at each corner took 56 s in all on six cores (``signoff sim signoff/arela.toml BENCH --corner ...``, extracted).

Wake window steps
-----------------

The wake window bench first stepped the input by 100 uV four times in the same direction. In the clean-clone run of commit 90ccf3e, the first with the new bias to finish, the steps read 0.16 to 0.36 dB low at 150 us and 0.89 to 0.97 dB low at 1 ms, growing with each step at every corner, while the gate lines had settled to within 1 mV. The earlier steps were still recovering through the 43 to 59 Hz high-pass corner during each 100 us window (about 2.5 mV of drift for each 96 mV step still on the output), and by 1 ms out sat about 380 mV from vref, near the swing needed at ss_cold. The steps now alternate in sign (up at 150 and 700 us, down at 400 and 1000 us), so that the input returns to zero, and each step is compared with its own sign. The same circuit then gives 0.16 to 0.35 dB for the worst step at the three corners (``signoff sim signoff/arela.toml wake_window --corner tt,ss_cold,ff_hot``, extracted), the step at 150 us being the worst, as the wake row's own 0.35 dB droop allowance predicts.

Operating points with the new bias
----------------------------------

- In the clean-clone run of commit 90ccf3e, the released state of wake sample 38 at ss_cold fell back to a transient operating point (1 of 120 samples). A copy of its deck converged with a nodeset on the servo outputs (servo_n 0.25 V above vss, servo_p at mid-supply) and did not with itl1 raised to 10000. With that nodeset alone, the clean-clone run of f35415d lost sample 3 at ss_cold instead, in the settle-closed operating point of the noise analysis. The servo outputs are now carried from the settle-closed state into every later operating point, as the gate lines and input nodes are (benches/released_op.inc), and copies of both decks converged. All 40 wake samples at ss_cold then converged (``signoff sim signoff/arela.toml wake --corner ss_cold --samples 40``, extracted, 7 min on seven cores). gminfactor 2 in place of 3 also saved sample 3, and was not kept, because it changes the path of every operating point. ngspice refuses a .nodeset line whose missing node has an expression for its value, so the loop deck breaks the servo loops inside its own channel subcircuit, where the nets keep the names xdut.servo_n and xdut.servo_p.
- The start deck ran at the default abstol of 1e-15 and took 15 min at ss_cold with the wide replicas in the same run. It now runs at 1e-13, as the other transient decks do. A copy of the ss_cold deck gave 70.05 us at 1e-13 and 69.89 us at 1e-12, in 62 s and 15 s.

Two-step release
----------------

The product now releases the inverting side in two steps. When settle falls, the settle switches open and a late path across each side's feedback network (24 MOhm of rhigh in series with a complementary switch pair and its dummies) stays closed. On the inverting side the late path keeps the OTA's loop closed at DC, so the inverting node follows the non-inverting one and the first step's charge leaves through it with r_late Cf (about 10 us). The late paths open about 20 us later, driven by a timer inside the preamplifier. ramp is held at vss while the settle switches are closed and climbs at 20 nA (four 5 nA units mirrored from ipr) on the 0.42 pF of XCT and its wiring, and the late phase ends when ramp crosses the threshold of a long-channel inverter. The last release is printed by the wake bench (late_release_us) and held to 140 us after the enable edge by the project's row wake_release.

What is frozen at the last release is the charge on each input node, on Cin and Cf together. The wake bench and the block bench (benches/blocks/preamp_release.sp, ``signoff sim benches/blocks/preamp.toml preamp_release --corner CORNER``) take it from .noise with the settle switches open and the late paths held closed by a 1 kOhm bench resistor from ramp to vss, which is an estimate from .noise. The block bench gives 10.70 mVrms at tt and 13.67 mVrms at ff_hot at the channel's output (schematic, the gain stage taken as 10), and the wake bench on the extracted preamplifier 10.62 to 10.93 mVrms at tt and 13.48 to 13.86 mVrms at ff_hot over 40 samples each (clean-clone sign-off run of 2ffe736). The abrupt release of the last landing gave 19.0 to 25.8 mVrms. At ff_hot the input pair gives 62 % of the term (flicker 26 %, channel noise 25 %, gate shot noise 11 %), the folding sinks 15 %, the mirror 10 % and the electrodes' 10 kOhm 8 % (per-device .noise of the wake bench's release state, schematic, 50 Hz to 10 MHz).

Failures met on the way, each on the schematic unless noted:

- A late path on the inverting side alone moved out by 57 mV at the released operating point (wake bench, tt, no mismatch). About 0.6 pA of the inverting node's current took the new path, through r_late and the off late switch with 50 mV across it, which changed that side's drop by 5.7 mV against the other. The non-inverting side now has the same path, so that the two input nodes see the same leakage, wiring and injection, and the same baseline error is 0.28 mV.
- The first release term took only the charge on Cin, as the abrupt release's did, and gave 16.5 mVrms at tt, flat up to about 30 kHz. With the late path closed the charge on Cf moves too, and only the sum on the node is frozen. Taking Cin and Cf together (Cf/Cin from the unit counts) gives 10.6 mVrms, with the corner of r_late Cf near 16.5 kHz.
- On the first drawn layout the late phase ended at 138 us instead of 121 us, because ramp carries about 0.3 pF of wiring. The ramp current was doubled (layout section above).
- The first drawn layout gave 66.4 dB of common-mode rejection at tt, from unequal routing of the two late switch ends, which follow the input nodes through 24 MOhm. They are now routed as a pair (layout section above).

Breakdown of the measured part
------------------------------

``make breakdown`` (benches/breakdown.py) runs the wake bench over 40 mismatch samples of one corner on the schematic, and solves each sample's settle-closed and released operating points again. A wake-up restores the settle-closed state, so their difference at out is the part of the measured error that the operating point explains. It then shifts the gate of each device of the preamplifier by plus and minus its threshold sigma (the kit's delvto mismatch parameters over the drawn area) on the nominal circuit and takes half the change of that difference as the device's one-sigma share. Width, length and mobility mismatch are left out. At ff_hot (build/breakdown of commit c25b7ba, schematic):

.. list-table::
   :header-rows: 1

   * - Part, mV at out
     - One sigma
   * - measured over 40 samples (wake bench, standard deviation)
     - 32.7 (worst 75.1)
   * - operating points over the same samples
     - 32.7 (worst 73.3)
   * - transient rest: injection, gate lines, drift
     - 0.24 (mean 1.75, worst 2.27)
   * - input pair (offset and gate current)
     - 9.7
   * - rest of the OTA (folding sinks 10.7 each)
     - 15.5
   * - pseudo-resistors (the PMOS 10.6 each)
     - 15.0
   * - settle and late switches (the PMOS dummies 12.7 to 14.6 each)
     - 28.4
   * - gate-line bias (replicas and servo inputs)
     - 1.3
   * - all devices, root sum of squares
     - 37.0

The devices' shares add up to 37.0 mV against the 32.7 mV spread of the samples. The operating points explain the measured error to within 2.3 mV in every sample, so injection and the gate lines are small, and the resistance mismatch of the pseudo-resistors, which the plan took as the main part, is not. The spread comes from one mechanism. Every device above moves the inverting node's level against the gate lines, which are common to both sides: the OTA's offset directly, the PMOS pseudo-resistor's threshold as a level seen by that device, and the PMOS dummies' gate tunnelling as a current into the node. The pseudo-resistors carry the input pair's gate current, 13.5 pA a side at tt, at a drop of 51 to 60 mV, and at that drop the inverting side's current is carried mainly by its PMOS device, whose source is the input node. A level shift changes that device's current, and the drop follows: 33 mV at out for each mV of the PMOS pseudo-resistor's threshold and 40 mV for each mV of the input pair's (the shares over their sigmas above). In weak inversion this slope is of the order of I_g/(g n UT), the gate current over what the corner's conductance g carries across n UT, 3.7 at tt at pre, so it is set by the gate current and the 40 to 60 Hz corner, not by the pseudo-resistors' size.

Attempts on the two-step release
--------------------------------

Each attempt was run on the schematic at tt over 8 mismatch samples (``signoff sim signoff/arela.toml wake --corner tt --schematic --samples 8``) with the release term from the nominal run at tt and ff_hot, on 2026-12-24. The edits were made in the working tree and not committed, and each is described in full. Measured parts marked DC are ten times the drop difference of the released operating point, which the breakdown shows to agree with the transient's within a few mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - release_sigma_mv tt / ff_hot
     - measured part, sd / worst (mV)
   * - D, two-step release, k = 1 (the product)
     - 10.60 / 13.46
     - 29.6 / 52.1
   * - E, D with the OTA's currents doubled (every device of arela_ota but the pair and its bias twice as wide) and r_late 36 MOhm
     - 8.90 / 11.02
     - 39.5 / 69.3 (DC)
   * - F, k = 2: 222 Cin units a side (gain recentred), two Cf units and two feedback networks a side, r_late 18 MOhm, OTA as E
     - 7.68 / 9.31
     - 16.5 / 42.6
   * - G, F with each pseudo-resistor a 2 by 2 stack of the 1u/46u unit
     - as F
     - 14.3 / 28.9
   * - H, E with the NMOS replica's current five times (one sink unit in place of five in series)
     - as E
     - 10.3 / 13.8 (DC)

- E lowers the release term, but the doubled OTA current raises the input pair's gate current from 13.5 to 18.9 pA a side, and the measured part grows with it.
- F meets the release budget (28 mV at three sigma at ff_hot) and halves the measured part, which is still four times its budget at tt. It costs about 0.09 mm2 of array and recentring the gain.
- G shows that the pseudo-resistors' area is not the lever: their share is only part of the spread.
- H puts more of each side's current into the NMOS pseudo-resistor, whose source is pre on the inverting side, and cuts the spread of the drops to about a quarter of E's. It also moves the high-pass corner from 42 Hz to 114 Hz at tt. With the PMOS replica offset by a 2 to 1 servo input pair so that the corner returned to 55 to 58 Hz, the drops grew to 80 mV and the measured part to 26.0 mV sd at tt and 64.0 mV at worst in 8 samples at ff_hot.

The smallest network that meets the budget (three sigma of release at most 30 mV and a measured part of at most 10 mV in the worst sample) does not exist among these. F meets the release part and none meets the measured part, so k stays 1 and the pseudo-resistor stays the 1u/46u unit, and the product keeps D. The input network has since been doubled for the noise row (noise at fast, hot devices with the low supply).

Floor of the wake baseline
--------------------------

With the two-step release the row is the release term plus the measured part.

- The release term is the OTA's input noise below the late path's corner (about 16.5 kHz), three times, times the channel's gain: 3 x 13.7 uVrms x 1000 = 41 mV at ff_hot (13.5 to 13.9 mVrms at out over 40 samples, wake bench, clean-clone sign-off run of 2ffe736), of which the input pair's flicker noise alone is 21 mV. It falls only slowly with a lower corner, because that noise is mainly flicker, and a lower corner needs a longer late phase than the 40 us between the fall of settle and the 140 us bound. A larger input network with the OTA's current scaled (F) brings it to 28 mV.
- The measured part is the slope of the drops against the inverting node's level, about 35 to 40 mV at out for each mV, times the spread of that level from the OTA's offset, the pseudo-resistors' thresholds and the dummies' gate current, about 33 mV sd at ff_hot (make breakdown, schematic, 40 samples; 1.5 to 63.5 mV in the wake bench at ff_hot on the extracted preamplifier, run of 2ffe736). The slope is of the order of I_g/(g n UT), set by the input pair's gate current and the 40 to 60 Hz corner. Meeting 10 mV in the worst of 40 samples needs the spread below about 4 mV sd.

With the input network at twice its size (noise at fast, hot devices with the low supply) the release term is 10.20 to 10.44 mVrms at ff_hot, about 31 mV at three sigma, and the measured part up to 51.0 mV there (clean-clone sign-off run of ef92585).

Remedies outside this architecture: gate lines referred to each side's own input node, so that a level shift does not change the pseudo-resistors' conduction; a smaller gate current (a smaller or thick-oxide input pair, at a cost in noise or headroom); or a higher high-pass corner.

Run time of the late paths' extraction
--------------------------------------

The clean-clone run of c25b7ba, the first with the late paths drawn, took 68 minutes here (the sign-off's spec check alone 3351 s) and 54 minutes in the project's CI, against 17 minutes for 1de5942, and func at ss_cold lost its operating point (ngspice fell back to a transient operating point, which the benches refuse). Wake samples took 84 s on average at tt and 219 s at ss_cold, thd 1020 s at tt. A hand run of ss_cold sample 14 of that run's wake deck, cut to its operating points and transient, read 1530 circuit equations and 15,717 fill-ins in the factored matrix, against 812 and 450 for the same deck on the extraction of 1de5942; its transient took 200 s against 35 s, with about the same number of Newton iterations (65,005 and 54,864). Replacing the 96 rhigh units by plain 500 kOhm resistors, or holding the timer's ramp with a source, each left the fill-in near 14,300.

Magic writes each rhigh unit's body as a net of its own that carries only capacitors (17 fF to vss, 4.8 fF to each neighbouring body, and tens of aF to signal nets), and the extraction ties each to ground through 1e15 Ohm. The kit's rhigh model already carries the body's capacitance at the unit's two ends, so these nets also count it twice. layout/merge_fingers.py now ties each such loose net to the driven net it is most coupled to (vss for all 96, with at most 2.6 % of that capacitance to all other driven nets together): its capacitors to driven nets move onto vss, and those to other loose nets and to vss go. It also joins the late paths' series units into segments of at most 12, each one rhigh of the summed length plus 0.70 um for each joint (the kit model's end resistance at w = 0.5u, tt: R = 2.26 kOhm + 3.241 kOhm/um x l, from an operating point of single units), and moves a removed joint's capacitors to the nearer end of its segment. In 200 mismatch draws at tt a 12-unit segment spread 0.175 % in resistance, against 0.202 % for twelve units drawn apart, so the late path's resistance spreads about 13 % less than drawn.

The two steps were run apart on hand copies of the decks (2026-12-24, local extraction of the same layout):

- Wake deck of ss_cold sample 14 cut to its operating points and transient: 236 s as extracted, 56 s with the tie alone (2134 fill-ins), 48 s with both (906 equations, 546 fill-ins).
- A nominal wake-up at ss_cold (the whole wake deck, no mismatch): 179 s as extracted, 95 s with the tie alone, 148 s with the segments alone and 59 s with both. The tie alone moved late_fall by 2 ns and out at 150 us and 250 us by 0.002 and 0.011 mV, and the segments alone by 1 ns, 0.17 and 0.27 mV. Both together moved them by -176 ns, -1.3 mV and -3.3 mV, with the same devices and the same capacitance on every driven net as the segments alone, apart from the loose nets' capacitance to vss. Segments of 6 units gave the same as those of 12. The cause of that difference was not found, so the channel benches' wake figures may differ by up to about 3 mV at out from a simulation of Magic's netlist as written, against the 50 mV row.
- Operating points: with the tie alone, the power deck at ss_cold lost its operating point, with 'singular matrix' on the joints between units during gmin stepping; with the segments, alone or with the tie, it converged. func at ss_cold converged with the tie alone and with both.
- thd at tt stopped at the late phase's edge (128 us) with 'timestep too small' on vss, with the tie alone and with both, where the netlist as extracted had passed slowly. The same deck passed with abstol 1e-12 (11 s for 200 us), with a 1 us time step (50 s) and with vss tied to the simulator's ground through 1 mOhm in place of the harness's 1 Ohm (8 s). With 1 mOhm the power deck's power-down transient did not end in 23 minutes, so the harness keeps 1 Ohm. A first clean-clone run of e1da697, with thd at abstol 1e-12, then lost func at tt and ff_hot at the same edge and start at ss_cold during the supply ramp, each on vss. The harness now holds vss with 1 nF to the simulator's ground beside the 1 Ohm (open at an operating point), and with it those three decks passed at abstol 1e-13 (func at tt 59.84 dB, start at ss_cold 69.2 us, thd at tt past the edge).
- Keeping the loose nets and moving only their side-by-side capacitors to vss left the run time as it was (thd at tt, 274 s for its first 200 us against 281 s).

Run times with both steps and the 1 nF are those of the sign-off run in the README. signoff/arela_preamp.toml still simulates Magic's netlist as it is.

Noise margin with the late paths
--------------------------------

The noise row at ff_hot reads 9.996 uVrms against 10 in the clean-clone sign-off run of 2ffe736 (extracted preamplifier), against 9.67 uVrms in that of 1de5942, before the late paths. In that run's per-generator totals (noise bench, ff_hot, 10 Hz to 10 kHz at out), the devices on the late paths' nets and the timer (the eight rhigh segments, the late switches, their dummies and the timer's transistors) give 1.41 of the 9.90 mVrms at out, which is about 0.10 mVrms of the total in quadrature; the eight rhigh segments alone give 1.07 mVrms. After release each rhigh chain hangs on its input node behind an open switch, so its thermal noise can reach the node only through the chain's own capacitance; that path was not checked on its own. The rest of the rise was not traced. A late switch at the input end of each path would take the chain off the node after release, at the price of a switch on gn and gp that opens after the settle switches (design review, X5); it was not built.

Noise at fast, hot devices with the low supply
----------------------------------------------

The noise row read 9.996 uVrms at ff_hot and 10.12 uVrms at ff_hot with the supply at 1.08 V, against 10 (``signoff sim signoff/arela.toml noise --corner ff_hot --at vdd=1.08``, extracted preamplifier, design of 0f8caf3). That crossing lies inside the specification's ranges and outside the three corners, so the project's own row noise_low_supply now runs the noise bench there.

Per-generator totals at out at the crossing, in mVrms (noise bench, extracted, 10 Hz to 10 kHz; before on 0f8caf3, after on the clean-clone sign-off run of ef92585):

.. list-table::
   :header-rows: 1

   * - Generators
     - Before
     - After
   * - input pair (flicker, channel, gate shot)
     - 8.09
     - 7.17
   * - PMOS pseudo-resistors
     - 3.78
     - 2.34
   * - folding sinks
     - 2.82
     - 2.27
   * - cascode mirror
     - 2.22
     - 1.61
   * - settle switches, late switches and their dummies
     - 1.63
     - 1.00
   * - late paths' rhigh
     - 1.06
     - 0.32
   * - NMOS pseudo-resistors
     - 0.65
     - 0.47
   * - electrodes (taken out of the row)
     - 1.57
     - 1.58
   * - total at out
     - 9.97
     - 8.28

The input pair's gate current and the pseudo-resistors that carry it are current noise at the input nodes. Before the change they gave about a quarter of the output noise power (the pair's igs and igd terms, 3.39 mVrms, and the pseudo-resistors). From 1.32 to 1.08 V each PMOS pseudo-resistor rose from 2.23 to 2.67 mVrms at out, its channel noise from 2.00 to 2.34 and its correlated induced-gate term from 0.87 to 1.21 (same bench, ff_hot at both supplies), while the input pair fell slightly. Current noise refers to the input through Cin, so the lever is the size of the input network.

Attempts, on the schematic at ff_hot with 1.08 V (``--schematic``), each an edit of the working tree, with the preamplifier's closed-loop bandwidth from its block bench (``signoff sim benches/blocks/preamp.toml preamp_ac``) at tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1

   * - Case
     - Noise (uVrms)
     - Bandwidth (kHz)
   * - as landed
     - 10.39
     - 76.2, 74.3, 75.1
   * - input pair 36u/4u, the same area
     - 11.60
     - not run
   * - input pair 108u/1.33u in 12 fingers, the same area
     - 10.39
     - not run
   * - 222 Cin units, two Cf units and two feedback networks a side, OTA as landed
     - 8.73
     - 40.7, 39.7, 40.5
   * - the same with the tail at 3 uA and the folding sinks at 2 uA (kept)
     - 8.31
     - 53.9, 52.0, 54.4

The longer pair raised its gate current and lost gm, and the wider one changed nothing, so the pair's area and shape are not the lever. Twice the network halves the current noise referred to the input, and the tail current keeps the preamplifier's bandwidth above the 40 kHz that leaves the low-pass corner to the gain stage, because two Cf units load pre with about 0.8 pF. The late paths are 24 units (12 MOhm), so that r_late Cf stays.

On the extracted preamplifier (clean-clone sign-off run of ef92585) the noise is 7.44 to 8.23 uVrms over the corners and 8.30 uVrms at ff_hot with 1.08 V. The other rows moved as follows against the clean-clone sign-off run of 2ffe736:

- wake_baseline 22.2 to 82.0 mV, 9 of 120 samples over (was 27.7 to 104.7 mV, 40 over). Release term 8.40 to 8.60 mVrms at tt, 7.34 to 7.51 at ss_cold and 10.20 to 10.44 at ff_hot (was 10.62 to 13.86 at tt and ff_hot). Measured part 0.14 to 36.4 mV at tt, 0.04 to 14.9 at ss_cold and 0.84 to 51.0 at ff_hot.
- start-up 79.1 to 116.3 us (was 69.2 to 93.8 us). The OTA slews the inverting input's 89 pF through the settle switches at the folding sinks' current, and the gain stage settles after pre reaches vref.
- active power 12.08 uW (10.51), power-down 62.4 nA at ff_hot (60.5), cmrr 77.8 to 80.0 dB (80.1 to 82.9), the last release 122.6 to 126.1 us after the enable edge (118.1 to 121.1), gain 59.73 to 59.86 dB.
- The preamplifier is 420 um by 1072 um (was 420 um by 826 um).

The sinks are drawn in four 3 um fingers. As eight 1.5 um fingers, the bias diode's unit, their row was 491 um wide, and drawn as two halves crossed over two rows (fdd7d03) they lost three runs of the clean-clone sign-off at ss_cold (next paragraph). The 3 um fingers carry 2.16 uA at tt, so the cascodes run at 0.67 uA instead of 0.5 uA (operating point of the noise deck, schematic).

Operating points and transients became harder to reach:

- The first full run of the change lost wake sample 4 at ss_cold to a transient operating point in the released state. The released state is now reached from a held state, with the late paths closed by a 1 kOhm bench resistor from the timer's ramp to vss (benches/released_op.inc). The next run lost samples 22, 32 and 33 at ss_cold, each in a different operating point.
- With gmin at 1e-14 S instead of ngspice's 1e-12 S, hand copies of those four decks converged with the held state, and the full run converged in every bench and sample. The same gmin on the design of 0f8caf3 gave a wake_baseline of 27.1 to 103.8 mV (42 over) against 27.7 to 104.7 mV with the default, so it moves the figures little.
- On the layout of fdd7d03, func and thd at ss_cold stopped with 'timestep too small' at the timer's ramp as the late paths opened, and wake sample 25 at ss_cold fell back in the held state, where ngspice's debug output showed the ramp node going to nan during Newton. The operating points alone, run over the 40 samples of ss_cold on that layout, failed in 1 (gmin 1e-14 with the held state), 2 (without it), 3 (default gmin with it) and 2 (default gmin without it) samples. rshunt at 1e13 Ohm converged the five hardest decks but moved the drops by 0.8 mV, and was not kept.
- The ramp couples 115 fF to lateb and 117 fF to s in the present extraction (67 fF and 68 fF before). It was not changed.

The released state and the timer's ramp remain the weak points of the benches' numerics: a change of the layout or of a bench can lose a few runs of the sign-off, which then stop it rather than pass.
