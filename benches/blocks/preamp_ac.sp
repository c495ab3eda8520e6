preamp ac response, enabled, settle released
* gmin as in the channel benches. With the default 1e-12 S the operating point fell back to a
* transient one at ss_cold_hv and ff_cold_hv (make crossings).
.option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-18 gmin=1e-14

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Venb enb_src 0 0
Renb enb_src enb 1k
Vsettle settle_src 0 0
Rsettle settle_src settle 1k
Iib ib 0 1u
Iipr ipr 0 100n

* ELECTRODES
Rep 0 ep 10k
Cep ep inp 1n
Rcp ep inp 10g
Vsig sig 0 dc 0 ac 1
Rer sig er 10k
Cer er inr 1n
Rcr er inr 10g

XDUT inp inr pre pre vref ib ipr settle en enb servo_n servo_n servo_p servo_p vdd 0 arela_preamp
Cload pre 0 100f

.control
op
ac dec 40 1 10meg
let gdb = vdb(pre)
meas ac gain_1k_db find gdb at=1k
let g3 = gain_1k_db - 3
meas ac hpf_hz when gdb=g3 rise=1
meas ac lpf when gdb=g3 fall=last
let lpf_khz = lpf/1000
print lpf_khz
.endc
.end
