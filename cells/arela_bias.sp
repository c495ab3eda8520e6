.subckt arela_bias iref en enb t0 t1 t2 t3 t4 ipre ipr igain vdd vss

* ENABLE INVERTER
XMIP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; drives only clamp gates
XMIN enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum length leaks least at ff_hot

* REFERENCE BRANCH
* The mirror units are 0.5u/8u fingers (4 um2, gm/ID near 25 at 16 nA), so that one
* unit has about 5 % current sigma and the 15 to 16 carry stays well inside 1 LSB.
XMCB iref iref ref_cascode vss sg13_lv_nmos w=2u l=1u ng=1        ; cascode diode, 0.5 uA/um like every output cascode
XMSB ref_cascode en nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; copies the drop of the output switches
XMREF nbias nbias vss vss sg13_lv_nmos w=31.5u l=8u ng=63         ; 63 units carry iref

* POWER-DOWN CLAMPS
XMKC iref enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; leaks under 1 nA from iref when on
XMKB nbias enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* PREAMPLIFIER BIAS
* Every output has a minimum-length switch on en under its cascode. The loads pull the
* pins to vdd in power-down, and the long mirror devices leak several nA there at ff_hot.
XMCP ipre iref pre_cascode vss sg13_lv_nmos w=2u l=1u ng=1
XMSP pre_cascode en pre_drain vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; 2 mV drop at 1 uA
XMP pre_drain nbias vss vss sg13_lv_nmos w=31.5u l=8u ng=63       ; 63 units, 1.0 uA

* PSEUDO-RESISTOR REPLICA BIAS
XMCR ipr iref pr_cascode vss sg13_lv_nmos w=0.4u l=2u ng=1         ; a tenth of the reference cascode's W/L
XMSR pr_cascode en pr_drain vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR pr_drain nbias vss vss sg13_lv_nmos w=3.15u l=8u ng=6          ; 6.3 units, 100 nA

* TRIM DAC
XMCG igain iref dac_cascode vss sg13_lv_nmos w=2u l=1u ng=1        ; matches the reference cascode at code 16
XMSG dac_cascode en dac_sum vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG dac_sum nbias vss vss sg13_lv_nmos w=15.5u l=8u ng=31          ; fixed 31 units, code 0

* bit switches sit below the cascode so that their gates see nearly the full supply
XMS0 dac_sum t0 bit0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU0 bit0 nbias vss vss sg13_lv_nmos w=1u l=8u ng=2
XMS1 dac_sum t1 bit1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU1 bit1 nbias vss vss sg13_lv_nmos w=2u l=8u ng=4
XMS2 dac_sum t2 bit2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU2 bit2 nbias vss vss sg13_lv_nmos w=4u l=8u ng=8
XMS3 dac_sum t3 bit3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU3 bit3 nbias vss vss sg13_lv_nmos w=8u l=8u ng=16
XMS4 dac_sum t4 bit4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU4 bit4 nbias vss vss sg13_lv_nmos w=16u l=8u ng=32

.ends
