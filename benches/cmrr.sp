ARELA channel common-mode rejection
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=0 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u shift=1

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

Vsig sig vss dc 0

* ELECTRODE DRIVES
* 0.1 mA into the node between an electrode's 10 kOhm and its 1 nF is 1 V behind exactly
* that 10 kOhm, so both electrodes are driven alike and the harness stays as it is.
* A voltage source in series with the reference electrode would add a branch to every
* transient deck, where such branches stopped runs with 'timestep too small'.
Idrive_rec vss rec dc 0 ac 0.1m
Idrive_ref vss ref dc 0 ac 0.1m

* as in the ac deck
.option rshunt=1e15

.control
.include benches/released_op.inc

* DIFFERENTIAL
alter @idrive_ref[acmag] = 0
ac dec 20 100 10k
meas ac dm_gain_db find vdb(out) at=1e3
set dm_plot = $curplot

* COMMON MODE
alter @idrive_ref[acmag] = 1e-4
ac dec 20 100 10k
meas ac cm_gain_db find vdb(out) at=1e3

let dm_gain_db = {$dm_plot}.dm_gain_db
let cmrr_db = dm_gain_db - cm_gain_db
print dm_gain_db cm_gain_db cmrr_db
.endc
.end
