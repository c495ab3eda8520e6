arela_bias power-down leakage

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_drive 0 0
Ren en_drive en 1k
Vt t_drive 0 {vdd}
Rt0 t_drive t0 1k
Rt1 t_drive t1 1k
Rt2 t_drive t2 1k
Rt3 t_drive t3 1k
Rt4 t_drive t4 1k
Iref 0 iref 0

* LOADS CLAMPED TO VDD
* The PMOS diodes that these pins feed have their gates clamped to vdd in power-down,
* so every output drain sits at vdd here.
Vpre pre_load 0 {vdd}
Vpr pr_load 0 {vdd}
Vgain gain_load 0 {vdd}
Rpre pre_load ipre 1k
Rpr pr_load ipr 1k
Rgain gain_load igain 1k

Xbias iref en enb t0 t1 t2 t3 t4 ipre ipr igain vdd 0 arela_bias

.option method=gear reltol=1e-4

.control
save i(vdd) i(vpre) i(vpr) i(vgain) v(enb) v(iref) v(xbias.nbias)
tran 50n 20u
meas tran idd_avg avg i(vdd) from=10u to=20u
meas tran ipre_avg avg i(vpre) from=10u to=20u
meas tran ipr_avg avg i(vpr) from=10u to=20u
meas tran igain_avg avg i(vgain) from=10u to=20u
let i_pd_own_na = -idd_avg*1e9
let i_pd_out_na = -(ipre_avg + ipr_avg + igain_avg)*1e9
let i_pd_na = i_pd_own_na + i_pd_out_na
let v_enb = v(enb)[length(v(enb)) - 1]
print i_pd_own_na i_pd_out_na i_pd_na v_enb
.endc
.end
