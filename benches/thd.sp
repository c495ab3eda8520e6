ARELA channel distortion at 0.4 mV
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=1 ramp=0 code=16 t_en=10u t_edge=20n t_settle=100u iref=1u shift=0

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

* 0.4 mV at 1 kHz from 150 us after enable. The window opens after five
* high-pass time constants, so that any slow rectified shift has built up.
Vsig sig vss dc 0 sin(0 0.4m 1e3 160u)

* abstol 1e-12, as in the power deck. At 1e-15 the branch currents of the
* sources in power-down, a few fA, did not converge and stopped the run with
* 'timestep too small', and at 1e-13 the run at tt stopped so at the late
* phase's edge, on vss (design notes, late paths' run time). The deck
* measures only out, a 0.4 V swing.
.option abstol=1e-12

.control
save out
tran 2u 21.2m 17.1m
let window_start = 17.16e-3
let window_stop = 21.16e-3
let tone_hz = 1e3
print window_start window_stop tone_hz > thd_values.txt
wrdata thd_wave.txt v(out)
.endc
.end
