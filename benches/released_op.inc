* RELEASED OPERATING POINT
* Included inside a .control section with the channel enabled. The
* settle-closed state is solved first, then the released state with the late
* paths held closed (the release timer's ramp held at vss by Rhold), and then
* the released state itself. The input nodes, pseudo-resistor gate lines,
* servo outputs and gain-stage nodes of each state become the nodesets of the
* next. The held state joins the input nodes to the OTA through the late
* paths' rhigh. With it alone three of the 40 wake samples at ss_cold still
* fell back to a transient operating point, and with gmin at 1e-14 S as well
* (signoff/arela.toml) every sample converged. Every later analysis solves its
* own operating point from the same nodesets, so all of them start alike. The
* last op leaves the released operating point as the current plot, so a deck
* reads it without solving again.
alterparam settle_dc = 1
foreach state closed held
reset
op
let start_gate_n = v(xdut.xpre.vgn)
let start_gate_p = v(xdut.xpre.vgp)
let start_out = v(out)
let start_inn = v(xdut.xgain.inn)
let start_stage1 = v(xdut.xgain.xamp.stage1)
let start_mirror = v(xdut.xgain.xamp.mirror)
let start_tail = v(xdut.xgain.xamp.tail)
let start_gp = v(xdut.xpre.gp)
let start_gn = v(xdut.xpre.gn)
let start_servo_n = v(xdut.servo_n)
let start_servo_p = v(xdut.servo_p)
alterparam start_gate_n = $&start_gate_n
alterparam start_gate_p = $&start_gate_p
alterparam start_out = $&start_out
alterparam start_inn = $&start_inn
alterparam start_stage1 = $&start_stage1
alterparam start_mirror = $&start_mirror
alterparam start_tail = $&start_tail
alterparam start_gp = $&start_gp
alterparam start_gn = $&start_gn
alterparam start_servo_n = $&start_servo_n
alterparam start_servo_p = $&start_servo_p
alterparam settle_dc = 0
alterparam ramp_hold = 1k
end
alterparam ramp_hold = 1e15
reset
op
