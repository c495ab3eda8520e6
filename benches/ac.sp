ARELA channel small-signal response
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

* input nodes (gp on the vref side, gn on the feedback side) and offsets
let input_cm_v = v(xdut.xpre.gp) - v(vss)
let drop_p_mv = 1e3 * (v(xdut.xpre.gp) - v(vref))
let drop_n_mv = 1e3 * (v(xdut.xpre.gn) - v(xdut.pre))
let pre_offset_mv = 1e3 * (v(xdut.pre) - v(vref))
let out_offset_mv = 1e3 * (v(out) - v(vref))
print input_cm_v drop_p_mv drop_n_mv pre_offset_mv out_offset_mv

ac dec 50 0.01 1meg
wrdata ac_response.txt vm(out)
meas ac gain_1k_db find vdb(out) at=1e3
let level = gain_1k_db - 3
meas ac hpf_hz when vdb(out)=$&level rise=1
meas ac lpf_hz when vdb(out)=$&level fall=last
let lpf_khz = lpf_hz / 1e3
print gain_1k_db lpf_khz hpf_hz
.endc
.end
