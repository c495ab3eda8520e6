preamp operating point, enabled, settle released
.option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-18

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
Rer 0 er 10k
Cer er inr 1n
Rcr er inr 10g

XDUT inp inr pre pre vref ib ipr settle en enb servo_n servo_n servo_p servo_p vdd 0 arela_preamp
Cload pre 0 100f

.control
op
let vin_p_mv = 1000*(v(xdut.gp) - v(vref))
let vin_n_mv = 1000*(v(xdut.gn) - v(vref))
let drop_p_mv = vin_p_mv
let drop_n_mv = 1000*(v(xdut.gn) - v(pre))
let ig1s = @n.xdut.xota.xmp1.nsg13_lv_pmos[igs]
let ig1d = @n.xdut.xota.xmp1.nsg13_lv_pmos[igd]
let ig2s = @n.xdut.xota.xmp2.nsg13_lv_pmos[igs]
let ig2d = @n.xdut.xota.xmp2.nsg13_lv_pmos[igd]
let ig_p_gross_pa = 1e12*(abs(ig1s) + abs(ig1d))
let ig_p_net_pa = 1e12*(ig1s + ig1d)
let ig_n_gross_pa = 1e12*(abs(ig2s) + abs(ig2d))
let ig_n_net_pa = 1e12*(ig2s + ig2d)
let tail_vsd_mv = 1000*(v(vdd) - v(xdut.xota.tail))
let pair_vsd_mv = 1000*(v(xdut.xota.tail) - v(xdut.xota.db))
let idd_ua = -1e6*i(vdd)
print vin_p_mv vin_n_mv drop_p_mv drop_n_mv
print ig_p_gross_pa ig_p_net_pa ig_n_gross_pa ig_n_net_pa tail_vsd_mv pair_vsd_mv idd_ua

* The operating point leaves pre a few mV off, because the tolerances are coarse against
* pA at the input nodes. Pre is read after 20 ms (six R Cf), when the inverting side has
* settled. The drops above carry about 2 mV of the same error.
tran 20u 20m
let po = 1000*(v(pre) - v(vref))
meas tran pre_offset_mv find po at=20m
.endc
.end
