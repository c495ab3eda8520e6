arela_gain power-down current and parked output

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref_src vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 20p

* ENABLE, FALLING AT 20 US
Ven en_drive 0 PWL(0 {vdd} 20u {vdd} 20.02u 0)
Ren en_drive en 1k
Venb enb_drive 0 PWL(0 0 20u 0 20.02u {vdd})
Renb enb_drive enb 1k

* TRIM CURRENT, GATED WITH EN
Igain gain_sink 0 PWL(0 1u 20u 1u 21u 0)
Rgain ib gain_sink 1k
XCw_ib ib 0 cparasitic c=40f

* INPUT FROM THE PREAMPLIFIER
Vin in_drive vref_src dc 0
Rin in_drive in 100k
XCw_in in 0 cparasitic c=40f

* LOAD
Cload out 0 1p

Xgain in out out vref ib en enb vdd 0 arela_gain

.option method=gear reltol=1e-4 noinit

.control
save out vref i(vdd) i(vref_src) i(vin)
tran 1u 2m
meas tran idd_active avg i(vdd) from=10u to=19u
meas tran idd_down avg i(vdd) from=1.5m to=2m
meas tran iref_down avg i(vref_src) from=1.5m to=2m
meas tran park avg v(out) from=1.5m to=2m
meas tran reference avg v(vref) from=1.5m to=2m
let i_active_ua = -idd_active*1e6
let i_pd_na = abs(idd_down)*1e9
let i_pd_vref_na = abs(iref_down)*1e9
let park_err_mv = abs(park - reference)*1e3
print i_active_ua i_pd_na i_pd_vref_na park_err_mv
.endc
.end
