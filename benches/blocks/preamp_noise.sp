preamp noise, enabled, settle released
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
Rep 0 ep 10k noisy=0
Cep ep inp 1n
Rcp ep inp 10g noisy=0
Vsig sig 0 dc 0 ac 1
Rer sig er 10k noisy=0
Cer er inr 1n
Rcr er inr 10g noisy=0

XDUT inp inr pre pre vref ib ipr settle en enb servo_n servo_n servo_p servo_p vdd 0 arela_preamp
Cload pre 0 100f

.control
op
ac lin 1 1k 1k
let gain_1k = mag(v(pre))
noise v(pre) Vsig dec 20 10 10k 1

* INPUT-REFERRED FIGURES
setplot noise1
let vn_1k_nv = 1e9*inoise_spectrum[40]
print vn_1k_nv
setplot noise2
let vn_uvrms = 1e6*onoise_total/ac1.gain_1k
let vn_in_uvrms = 1e6*inoise_total
print vn_uvrms vn_in_uvrms

* TUNNELLING AND FLICKER OF THE INPUT PAIR
let gate_sq = 0
let flicker_sq = 0
let gate_sq = gate_sq + onoise_total_n.xdut.xota.xmp1.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xota.xmp1.nsg13_lv_pmos_igd^2
let gate_sq = gate_sq + onoise_total_n.xdut.xota.xmp2.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xota.xmp2.nsg13_lv_pmos_igd^2
let flicker_sq = flicker_sq + onoise_total_n.xdut.xota.xmp1.nsg13_lv_pmos_flicker^2
let flicker_sq = flicker_sq + onoise_total_n.xdut.xota.xmp2.nsg13_lv_pmos_flicker^2
let gate_uvrms = 1e6*sqrt(gate_sq)/ac1.gain_1k
let pair_flicker_uvrms = 1e6*sqrt(flicker_sq)/ac1.gain_1k

* PSEUDO-RESISTOR CHANNELS
let pseudo_sq = 0
let pseudo_sq = pseudo_sq + onoise_total_n.xdut.xnet.xfbn.xmn1.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut.xnet.xfbn.xmp1.nsg13_lv_pmos_idid^2
let pseudo_sq = pseudo_sq + onoise_total_n.xdut.xnet.xfbn.xmn2.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut.xnet.xfbn.xmp2.nsg13_lv_pmos_idid^2
let pseudo_sq = pseudo_sq + onoise_total_n.xdut.xnet.xfbn.xmn3.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut.xnet.xfbn.xmp3.nsg13_lv_pmos_idid^2
let pseudo_sq = pseudo_sq + onoise_total_n.xdut.xnet.xfbn.xmn4.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut.xnet.xfbn.xmp4.nsg13_lv_pmos_idid^2
let pseudo_sq = pseudo_sq + onoise_total_n.xdut.xnet.xfbp.xmn1.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut.xnet.xfbp.xmp1.nsg13_lv_pmos_idid^2
let pseudo_sq = pseudo_sq + onoise_total_n.xdut.xnet.xfbp.xmn2.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut.xnet.xfbp.xmp2.nsg13_lv_pmos_idid^2
let pseudo_sq = pseudo_sq + onoise_total_n.xdut.xnet.xfbp.xmn3.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut.xnet.xfbp.xmp3.nsg13_lv_pmos_idid^2
let pseudo_sq = pseudo_sq + onoise_total_n.xdut.xnet.xfbp.xmn4.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut.xnet.xfbp.xmp4.nsg13_lv_pmos_idid^2
let pseudo_uvrms = 1e6*sqrt(pseudo_sq)/ac1.gain_1k
print gate_uvrms pair_flicker_uvrms pseudo_uvrms
.endc
.end
