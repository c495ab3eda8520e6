ARELA neural recording channel
==============================

ARELA is a duty-cycled recording channel for one electrode pair of a multielectrode sensor chip. It is a hard macro on IHP SG13G2 built from sg13_lv devices, with 60 dB of midband gain, a low-pass corner trimmed to 7.5 kHz in production and a wake-up from power-down in 150 us. It records extracellular potentials of microvolts to millivolts.

A capacitively coupled preamplifier gives 40 dB and a non-inverting gain stage another 20 dB. The preamplifier's feedback pseudo-resistors set a high-pass corner of some tens of hertz, and a complementary settle switch across each of them resets the input nodes at every wake-up, so the channel records 150 us after enable instead of seconds later. Replica servos set the pseudo-resistors' gate bias, and it settles inside the settle phase (see Wake-up). The gain stage's bandwidth is the low-pass corner. It follows the bias current of a 5-bit trim DAC.

Block diagram
-------------

::

               Re 10k     Ce 1n               Cin 89p         Cf 2 x 400f, pseudo-R, settle switch
   recording ──/\/\──┬──────||──────┬── inp ──||── gn ──┬──────────||──────────┐
   electrode         └──── 10G ─────┘                   └──(−)┐                │
                                                              OTA ─────────────┴── pre ──(+)┐
                                                        ┌──(+)┘                       gain stage ×10 ── out ── 1 pF
   reference ──/\/\──┬──────||──────┬── inr ──||── gp ──┴──||── vref                  (−)┘  R1 to vref, R2 = 9 R1
   electrode         └──── 10G ─────┘             Cf, pseudo-R, settle switch
   (to vss)

   iref ───▶ bias: mirror ─────┬── ipre ──▶ OTA
   en ─────▶ enable inverter   ├── ipr ───▶ pseudo-resistor replicas
   t4..t0 ─▶ 5-bit trim DAC ───┴── igain ─▶ gain stage, first-stage tail

The channel inverts the recording electrode. Its gain is (Cin/Cf)(v_inr − v_inp) in the preamplifier, times ten in the gain stage.

Pins
----

The pins are those of arela_channel (cells/arela_channel.sp).

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Use
   * - inp
     - in
     - recording electrode, capacitively coupled
   * - inr
     - in
     - reference electrode, capacitively coupled
   * - out
     - out
     - vref plus the amplified signal, drives 1 pF
   * - vref
     - in
     - mid-supply reference, vdd/2 through 1 kOhm (see Electrode)
   * - iref
     - in
     - 1.0 uA reference current sunk into the channel, switched off together with en
   * - en
     - in
     - high enables the channel, low is power-down
   * - settle
     - in
     - high closes the settle switches
   * - t0 to t4
     - in
     - trim code, t4 is the MSB, static while recording
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

The channel runs from 1.08 to 1.32 V and from 0 to 70 C. Sign-off holds every row at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 70 C
     - bcs

The wake rows are also run over 40 fixed-seed mismatch samples at each corner, and the high-pass row is taken at 70 C at each corner.

Electrical characteristics
--------------------------

The table and the plots below were made by ``make datasheet`` from the clean-clone sign-off run of commit ef92585 (2026-12-25), whose folder the table and the plots call build/signoff/arela. The noise row holds at the corners and also at ff_hot with the supply at 1.08 V, a crossing of the operating ranges that the project's own row noise_low_supply runs.

.. include:: electrical.rst

The plots below are made by ``make datasheet`` from the same run folder as the table, and each names its run at its foot.

.. figure:: datasheet_gain.png

   Gain from the recording electrode's source to out at code 16, at the three corners (ac bench).

.. figure:: datasheet_noise.png

   Input-referred noise density at code 16 (noise bench). The output density is divided by the gain from the electrode's source. The electrode resistors' own noise is included here, while the noise row takes it out.

.. figure:: datasheet_trim.png

   Low-pass corner at code 16 (ac bench) and after the production trim at each corner's own conditions (trim bench).

.. figure:: datasheet_wake.png

   Output through a wake-up at 0 us and a 100 uV input step at 150 us, one mismatch sample at each corner (wake bench). The settle switches open at 100 us and the late paths about 24 us later, each with a small step at out. The lines at 150 us and 250 us are the two instants that the wake rows compare.

.. figure:: datasheet_window.png

   Output through a wake-up at 0 us with 100 uV input steps of alternating sign at 150, 400, 700 and 1000 us, nominal devices at each corner (wake_window bench).

Input impedance
---------------

Each input sees its own Cin, 222 cap_cmim units of 16.3 um square, about 89 pF, which is about 1.8 MOhm at 1 kHz. Both figures are worked from the drawn unit count at the kit's 1.5 fF/um2 and not simulated. The extracted wiring adds about 1.4 pF on each plate (the sum of Magic's wiring capacitors on gn and on inp in the extraction of ef92585). Cin varies with the kit's capacitor corners (plus or minus 10 % between cap_bcs and cap_wcs). Cf is two units of the same array, so the gain does not. After the release each input node also carries its late path, 12 MOhm of rhigh behind an open switch pair.

Electrode
---------

Every figure assumes the electrode of the channel testbench, on each input:

- 10 kOhm in series with 1 nF,
- 10 GOhm of charge-transfer resistance across the 1 nF, which gives the input pin its DC path,
- the reference electrode returned to vss, and 1 pF of load at out,
- vref from vdd/2 through 1 kOhm.

The 1 nF against 89 pF costs about 0.7 dB of gain, and the Cin unit count is chosen with it in place. An electrode of much smaller capacitance lowers the gain further.

The wake-up depends on the vref source. With 10 kOhm in place of 1 kOhm the output is still settling 150 us after the enable edge, and the 100 uV step read from one recording moves with it. In eleven mismatch samples over the three corners its error was 0.03 to 0.63 dB against the .ac gain, and up to 0.45 dB away from the same sample's error with 1 kOhm (wake bench with the source changed, on the circuit of ef92585, outside the sign-off). A twelfth sample, at ss_cold, lost its operating point.

Wake-up
-------

The sequence is that of the wake bench:

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Time after the enable edge
     - Event
   * - before 0
     - en low, iref off. The settle switches are held closed (their gate is a NOR of settle and enb), and pre is parked at vref, so both input nodes rest at vref.
   * - 0
     - en rises (20 ns edge), iref turns on within 1 us, settle rises with en
   * - 0 to 100 us
     - settle high, the OTA follows through the closed switches, and the replica servos bring the pseudo-resistors' gate lines to their operating point
   * - 100 us
     - settle falls and the settle switches open. A late path across each side's feedback network (12 MOhm of rhigh behind a complementary switch pair with dummies) stays closed, so the OTA's loop stays closed at DC and the first step's charge leaves through it in about 10 us. A ramp inside the preamplifier starts to climb at 20 nA.
   * - 122.6 to 126.1 us
     - the ramp crosses an inverter's threshold and the late paths open: the last release. The pseudo-resistors alone hold the input nodes from here (row wake_release, at most 140 us).
   * - 150 us
     - first valid sample: the baseline must be within 50 mV of the enabled operating point
   * - 150 to 250 us
     - a 100 uV input step at 150 us must give, 100 us later, an output step within 1 dB of the .ac gain

The settle input must be pulsed after a power-up, as at every wake-up, because without it the output does not reach its operating point within 150 us. With settle held low through a power-up the input nodes keep what the supply ramp left on them, only the pseudo-resistors restore them, and out was still at 1.06 to 1.19 V, against its operating point of 0.54 to 0.66 V, 390 us after the ramp at the three corners (start bench with settle held low, on the circuit of ef92585, outside the sign-off). The start-up row is measured with settle held high for the first 100 us of the ramp.

Each pseudo-resistor's gate line (vgn, vgp) is set by a replica of 480 of the pseudo-resistor's own 1u/46u units at 0.72 nA, whose source a servo holds at vref, and a follower at about 0.5 uA drives the line's 29 to 39 pF. The lines settle inside the settle phase. Over the 40 mismatch samples at each corner of the clean-clone sign-off run of ef92585 (extracted preamplifier):

- 150 us after the enable edge the gate lines are within 0.12 to 0.74 mV of their enabled operating point (wake.gate_err_mv, the project's own row wake_bias, at most 5 mV).
- The last release comes 122.6 to 126.1 us after the enable edge (wake.late_release_us, the project's own row wake_release, at most 140 us).
- The 100 uV step at 150 us reaches out within 0.005 to 0.55 dB of the .ac gain (row wake_step).
- One nominal wake-up at each corner with steps of alternating sign at 150, 400, 700 and 1000 us keeps every step within 0.17 to 0.26 dB of the .ac gain (wake_window bench, the project's own row wake_window).
- Each replica servo loop crosses over at 10.9 to 12.4 kHz with 59.7 to 70.5 degrees of phase margin (loop bench, the project's own row stability_servo).

What the last release freezes is the charge on each input node, on Cin and Cf together, and the channel's gain of 1000 carries it to out. Because the late path holds the inverting node to the OTA's output through 12 MOhm until then, only the OTA's noise below the path's corner (about 16.5 kHz with Cf) is frozen, where the abrupt release of the earlier landing froze the follower's wide-band noise. ngspice's devices are silent in transient, so the wake bench estimates this term from a .noise run in the state just before the last release (settle switches open, late paths held closed) and adds three sigma of it to the measured baseline error. It is an estimate from .noise and not a transient result. The bench prints it as wake.release_sigma_mv, and the measured part as wake.baseline_det_mv:

- Release term: 8.40 to 8.60 mVrms at out at tt, 7.34 to 7.51 mVrms at ss_cold and 10.20 to 10.44 mVrms at ff_hot, 40 mismatch samples each (wake bench, the clean-clone sign-off run of ef92585, extracted preamplifier).
- Measured part: 0.14 to 36.4 mV at tt, 0.04 to 14.9 mV at ss_cold and 0.84 to 51.0 mV at ff_hot (same run). It comes from the spread of the inverting node's level from the OTA's offset, the pseudo-resistors' thresholds and the dummies' gate current, times the slope of the pseudo-resistors' drops against that level (design notes, breakdown of the measured part).

The row wake_baseline (the measured part plus three times the release term, at most 50 mV) is missed: 22.2 to 82.0 mV over the 120 samples, 9 of them over. See Rows not met.

Production trim
---------------

The trim (trim/search.py) sets the five DAC bits by a binary search, MSB first, at the part's own supply and temperature.

#. Start from code 0.
#. For each bit from t4 down to t0, set it on top of the bits kept so far and measure the gain at 7.5 kHz and at 1 kHz.
#. Keep the bit if the ratio of the two is below 1/sqrt(2), because the corner is then below 7.5 kHz and the current must rise. Otherwise clear it.
#. After five steps, measure the response of the chosen code from 1 kHz to 100 kHz and report its -3 dB corner against the 1 kHz gain.

The DAC adds two units per LSB to 31 fixed units, so the gain stage's current runs from 0.49 to 1.48 times its value at code 16. The trim bench also trims at 27 C and reports the drift of that code to the corner's temperature (row lpf_drift).

Model
-----

model/arela_channel.va is a continuous-time Verilog-A model of the whole channel with the pins above, compiled by OpenVAF. It covers the electrode divider, the preamplifier's gain, high-pass and bandwidth with the settle switches, the gain stage and its low-pass corner as a function of the trim code, soft output limits, the supply current and the noise of the OTA and the pseudo-resistors. Its parameters are fitted from block benches that the model bench runs at the same corner. It holds no gate leakage, pseudo-resistor drop or charge injection, so it says nothing about the wake baseline. The model row (model_lpf) compares its trimmed corner with the transistors' at their code. The model is described in full in the channel model note.

Layout
------

The preamplifier (arela_preamp) is drawn with the kit's PCells and its bounding box is 420 um by 1072 um, 450,580 um2 in signoff's figure. The Cin and Cf arrays take the lower part, a common-centroid grid of cap_cmim units with a ring of dummies, and the transistor rows sit above them with the common-centroid input pair at the bottom. Each side's two Cf units are stacked at the top of its innermost column of the array, with their bottom plates joined. Each pseudo-resistor replica is a dense block of 60 stacked 8-finger pieces of the pseudo-resistor's 1u/46u unit. A row above the feedback rows holds the two late paths, each a serpentine of 24 straight rhigh units (12 MOhm), the gp one the mirror image of the gn one. gn and gp are routed alike, each beside the other between vss shields, and so are the late paths' switch ends, so that the common-mode rejection at 1 kHz is 77.8 to 80.0 dB with the extracted layout (row cmrr, clean-clone sign-off run of ef92585). The gain stage and the bias block are not drawn yet, and are simulated as schematics with estimated wire loads.

.. figure:: arela_preamp_layout.png
   :width: 60 %

   arela_preamp as drawn by ``make layout`` (layout/arela_preamp.py of commit ef92585).

Rows not met
------------

These rows are not met. Their figures are those of the clean-clone sign-off run of ef92585 (2026-12-25) on the extracted preamplifier, as recorded in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Row
     - Figure
     - Run
   * - wake_baseline
     - 25.6 to 61.9 mV at tt, 22.2 to 36.9 mV at ss_cold and 31.6 to 82.0 mV at ff_hot, 40 samples each (9 of 120 over), against 50 mV. Three times 7.3 to 10.4 mVrms of release noise with the two-step release (an estimate from .noise), plus 0.04 to 51.0 mV measured. Out of reach in this architecture after the attempts recorded on the two-step release (design notes, attempts on the two-step release), with its floor in the design notes (floor of the wake baseline).
     - wake bench, the clean-clone sign-off run of ef92585, extracted
   * - hpf_70c (stretch)
     - 43.8 to 58.4 Hz at 70 C against 1 Hz. Out of reach with thin-oxide input devices and the wake baseline row (design review, R3).
     - ac bench, the clean-clone sign-off run of ef92585, extracted
