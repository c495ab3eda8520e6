.subckt arela_fb a b vgn vgp s sb vdd vss

* PSEUDO-RESISTOR
* Four 1u/4u units in series per device, the same unit as the replicas. 16 um2 keeps the
* drop mismatch small, and more area would add gate current at the input node.
XMN1 a vgn n1 vss sg13_lv_nmos w=1u l=4u ng=1
XMN2 n1 vgn n2 vss sg13_lv_nmos w=1u l=4u ng=1
XMN3 n2 vgn n3 vss sg13_lv_nmos w=1u l=4u ng=1
XMN4 n3 vgn b vss sg13_lv_nmos w=1u l=4u ng=1
XMP1 a vgp p1 vdd sg13_lv_pmos w=1u l=4u ng=1
XMP2 p1 vgp p2 vdd sg13_lv_pmos w=1u l=4u ng=1
XMP3 p2 vgp p3 vdd sg13_lv_pmos w=1u l=4u ng=1
XMP4 p3 vgp b vdd sg13_lv_pmos w=1u l=4u ng=1

* SETTLE SWITCH
XMSN a s b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP a sb b vdd sg13_lv_pmos w=1u l=0.13u ng=1

* DUMMIES ON THE INPUT NODE
XMDN a sb a vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMDP a s a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
