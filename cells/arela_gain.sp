* ARELA gain stage

.subckt arela_gain_amp in inn out ib en enb vdd vss

* BIAS MIRROR
* One unit is 1u/5u at igain/10, gm/ID near 15 so that the 1:10 ratio matches.
XMdiode ib ib vdd vdd sg13_lv_pmos w=10u l=5u ng=10     ; 10 units, takes igain
XMtail tail ib vdd vdd sg13_lv_pmos w=1u l=5u ng=1      ; 1 unit, igain/10
XMsource out ib vdd vdd sg13_lv_pmos w=5u l=5u ng=5     ; 5 units, igain/2

* INPUT PAIR
* Deep weak inversion (2.5 nA/um, gm/ID 31 at tt) so that gm1 follows igain.
* Each n-well is tied to the common source to remove the body effect at 1.08 V.
XMinp stage1 in tail tail sg13_lv_pmos w=20u l=2u ng=4
XMinn mirror inn tail tail sg13_lv_pmos w=20u l=2u ng=4

* MIRROR LOAD
* Narrow and long to lift VGS to 0.22 V at ff_hot, which keeps the load in
* saturation and the loop gain near 38 dB.
XMload mirror mirror vss vss sg13_lv_nmos w=0.5u l=20u ng=1
XMload2 stage1 mirror vss vss sg13_lv_nmos w=0.5u l=20u ng=1

* OUTPUT STAGE
XMdrive out stage1 foot vss sg13_lv_nmos w=5u l=20u ng=10     ; 10 load units, no systematic offset
* The footer cuts the leakage of the output device from the parked output in power-down
* from 14 nA to under 2 nA at ff_hot. It is long because the stack effect alone is weak.
XMfoot foot en vss vss sg13_lv_nmos w=1u l=2u ng=1

* COMPENSATION
XCc stage1 out cap_cmim w=46.5u l=46.5u     ; 3.25 pF, top plate on the high-impedance node

* POWER-DOWN CLAMPS
XMclamp_ib ib en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
* An off clamp leaks about 1.5 nA at ff_hot. Identical clamps on both first-stage nodes,
* which sit at the same voltage, cancel that leakage instead of turning it into offset.
XMclamp_mirror mirror enb vss vss sg13_lv_nmos w=0.15u l=5u ng=1
XMclamp_stage1 stage1 enb vss vss sg13_lv_nmos w=0.15u l=5u ng=1

.ends arela_gain_amp

.subckt arela_gain_feedback out inn vref vss
* Ten equal rhigh units of 480 kOhm, one for R1 and nine in series for R2.
XR1 inn vref vss rhigh w=0.5u l=147u b=0
XR2a inn r2_1 vss rhigh w=0.5u l=147u b=0
XR2b r2_1 r2_2 vss rhigh w=0.5u l=147u b=0
XR2c r2_2 r2_3 vss rhigh w=0.5u l=147u b=0
XR2d r2_3 r2_4 vss rhigh w=0.5u l=147u b=0
XR2e r2_4 r2_5 vss rhigh w=0.5u l=147u b=0
XR2f r2_5 r2_6 vss rhigh w=0.5u l=147u b=0
XR2g r2_6 r2_7 vss rhigh w=0.5u l=147u b=0
XR2h r2_7 r2_8 vss rhigh w=0.5u l=147u b=0
XR2i r2_8 out vss rhigh w=0.5u l=147u b=0
.ends arela_gain_feedback

* The far end of R2 is a port of its own (fb), joined to out by the level above,
* so that a loop bench can break the loop there.
.subckt arela_gain in out fb vref ib en enb vdd vss
Xamp in inn out ib en enb vdd vss arela_gain_amp
Xfeedback fb inn vref vss arela_gain_feedback

* OUTPUT PARK SWITCH
XMpark_n out enb vref vss sg13_lv_nmos w=1u l=0.5u ng=1
XMpark_p out en vref vdd sg13_lv_pmos w=1u l=0.5u ng=1

.ends arela_gain
