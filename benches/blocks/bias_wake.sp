arela_bias wake-up from power-down

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1u 0 1.02u {vdd})
Ren en_drive en 1k
Vt4 t4_drive 0 {vdd}
Rt4 t4_drive t4 1k
Vt low 0 0
Rt0 low t0 1k
Rt1 low t1 1k
Rt2 low t2 1k
Rt3 low t3 1k

* reference current follows en with a 1 us edge
Iref 0 iref pwl(0 0 1.01u 0 2.01u 1u)

* LOADS
Vpre pre_load 0 {vdd-0.45}
Vpr pr_load 0 {vdd-0.45}
Vgain gain_load 0 {vdd-0.45}
Rpre pre_load ipre 1k
Rpr pr_load ipr 1k
Rgain gain_load igain 1k

Xbias iref en enb t0 t1 t2 t3 t4 ipre ipr igain vdd 0 arela_bias

.option method=gear reltol=1e-4

.control
save i(vpre) i(vpr) i(vgain)
tran 10n 40u
let edge = 1.01u
let pre_error = abs(i(vpre)/i(vpre)[length(time) - 1] - 1)
let pr_error = abs(i(vpr)/i(vpr)[length(time) - 1] - 1)
let gain_error = abs(i(vgain)/i(vgain)[length(time) - 1] - 1)
meas tran pre_settled when pre_error=0.05 cross=last
meas tran pr_settled when pr_error=0.05 cross=last
meas tran gain_settled when gain_error=0.05 cross=last
let wake_ipre_us = (pre_settled - edge)*1e6
let wake_ipr_us = (pr_settled - edge)*1e6
let wake_igain_us = (gain_settled - edge)*1e6
print wake_ipre_us wake_ipr_us wake_igain_us
.endc
.end
