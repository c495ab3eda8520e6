Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix. Figures are schematic figures of the bench named in the entry.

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
- The replica drew 100 nA in power-down at ff_hot. A PMOS switch on the replica drain cuts it.
- The replica's R times I depends on its VDS, and the PMOS replica read about 40 % high at ff_hot. The finger counts (41 NMOS, 67 PMOS) were set against the simulated high-pass corners instead.

Operating point of the channel
------------------------------

The channel's DC operating point first did not converge in ngspice. ngspice does not report that as an error: after Newton iteration, gmin stepping and source stepping fail it runs a 10 us transient from zero and carries on with its end state as the operating point, so the figures that follow look valid. The benches' post scripts (and the trim bench) now fail any run whose log shows that fallback. These runs were made at tt on the whole channel, each with one change:

- The inner nodes of the pseudo-resistor stacks (four 1u/4u units in series) and of the replica current dividers (twelve units in series) carry pA at GOhm. With them the preamplifier alone converged only with abstol 1e-13, which leaves pre about 5 mV off (50 mV at out). Single long devices let the preamplifier with the bias block converge at abstol 1e-15.
- A PWL source in series with the supply is not scaled by source stepping, which then failed. The testbench now gives every timed source a DC element of its own.
- With the gain stage added the operating point still failed at abstol 1e-12 to 1e-15, with gmin of 1e-13 to 1e-15, gshunt of 1e-15 to 1e-13 S, rshunt of 1e12 to 1e14 Ohm, more gmin or source steps, KLU, other pivot tolerances, two other instance orders, ideal resistors in place of the rhigh network and with the replica servos replaced by fixed gate voltages. It failed even with a gain stage that shared nothing with the rest of the netlist, so the coupling between the blocks was not the cause.
- The cause was the iteration limit of the DC solution. With itl1 = 3000 and gminfactor = 3 (the [spice] options of signoff/arela.toml) dynamic gmin stepping completes at tt, ss_cold and ff_hot, and pre lands within 1 mV of vref (op bench).

The fix is a numerical one and it is fragile. Pseudo-resistors of 1u/120u, or the four-unit stacks with the new options, failed again at tt. The next step is a replica bias whose operating point is well conditioned, checked first on the whole channel.

Pseudo-resistor length
----------------------

A single 1u/16u device conducted 2.9 times more than the four-unit stack of the same W/L, and the high-pass corner rose from 49 Hz (preamp_ac, stack) to 139 Hz (ac bench at tt). At 1u/46u it is 83 Hz at tt and 57 Hz at tt and 70 C (ac bench). The replica is still made of 1u/4u fingers, so the corner no longer tracks the replica exactly. The plan's 40 to 60 Hz window is missed at tt, and the step droop takes about 0.45 dB of the 1 dB wake step allowance.

Release noise
-------------

The wake bench first took the noise between the OTA's two inputs with settle held high. That includes the electrode resistors' noise, which reaches both inputs through Cin up to tens of MHz and is not stored on Cin, and it gave 125 mVrms at out. The bench now takes the voltage across each Cin, the inverting side's minus the non-inverting side's, which is the charge that the release leaves behind. That gives 22 mVrms at out at tt (wake bench, one run).

Slow recovery of the non-inverting input
----------------------------------------

After the settle switches open, the inverting side's drop recovers with R Cf (about 3 ms) and the non-inverting side's with R (Cin + Cf) (about 0.3 s). Between the two, pre moves by up to the inverting side's drop, and out moves ten times as far. In the func run at tt, out falls from 0.650 V to 0.591 V over the 2.16 to 6.16 ms window. In the thd runs the window (17 to 21 ms) sits about 90 mV above vref at tt and 84 mV above it at ss_cold, where the 0.4 V peak then reaches 1.03 V of the 1.08 V supply and THD is 2.9 %. The wake rows only look at 150 us and 250 us, so they do not see it. The two sides need matched recovery, or the non-inverting side must keep its drop through the release.

Budgets at tt
-------------

The plan's budgets were the targets at tt. These are missed (figures from the full sign-off run of this commit, schematic):

- Noise is 7.81 uVrms against 7 uVrms. The input pair's flicker noise sets it (see the first note), and at ff_hot the gate tunnelling shot noise (5.4 uVrms) takes the total to 10.3 uVrms.
- The high-pass corner is 83 Hz against 40 to 60 Hz, because the single-device pseudo-resistor no longer tracks the replica's fingers (see above).
- The wake baseline error is 68 to 109 mV against 25 mV. Three sigma of release noise (22 mVrms) is most of it, as case S1 of the design review predicted.
- The wake step error reaches 0.60 dB against 0.35 dB, mostly the droop of the 83 Hz high-pass corner.

Met at tt: gain 59.81 dB (ac) and 59.83 dB (func), active power 8.74 uW, power-down current 2.7 nA.
