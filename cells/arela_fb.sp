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

.subckt arela_late a b s sb vdd vss

* LATE PATH RESISTOR
XR1 a r1 vss rhigh w=0.5u l=154.3u b=0                $ 24 units, 12 MOhm
XR2 r1 r2 vss rhigh w=0.5u l=154.3u b=0
XR3 r2 r3 vss rhigh w=0.5u l=154.3u b=0
XR4 r3 r4 vss rhigh w=0.5u l=154.3u b=0
XR5 r4 r5 vss rhigh w=0.5u l=154.3u b=0
XR6 r5 r6 vss rhigh w=0.5u l=154.3u b=0
XR7 r6 r7 vss rhigh w=0.5u l=154.3u b=0
XR8 r7 r8 vss rhigh w=0.5u l=154.3u b=0
XR9 r8 r9 vss rhigh w=0.5u l=154.3u b=0
XR10 r9 r10 vss rhigh w=0.5u l=154.3u b=0
XR11 r10 r11 vss rhigh w=0.5u l=154.3u b=0
XR12 r11 r12 vss rhigh w=0.5u l=154.3u b=0
XR13 r12 r13 vss rhigh w=0.5u l=154.3u b=0
XR14 r13 r14 vss rhigh w=0.5u l=154.3u b=0
XR15 r14 r15 vss rhigh w=0.5u l=154.3u b=0
XR16 r15 r16 vss rhigh w=0.5u l=154.3u b=0
XR17 r16 r17 vss rhigh w=0.5u l=154.3u b=0
XR18 r17 r18 vss rhigh w=0.5u l=154.3u b=0
XR19 r18 r19 vss rhigh w=0.5u l=154.3u b=0
XR20 r19 r20 vss rhigh w=0.5u l=154.3u b=0
XR21 r20 r21 vss rhigh w=0.5u l=154.3u b=0
XR22 r21 r22 vss rhigh w=0.5u l=154.3u b=0
XR23 r22 r23 vss rhigh w=0.5u l=154.3u b=0
XR24 r23 c vss rhigh w=0.5u l=154.3u b=0

* LATE SWITCH
* At the far end from the input node, so that the share of its charge that does
* not go to the driven side stays on c, where the dummies take it.
XMSN c s b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP c sb b vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDN c sb c vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMDP c s c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
