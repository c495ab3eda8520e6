ARELA channel supply current and power
.include cells/arela_channel.sp
.include benches/channel_tb.inc
.param en_timed=1 ramp=0 code=16 t_en=100u t_edge=20n t_settle=100u iref=1u shift=0

Xdut inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss arela_channel
Cload out vss 1p

* No signal. A resistor, not a 0 V source, so that the electrode carries no
* branch current for ngspice to converge in power-down.
Rsig sig vss 1

* abstol 1e-12. At 1e-15 the branch currents of the sources in power-down,
* a few fA, did not converge and stopped the run with 'timestep too small',
* and at 1e-13 the supply's branch still did so at ss_cold. 1 pA is 0.3 % of
* the least power-down current, 0.29 nA at ss_cold.
.option abstol=1e-12

.control
save vdd vss i(vdd)
tran 0.5u 500u
meas tran i_down avg i(vdd) from=60u to=95u
meas tran i_active avg i(vdd) from=400u to=500u
let supply = v(vdd) - v(vss)
meas tran v_supply avg supply from=400u to=500u
let i_pd_na = -i_down * 1e9
let p_active_uw = -i_active * v_supply * 1e6
print i_pd_na p_active_uw
.endc
.end
