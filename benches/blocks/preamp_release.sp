preamp release noise, settle switches open and late paths closed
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
Rcp ep inp 10g noisy=0
Vsig sig 0 dc 0 ac 1
Rer sig er 10k
Cer er inr 1n
Rcr er inr 10g noisy=0

XDUT inp inr pre pre vref ib ipr settle en enb servo_n servo_n servo_p servo_p vdd 0 arela_preamp
Cload pre 0 100f

* Holds the release timer at its start for the noise, so that the late paths stay closed
.param ramp_hold=1e15
Rhold xdut.ramp 0 {ramp_hold}

* Charge left on the two input nodes at the last release, on Cin and Cf, as a voltage on
* Cin. Cf/Cin is the ratio of the unit counts.
.param cf_over_cin={1/106}
Brelease release 0 V=v(xdut.gn)-v(inp)-v(xdut.gp)+v(inr)
+ +cf_over_cin*(v(xdut.gn)-v(pre)-v(xdut.gp)+v(vref))

.control
* released gain
op
ac lin 1 1k 1k
let gain_1k = mag(v(pre))
set gain_1k = "$&gain_1k"

* RELEASE NOISE
* From 50 Hz, the high-pass corner, below which the operating point itself moves. Referred
* to the channel's output through the preamplifier's 1 kHz gain and the gain stage's 10.
alterparam ramp_hold = 1k
reset
noise v(release) Vsig dec 20 50 100meg
setplot noise2
let gain_1k = $gain_1k
let release_in_uvrms = 1e6*onoise_total
let release_pre_mv = 1e3*onoise_total*gain_1k
let release_sigma_mv = 10*release_pre_mv
let release_3sigma_mv = 3*release_sigma_mv
print gain_1k release_in_uvrms release_pre_mv release_sigma_mv release_3sigma_mv
.endc
.end
