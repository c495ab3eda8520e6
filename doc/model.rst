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

The figures are those of the model bench in the clean-clone sign-off run of commit f44245f (2026-12-24). The transistor figures are from the extracted preamplifier with the gain stage and bias block as schematics.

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
     - 14
     - 7.275
     - 7.1821
     - 1.276
     - 15
     - 7.4172
   * - ss_cold
     - 14
     - 7.2692
     - 7.1839
     - 1.174
     - 15
     - 7.4166
   * - ff_hot
     - 16
     - 7.4557
     - 7.3325
     - 1.652
     - 16
     - 7.3325

Fitted parameters of the same runs:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - cin_pf
     - 42.46
     - 46.564
     - 38.291
   * - cf_ff
     - 418.67
     - 458.47
     - 378.9
   * - gain_preamp
     - 101.42
     - 101.56
     - 101.06
   * - r_pseudo_gohm
     - 8.4362
     - 7.3079
     - 7.3872
   * - f_high_pass_hz
     - 45.061
     - 47.502
     - 56.861
   * - f_preamp_khz
     - 70.183
     - 70.453
     - 67.047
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
     - 4.6727
     - 4.6192
     - 4.6936
   * - i_gain_fixed_ua
     - 0.0011137
     - 0.0012497
     - 0.00099614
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

The figures below come from the model, fitted to schematic block runs, in one run of ``make model-sweep`` on commit 9734a5d (2026-12-23). Every corner ran to the end with no failed simulation. It took 5 min 47 s in all, on cores shared with a sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - lpf_khz_c00
     - 3.9392
     - 3.9635
     - 3.7473
   * - lpf_khz_c08
     - 5.7914
     - 5.8058
     - 5.5298
   * - lpf_khz_c16
     - 7.6868
     - 7.6835
     - 7.3723
   * - lpf_khz_c24
     - 9.5911
     - 9.5645
     - 9.2351
   * - lpf_khz_c31
     - 11.252
     - 11.201
     - 10.867
   * - model_code
     - 15
     - 15
     - 16
   * - lpf_step_min_pct
     - 2.149
     - 2.122
     - 2.189
   * - lpf_step_max_pct
     - 5.763
     - 5.706
     - 5.789
   * - gain_0p1hz_db
     - 7.2674
     - 6.193
     - 4.409
   * - noise_0p1hz_nv
     - 4.5425e+05
     - 2.3063e+05
     - 6.8944e+05
   * - gain_1hz_db
     - 27.257
     - 26.182
     - 24.4
   * - noise_1hz_nv
     - 25484
     - 15894
     - 41526
   * - gain_10hz_db
     - 47.029
     - 46.003
     - 44.281
   * - noise_10hz_nv
     - 2418
     - 1732.7
     - 3878.8
   * - gain_100hz_db
     - 59.178
     - 58.971
     - 58.582
   * - noise_100hz_nv
     - 369.96
     - 328.4
     - 484.48
   * - gain_1khz_db
     - 59.83
     - 59.802
     - 59.804
   * - noise_1khz_nv
     - 106.86
     - 103.06
     - 117.29
   * - gain_10khz_db
     - 55.495
     - 55.463
     - 55.227
   * - noise_10khz_nv
     - 56.479
     - 52.857
     - 62.942
   * - gain_100khz_db
     - 33.875
     - 33.719
     - 33.403
   * - noise_100khz_nv
     - 50.586
     - 46.693
     - 57.111
   * - vn_uvrms
     - 8.656
     - 7.824
     - 9.879
   * - noise_white
     - 2.099e-15
     - 1.743e-15
     - 2.743e-15
   * - noise_flicker
     - 7.79e-12
     - 7.595e-12
     - 8.542e-12
   * - pseudo_white
     - 2.587e-09
     - 8.86e-10
     - 3.855e-09
   * - pseudo_flicker
     - 8.416e-10
     - 1.26e-10
     - 9.391e-10
   * - noise_fit_err_pct
     - 1.7
     - 2.58
     - 1.04
   * - wake_150us_mv
     - 4.6085e-10
     - 3.4368e-09
     - 7.6994e-10
   * - wake_250us_mv
     - -97.562
     - -97.054
     - -96.522
   * - wake_1ms_mv
     - -79.218
     - -76.753
     - -72.587
   * - wake_10ms_mv
     - -6.9931
     - -4.9617
     - -2.5004
   * - wake_100ms_mv
     - -0.0014503
     - -0.0014027
     - -0.00094271
   * - wake_1s_mv
     - -0.0013303
     - -0.001287
     - -0.00086437
   * - peak_mv
     - 97.572
     - 97.055
     - 96.532
   * - step_err_db
     - -0.04483
     - -0.06172
     - -0.1119
   * - cin_pf
     - 41.532
     - 45.638
     - 37.367
   * - cf_ff
     - 401.15
     - 440.95
     - 361.34
   * - gain_preamp
     - 103.53
     - 103.5
     - 103.41
   * - r_pseudo_gohm
     - 9.2424
     - 7.4516
     - 7.3939
   * - f_high_pass_hz
     - 42.927
     - 48.437
     - 59.57
   * - f_preamp_khz
     - 92.499
     - 91.058
     - 90.259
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
     - 4.6727
     - 4.6192
     - 4.6939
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
