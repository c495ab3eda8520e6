* The far end of the feedback network is a port of its own (fb), joined to out
* one level up, so that a loop bench can break the loop there. The pseudo-resistor
* gate lines vgn and vgp and the replica divider rdiv are nets of this level, so that the benches find them
* by the same name in the schematic and in the flat extracted netlist.
.subckt arela_preamp inp inr out fb vref ib ipr settle en enb vdd vss
XOTA gp gn out ib en enb vdd vss arela_ota
XNET inp inr gp gn fb vref ipr vgn vgp rdiv settle en enb vdd vss arela_preamp_net

* OUTPUT PARK SWITCH
* With the settle switches held closed in power-down, pre parked at vref keeps
* both input nodes at vref, so a wake-up does not slew the 42 pF inputs.
XMPKN out enb vref vss sg13_lv_nmos w=1u l=0.5u ng=1     $ as the gain stage's park switch, off leakage onto the driven pre only
XMPKP out en vref vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends

* Everything around the OTA.
.subckt arela_preamp_net inp inr gp gn fbk vref ipr vgn vgp rdiv settle en enb vdd vss

* INPUT CAPACITORS
* 106 units, so that the gain is 40 dB with the 1 nF electrode in series.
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
* sb is NOR(settle, enb), so the switches stay closed through power-down.
XMI1N sb settle vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI1M sb enb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI1P sb settle nor vdd sg13_lv_pmos w=1.2u l=0.5u ng=1      $ twice the inverter's width, two in series
XMI1Q nor enb vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMI2N s sb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI2P s sb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1

* IPR MIRRORS
* ipr (100 nA) feeds 5 nA units. NMOS units are 0.15u/10u so that the diode keeps
* some VGS at ff_hot.
XMR0 ipr ipr vdd vdd sg13_lv_pmos w=40u l=10u ng=20         $ 20 units of 2u/10u, 100 nA
XMR1 tailn ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1         $ 5 nA servo tails
XMR2 tailp ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMR3 div ipr vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMR4 div div vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XMR5 vgn ipr vdd vdd sg13_lv_pmos w=4u l=10u ng=2         $ 10 nA follower currents
XMR6 vgp div vss vss sg13_lv_nmos w=0.3u l=10u ng=2

* REPLICA CURRENTS
* About 90 pA each, from PMOS stacks 48 units long, which divide by 48 in weak
* inversion at every corner. The NMOS sink is a 1:1 mirror of one such stack into
* stacks of equal NMOS units. An NMOS divider from the 5 nA diode worked in moderate
* inversion and moved the current by 60 % over the corners.
XMRU1 ru1 ipr vdd vdd sg13_lv_pmos w=2u l=120u ng=1  $ four 2u/120u, 48 units of XMR0
XMRU2 ru2 ipr ru1 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRU3 ru3 ipr ru2 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRU4 rdiv ipr ru3 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRV1 rv1 rdiv vss vss sg13_lv_nmos w=0.15u l=120u ng=1  $ diode, eight 0.15u/120u
XMRV2 rv2 rdiv rv1 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV3 rv3 rdiv rv2 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV4 rv4 rdiv rv3 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV5 rv5 rdiv rv4 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV6 rv6 rdiv rv5 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV7 rv7 rdiv rv6 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRV8 rdiv rdiv rv7 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS1 rs1 rdiv vss vss sg13_lv_nmos w=0.15u l=120u ng=1  $ sink, as the diode
XMRS2 rs2 rdiv rs1 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS3 rs3 rdiv rs2 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS4 rs4 rdiv rs3 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS5 rs5 rdiv rs4 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS6 rs6 rdiv rs5 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS7 rs7 rdiv rs6 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRS8 srn rdiv rs7 vss sg13_lv_nmos w=0.15u l=120u ng=1
XMRT1 rt1 ipr vdd vdd sg13_lv_pmos w=2u l=120u ng=1  $ as XMRU
XMRT2 rt2 ipr rt1 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRT3 rt3 ipr rt2 vdd sg13_lv_pmos w=2u l=120u ng=1
XMRT4 srp ipr rt3 vdd sg13_lv_pmos w=2u l=120u ng=1

* PSEUDO-RESISTOR REPLICAS
* Each replica is a source follower whose source is servoed to vref, because the NMOS
* pseudo-resistor needs its gate below vref at ff_hot and a diode replica cannot go there.
* The replicas are made of the pseudo-resistor's own 1u/46u unit, so that the
* high-pass corner follows the replica current over process. The unit count sets it.
* The NMOS replica's drain is on vdd. A power-down switch there stepped by the supply at the
* enable edge and coupled into srn through the routing, and srn at 90 pA took milliseconds
* to come back. In power-down the off stack under srn already stops the replica's current.
XMRN vdd vgn srn vss sg13_lv_nmos w=48u l=46u ng=48       $ 48 pseudo-resistor units
XMRP vss vgp srp vdd sg13_lv_pmos w=48u l=46u ng=48

* GATE FOLLOWERS
* The servo outputs drive the pseudo-resistor gates through followers. A stiff gate node
* is needed for the operating point to converge, and the followers sit inside the loop.
XMFN vss on vgn vdd sg13_lv_pmos w=2u l=2u ng=1
XMFP vdd op vgp vss sg13_lv_nmos w=2u l=2u ng=1
XCCN on vss cap_cmim w=36u l=36u
XCCP op vss cap_cmim w=36u l=36u

* SERVO AMPLIFIERS
* The NMOS loads are long so that their diode keeps 4 UT at ff_hot and their drain
* resistance keeps the systematic offset near 4 mV.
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
* op is parked at vref, close to its final level, because the servo needs about 250 us to
* slew it from vss and the PMOS pseudo-resistors sit fully on meanwhile.
XMK3 op en vref vdd sg13_lv_pmos w=0.15u l=2u ng=1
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
