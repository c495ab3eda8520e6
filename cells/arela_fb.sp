.subckt arela_fb a b vgn vgp s sb vdd vss

* PSEUDO-RESISTOR
* Single devices, because inner nodes of a stack carry pA at GOhm. The replicas
* are made of this 1u/46u unit.
XMN a vgn b vss sg13_lv_nmos w=1u l=46u ng=1
XMP a vgp b vdd sg13_lv_pmos w=1u l=46u ng=1

* SETTLE SWITCH
XMSN a s b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP a sb b vdd sg13_lv_pmos w=1u l=0.13u ng=1

* DUMMIES ON THE INPUT NODE
XMDN a sb a vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMDP a s a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
