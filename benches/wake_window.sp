ARELA channel steps across the first millisecond after wake-up
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=1 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u shift=1

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

.option rshunt=1e15

* 100 uV steps, 150, 400, 700 and 1000 us after the enable edge
* The steps alternate in sign, so that the input returns to zero. With four steps in
* one direction out reached about 380 mV from vref by 1 ms, and each step read up to
* 0.97 dB low, because the earlier steps were still recovering through the high-pass
* corner during its 100 us.
* The electrode's source is a Norton source (100 uA into 1 Ohm for each step).
* With the 0 V source of the wake deck the nominal transient at tt stopped at
* 8 ns with 'timestep too small' at vsig#branch. The 1 Ohm adds 0.01 % to the
* electrode's 10 kOhm, and the .ac drive stays 1 V.
Isig vss sig dc 0 ac 1 PWL(0 0 151u 0 152u 100u 401u 100u 402u 0 701u 0 702u 100u 1001u 100u 1002u 0)
Rsig sig vss 1

.control
* enabled operating point and gain
alterparam en_dc = 1
.include benches/released_op.inc
let out_op = v(out) - v(vss)
set out_op = "$&out_op"
ac lin 1 1e3 1e3
let gain_1k = vm(out)
let phase_1k_deg = 180 / pi * vp(out)
set gain_1k = "$&gain_1k"
set phase_1k_deg = "$&phase_1k_deg"

* wake-up from power-down
alterparam en_dc = 0
alterparam shift = 0
reset
option abstol=1e-13
save out vref
tran 0.2u 1111u
meas tran out_150u find v(out) at=151u
meas tran out_250u find v(out) at=251u
meas tran out_400u find v(out) at=401u
meas tran out_500u find v(out) at=501u
meas tran out_700u find v(out) at=701u
meas tran out_800u find v(out) at=801u
meas tran out_1000u find v(out) at=1001u
meas tran out_1100u find v(out) at=1101u
let out_op = $out_op
let gain_1k = $gain_1k
let phase_1k_deg = $phase_1k_deg
let step_150_v = 100e-6
let step_400_v = -100e-6
let step_700_v = 100e-6
let step_1000_v = -100e-6
print out_op gain_1k phase_1k_deg step_150_v step_400_v step_700_v step_1000_v out_150u out_250u out_400u out_500u out_700u out_800u out_1000u out_1100u > wake_window_values.txt

* OUTPUT TRACE
let out_mv = 1e3 * (v(out) - v(vref))
linearize out_mv
wrdata wake_window_out.txt out_mv
.endc
.end
