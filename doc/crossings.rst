Crossings
=========

The specification's corners pair slow transistors with cold and low supply and fast ones with hot and high supply, and give each its own passive corner (wcs with ss, bcs with ff). A block can sit on two effects that cancel in those pairs. Following the specification (section Crossings), we ran the shortest bench of each block once at the crossings that the specification's ranges allow, with the three corners alongside for comparison. None of this runs in CI.

Corners
-------

The crossings are defined in benches/blocks/crossings.toml, which includes the block benches' own corners (benches/blocks/corners.toml).

==========  =======  =======  ======  ==============
corner      process  vdd (V)  T (C)   res, cap, hbt
==========  =======  =======  ======  ==============
tt          tt       1.2      27      typical
ss_cold     ss       1.08     0       wcs
ff_hot      ff       1.32     70      bcs
ss_cold_hv  ss       1.32     0       wcs
ss_hot_lv   ss       1.08     70      wcs
ff_hot_lv   ff       1.08     70      bcs
ff_cold_hv  ff       1.32     0       bcs
ss_bcs      ss       1.08     0       bcs
ff_wcs      ff       1.32     70      wcs
==========  =======  =======  ======  ==============

The first three are the specification's corners and the other six are the crossings.

Benches
-------

One bench for each block, the shortest that shows the block doing its job:

- bias_dc, for arela_bias. It takes the three output currents and the whole 32-code DAC sweep with ``op`` alone, in about 2 s.
- gain_ac, for arela_gain. It gives the closed-loop gain and the low-pass corner at five trim currents, the corner being the figure that the trim depends on, in about 2 s.
- preamp_ac, for arela_preamp. It gives the 40 dB midband gain and both corners from one ``op`` and one ``.ac``, in about 2 s. preamp_op was passed over because its 20 ms transient makes it longer and it shows no gain.

Each bench drives its block from ideal currents and supplies, as in sizing, so a crossing reaches only the block under test.

Running
-------

The whole set runs with::

    make crossings

which calls ``python3 benches/blocks/crossings.py --out build/crossings``. The script makes one run for each bench and corner, 27 in all, two at a time, each as::

    signoff sim benches/blocks/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH.CORNER

A run counts as failed when any of these holds:

- signoff exits non-zero (an ngspice error, a failed measure that other figures use, a crash or signoff's own time-out), and its reason is kept.
- The ngspice log says ``Transient op started``, because ngspice then replaced the operating point by a short transient and the figures that follow are not valid.
- The log is missing, holds no figure, or prints a figure that is not a finite number.
- The run lacks a figure that the same bench printed at another corner.

The bench configuration also runs ``benches/post.py check`` after each run, which refuses the transient fallback on its own. The script writes build/crossings/table.rst (the tables below) and build/crossings/figures.csv, prints one line per run, and exits non-zero if any run failed. It sets no time-out of its own, so a hung run ends at signoff's limit for one run and counts as failed.

Results
-------

Every figure below is a schematic figure (cells/\*.sp, with the junction areas that the PDK's MOS subcircuit computes). The block benches use the preamplifier's schematic, not its extracted layout, which only the channel benches use. The tables come from one run of ``make crossings`` on 2026-12-25 on the tree of commit ef92585 with gmin at 1e-14 S in preamp_ac (as in the channel benches), which took 39 s of wall time for the 27 runs. The bias and gain-stage figures are identical to those of the run before, on b78c073. The preamplifier's changed with its input network at twice its size and its 3 uA tail. With preamp_ac at ngspice's default gmin, its operating point fell back to a transient one at ss_cold_hv and ff_cold_hv, and it read 63.2 Hz for the high-pass corner at ff_hot, against 57.9 Hz with gmin at 1e-14 S and 58.4 Hz from the channel's ac bench.

No run failed. Every operating point converged, each with dynamic gmin stepping, and no log shows the transient fallback. A figure given as two values joined by ``..`` is the least and greatest of a measure that the bench prints once per trim current.

Bias (bias_dc)
~~~~~~~~~~~~~~

=============  =========  ==========  ========  ==========  =========  =========  ==========  ==========  ========
figure         tt         ss_cold     ff_hot    ss_cold_hv  ss_hot_lv  ff_hot_lv  ff_cold_hv  ss_bcs      ff_wcs
=============  =========  ==========  ========  ==========  =========  =========  ==========  ==========  ========
ipre_ua        1.0042     0.99999     1.0153    1.0037      1.002      1.0101     1.0061      0.99999     1.0153
ipr_na         100.28     101.38      100.5     101.49      101.17     100.31     99.098      101.38      100.5
v_iref         0.48984    0.62772     0.33087   0.62421     0.52       0.33157    0.43726     0.62772     0.33087
idd_na         0.014434   0.00011248  0.9736    0.00020485  0.006486   0.82141    0.068024    0.00011248  0.9736
ipre_pin_pct   0.14283    0.16895     0.17292   0.13239     0.1772     0.259      0.1138      0.16895     0.17292
igain_c0_ua    0.50082    0.49851     0.50901   0.50002     0.50053    0.50741    0.50127     0.49851     0.50901
igain_c16_ua   1.0039     0.99932     1.0155    1.0034      1.0015     1.0102     1.0059      0.99932     1.0155
igain_c31_ua   1.4692     1.4628      1.4715    1.4694      1.4641     1.4583     1.4731      1.4628      1.4715
step_pct       3.1117     3.1127      3.0575    3.1163      3.1037     3.0365     3.1165      3.1127      3.0575
dnl_max_lsb    0.015545   0.016088    0.048241  0.014701    0.01802    0.056952   0.013451    0.016088    0.048241
dnl_carry_lsb  0.0059119  0.014306    0.017273  0.0063931   0.010698   0.0095082  0.0014147   0.014306    0.017273
inl_max_lsb    0.11109    0.11453     0.31294   0.10483     0.12831    0.39048    0.099891    0.11453     0.31294
igain_pin_pct  0.14353    0.1671      0.29307   0.13442     0.17507    0.43985    0.11632     0.1671      0.29307
=============  =========  ==========  ========  ==========  =========  =========  ==========  ==========  ========

A name ends in its unit (ua, na, pct, lsb), and v_iref is in volts. The pin figures are the change of a current for a 100 mV move of its pin.

Gain stage (gain_ac)
~~~~~~~~~~~~~~~~~~~~

=================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
figure             tt              ss_cold         ff_hot          ss_cold_hv      ss_hot_lv       ff_hot_lv       ff_cold_hv      ss_bcs          ff_wcs
=================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
gain_low           19.932..19.962  19.953..19.972  19.863..19.937  19.955..19.973  19.928..19.961  19.862..19.934  19.924..19.956  19.928..19.958  19.912..19.958
gain_1k            19.62..19.928   19.647..19.938  19.508..19.899  19.654..19.94   19.428..19.906  19.503..19.897  19.713..19.933  19.711..19.934  19.42..19.904
corner             3650.7..11282   3691.8..11292   3414.3..10741   3724..11428     2856.6..8828.5  3396.9..10669   4476.4..13883   4407.5..13621   2880.8..8937.9
lpf_khz_049        3.6507          3.6918          3.4143          3.724           2.8566          3.3969          4.4764          4.4075          2.8808
gain_1k_db_049     19.62           19.647          19.508          19.654          19.428          19.503          19.713          19.711          19.42
peak_db_049        -3.8754e-08     1.2933e-06      -1.9222e-06     -1.8588e-06     -1.8762e-06     3.5736e-06      3.4814e-06      1.2301e-06      2.8782e-07
offset_out_mv_049  -0.090913       -0.010052       0.41257         -0.15461        -0.05478        0.64375         -0.0043947      -0.0093872      0.43873
idd_ua_049         0.78555         0.78424         0.78665         0.78533         0.78471         0.7859          0.7867          0.78424         0.78665
lpf_khz_075        5.6525          5.6908          5.3289          5.7464          4.4236          5.2987          6.9429          6.8287          4.4678
gain_1k_db_075     19.814          19.831          19.755          19.835          19.729          19.751          19.851          19.851          19.727
peak_db_075        5.0146e-07      1.3253e-06      -2.7524e-06     -2.4758e-06     -7.2894e-07     2.4608e-06      1.8935e-06      7.8229e-07      1.1903e-06
offset_out_mv_075  0.044509        0.099113        0.49607         -0.046609       0.13139         0.70159         0.10117         0.099742        0.51787
idd_ua_075         1.202           1.1999          1.2038          1.2017          1.2007          1.2026          1.2038          1.1999          1.2038
lpf_khz_100        7.5805          7.6125          7.1792          7.6929          5.9328          7.1356          9.3194          9.1586          5.9976
gain_1k_db_100     19.88           19.893          19.838          19.896          19.832          19.835          19.898          19.899          19.83
peak_db_100        -4.971e-06      -4.437e-06      -3.8263e-07     -1.6259e-06     1.0015e-06      1.9769e-06      4.8243e-06      -2.7632e-06     4.9732e-06
offset_out_mv_100  0.14286         0.17975         0.5834          0.030464        0.26462         0.78376         0.18064         0.1804          0.60223
idd_ua_100         1.6023          1.5995          1.6048          1.6019          1.6005          1.6031          1.6047          1.5995          1.6048
lpf_khz_125        9.509           9.5311          9.0336          9.639           7.4418          8.9756          11.697          11.486          7.5288
gain_1k_db_125     19.911          19.923          19.878          19.925          19.881          19.875          19.921          19.922          19.879
peak_db_125        1.4601e-06      1.0151e-06      -6.3431e-07     -1.2189e-06     -1.5975e-06     -2.4663e-06     -3.7076e-06     3.1193e-06      -3.1979e-06
offset_out_mv_125  0.22375         0.24775         0.66718         0.093158        0.37407         0.86808         0.24729         0.24844         0.68365
idd_ua_125         2.0024          1.9989          2.0055          2.0019          2.0002          2.0034          2.0053          1.9989          2.0055
lpf_khz_148        11.282          11.292          10.741          11.428          8.8285          10.669          13.883          13.621          8.9379
gain_1k_db_148     19.928          19.938          19.899          19.94           19.906          19.897          19.933          19.934          19.904
peak_db_148        -3.1559e-06     2.4728e-06      -1.6261e-06     3.7702e-06      4.7075e-08      2.4515e-06      -5.9765e-07     6.7471e-07      2.3287e-06
offset_out_mv_148  0.28843         0.30366         0.7399          0.14291         0.46199         0.94384         0.30116         0.30442         0.7545
idd_ua_148         2.3705          2.3662          2.3741          2.3699          2.3679          2.3715          2.3738          2.3662          2.3741
lpf_slope_khz_ua   7.7094          7.6778          7.4024          7.7826          6.033           7.3472          9.5028          9.3083          6.1189
lpf_intercept_khz  -0.12813        -0.068139       -0.21848        -0.089836       -0.10015        -0.2079         -0.18211        -0.15217        -0.11963
lpf_fit_err_pct    0.034608        0.060354        0.16564         0.012584        0.022022        0.13886         0.04737         0.032737        0.075805
cin_ff             43.654          46.754          42.41           46.134          52.336          42.971          35.434          34.778          53.857
vn_in_uvrms        26.025          24.947          28.298          24.877          29.736          28.343          23.42           24.16           29.055
=================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============

A suffix gives the trim current in tens of nA (049 is 0.49 uA, 100 is the nominal 1 uA, 148 is 1.48 uA). Gains are in dB, offsets in mV and the supply current in uA.

Preamplifier (preamp_ac)
~~~~~~~~~~~~~~~~~~~~~~~~

==========  ======  =======  ======  ==========  =========  =========  ==========  ======  ======
figure      tt      ss_cold  ff_hot  ss_cold_hv  ss_hot_lv  ff_hot_lv  ff_cold_hv  ss_bcs  ff_wcs
==========  ======  =======  ======  ==========  =========  =========  ==========  ======  ======
gain_1k_db  39.944  39.842   40.008  39.888      39.812     39.969     40.055      39.976  39.874
hpf_hz      42.826  42.649   57.906  43.301      44.803     54.07      49.51       52.13   48.468
lpf         53934   52029    54362   52704       44912      54109      63370       61704   45811
lpf_khz     53.934  52.029   54.362  52.704      44.912     54.109     63.37       61.704  45.811
==========  ======  =======  ======  ==========  =========  =========  ==========  ======  ======

Observations
------------

No block stopped working at a crossing, so no case was mended and none was added as a row or to the pending list. The crossings still widen some spreads beyond what the three corners show:

- The gain stage's untrimmed low-pass corner at 1 uA spans 7.18 to 7.61 kHz at the corners but 5.93 kHz (ss_hot_lv) to 9.32 kHz (ff_cold_hv) at the crossings. The first stage runs in weak inversion, so its gm falls with temperature, and the Miller capacitor follows the cap corner. The corners pair cold with wcs and hot with bcs, and the two effects cancel there.
- From the line fit of each run, 7.5 kHz needs about 0.81 uA at ff_cold_hv and 1.26 uA at ss_hot_lv. With the bias_dc LSB at the same corner that is near code 10 and code 24, against 16 to 17 at the corners, so the 5-bit trim still reaches with at least 6 codes to spare. This is an estimate from the two benches. The trim bench itself was not run at the crossings.
- The preamplifier's high-pass corner spans 42.6 to 57.9 Hz at the corners and 43.3 Hz (ss_cold_hv) to 54.1 Hz (ff_hot_lv) at the crossings, inside the 40 to 60 Hz that the wake step's droop allows. The ratio of Cf between the cap corners (about 1.2) shows as the 42.6 Hz at ss_cold against 52.1 Hz at ss_bcs, and the corner rises with temperature (49.5 Hz at ff_cold_hv against 57.9 Hz at ff_hot). ff_hot is the highest at 57.9 Hz on this block bench, with ideal bias currents. The corner is far above the stretch row's 1 Hz everywhere.
- The preamplifier's closed-loop bandwidth is 44.9 kHz at its lowest (ss_hot_lv), above the 40 kHz that leaves the low-pass corner to the gain stage.
- The DAC's INL rises to 0.39 LSB and the pin sensitivity of code 31 to 0.44 % at ff_hot_lv, against 0.31 LSB and 0.29 % at ff_hot. We think that the output cascodes have the least headroom with fast, hot devices at 1.08 V. Both stay well inside one LSB (a 3.1 % step).
- bias_dc gives the same figures at ss_bcs as at ss_cold, and at ff_wcs as at ff_hot, because the bias block contains no resistor or capacitor of the PDK.
- At ss_cold_hv the gain_ac log holds ten OSDI warnings that an internal voltage of two rhigh units exceeds the model's vmax. They are printed during gmin stepping, before the operating point converges, and we read them as warnings on intermediate iterates.

Not run
-------

- The other block benches (the loop benches for stability, preamp_op, noise, power-down and wake benches) at the crossings.
- The channel benches and the trim bench at the crossings, so whether a row of the specification is missed there is not shown here. The exception is the noise bench at ff_hot with the supply at 1.08 V, which the sign-off runs as the project's own row noise_low_supply (8.30 uVrms, clean-clone sign-off run of ef92585). Because the block benches use ideal bias currents, interaction between the blocks at a crossing is not covered either.
- Mismatch samples. Every run is the nominal device.
