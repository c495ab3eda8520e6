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

Each corner was run alone, one after the other, as::

    signoff sim signoff/arela.toml model --corner tt --out /tmp/mod/tt

and the same for ss_cold and ff_hot, on commit @COMMIT@ (2026-12-23). The transistor figures are from the schematic netlists.

@ROWTABLE@

Fitted parameters of the same runs:

@PARAMTABLE@

Model sweep
-----------

``make model-sweep`` runs model/sweep.py through ``signoff sim model/sweep.toml sweep`` at tt, ss_cold and ff_hot, one after the other, and leaves its logs under build/model_sweep. It is kept out of CI. At each corner it fits the model as the model bench does, adds the noise fit, and then runs the model alone:

- the low-pass corner at all 32 codes and the model's own trimmed code;
- the gain and the input-referred noise from 0.1 Hz to 100 kHz at code 16, with noiseless electrodes as in the channel's noise figure (written to response.csv);
- a 1 s transient from power-down at code 16, with a 100 uV step 150 us after the enable edge.

The figures below come from the model, fitted to schematic block runs, in one run of ``make model-sweep`` on commit @SWEEPCOMMIT@ (2026-12-23). Every corner ran to the end with no failed simulation. It took 2 min 33 s in all.

@SWEEPTABLE@

Limits of the model
-------------------

- The model holds no gate leakage, pseudo-resistor drop or charge injection. Its output sits exactly at vref 150 us after the enable edge, so it can say nothing about the wake baseline row, which is judged on the transistors alone.
- The low-pass corner is modelled by the DAC law and one power law of the gain stage's bandwidth. The DAC's own departures from the law (up to 2.2 % at ff_hot) and the code steps of 2.1 % to 5.8 % are therefore smooth in the model.
- The model's input noise from 10 Hz to 10 kHz leaves out the gain stage, and is held only to the preamplifier's .noise, not to a row.
