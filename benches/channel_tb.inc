* ARELA channel testbench

* A deck that includes this file places the channel as Xdut (or its blocks
* under the same names) between vdd and vss, drives node sig (the recording
* electrode's source) against vss and sets these parameters:
*   en_timed  0: en high throughout. 1: en low until t_en, then rising in t_edge
*   ramp      1: the supply rises from 0 at t_en in 10 us
*   code      trim code, 0 to 31
*   shift     1: vss sits vdd/2 below the simulator's ground (see SUPPLY)
* The DC part of each timed source is its own element, set by supply_dc,
* en_dc and settle_dc. A deck changes the DC state with alterparam and reset,
* because source stepping leaves PWL sources alone, so the supply of an
* operating point must come from a DC element.

* DC STATE
.param supply_dc={1-ramp} en_dc={1-en_timed} settle_dc=0

* OPERATING POINT START
* The released operating point does not converge from scratch at every
* corner, while the settle-closed one does. benches/released_op.inc solves
* the settle-closed state and starts the released one from its input nodes,
* pseudo-resistor gate lines and gain-stage nodes through these nodesets.
* Their defaults, for the first operating point, sit at mid-supply above vss
* wherever vss is placed. At the top rail, where {vdd/2} puts them when vss
* is shifted, and without the input nodes, the settle-closed state lost its
* operating point on the extracted preamplifier.
.param start_gate_n={(1-shift)*vdd/2} start_gate_p={(1-shift)*vdd/2} start_out={(1-shift)*vdd/2} start_inn={(1-shift)*vdd/2}
.param start_stage1={(1-shift)*vdd/2} start_mirror={(1-shift)*vdd/2} start_tail={(1-shift)*vdd/2}
.nodeset v(xdut.xpre.vgn)={start_gate_n} v(xdut.xpre.vgp)={start_gate_p}
.nodeset v(out)={start_out} v(xdut.xgain.inn)={start_inn} v(xdut.xgain.xamp.stage1)={start_stage1}
.nodeset v(xdut.xgain.xamp.mirror)={start_mirror} v(xdut.xgain.xamp.tail)={start_tail}
* The replica servo outputs start near their levels in operation, servo_n about 0.25 V
* above vss and servo_p at mid-supply, and later from the settle-closed state as the other
* nodes do. Without them an operating point of one wake sample at ss_cold fell back to a
* transient one.
.param start_gp={(1-shift)*vdd/2} start_gn={(1-shift)*vdd/2}
.param start_servo_n={0.25-shift*vdd/2} start_servo_p={(1-shift)*vdd/2}
.nodeset v(xdut.xpre.gp)={start_gp} v(xdut.xpre.gn)={start_gn} v(xdut.servo_n)={start_servo_n} v(xdut.servo_p)={start_servo_p}

* The replica current divider's diode sits about 0.3 V above vss at every
* corner. Without this start the settle-closed state itself failed at ss and
* 27 C for some codes, where Newton went through the 90 pA stacks.
.nodeset v(xdut.xpre.rdiv)={0.3-shift*vdd/2}

* RELEASE TIMER HOLD
* 1 kOhm from the release timer's ramp to vss holds the late paths closed with
* the settle switches open, for the held state of benches/released_op.inc and
* the wake bench's release noise. 1e15 Ohm otherwise, as rshunt.
.param ramp_hold=1e15
Rhold xdut.xpre.ramp vss {ramp_hold}

* SUPPLY
* For an operating point the circuit's ground vss is placed vdd/2 below the
* simulator's ground, so that vref and the input nodes sit near 0 V and
* ngspice's relative tolerance resolves the pseudo-resistor drops to
* microvolts instead of tenths of a millivolt. A transient sets shift to 0,
* because the same tolerance near 0 V makes its time steps very short.
* The shift is a Norton source. A voltage source there, even at 0 V, made
* every transient fail with 'timestep too small' on the supply branch.
* Cshift holds vss still across a transient's shortest steps. Without it the
* supply's microamperes moved vss by microvolts through Rshift, near ngspice's
* voltage tolerance, and func and thd at tt stopped at the late phase's edge and
* start at ss_cold during the supply ramp, each with 'timestep too small' on vss.
* It is open at an operating point.
Ishift vss 0 {shift*vdd/2}
Rshift vss 0 1
Cshift vss 0 1n
Vnominal vdd_nominal vss {vdd}
Rnominal vdd_nominal vss 1meg
Vdd vdd vdd_ramp dc {vdd*supply_dc}
Vdd_ramp vdd_ramp vss PWL(0 0 {t_en} 0 {t_en+10u} {vdd*ramp})

* REFERENCE VOLTAGE
Bref vref_src vss V=v(vdd,vss)/2
Rref vref_src vref 1k

* ENABLE AND REFERENCE CURRENT
Ven_pwl en_pwl vss PWL(0 0 {t_en} 0 {t_en+t_edge} {vdd*en_timed})
Ven_hold en_src en_pwl dc {vdd*en_dc}
Ren en_src en 1k
Iref_pwl vdd iref PWL(0 0 {t_en} 0 {t_en+1u} {iref*en_timed})
Iref_hold vdd iref dc {iref*en_dc}

* SETTLE PULSE
Vsettle_pwl settle_pwl vss PWL(0 0 {t_en} 0 {t_en+20n} {vdd*en_timed} {t_en+t_settle} {vdd*en_timed} {t_en+t_settle+20n} 0)
Vsettle_hold settle_src settle_pwl dc {vdd*settle_dc}
Rsettle settle_src settle 1k

* TRIM CODE
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
* Each bit is a Norton source, 1 kOhm at bit times the supply. A voltage
* source in series with 1 kOhm gave ngspice a branch current of a few fA to
* converge, which stopped transients in power-down with 'timestep too small'.
Gt0 vss t0 vdd vss {bit0/1k}
Gt1 vss t1 vdd vss {bit1/1k}
Gt2 vss t2 vdd vss {bit2/1k}
Gt3 vss t3 vdd vss {bit3/1k}
Gt4 vss t4 vdd vss {bit4/1k}
Rt0 t0 vss 1k
Rt1 t1 vss 1k
Rt2 t2 vss 1k
Rt3 t3 vss 1k
Rt4 t4 vss 1k

* ELECTRODES
* 10 kOhm in series with 1 nF, and 10 GOhm of charge-transfer resistance
* across the 1 nF, which gives the input pins their DC path.
Re_rec sig rec 10k
Ce_rec rec inp 1n
Rct_rec rec inp 10G
Re_ref vss ref 10k
Ce_ref ref inr 1n
Rct_ref ref inr 10G
