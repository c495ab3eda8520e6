preamp wake-up from power-down
.option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-18
.param wake=1

* SUPPLIES AND CONTROLS
* With wake=0 the block is enabled and released from the start, for the reference run.
Vdd vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Ven en_src 0 pwl(0 {vdd*(1-wake)} 20n {vdd})
Ren en_src en 1k
Venb enb_src 0 pwl(0 {vdd*wake} 20n 0)
Renb enb_src enb 1k
Vsettle settle_src 0 pwl(0 {vdd*wake} 100u {vdd*wake} 100.02u 0)
Rsettle settle_src settle 1k
Iib ib 0 pwl(0 {1u*(1-wake)} 1u 1u)
Iipr ipr 0 pwl(0 {100n*(1-wake)} 1u 100n)

* ELECTRODES
Rep 0 ep 10k
Cep ep inp 1n
Rcp ep inp 10g
Rer 0 er 10k
Cer er inr 1n
Rcr er inr 10g

XDUT inp inr pre pre vref ib ipr settle en enb servo_n servo_n servo_p servo_p vdd 0 arela_preamp
Cload pre 0 100f

.control
* REFERENCE
alterparam wake=0
reset
tran 20u 20m
meas tran pre_ref find v(pre) at=20m

* WAKE
alterparam wake=1
reset
tran 0.1u 160u
let ipd = -1e9*i(vdd)
meas tran i_pd_na find ipd at=0
let err = 1000*(v(pre) - tran1.pre_ref)
meas tran pre_100_mv find err at=99u
meas tran pre_150_mv find err at=150u
let baseline_err_mv = abs(pre_150_mv)
print baseline_err_mv
.endc
.end
