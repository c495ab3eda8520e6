ARELA channel distortion at 0.4 mV
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=1 ramp=0 code=16 t_en=10u t_edge=20n t_settle=100u iref=1u shift=0

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

* 0.4 mV at 1 kHz from 150 us after enable. The window opens after five
* high-pass time constants, so that any slow rectified shift has built up.
Vsig sig vss dc 0 sin(0 0.4m 1e3 160u)

* Transients run at abstol 1e-13. At 1e-15 the branch currents of the
* sources in power-down, a few fA, did not converge and stopped the run with
* 'timestep too small'. 0.1 pA is far below every current this deck measures.
.option abstol=1e-13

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
