ARELA channel small-signal response
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=0 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd 0 arela_channel
Cload out 0 1p

Vsig sig 0 dc 0 ac 1

.control
ac dec 50 0.01 1meg
meas ac gain_1k_db find vdb(out) at=1e3
let level = gain_1k_db - 3
meas ac hpf_hz when vdb(out)=$&level rise=1
meas ac lpf_hz when vdb(out)=$&level fall=last
let lpf_khz = lpf_hz / 1e3
print gain_1k_db lpf_khz hpf_hz
.endc
.end
