ARELA channel release noise
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=0 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u shift=1

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

* Charge left on the two Cin at release, as in the wake bench
Brelease release 0 V=v(xdut.xpre.gn)-v(inp)-v(xdut.xpre.gp)+v(inr)

Vsig sig vss dc 0 ac 1

.control
set num_threads=1

* RELEASED GAIN AND CORNER
.include benches/released_op.inc
ac dec 20 1 100k
meas ac gain_1k find vm(out) at=1e3
let gain_1k_db = db(gain_1k)
let level = gain_1k_db - 3
meas ac hpf_hz when vdb(out)=$&level rise=1
set gain_1k = "$&gain_1k"
print gain_1k_db hpf_hz

* RELEASE NOISE
* Same band and integration as the wake bench: trapezoid on the squared
* density from 50 Hz, referred to out by the 1 kHz gain.
alterparam settle_dc = 1
reset
noise v(release) vsig dec 20 50 100meg
setplot previous
let power = onoise_spectrum * onoise_spectrum
let points = length(power)
let area = 0
let k = 1
while k < points
  let area = area + 0.5 * (power[k] + power[k - 1]) * (frequency[k] - frequency[k - 1])
  let k = k + 1
end
let gain_1k = $gain_1k
let release_sigma_mv = 1e3 * gain_1k * sqrt(area)
let release_3sigma_mv = 3 * release_sigma_mv
print release_sigma_mv release_3sigma_mv
wrdata release_noise.txt onoise_spectrum
.endc
.end
