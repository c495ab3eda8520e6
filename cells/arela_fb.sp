.subckt arela_fb a b vgn vgp s sb vdd vss

* PSEUDO-RESISTOR
* One long device of each kind. A series stack of 1u/4u units, the replica's unit,
* would track the replica better, but its inner nodes at pA and GOhm stop the channel's
* operating point from converging. A single 1u/16u device conducted 2.9 times more than
* the stack (139 Hz high-pass corner at tt), so the length was raised to 46 um.
XMN a vgn b vss sg13_lv_nmos w=1u l=46u ng=1
XMP a vgp b vdd sg13_lv_pmos w=1u l=46u ng=1

* SETTLE SWITCH
XMSN a s b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP a sb b vdd sg13_lv_pmos w=1u l=0.13u ng=1

* DUMMIES ON THE INPUT NODE
XMDN a sb a vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMDP a s a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
