* RELEASED OPERATING POINT
* Included inside a .control section with the channel enabled. The settle
* source is then opened with alter rather than reset, so that ngspice starts
* the released solution from the settle-closed one. A later reset in the deck
* starts from the nodesets taken here.
alterparam settle_dc = 1
reset
op
let start_gate_n = v(xdut.xpre.vgn)
let start_gate_p = v(xdut.xpre.vgp)
let start_out = v(out)
let start_inn = v(xdut.xgain.inn)
let start_stage1 = v(xdut.xgain.xamp.stage1)
let start_mirror = v(xdut.xgain.xamp.mirror)
let start_tail = v(xdut.xgain.xamp.tail)
alterparam start_gate_n = $&start_gate_n
alterparam start_gate_p = $&start_gate_p
alterparam start_out = $&start_out
alterparam start_inn = $&start_inn
alterparam start_stage1 = $&start_stage1
alterparam start_mirror = $&start_mirror
alterparam start_tail = $&start_tail
alterparam settle_dc = 0
alter vsettle_hold dc = 0
op
