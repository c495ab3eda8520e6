ARELA channel start-up from a supply ramp
.include cells/arela_channel.sp
.include benches/channel_tb.inc
* en is tied to the supply, so it follows the 10 us ramp. The settle pulse
* is held for 100 us from the start of the ramp.
.param en_timed=1 ramp=1 code=16 t_en=10u t_edge=10u t_settle=100u iref=1u

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd 0 arela_channel
Cload out 0 1p

Vsig sig 0 0

.control
* operating point with the supply, en and iref at their final levels
op
let supply = v(vdd_nominal)
set supply = "$&supply"
alter vdd dc = $supply
alter ven_hold dc = $supply
alter iref_hold dc = 1u
op
let out_op = v(out)
let ramp_start = 10e-6
print out_op ramp_start > start_values.txt

alter vdd dc = 0
alter ven_hold dc = 0
alter iref_hold dc = 0
save out
tran 0.5u 400u
wrdata start_wave.txt v(out)
.endc
.end
