* The far end of the feedback network is a port of its own (fb), joined to out
* one level up, so that a loop bench can break the loop there. Each replica servo's
* output (servo_n, servo_p) and its follower's gate (follow_n, follow_p) are ports
* for the same reason. The pseudo-resistor gate lines vgn and vgp and the replica
* current diode rdiv are nets of this level, so that the benches find them by the same
* name in the schematic and in the flat extracted netlist. The release timer's ramp and
* the late phase (late) are nets of this level for the same reason.
.subckt arela_preamp inp inr out fb vref ib ipr settle en enb servo_n follow_n servo_p follow_p vdd vss
XOTA gp gn out ib en enb vdd vss arela_ota
XNET inp inr gp gn fb vref ipr vgn vgp rdiv ramp late settle en enb servo_n follow_n servo_p follow_p vdd vss arela_preamp_net

* OUTPUT PARK SWITCH
* With the settle switches held closed in power-down, pre parked at vref keeps
* both input nodes at vref, so a wake-up does not slew the 89 pF inputs.
XMPKN out enb vref vss sg13_lv_nmos w=1u l=0.5u ng=1     $ as the gain stage's park switch, off leakage onto the driven pre only
XMPKP out en vref vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends

* Everything around the OTA.
.subckt arela_preamp_net inp inr gp gn fbk vref ipr vgn vgp rdiv ramp late settle en enb servo_n follow_n servo_p follow_p vdd vss

* INPUT CAPACITORS
* 222 units against two Cf units, so that the gain is 40 dB with the 1 nF electrode in
* series. Twice the network of one Cf unit halves the gate shot noise and the
* pseudo-resistors' noise referred to the input, which left no noise margin at fast, hot
* devices.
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
XCINN14 gn inp arela_cap8
XCINN15 gn inp arela_cap8
XCINN16 gn inp arela_cap8
XCINN17 gn inp arela_cap8
XCINN18 gn inp arela_cap8
XCINN19 gn inp arela_cap8
XCINN20 gn inp arela_cap8
XCINN21 gn inp arela_cap8
XCINN22 gn inp arela_cap8
XCINN23 gn inp arela_cap8
XCINN24 gn inp arela_cap8
XCINN25 gn inp arela_cap8
XCINN26 gn inp arela_cap8
XCINN27 gn inp arela_cap8
XCINN28 gn inp cap_cmim w=16.3u l=16.3u
XCINN29 gn inp cap_cmim w=16.3u l=16.3u
XCINN30 gn inp cap_cmim w=16.3u l=16.3u
XCINN31 gn inp cap_cmim w=16.3u l=16.3u
XCINN32 gn inp cap_cmim w=16.3u l=16.3u
XCINN33 gn inp cap_cmim w=16.3u l=16.3u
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
XCINP14 gp inr arela_cap8
XCINP15 gp inr arela_cap8
XCINP16 gp inr arela_cap8
XCINP17 gp inr arela_cap8
XCINP18 gp inr arela_cap8
XCINP19 gp inr arela_cap8
XCINP20 gp inr arela_cap8
XCINP21 gp inr arela_cap8
XCINP22 gp inr arela_cap8
XCINP23 gp inr arela_cap8
XCINP24 gp inr arela_cap8
XCINP25 gp inr arela_cap8
XCINP26 gp inr arela_cap8
XCINP27 gp inr arela_cap8
XCINP28 gp inr cap_cmim w=16.3u l=16.3u
XCINP29 gp inr cap_cmim w=16.3u l=16.3u
XCINP30 gp inr cap_cmim w=16.3u l=16.3u
XCINP31 gp inr cap_cmim w=16.3u l=16.3u
XCINP32 gp inr cap_cmim w=16.3u l=16.3u
XCINP33 gp inr cap_cmim w=16.3u l=16.3u

* FEEDBACK NETWORKS
* Two units of Cf and two pseudo-resistor networks a side, so that R Cf stays.
XCFN1 gn fbk cap_cmim w=16.3u l=16.3u
XCFN2 gn fbk cap_cmim w=16.3u l=16.3u
XCFP1 gp vref cap_cmim w=16.3u l=16.3u
XCFP2 gp vref cap_cmim w=16.3u l=16.3u
XFBN1 gn fbk vgn vgp s sb vdd vss arela_fb
XFBN2 gn fbk vgn vgp s sb vdd vss arela_fb
XFBP1 gp vref vgn vgp s sb vdd vss arela_fb
XFBP2 gp vref vgn vgp s sb vdd vss arela_fb

* SETTLE GATES
* sb is NOR(settle, enb), so the switches stay closed through power-down.
XMI1N sb settle vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI1M sb enb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI1P sb settle nor vdd sg13_lv_pmos w=1.2u l=0.5u ng=1      $ twice the inverter's width, two in series
XMI1Q nor enb vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMI2N s sb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMI2P s sb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1

* LATE RELEASE PATHS
* The settle switches open first, and the inverting side's late path keeps the
* OTA's loop closed at DC, so the inverting node follows the non-inverting one and
* the first step's charge leaves with r_late Cf (about 10 us). The late paths open
* about 20 us later and freeze only the OTA's noise below 1/(2 pi r_late Cf). The
* non-inverting side has its own, so that the two input nodes see the same
* leakage, wiring and injection.
XLATEN gn fbk late lateb vdd vss arela_late
XLATEP gp vref late lateb vdd vss arela_late

* RELEASE TIMER
* ramp is held at vss while the settle switches are closed and climbs at 20 nA once
* they open. The late phase ends when it crosses the first inverter's threshold, about
* half the supply, about 20 us after settle falls. The drawn ramp carries about 0.3 pF
* of wiring beside XCT's 0.42 pF, so the schematic alone runs about 40 % short.
XMT1 ramp s vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMT2 ramp ipr vdd vdd sg13_lv_pmos w=8u l=10u ng=4           $ four 5 nA units
XCT ramp vss cap_cmim w=16.3u l=16.3u
XMT3 late ramp vss vss sg13_lv_nmos w=0.3u l=1u ng=1        $ long, for little shoot-through on the slow ramp
XMT4 late ramp vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
XMT5 lateb late vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMT6 lateb late vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1

* IPR MIRRORS
* ipr (100 nA) feeds 5 nA units of 2u/10u. The follower biases are short devices at
* about 0.5 uA, where the ratio need not be exact, each behind a minimum-length switch
* because a 50 um wide device leaks over 100 nA at ff_hot with its gate at the rail.
XMR0 ipr ipr vdd vdd sg13_lv_pmos w=40u l=10u ng=20         $ 20 units, 100 nA
XMR1 tailn ipr vdd vdd sg13_lv_pmos w=8u l=10u ng=4         $ 20 nA servo tails
XMR2 tailp ipr vdd vdd sg13_lv_pmos w=8u l=10u ng=4
XMR3 div ipr vdd vdd sg13_lv_pmos w=8u l=10u ng=4
XMR4 div div vss vss sg13_lv_nmos w=2u l=2u ng=1
XMR5 vgn ipr followsn vdd sg13_lv_pmos w=50u l=2u ng=10    $ about 0.5 uA, slews 31 pF of gate line
XMS5 followsn enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMR6 vgp div followsp vss sg13_lv_nmos w=50u l=2u ng=10
XMS6 followsp en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* REPLICA CURRENTS
* 0.72 nA each, 1.5 pA for each of the 480 pseudo-resistor units. Five units in series
* divide a 3.6 nA unit by five at every corner. The NMOS sink mirrors one unit into a
* stack of five. Its units are 0.3u/60u so that the diode keeps some VGS at ff_hot, which
* holds the two replica currents within 1 % of each other over the corners.
XMRU1 rdiv ipr vdd vdd sg13_lv_pmos w=1.43u l=10u ng=1
XMRV1 rdiv rdiv vss vss sg13_lv_nmos w=0.3u l=60u ng=1
XMRS1 rs1 rdiv vss vss sg13_lv_nmos w=0.3u l=60u ng=1
XMRS2 rs2 rdiv rs1 vss sg13_lv_nmos w=0.3u l=60u ng=1
XMRS3 rs3 rdiv rs2 vss sg13_lv_nmos w=0.3u l=60u ng=1
XMRS4 rs4 rdiv rs3 vss sg13_lv_nmos w=0.3u l=60u ng=1
XMRS5 srn rdiv rs4 vss sg13_lv_nmos w=0.3u l=60u ng=1
XMRT1 rt1 ipr vdd vdd sg13_lv_pmos w=1.43u l=10u ng=1
XMRT2 rt2 ipr rt1 vdd sg13_lv_pmos w=1.43u l=10u ng=1
XMRT3 rt3 ipr rt2 vdd sg13_lv_pmos w=1.43u l=10u ng=1
XMRT4 rt4 ipr rt3 vdd sg13_lv_pmos w=1.43u l=10u ng=1
XMRT5 srp ipr rt4 vdd sg13_lv_pmos w=1.43u l=10u ng=1

* PSEUDO-RESISTOR REPLICAS
* Each replica is a source follower whose source is servoed to vref, because the NMOS
* pseudo-resistor needs its gate below vref at ff_hot and a diode replica cannot go there.
* The replicas are 480 of the pseudo-resistor's own 1u/46u unit, so that they track it over
* process. A wider finger does not: a 10u/46u NMOS finger carries 11 to 47 times a 1u one.
* The source node carries about 0.3 pF of its own diffusion at 0.72 nA, a pole near 13 kHz.
XMRN vdd vgn srn vss sg13_lv_nmos w=480u l=46u ng=480
XMRP vss vgp srp vdd sg13_lv_pmos w=480u l=46u ng=480

* GATE FOLLOWERS
* The gate lines carry 29 pF (vgn) and 39 pF (vgp) of replica gate. A gate line slews at
* its follower's bias current, so the followers run at about 0.5 uA.
XMFN vss follow_n vgn vgn sg13_lv_pmos w=20u l=1u ng=4      $ own well, so that follow_n stays above 0.2 V at ss_cold
XMFP vdd follow_p vgp vss sg13_lv_nmos w=10u l=1u ng=2

* SERVO AMPLIFIERS
* The loop is compensated at the servo output, and the replica source is the second pole.
* The NMOS loads are long, because 4u/4u loads sat at 11 mV of VGS at ff_hot and no
* longer mirrored.
XCCN servo_n vss cap_cmim w=42u l=42u                       $ 2.65 pF, crossover near 12 kHz
XCCP servo_p vss cap_cmim w=42u l=42u
XMAN1 an1 vref tailn tailn sg13_lv_pmos w=4u l=4u ng=1      $ weak inversion at 10 nA a side
XMAN2 servo_n srn tailn tailn sg13_lv_pmos w=4u l=4u ng=1
XMAN3 an1 an1 vss vss sg13_lv_nmos w=0.5u l=40u ng=1       $ 10 nA a side
XMAN4 servo_n an1 vss vss sg13_lv_nmos w=0.5u l=40u ng=1
XMAP1 ap1 vref tailp tailp sg13_lv_pmos w=4u l=4u ng=1
XMAP2 servo_p srp tailp tailp sg13_lv_pmos w=4u l=4u ng=1
XMAP3 ap1 ap1 vss vss sg13_lv_nmos w=0.5u l=40u ng=1
XMAP4 servo_p ap1 vss vss sg13_lv_nmos w=0.5u l=40u ng=1

* POWER-DOWN CLAMPS
* servo_n starts from vss and servo_p from vref, each below or above its final level
* on the side that its follower drives hard. The servo clamps are 20 um long, because a
* 2 um clamp leaked 1.2 nA into the 10 nA servo branch at ff_hot. A stack of two would
* leak less, but its floating middle node cost the operating point at ss_cold.
XMK1 ipr en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMK2 vgp en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
XMK3 servo_p en vref vdd sg13_lv_pmos w=0.15u l=20u ng=1
XMK4 servo_n enb vss vss sg13_lv_nmos w=0.15u l=20u ng=1
* vgn and div get no clamp. An off NMOS leaks nA at ff_hot, and both nodes fall to vss
* by themselves once ipr stops.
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
