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
