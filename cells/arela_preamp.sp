.subckt arela_preamp inp inr out vref ib ipr settle en enb vdd vss
XOTA gp gn out ib en enb vdd vss arela_ota
XNET inp inr gp gn out vref ipr settle en enb vdd vss arela_preamp_net
.ends

* Everything around the OTA. The loop bench breaks the loop between the OTA output and fbk.
.subckt arela_preamp_net inp inr gp gn fbk vref ipr settle en enb vdd vss

* INPUT CAPACITORS
XCINN1 gn inp arela_cap8
XCINN2 gn inp arela_cap8
XCINN3 gn inp arela_cap8
XCINN4 gn inp arela_cap8
XCINN5 gn inp arela_cap8
XCINN6 gn inp arela_cap8
XCINN7 gn inp arela_cap8
XCINN8 gn inp arela_cap8
XCINN9 gn inp arela_cap8
XCINN10 gn inp arela_cap8
XCINN11 gn inp arela_cap8
XCINN12 gn inp arela_cap8
XCINN13 gn inp arela_cap8
XCINP1 gp inr arela_cap8
XCINP2 gp inr arela_cap8
XCINP3 gp inr arela_cap8
XCINP4 gp inr arela_cap8
XCINP5 gp inr arela_cap8
XCINP6 gp inr arela_cap8
XCINP7 gp inr arela_cap8
XCINP8 gp inr arela_cap8
XCINP9 gp inr arela_cap8
XCINP10 gp inr arela_cap8
XCINP11 gp inr arela_cap8
XCINP12 gp inr arela_cap8
XCINP13 gp inr arela_cap8

* FEEDBACK NETWORKS
XCFN gn fbk cap_cmim w=16.3u l=16.3u
XCFP gp vref cap_cmim w=16.3u l=16.3u
XFBN gn fbk vgn vgp s sb vdd vss arela_fb
XFBP gp vref vgn vgp s sb vdd vss arela_fb

* SETTLE INVERTERS
XMI1N sb settle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMI1P sb settle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMI2N s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMI2P s sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* IPR MIRRORS
* ipr (100 nA) feeds 5 nA units. The 417 pA replica currents come from stacks of twelve
* units in series, which divide exactly in weak inversion. NMOS units are 0.15u/10u so that
* their diode still has 4 UT of VGS at ff_hot.
XMR0 ipr ipr vdd vdd sg13_lv_pmos w=40u l=10u ng=20         $ 20 units of 2u/10u, 100 nA
XMR1 tailn ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1         $ 5 nA servo tails
XMR2 tailp ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMR3 div ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMR4 div div vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS1 srn div ns1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS2 ns1 div ns2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS3 ns2 div ns3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS4 ns3 div ns4 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS5 ns4 div ns5 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS6 ns5 div ns6 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS7 ns6 div ns7 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS8 ns7 div ns8 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS9 ns8 div ns9 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS10 ns9 div ns10 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS11 ns10 div ns11 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRS12 ns11 div vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XMRT1 srp ipr ps1 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT2 ps1 ipr ps2 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT3 ps2 ipr ps3 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT4 ps3 ipr ps4 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT5 ps4 ipr ps5 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT6 ps5 ipr ps6 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT7 ps6 ipr ps7 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT8 ps7 ipr ps8 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT9 ps8 ipr ps9 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT10 ps9 ipr ps10 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT11 ps10 ipr ps11 vdd sg13_lv_pmos w=2u l=10u ng=1
XMRT12 ps11 ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1

* PSEUDO-RESISTOR REPLICAS
* Each replica is a source follower whose source is servoed to vref, because the NMOS
* pseudo-resistor needs its gate below vref at ff_hot and a diode replica cannot go there.
* Finger counts set 16 GOhm per device at tt (R I = 431 UT for 64 NMOS fingers and 267 UT
* for 64 PMOS fingers against four units in series, drain at the rail).
XMRN vdd vgn srn vss sg13_lv_nmos w=38u l=4u ng=38
XMRP vss vgp srp vdd sg13_lv_pmos w=62u l=4u ng=62

* SERVO AMPLIFIERS
* The NMOS loads are long so that their diode keeps 4 UT at ff_hot and their drain
* resistance keeps the systematic offset near 4 mV.
XMAN1 an1 vref tailn tailn sg13_lv_pmos w=4u l=2u ng=1
XMAN2 vgn srn tailn tailn sg13_lv_pmos w=4u l=2u ng=1
XMAN3 an1 an1 vss vss sg13_lv_nmos w=0.3u l=80u ng=1
XMAN4 vgn an1 vss vss sg13_lv_nmos w=0.3u l=80u ng=1
XMAP1 ap1 vref tailp tailp sg13_lv_pmos w=4u l=2u ng=1
XMAP2 vgp srp tailp tailp sg13_lv_pmos w=4u l=2u ng=1
XMAP3 ap1 ap1 vss vss sg13_lv_nmos w=0.3u l=80u ng=1
XMAP4 vgp ap1 vss vss sg13_lv_nmos w=0.3u l=80u ng=1

* POWER-DOWN CLAMPS
XMK1 ipr en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMK3 vgp en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
* vgn and div get no clamp. An off NMOS leaks nA at ff_hot, which would pull the servo
* output and the div diode, and both nodes fall to vss by themselves once ipr stops.
.ends

.subckt arela_cap8 top bottom
XC1 top bottom cap_cmim w=16.3u l=16.3u
XC2 top bottom cap_cmim w=16.3u l=16.3u
XC3 top bottom cap_cmim w=16.3u l=16.3u
XC4 top bottom cap_cmim w=16.3u l=16.3u
XC5 top bottom cap_cmim w=16.3u l=16.3u
XC6 top bottom cap_cmim w=16.3u l=16.3u
XC7 top bottom cap_cmim w=16.3u l=16.3u
XC8 top bottom cap_cmim w=16.3u l=16.3u
.ends
