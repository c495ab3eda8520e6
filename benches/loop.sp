ARELA loop gain of the preamplifier, the gain stage and the replica servos
.include benches/channel_tb.inc
.param en_timed=0 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u shift=1

* The blocks and wire loads are placed as in arela_channel, with each
* amplifier's output and feedback ports kept apart so that a probe can
* break one loop at a time.
.subckt arela_channel_loop inp inr pre pre_fb out out_fb vref iref en settle t0 t1 t2 t3 t4 vdd vss
Xbias iref en enb t0 t1 t2 t3 t4 ipre ipr igain vdd vss arela_bias
Xpre inp inr pre pre_fb vref ipre ipr settle en enb servo_n follow_n servo_p follow_p vdd vss arela_preamp
Xgain pre out out_fb vref igain en enb vdd vss arela_gain
XCw_igain igain vss cparasitic c=40f
XCw_en en vss cparasitic c=60f
XCw_enb enb vss cparasitic c=60f
XCw_vref vref vss cparasitic c=50f
XCw_out out vss cparasitic c=30f

* The servo loops are broken here, so that their nets keep the names that the harness's
* nodesets use (xdut.servo_n, xdut.servo_p)
Vprobe_servo_n follow_n servo_n dc 0 ac 0
Iprobe_servo_n vss servo_n dc 0 ac 0
Vprobe_servo_p follow_p servo_p dc 0 ac 0
Iprobe_servo_p vss servo_p dc 0 ac 0
.ends arela_channel_loop

Xdut inp inr pre pre_fb out out_fb vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel_loop
Cload out vss 1p

* PROBES
* Vprobe drives the fed node from the driving one, Iprobe injects into the
* driving node.
Vprobe_pre pre_fb pre dc 0 ac 0
Iprobe_pre vss pre dc 0 ac 0
Vprobe_gain out_fb out dc 0 ac 0
Iprobe_gain vss out dc 0 ac 0

Vsig sig vss dc 0

* 1e15 Ohm from every node to ground, five decades above the GOhm input
* nodes and a few fA at most. Without it the internal nodes of the rhigh chain
* of R2 made the matrix singular in some operating points on the extracted
* preamplifier.
.option rshunt=1e15

.control
.include benches/released_op.inc

* preamplifier
alter vprobe_pre acmag = 1
ac dec 40 1 100meg
wrdata loop_pre_v.txt v(pre_fb)
alter vprobe_pre acmag = 0
alter iprobe_pre acmag = 1
ac dec 40 1 100meg
let probe = -i(vprobe_pre)
wrdata loop_pre_i.txt probe
alter iprobe_pre acmag = 0

* replica servos, each broken between its output and its follower's gate
foreach side n p
  alter v.xdut.vprobe_servo_{$side} acmag = 1
  ac dec 40 1 100meg
  wrdata loop_servo_{$side}_v.txt v(xdut.follow_{$side})
  alter v.xdut.vprobe_servo_{$side} acmag = 0
  alter i.xdut.iprobe_servo_{$side} acmag = 1
  ac dec 40 1 100meg
  let probe = -i(v.xdut.vprobe_servo_{$side})
  wrdata loop_servo_{$side}_i.txt probe
  alter i.xdut.iprobe_servo_{$side} acmag = 0
end

* gain stage at the two ends of the trim range
* Each code is solved again from its own settle-closed state.
foreach code 0 31
  alterparam code = $code
  .include benches/released_op.inc
  alter vprobe_gain acmag = 1
  ac dec 40 1 100meg
  wrdata loop_gain{$code}_v.txt v(out_fb)
  alter vprobe_gain acmag = 0
  alter iprobe_gain acmag = 1
  ac dec 40 1 100meg
  let probe = -i(vprobe_gain)
  wrdata loop_gain{$code}_i.txt probe
  alter iprobe_gain acmag = 0
end
.endc
.end
