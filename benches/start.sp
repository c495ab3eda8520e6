ARELA channel start-up from a supply ramp
.include cells/arela_channel.sp
.include benches/channel_tb.inc
* en is tied to the supply, so it follows the 10 us ramp. The settle pulse
* is held for 100 us from the start of the ramp.
.param en_timed=1 ramp=1 code=16 t_en=10u t_edge=10u t_settle=100u iref=1u shift=1

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

Vsig sig vss 0

* 1e15 Ohm from every node to ground, as in the wake, loop and trim decks: five decades
* above the GOhm input nodes. Without it the released state at tt lost its operating
* point on the extracted preamplifier once the replica drain switch was removed.
.option rshunt=1e15

.control
* operating point with the supply, en and iref at their final levels
alterparam supply_dc = 1
alterparam en_dc = 1
.include benches/released_op.inc
let out_op = v(out) - v(vss)
let ramp_start = 10e-6
print out_op ramp_start > start_values.txt

alterparam supply_dc = 0
alterparam en_dc = 0
alterparam shift = 0
reset
* abstol 1e-13, as in the other transient decks. At 1e-15 the ramp from a dead supply
* took 15 min at ss_cold with the wide replicas, against 1 min at 1e-13 and the same
* settling time within 0.2 us.
option abstol=1e-13
save out
tran 0.5u 400u
wrdata start_wave.txt v(out)
.endc
.end
