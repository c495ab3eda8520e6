ARELA channel transient gain after wake-up
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=1 ramp=0 code=16 t_en=10u t_edge=20n t_settle=100u iref=1u shift=0

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

* 100 uV at 1 kHz from 150 us after enable
Vsig sig vss dc 0 sin(0 100u 1e3 160u)

* Transients run at abstol 1e-13. At 1e-15 the branch currents of the
* sources in power-down, a few fA, did not converge and stopped the run with
* 'timestep too small'. 0.1 pA is far below every current this deck measures.
.option abstol=1e-13

.control
save out sig
tran 2u 6.2m 2.1m
let window_start = 2.16e-3
let window_stop = 6.16e-3
let tone_hz = 1e3
print window_start window_stop tone_hz > func_values.txt
wrdata func_wave.txt v(out) v(sig)
.endc
.end
