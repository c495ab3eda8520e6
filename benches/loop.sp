ARELA loop gain of the preamplifier and of the gain stage
.include benches/channel_tb.inc
.param en_timed=0 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u

* The blocks and wire loads are placed as in arela_channel, with each
* amplifier's output and feedback ports kept apart so that a probe can
* break one loop at a time.
Xbias iref en enb t0 t1 t2 t3 t4 ipre ipr igain vdd 0 arela_bias
Xpre inp inr pre pre_fb vref ipre ipr settle en enb vdd 0 arela_preamp
Xgain pre out out_fb vref igain en enb vdd 0 arela_gain
XCw_pre pre 0 cparasitic c=40f
XCw_ipre ipre 0 cparasitic c=30f
XCw_ipr ipr 0 cparasitic c=30f
XCw_igain igain 0 cparasitic c=40f
XCw_en en 0 cparasitic c=60f
XCw_enb enb 0 cparasitic c=60f
XCw_vref vref 0 cparasitic c=50f
XCw_out out 0 cparasitic c=30f
Cload out 0 1p

* PROBES
* Vprobe drives the fed node from the driving one, Iprobe injects into the
* driving node.
Vprobe_pre pre_fb pre dc 0 ac 0
Iprobe_pre 0 pre dc 0 ac 0
Vprobe_gain out_fb out dc 0 ac 0
Iprobe_gain 0 out dc 0 ac 0

Vsig sig 0 dc 0

.control
let sweep = 0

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

* gain stage at the two ends of the trim range
foreach code 0 31
  alterparam code = $code
  reset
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
