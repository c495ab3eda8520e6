Channel model
=============

model/arela_channel.va is a continuous-time Verilog-A model of the whole channel, with the ports of arela_channel. OpenVAF compiles it (``make model`` writes build/model/arela_channel.osdi) and ngspice loads it with ``pre_osdi``. It holds no event construct (cross, timer, transition, idtmod, absdelay), because OpenVAF compiles those without error and simulates them wrongly. It serves records that are too long for the transistors and the model row of the specification (section Acceptance rows), and its figures are never taken for the transistors' own.

Ports
-----

=========================  =========  ==================================================================
port                       kind       use in the model
=========================  =========  ==================================================================
inp, inr                   analog     outer plates of the two Cin, driven through the electrodes
out                        analog     gain-stage output through 1 kOhm, parked at vref in power-down
vref                       analog     mid-supply reference, taken as the signal ground of both stages
iref                       analog     reference current into 500 kOhm, scales the DAC and the supply
en, settle                 logic      enable and the settle switches, a smooth threshold at vdd/2
t0 to t4                   logic      trim code, a smooth threshold at vdd/2 each
vdd, vss                   supply     supply current drawn from vdd to vss
=========================  =========  ==================================================================

Equations
---------

The model follows the signal path of the channel.

- The electrode divider is the testbench's own Re and Ce against the model's Cin, so it comes out of the circuit rather than the model.
- The preamplifier's ideal output is -Cin/Cf times a first-order high-pass at g/(2 pi Cf), where g is the pseudo-resistor conductance g_pseudo, raised by g_settle while settle is high or en is low. A first-order pole at f_preamp stands for the OTA's own bandwidth.
- The gain stage is an op-amp of DC gain a_open with feedback 1/(1 + R2/R1). Its unity-gain frequency is gbw_ref (I/igain_ref)^gbw_exponent, and I = dac_unit Iref (31 + 2 code) follows the DAC law, so the closed-loop pole and with it the low-pass corner follow the code.
- The output is limited softly at headroom_low above vss and headroom_high below vdd.
- The supply current is i_preamp plus i_gain_fixed plus i_gain_ratio I, scaled by the reference current, and falls to zero in power-down.
- The noise is the OTA's (noise_white + noise_flicker/f, at its input) through the gain 1 + (Cin/Cf) s/(s + g/Cf), plus the pseudo-resistors' (pseudo_white + pseudo_flicker/f, at the preamplifier output) low-passed at g/Cf. The gain stage's noise is left out.

Every internal state with a ddt term is written as a branch to vss. ngspice's .noise drops the reactive part of an OSDI branch to ground, and with such branches the model gave no noise at all (design notes, model noise lost in .noise).

Parameters from the block benches
---------------------------------

The model bench (``python3 model/bench.py``, bench ``model`` of signoff/arela.toml) runs as a command bench at each corner that signoff gives. It lists arela_preamp, arela_gain and arela_bias and simulates them through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in two block decks:

- the preamplifier on the bias block, for its gain at 1 kHz, both -3 dB edges, its input capacitance and its supply current;
- the gain stage on the DAC, for the DAC current at codes 0, 1, 2, 4, 8, 16 and 31, the closed-loop gain, pole and feedback ratio at codes 0 and 31, the supply current and the output swing.

From these the bench fits the parameters. Cf is Cin over the midband gain, once the two first-order edges are solved from the measured ones, and g_pseudo is 2 pi times the high-pass pole times Cf. The DAC unit is a least-squares fit of the seven currents to Iref (31 + 2 code), and the largest departure is printed as dac_fit_err_pct. The gain-stage bandwidth and its exponent come from the closed-loop poles at the two codes. The bench then runs the production trim (trim/search.py) on the transistor channel and on the model, each in the channel testbench, and prints lpf_err_pct, the model's corner at the transistors' code against theirs. Nothing is shared with another bench or cached, and the bench exits non-zero when a simulation fails, when ngspice replaces an operating point by a transient one or when a figure is missing.

The noise terms are fitted only by the model sweep, from a .noise run of the preamplifier between noiseless electrodes, because no row of the specification needs them.

Model row
---------

The figures are those of the model bench in the clean-clone sign-off run of commit ef92585 (2026-12-25). The transistor figures are from the extracted preamplifier with the gain stage and bias block as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors' code
     - Transistors' corner (kHz)
     - Model at that code (kHz)
     - lpf_err_pct
     - Model's own code
     - Model's trimmed corner (kHz)
   * - tt
     - 15
     - 7.3984
     - 7.3564
     - 0.5672
     - 15
     - 7.3564
   * - ss_cold
     - 15
     - 7.3824
     - 7.3489
     - 0.4533
     - 15
     - 7.3489
   * - ff_hot
     - 16
     - 7.3462
     - 7.275
     - 0.9692
     - 17
     - 7.4977

Fitted parameters of the same runs:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - cin_pf
     - 88.331
     - 96.535
     - 79.739
   * - cf_ff
     - 817.52
     - 897.28
     - 737.9
   * - gain_preamp
     - 108.05
     - 107.59
     - 108.06
   * - r_pseudo_gohm
     - 4.281
     - 4.1319
     - 3.7143
   * - f_high_pass_hz
     - 45.476
     - 42.928
     - 58.069
   * - f_preamp_khz
     - 53.882
     - 53.478
     - 52.137
   * - r2_over_r1
     - 8.9815
     - 8.9862
     - 8.9726
   * - a_open
     - 4718.1
     - 7381.4
     - 1837.5
   * - gbw_ref_khz
     - 75.36
     - 75.824
     - 70.977
   * - gbw_exponent
     - 1.0233
     - 1.013
     - 1.0434
   * - dac_unit_na
     - 15.937
     - 15.85
     - 16.095
   * - dac_fit_err_pct
     - 1.4612
     - 1.461
     - 2.1778
   * - headroom_low_v
     - 0.015125
     - 0.013312
     - 0.020643
   * - headroom_high_v
     - 0.014707
     - 0.0092809
     - 0.027941
   * - i_preamp_ua
     - 7.4597
     - 7.4967
     - 7.5258
   * - i_gain_fixed_ua
     - 0.0011137
     - 0.0012497
     - 0.00099613
   * - i_gain_ratio
     - 1.6009
     - 1.598
     - 1.6034

Model sweep
-----------

``make model-sweep`` runs model/sweep.py through ``signoff sim model/sweep.toml sweep`` at tt, ss_cold and ff_hot, one after the other, and leaves its logs under build/model_sweep. It is kept out of CI. At each corner it fits the model as the model bench does, adds the noise fit, and then runs the model alone:

- the low-pass corner at all 32 codes and the model's own trimmed code;
- the gain and the input-referred noise from 0.1 Hz to 100 kHz at code 16, with noiseless electrodes as in the channel's noise figure (written to response.csv);
- a 1 s transient from power-down at code 16, with a 100 uV step 150 us after the enable edge.

The figures below come from the model, fitted to schematic block runs, in one run of ``make model-sweep`` on the tree of commit ef92585 (2026-12-25). Every corner ran to the end with no failed simulation. It took about 3 min in all.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - lpf_khz_c00
     - 3.9333
     - 3.9552
     - 3.7422
   * - lpf_khz_c08
     - 5.7717
     - 5.7813
     - 5.513
   * - lpf_khz_c16
     - 7.6398
     - 7.6283
     - 7.3321
   * - lpf_khz_c24
     - 9.4999
     - 9.46
     - 9.1573
   * - lpf_khz_c31
     - 11.105
     - 11.037
     - 10.742
   * - model_code
     - 15
     - 15
     - 16
   * - lpf_step_min_pct
     - 2.093
     - 2.067
     - 2.143
   * - lpf_step_max_pct
     - 5.74
     - 5.685
     - 5.769
   * - gain_0p1hz_db
     - 7.3071
     - 7.1393
     - 4.6338
   * - noise_0p1hz_nv
     - 2.3455e+05
     - 1.2638e+05
     - 4.298e+05
   * - gain_1hz_db
     - 27.288
     - 27.119
     - 24.618
   * - noise_1hz_nv
     - 14232
     - 9302.7
     - 25253
   * - gain_10hz_db
     - 47.06
     - 46.895
     - 44.493
   * - noise_10hz_nv
     - 1561.5
     - 1243.2
     - 2443.3
   * - gain_100hz_db
     - 59.188
     - 59.085
     - 58.677
   * - noise_100hz_nv
     - 319.86
     - 304.31
     - 376.51
   * - gain_1khz_db
     - 59.835
     - 59.745
     - 59.857
   * - noise_1khz_nv
     - 100.61
     - 98.629
     - 106.73
   * - gain_10khz_db
     - 55.453
     - 55.351
     - 55.235
   * - noise_10khz_nv
     - 47.844
     - 45.409
     - 52.566
   * - gain_100khz_db
     - 31.644
     - 31.223
     - 31.399
   * - noise_100khz_nv
     - 43.514
     - 40.978
     - 48.373
   * - vn_uvrms
     - 7.602
     - 7.278
     - 8.199
   * - noise_white
     - 1.187e-15
     - 9.911e-16
     - 1.56e-15
   * - noise_flicker
     - 7.1e-12
     - 6.917e-12
     - 7.644e-12
   * - pseudo_white
     - 8.335e-10
     - 3.578e-10
     - 1.451e-09
   * - pseudo_flicker
     - 2.074e-10
     - 3.998e-11
     - 3.928e-10
   * - noise_fit_err_pct
     - 5.52
     - 6.1
     - 4.25
   * - wake_150us_mv
     - -2.1224e-09
     - -1.6915e-09
     - 4.744e-10
   * - wake_250us_mv
     - -97.673
     - -96.602
     - -97.204
   * - wake_1ms_mv
     - -79.342
     - -78.364
     - -73.475
   * - wake_10ms_mv
     - -7.057
     - -6.8185
     - -2.6977
   * - wake_100ms_mv
     - -0.0029142
     - -0.0031055
     - -0.0019455
   * - wake_1s_mv
     - -0.0026826
     - -0.0028604
     - -0.0017897
   * - peak_mv
     - 97.82
     - 96.617
     - 97.366
   * - step_err_db
     - -0.03985
     - -0.04479
     - -0.1032
   * - cin_pf
     - 86.721
     - 94.938
     - 78.136
   * - cf_ff
     - 802.3
     - 881.94
     - 722.65
   * - gain_preamp
     - 108.09
     - 107.65
     - 108.13
   * - r_pseudo_gohm
     - 4.6352
     - 4.1786
     - 3.7681
   * - f_high_pass_hz
     - 42.797
     - 43.186
     - 58.448
   * - f_preamp_khz
     - 69.301
     - 67.33
     - 68.772
   * - r2_over_r1
     - 8.9815
     - 8.9862
     - 8.9726
   * - a_open
     - 4718.1
     - 7381.4
     - 1837.5
   * - gbw_ref_khz
     - 75.36
     - 75.824
     - 70.977
   * - gbw_exponent
     - 1.0233
     - 1.013
     - 1.0434
   * - dac_unit_na
     - 15.937
     - 15.85
     - 16.095
   * - dac_fit_err_pct
     - 1.4612
     - 1.461
     - 2.1778
   * - headroom_low_v
     - 0.015125
     - 0.013312
     - 0.020643
   * - headroom_high_v
     - 0.014707
     - 0.0092809
     - 0.027941
   * - i_preamp_ua
     - 7.4602
     - 7.4968
     - 7.528
   * - i_gain_fixed_ua
     - 0.0011137
     - 0.0012497
     - 0.00099614
   * - i_gain_ratio
     - 1.6009
     - 1.598
     - 1.6034

Limits of the model
-------------------

- The model holds no gate leakage, pseudo-resistor drop or charge injection. Its output sits exactly at vref 150 us after the enable edge, so it can say nothing about the wake baseline row, which is judged on the transistors alone.
- The low-pass corner is modelled by the DAC law and one power law of the gain stage's bandwidth. The DAC's own departures from the law (up to 2.2 % at ff_hot) and the code steps of 2.1 % to 5.8 % are therefore smooth in the model.
- The model's input noise from 10 Hz to 10 kHz leaves out the gain stage, and is held only to the preamplifier's .noise, not to a row.
