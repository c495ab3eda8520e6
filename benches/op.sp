ARELA channel operating point
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=0 ramp=0 code=16 t_en=1u t_edge=20n t_settle=100u iref=1u shift=1

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

Vsig sig vss 0

.control
.include benches/released_op.inc
* input nodes of the OTA (gp on the vref side, gn on the feedback side)
let input_cm_v = v(xdut.xpre.gp) - v(vss)
let drop_p_mv = 1e3 * (v(xdut.xpre.gp) - v(vref))
let drop_n_mv = 1e3 * (v(xdut.xpre.gn) - v(xdut.pre))
let pre_offset_mv = 1e3 * (v(xdut.pre) - v(vref))
let out_offset_mv = 1e3 * (v(out) - v(vref))

* gate current of each input device, net in the model's sign and gross
* The devices are found by name, which the flat extracted preamplifier does not
* keep, so this bench runs with --schematic.
let ig_p_net_pa = 1e12 * (@n.xdut.xpre.xota.xmp1.nsg13_lv_pmos[igs] + @n.xdut.xpre.xota.xmp1.nsg13_lv_pmos[igd])
let ig_n_net_pa = 1e12 * (@n.xdut.xpre.xota.xmp2.nsg13_lv_pmos[igs] + @n.xdut.xpre.xota.xmp2.nsg13_lv_pmos[igd])
let ig_p_gross_pa = 1e12 * (abs(@n.xdut.xpre.xota.xmp1.nsg13_lv_pmos[igs]) + abs(@n.xdut.xpre.xota.xmp1.nsg13_lv_pmos[igd]))
let ig_n_gross_pa = 1e12 * (abs(@n.xdut.xpre.xota.xmp2.nsg13_lv_pmos[igs]) + abs(@n.xdut.xpre.xota.xmp2.nsg13_lv_pmos[igd]))
let supply_ua = -1e6 * i(vdd)
print input_cm_v drop_p_mv drop_n_mv pre_offset_mv out_offset_mv
print ig_p_net_pa ig_n_net_pa ig_p_gross_pa ig_n_gross_pa supply_ua
.endc
.end
