.subckt release_preamp inp inr out fb vref ib ipr settle settle_slow en enb vdd vss
+ ota_noise switch_noise_n switch_noise_p slow_noise

* OTA NOISE
* In series with the inverting input, as the OTA's input-referred voltage noise
Bota gn_ota gn V=v(ota_noise,vss)
XOTA gp gn_ota out ib en enb vdd vss arela_ota
XNET inp inr gp gn fb vref ipr vgn vgp rdiv settle settle_slow en enb vdd vss
+ switch_noise_n switch_noise_p slow_noise release_preamp_net

* OUTPUT PARK SWITCH
XMPKN out enb vref vss sg13_lv_nmos w=1u l=0.5u ng=1
XMPKP out en vref vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends

.subckt release_preamp_net inp inr gp gn fbk vref ipr vgn vgp rdiv settle settle_slow en enb vdd vss
+ switch_noise_n switch_noise_p slow_noise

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
XCINN14 gn inp cap_cmim w=16.3u l=16.3u
XCINN15 gn inp cap_cmim w=16.3u l=16.3u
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
XCINP14 gp inr cap_cmim w=16.3u l=16.3u
XCINP15 gp inr cap_cmim w=16.3u l=16.3u

* FEEDBACK NETWORKS
XCFN gn fbk cap_cmim w=16.3u l=16.3u
XCFP gp vref cap_cmim w=16.3u l=16.3u
XFBN gn fbk vgn vgp s sb vdd vss arela_fb
XFBP gp vref vgn vgp s sb vdd vss arela_fb

* SETTLE GATES
XMI1N sb settle vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI1M sb enb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI1P sb settle nor vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMI1Q nor enb vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMI2N s sb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI2P s sb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1

* IPR MIRRORS
XMR0 ipr ipr vdd vdd sg13_lv_pmos w=40u l=10u ng=20
XMR1 tailn ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMR2 tailp ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMR3 div ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMR4 div div vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XMR5 vgn ipr vdd vdd sg13_lv_pmos w=4u l=10u ng=2
XMR6 vgp div vss vss sg13_lv_nmos w=0.3u l=10u ng=2

* REPLICA CURRENTS
XMRU1 ru1 ipr vdd vdd sg13_lv_pmos w=2u l=120u ng=1
XMRU2 ru2 ipr ru1 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRU3 ru3 ipr ru2 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRU4 rdiv ipr ru3 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRV1 rv1 rdiv vss vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV2 rv2 rdiv rv1 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV3 rv3 rdiv rv2 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV4 rv4 rdiv rv3 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV5 rv5 rdiv rv4 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV6 rv6 rdiv rv5 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV7 rv7 rdiv rv6 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV8 rdiv rdiv rv7 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS1 rs1 rdiv vss vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS2 rs2 rdiv rs1 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS3 rs3 rdiv rs2 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS4 rs4 rdiv rs3 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS5 rs5 rdiv rs4 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS6 rs6 rdiv rs5 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS7 rs7 rdiv rs6 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS8 srn rdiv rs7 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRT1 rt1 ipr vdd vdd sg13_lv_pmos w=2u l=120u ng=1
XMRT2 rt2 ipr rt1 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRT3 rt3 ipr rt2 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRT4 srp ipr rt3 vdd sg13_lv_pmos w=2u l=120u ng=1

* PSEUDO-RESISTOR REPLICAS
XMRN rd vgn srn vss sg13_lv_nmos w=48u l=46u ng=48
XMRD rd enb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMRP vss vgp srp vdd sg13_lv_pmos w=48u l=46u ng=48

* GATE FOLLOWERS
XMFN vss on vgn vdd sg13_lv_pmos w=2u l=2u ng=1
XMFP vdd op vgp vss sg13_lv_nmos w=2u l=2u ng=1
XCCN on vss cap_cmim w=36u l=36u
XCCP op vss cap_cmim w=36u l=36u

* SERVO AMPLIFIERS
XMAN1 an1 vref tailn tailn sg13_lv_pmos w=4u l=2u ng=1
XMAN2 on srn tailn tailn sg13_lv_pmos w=4u l=2u ng=1
XMAN3 an1 an1 vss vss sg13_lv_nmos w=0.3u l=80u ng=1
XMAN4 on an1 vss vss sg13_lv_nmos w=0.3u l=80u ng=1
XMAP1 ap1 vref tailp tailp sg13_lv_pmos w=4u l=2u ng=1
XMAP2 op srp tailp tailp sg13_lv_pmos w=4u l=2u ng=1
XMAP3 ap1 ap1 vss vss sg13_lv_nmos w=0.3u l=80u ng=1
XMAP4 op ap1 vss vss sg13_lv_nmos w=0.3u l=80u ng=1

* POWER-DOWN CLAMPS
XMK1 ipr en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMK2 vgp en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMK3 op en vref vdd sg13_lv_pmos w=0.15u l=2u ng=1

* SWITCH NOISE
* The devices are silent in a transient, so each closed switch pair gets the
* thermal noise current of its measured on-conductance, gated by its own control.
Bswitch_n gn fbk I=v(switch_noise_n)*v(s,vss)/v(vdd,vss)
Bswitch_p gp vref I=v(switch_noise_p)*v(s,vss)/v(vdd,vss)

* SLOW RELEASE PATH
* About 20 MOhm of rhigh with a switch pair across the inverting side's Cf. It
* stays closed after the settle switches open until settle_slow falls.
XMJ1N sb2 settle_slow vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMJ1M sb2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMJ1P sb2 settle_slow nor2 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMJ1Q nor2 enb vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMJ2N s2 sb2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMJ2P s2 sb2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XRS1 gn slow1 vss rhigh w=0.5u l=920u b=0
XRS2 slow1 slow2 vss rhigh w=0.5u l=920u b=0
XRS3 slow2 slow3 vss rhigh w=0.5u l=920u b=0
XRS4 slow3 slow4 vss rhigh w=0.5u l=920u b=0
XRS5 slow4 slow5 vss rhigh w=0.5u l=920u b=0
XRS6 slow5 slow6 vss rhigh w=0.5u l=920u b=0
XRS7 slow6 slow7 vss rhigh w=0.5u l=920u b=0
XRS8 slow7 slow vss rhigh w=0.5u l=920u b=0
XMSSN slow s2 fbk vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSSP slow sb2 fbk vdd sg13_lv_pmos w=1u l=0.13u ng=1
Bslow gn fbk I=v(slow_noise)*v(s2,vss)/v(vdd,vss)
.ends
