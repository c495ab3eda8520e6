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
XR1 a r1 vss rhigh w=0.5u l=154.3u b=0                $ 48 units, 24 MOhm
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
XR24 r23 r24 vss rhigh w=0.5u l=154.3u b=0
XR25 r24 r25 vss rhigh w=0.5u l=154.3u b=0
XR26 r25 r26 vss rhigh w=0.5u l=154.3u b=0
XR27 r26 r27 vss rhigh w=0.5u l=154.3u b=0
XR28 r27 r28 vss rhigh w=0.5u l=154.3u b=0
XR29 r28 r29 vss rhigh w=0.5u l=154.3u b=0
XR30 r29 r30 vss rhigh w=0.5u l=154.3u b=0
XR31 r30 r31 vss rhigh w=0.5u l=154.3u b=0
XR32 r31 r32 vss rhigh w=0.5u l=154.3u b=0
XR33 r32 r33 vss rhigh w=0.5u l=154.3u b=0
XR34 r33 r34 vss rhigh w=0.5u l=154.3u b=0
XR35 r34 r35 vss rhigh w=0.5u l=154.3u b=0
XR36 r35 r36 vss rhigh w=0.5u l=154.3u b=0
XR37 r36 r37 vss rhigh w=0.5u l=154.3u b=0
XR38 r37 r38 vss rhigh w=0.5u l=154.3u b=0
XR39 r38 r39 vss rhigh w=0.5u l=154.3u b=0
XR40 r39 r40 vss rhigh w=0.5u l=154.3u b=0
XR41 r40 r41 vss rhigh w=0.5u l=154.3u b=0
XR42 r41 r42 vss rhigh w=0.5u l=154.3u b=0
XR43 r42 r43 vss rhigh w=0.5u l=154.3u b=0
XR44 r43 r44 vss rhigh w=0.5u l=154.3u b=0
XR45 r44 r45 vss rhigh w=0.5u l=154.3u b=0
XR46 r45 r46 vss rhigh w=0.5u l=154.3u b=0
XR47 r46 r47 vss rhigh w=0.5u l=154.3u b=0
XR48 r47 c vss rhigh w=0.5u l=154.3u b=0

* LATE SWITCH
* At the far end from the input node, so that the share of its charge that does
* not go to the driven side stays on c, where the dummies take it.
XMSN c s b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP c sb b vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDN c sb c vss sg13_lv_nmos w=0.25u l=0.13u ng=1
XMDP c s c vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
