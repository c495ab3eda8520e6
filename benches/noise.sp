ARELA channel noise
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=0 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u shift=1

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

Vsig sig vss dc 0 ac 1

* 1e15 Ohm from every node to ground, as in the wake, loop and trim decks: five decades
* above the GOhm input nodes. Without it the released state at tt lost its operating
* point on the extracted preamplifier once the replica drain switch was removed.
.option rshunt=1e15

.control
.include benches/released_op.inc
let supply_a = -i(vdd)
set supply_a = "$&supply_a"

ac dec 50 0.01 1meg
wrdata noise_gain.txt vm(out)
meas ac gain_1k find vm(out) at=1e3
let level = db(gain_1k) - 3
meas ac hpf_hz when vdb(out)=$&level rise=1
meas ac lpf_hz when vdb(out)=$&level fall=last
let supply_a = $supply_a
print gain_1k hpf_hz lpf_hz supply_a > noise_values.txt

* Per-generator totals (last argument 1) let the post script take out the
* electrode and sum the gate tunnelling shot noise.
noise v(out,vss) vsig dec 50 10 10e3 1
print all > noise_totals.txt
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
