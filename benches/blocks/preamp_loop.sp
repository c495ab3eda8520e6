preamp loop gain by Tian injection at the OTA output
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

* DUT WITH THE LOOP BROKEN
* The preamplifier is rebuilt from its two halves. Vinj and Iinj sit between the OTA
* output and the feedback node, which carries the gain stage's load.
XOTA gp gn ota ib en enb vdd 0 arela_ota
XNET inp inr gp gn pre vref ipr vgn vgp rdiv settle en enb servo_n servo_n servo_p servo_p vdd 0 arela_preamp_net
Vinj ota pre dc 0 ac 0
Iinj 0 ota dc 0 ac 0
Cload pre 0 100f

.control
* RELEASED (AMPLIFYING)
alter Vinj acmag = 1
alter Iinj acmag = 0
ac dec 40 10 100meg
let vx1 = v(ota)
let iv1 = i(vinj)
alter Vinj acmag = 0
alter Iinj acmag = 1
ac dec 40 10 100meg
let loop = -1/(1 - 1/(2*(ac1.iv1*v(ota) - ac1.vx1*i(vinj)) + ac1.vx1 + i(vinj)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossing when loop_db=0 fall=last
meas ac phase find loop_deg at=crossing
meas ac loop_1k_db find loop_db at=1k
let pm_pre_deg = 180 + phase
let ugf_pre_khz = crossing/1000
print pm_pre_deg ugf_pre_khz

* SETTLE CLOSED (FOLLOWER)
alter Vsettle dc = 1.2
alter Vinj acmag = 1
alter Iinj acmag = 0
ac dec 40 10 100meg
let vx1 = v(ota)
let iv1 = i(vinj)
alter Vinj acmag = 0
alter Iinj acmag = 1
ac dec 40 10 100meg
let loop = -1/(1 - 1/(2*(ac3.iv1*v(ota) - ac3.vx1*i(vinj)) + ac3.vx1 + i(vinj)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossing_settle when loop_db=0 fall=last
meas ac phase_settle find loop_deg at=crossing_settle
let pm_settle_deg = 180 + phase_settle
let ugf_settle_khz = crossing_settle/1000
print pm_settle_deg ugf_settle_khz
.endc
.end
