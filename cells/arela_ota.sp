.subckt arela_ota inp inn out ib en enb vdd vss

* BIAS
XMPB ib ib vdd vdd sg13_lv_pmos w=20u l=5u ng=4          $ 1 uA diode, gm/ID 19, four 5u/5u units
XMPBN vcn ib vdd vdd sg13_lv_pmos w=5u l=5u ng=1         $ one unit, 0.25 uA into the vbn/vcn stack
XMNCB vcn vcn vbn vss sg13_lv_nmos w=20u l=5u ng=2       $ a quarter of the cascode's density, so the fold sits about 50 mV below vbn
XMNB vbn vbn vss vss sg13_lv_nmos w=1.5u l=30u ng=1      $ sink unit, 0.25 uA
XMNBP vcp vbn vss vss sg13_lv_nmos w=1.5u l=30u ng=1     $ sink unit, 0.25 uA into the vcp diode
XMPCB vcp vcp vdd vdd sg13_lv_pmos w=0.8u l=10u ng=1     $ strong inversion, VSG about VSG(cascode) + 0.25 V

* INPUT PAIR
XMPT tail ib vdd vdd sg13_lv_pmos w=60u l=5u ng=12       $ 3 uA, twelve units, keeps the closed-loop bandwidth above 40 kHz on two Cf units
XMP1 da inp tail tail sg13_lv_pmos w=72u l=2u ng=8       $ 144 um2 for flicker, gm/ID 27 at 1.5 uA
XMP2 db inn tail tail sg13_lv_pmos w=72u l=2u ng=8

* INPUT CASCODES
* The input gate current moves by up to 190 pA/V of drain voltage at ff_hot, and the two
* fold nodes differ by a few mV. These cascodes hold both input drains at vbn + VSG.
XMP3 fa vbn da da sg13_lv_pmos w=40u l=1u ng=4
XMP4 fb vbn db db sg13_lv_pmos w=40u l=1u ng=4

* FOLDING SINKS AND CASCODES
XMNS1 fa vbn vss vss sg13_lv_nmos w=12u l=30u ng=4       $ 2.16 uA at tt, gm/ID 10, 360 um2 for flicker
XMNS2 fb vbn vss vss sg13_lv_nmos w=12u l=30u ng=4
XMNC1 ml vcn fa vss sg13_lv_nmos w=10u l=5u ng=1         $ 0.5 uA, weak inversion, L=5 for gm/gds near 50
XMNC2 out vcn fb vss sg13_lv_nmos w=10u l=5u ng=1

* PMOS CASCODE MIRROR
XMPM1 ma ml vdd vdd sg13_lv_pmos w=12u l=20u ng=2        $ 0.5 uA, gm/ID 12, 240 um2 for flicker
XMPM2 mb ml vdd vdd sg13_lv_pmos w=12u l=20u ng=2
XMPC1 ml vcp ma vdd sg13_lv_pmos w=4u l=1u ng=1
XMPC2 out vcp mb vdd sg13_lv_pmos w=4u l=1u ng=1

* POWER-DOWN CLAMPS
XMPK1 ib en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMPK2 ml en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMPK3 vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMNK1 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMNK2 vcn enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends
