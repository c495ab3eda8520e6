* One preamplifier with its own bias, electrodes and noise sources. A deck
* runs one seed, so an ensemble is a set of such cells in one transient.
.subckt release_cell vdd en enb settle settle_slow sig charge release

* BIAS AND REFERENCE
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Iib ib 0 1u
Iipr ipr 0 100n

* ELECTRODES
Rep 0 ep 10k
Cep ep inp 1n
Rcp ep inp 10g
Rer sig er 10k
Cer er inr 1n
Rcr er inr 10g

XDUT inp inr pre pre vref ib ipr settle settle_slow en enb vdd 0 ota_noise switch_noise_n switch_noise_p slow_noise release_preamp
Cload pre 0 100f

* Charge left on the input nodes, as a voltage on Cin. The Cf terms use the
* unit ratio of 1 to 106, so the probe is constant once every path is open.
Bcharge charge 0 V=v(xdut.gn)-v(inp)-v(xdut.gp)+v(inr)+(v(xdut.gn)-v(pre)-v(xdut.gp)+v(vref))/106

* Settle-closed release node, as in the channel's wake bench
Brelease release 0 V=v(xdut.gn)-v(inp)-v(xdut.gp)+v(inr)

* OTA NOISE
* One tone per third of an octave from 50 Hz to 1 MHz, with Gaussian cosine
* and sine weights held for the whole run, so the sum is stationary from the
* start. tone_k is the rms of the OTA's input-referred noise in that band.
Vcos1 cos1 0 dc 0 trrandom(2 1 0 1 0)
Vsin1 sin1 0 dc 0 trrandom(2 1 0 1 0)
Vcos2 cos2 0 dc 0 trrandom(2 1 0 1 0)
Vsin2 sin2 0 dc 0 trrandom(2 1 0 1 0)
Vcos3 cos3 0 dc 0 trrandom(2 1 0 1 0)
Vsin3 sin3 0 dc 0 trrandom(2 1 0 1 0)
Vcos4 cos4 0 dc 0 trrandom(2 1 0 1 0)
Vsin4 sin4 0 dc 0 trrandom(2 1 0 1 0)
Vcos5 cos5 0 dc 0 trrandom(2 1 0 1 0)
Vsin5 sin5 0 dc 0 trrandom(2 1 0 1 0)
Vcos6 cos6 0 dc 0 trrandom(2 1 0 1 0)
Vsin6 sin6 0 dc 0 trrandom(2 1 0 1 0)
Vcos7 cos7 0 dc 0 trrandom(2 1 0 1 0)
Vsin7 sin7 0 dc 0 trrandom(2 1 0 1 0)
Vcos8 cos8 0 dc 0 trrandom(2 1 0 1 0)
Vsin8 sin8 0 dc 0 trrandom(2 1 0 1 0)
Vcos9 cos9 0 dc 0 trrandom(2 1 0 1 0)
Vsin9 sin9 0 dc 0 trrandom(2 1 0 1 0)
Vcos10 cos10 0 dc 0 trrandom(2 1 0 1 0)
Vsin10 sin10 0 dc 0 trrandom(2 1 0 1 0)
Vcos11 cos11 0 dc 0 trrandom(2 1 0 1 0)
Vsin11 sin11 0 dc 0 trrandom(2 1 0 1 0)
Vcos12 cos12 0 dc 0 trrandom(2 1 0 1 0)
Vsin12 sin12 0 dc 0 trrandom(2 1 0 1 0)
Vcos13 cos13 0 dc 0 trrandom(2 1 0 1 0)
Vsin13 sin13 0 dc 0 trrandom(2 1 0 1 0)
Vcos14 cos14 0 dc 0 trrandom(2 1 0 1 0)
Vsin14 sin14 0 dc 0 trrandom(2 1 0 1 0)
Vcos15 cos15 0 dc 0 trrandom(2 1 0 1 0)
Vsin15 sin15 0 dc 0 trrandom(2 1 0 1 0)
Vcos16 cos16 0 dc 0 trrandom(2 1 0 1 0)
Vsin16 sin16 0 dc 0 trrandom(2 1 0 1 0)
Vcos17 cos17 0 dc 0 trrandom(2 1 0 1 0)
Vsin17 sin17 0 dc 0 trrandom(2 1 0 1 0)
Vcos18 cos18 0 dc 0 trrandom(2 1 0 1 0)
Vsin18 sin18 0 dc 0 trrandom(2 1 0 1 0)
Vcos19 cos19 0 dc 0 trrandom(2 1 0 1 0)
Vsin19 sin19 0 dc 0 trrandom(2 1 0 1 0)
Vcos20 cos20 0 dc 0 trrandom(2 1 0 1 0)
Vsin20 sin20 0 dc 0 trrandom(2 1 0 1 0)
Vcos21 cos21 0 dc 0 trrandom(2 1 0 1 0)
Vsin21 sin21 0 dc 0 trrandom(2 1 0 1 0)
Vcos22 cos22 0 dc 0 trrandom(2 1 0 1 0)
Vsin22 sin22 0 dc 0 trrandom(2 1 0 1 0)
Vcos23 cos23 0 dc 0 trrandom(2 1 0 1 0)
Vsin23 sin23 0 dc 0 trrandom(2 1 0 1 0)
Vcos24 cos24 0 dc 0 trrandom(2 1 0 1 0)
Vsin24 sin24 0 dc 0 trrandom(2 1 0 1 0)
Vcos25 cos25 0 dc 0 trrandom(2 1 0 1 0)
Vsin25 sin25 0 dc 0 trrandom(2 1 0 1 0)
Vcos26 cos26 0 dc 0 trrandom(2 1 0 1 0)
Vsin26 sin26 0 dc 0 trrandom(2 1 0 1 0)
Vcos27 cos27 0 dc 0 trrandom(2 1 0 1 0)
Vsin27 sin27 0 dc 0 trrandom(2 1 0 1 0)
Vcos28 cos28 0 dc 0 trrandom(2 1 0 1 0)
Vsin28 sin28 0 dc 0 trrandom(2 1 0 1 0)
Vcos29 cos29 0 dc 0 trrandom(2 1 0 1 0)
Vsin29 sin29 0 dc 0 trrandom(2 1 0 1 0)
Vcos30 cos30 0 dc 0 trrandom(2 1 0 1 0)
Vsin30 sin30 0 dc 0 trrandom(2 1 0 1 0)
Vcos31 cos31 0 dc 0 trrandom(2 1 0 1 0)
Vsin31 sin31 0 dc 0 trrandom(2 1 0 1 0)
Vcos32 cos32 0 dc 0 trrandom(2 1 0 1 0)
Vsin32 sin32 0 dc 0 trrandom(2 1 0 1 0)
Vcos33 cos33 0 dc 0 trrandom(2 1 0 1 0)
Vsin33 sin33 0 dc 0 trrandom(2 1 0 1 0)
Vcos34 cos34 0 dc 0 trrandom(2 1 0 1 0)
Vsin34 sin34 0 dc 0 trrandom(2 1 0 1 0)
Vcos35 cos35 0 dc 0 trrandom(2 1 0 1 0)
Vsin35 sin35 0 dc 0 trrandom(2 1 0 1 0)
Vcos36 cos36 0 dc 0 trrandom(2 1 0 1 0)
Vsin36 sin36 0 dc 0 trrandom(2 1 0 1 0)
Vcos37 cos37 0 dc 0 trrandom(2 1 0 1 0)
Vsin37 sin37 0 dc 0 trrandom(2 1 0 1 0)
Vcos38 cos38 0 dc 0 trrandom(2 1 0 1 0)
Vsin38 sin38 0 dc 0 trrandom(2 1 0 1 0)
Vcos39 cos39 0 dc 0 trrandom(2 1 0 1 0)
Vsin39 sin39 0 dc 0 trrandom(2 1 0 1 0)
Vcos40 cos40 0 dc 0 trrandom(2 1 0 1 0)
Vsin40 sin40 0 dc 0 trrandom(2 1 0 1 0)
Vcos41 cos41 0 dc 0 trrandom(2 1 0 1 0)
Vsin41 sin41 0 dc 0 trrandom(2 1 0 1 0)
Vcos42 cos42 0 dc 0 trrandom(2 1 0 1 0)
Vsin42 sin42 0 dc 0 trrandom(2 1 0 1 0)
Vcos43 cos43 0 dc 0 trrandom(2 1 0 1 0)
Vsin43 sin43 0 dc 0 trrandom(2 1 0 1 0)
Bota ota_noise 0 V=
+ {tone_1}*(v(cos1)*cos(314.1593*time)+v(sin1)*sin(314.1593*time)) +
+ {tone_2}*(v(cos2)*cos(395.8159*time)+v(sin2)*sin(395.8159*time)) +
+ {tone_3}*(v(cos3)*cos(498.6967*time)+v(sin3)*sin(498.6967*time)) +
+ {tone_4}*(v(cos4)*cos(628.3185*time)+v(sin4)*sin(628.3185*time)) +
+ {tone_5}*(v(cos5)*cos(791.6317*time)+v(sin5)*sin(791.6317*time)) +
+ {tone_6}*(v(cos6)*cos(997.3935*time)+v(sin6)*sin(997.3935*time)) +
+ {tone_7}*(v(cos7)*cos(1256.637*time)+v(sin7)*sin(1256.637*time)) +
+ {tone_8}*(v(cos8)*cos(1583.263*time)+v(sin8)*sin(1583.263*time)) +
+ {tone_9}*(v(cos9)*cos(1994.787*time)+v(sin9)*sin(1994.787*time)) +
+ {tone_10}*(v(cos10)*cos(2513.274*time)+v(sin10)*sin(2513.274*time)) +
+ {tone_11}*(v(cos11)*cos(3166.527*time)+v(sin11)*sin(3166.527*time)) +
+ {tone_12}*(v(cos12)*cos(3989.574*time)+v(sin12)*sin(3989.574*time)) +
+ {tone_13}*(v(cos13)*cos(5026.548*time)+v(sin13)*sin(5026.548*time)) +
+ {tone_14}*(v(cos14)*cos(6333.054*time)+v(sin14)*sin(6333.054*time)) +
+ {tone_15}*(v(cos15)*cos(7979.148*time)+v(sin15)*sin(7979.148*time)) +
+ {tone_16}*(v(cos16)*cos(10053.1*time)+v(sin16)*sin(10053.1*time)) +
+ {tone_17}*(v(cos17)*cos(12666.11*time)+v(sin17)*sin(12666.11*time)) +
+ {tone_18}*(v(cos18)*cos(15958.3*time)+v(sin18)*sin(15958.3*time)) +
+ {tone_19}*(v(cos19)*cos(20106.19*time)+v(sin19)*sin(20106.19*time)) +
+ {tone_20}*(v(cos20)*cos(25332.22*time)+v(sin20)*sin(25332.22*time)) +
+ {tone_21}*(v(cos21)*cos(31916.59*time)+v(sin21)*sin(31916.59*time)) +
+ {tone_22}*(v(cos22)*cos(40212.39*time)+v(sin22)*sin(40212.39*time)) +
+ {tone_23}*(v(cos23)*cos(50664.43*time)+v(sin23)*sin(50664.43*time)) +
+ {tone_24}*(v(cos24)*cos(63833.18*time)+v(sin24)*sin(63833.18*time)) +
+ {tone_25}*(v(cos25)*cos(80424.77*time)+v(sin25)*sin(80424.77*time)) +
+ {tone_26}*(v(cos26)*cos(101328.9*time)+v(sin26)*sin(101328.9*time)) +
+ {tone_27}*(v(cos27)*cos(127666.4*time)+v(sin27)*sin(127666.4*time)) +
+ {tone_28}*(v(cos28)*cos(160849.5*time)+v(sin28)*sin(160849.5*time)) +
+ {tone_29}*(v(cos29)*cos(202657.7*time)+v(sin29)*sin(202657.7*time)) +
+ {tone_30}*(v(cos30)*cos(255332.7*time)+v(sin30)*sin(255332.7*time)) +
+ {tone_31}*(v(cos31)*cos(321699.1*time)+v(sin31)*sin(321699.1*time)) +
+ {tone_32}*(v(cos32)*cos(405315.5*time)+v(sin32)*sin(405315.5*time)) +
+ {tone_33}*(v(cos33)*cos(510665.5*time)+v(sin33)*sin(510665.5*time)) +
+ {tone_34}*(v(cos34)*cos(643398.2*time)+v(sin34)*sin(643398.2*time)) +
+ {tone_35}*(v(cos35)*cos(810630.9*time)+v(sin35)*sin(810630.9*time)) +
+ {tone_36}*(v(cos36)*cos(1021331*time)+v(sin36)*sin(1021331*time)) +
+ {tone_37}*(v(cos37)*cos(1286796*time)+v(sin37)*sin(1286796*time)) +
+ {tone_38}*(v(cos38)*cos(1621262*time)+v(sin38)*sin(1621262*time)) +
+ {tone_39}*(v(cos39)*cos(2042662*time)+v(sin39)*sin(2042662*time)) +
+ {tone_40}*(v(cos40)*cos(2573593*time)+v(sin40)*sin(2573593*time)) +
+ {tone_41}*(v(cos41)*cos(3242524*time)+v(sin41)*sin(3242524*time)) +
+ {tone_42}*(v(cos42)*cos(4085324*time)+v(sin42)*sin(4085324*time)) +
+ {tone_43}*(v(cos43)*cos(5147185*time)+v(sin43)*sin(5147185*time))

* SWITCH NOISE
* Unit Gaussian samples held for ts_white have a one-sided density of
* 2 ts_white, within 4 % of flat up to 1 MHz. They start 15 us before the release.
Vwhite_n white_n 0 dc 0 trrandom(2 {ts_white} 5u 1 0)
Vwhite_p white_p 0 dc 0 trrandom(2 {ts_white} 5u 1 0)
Vwhite_s white_s 0 dc 0 trrandom(2 {ts_white} 5u 1 0)
Bswitch_n switch_noise_n 0 V=sqrt(2*1.380649e-23*(temper+273.15)*g_switch/ts_white)*v(white_n)
Bswitch_p switch_noise_p 0 V=sqrt(2*1.380649e-23*(temper+273.15)*g_switch/ts_white)*v(white_p)
Bslow slow_noise 0 V=sqrt(2*1.380649e-23*(temper+273.15)*g_slow/ts_white)*v(white_s)
.ends

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Venb enb_src 0 0
Renb enb_src enb 1k
Vsettle settle_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+20n} 0)
Rsettle settle_src settle 1k
Vslow slow_src 0 pwl(0 {vdd*slow} {t_release+t_slow} {vdd*slow} {t_release+t_slow+20n} 0)
Rslow slow_src settle_slow 1k
Vsig sig 0 dc 0 ac 1

* SIZING
* The OTA alone as a follower gives its input-referred voltage noise, and
* replicas of a settle switch pair and of the slow path give their conductance.
Vtest test 0 dc {vdd/2} ac 1
XSIZE test follow follow ib_size en enb vdd 0 arela_ota
Iib_size ib_size 0 1u
Cfollow follow 0 1p
Vrep_a rep_a 0 {vdd/2+1m}
Vrep_b rep_b 0 {vdd/2}
XREP rep_a rep_b 0 vdd vdd 0 vdd 0 arela_fb
Vslow_a slow_a 0 {vdd/2+1m}
XRR1 slow_a rr1 0 rhigh w=0.5u l=920u b=0
XRR2 rr1 rr2 0 rhigh w=0.5u l=920u b=0
XRR3 rr2 rr3 0 rhigh w=0.5u l=920u b=0
XRR4 rr3 rr4 0 rhigh w=0.5u l=920u b=0
XRR5 rr4 rr5 0 rhigh w=0.5u l=920u b=0
XRR6 rr5 rr6 0 rhigh w=0.5u l=920u b=0
XRR7 rr6 rr7 0 rhigh w=0.5u l=920u b=0
XRR8 rr7 rep_b 0 rhigh w=0.5u l=920u b=0
