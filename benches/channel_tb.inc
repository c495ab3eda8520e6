* ARELA channel testbench

* A deck that includes this file places the channel or its blocks, drives
* node sig (the recording electrode's source) and sets these parameters:
*   en_timed  0: en high throughout. 1: en low until t_en, then rising in t_edge
*   ramp      1: the supply rises from 0 at t_en in 10 us
*   code      trim code, 0 to 31
* The DC part of each timed source is its own element (Vdd, Ven_hold,
* Iref_hold, Vsettle_hold). A deck that runs .op, .ac or .noise before a
* timed transient sets it with alter to the enabled level and clears it
* again. Source stepping leaves PWL sources alone, so the supply of an
* operating point must come from a DC element.

* SUPPLY
Vnominal vdd_nominal 0 {vdd}
Rnominal vdd_nominal 0 1meg
Vdd vdd vdd_ramp dc {vdd*(1-ramp)}
Vdd_ramp vdd_ramp 0 PWL(0 0 {t_en} 0 {t_en+10u} {vdd*ramp})

* REFERENCE VOLTAGE
Bref vref_src 0 V=v(vdd)/2
Rref vref_src vref 1k

* ENABLE AND REFERENCE CURRENT
Ven_pwl en_pwl 0 PWL(0 0 {t_en} 0 {t_en+t_edge} {vdd*en_timed})
Ven_hold en_src en_pwl dc {vdd*(1-en_timed)}
Ren en_src en 1k
Iref_pwl vdd iref PWL(0 0 {t_en} 0 {t_en+1u} {iref*en_timed})
Iref_hold vdd iref dc {iref*(1-en_timed)}

* SETTLE PULSE
Vsettle_pwl settle_pwl 0 PWL(0 0 {t_en} 0 {t_en+20n} {vdd*en_timed} {t_en+t_settle} {vdd*en_timed} {t_en+t_settle+20n} 0)
Vsettle_hold settle_src settle_pwl dc 0
Rsettle settle_src settle 1k

* TRIM CODE
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
Bt0 t0_src 0 V=bit0*v(vdd)
Bt1 t1_src 0 V=bit1*v(vdd)
Bt2 t2_src 0 V=bit2*v(vdd)
Bt3 t3_src 0 V=bit3*v(vdd)
Bt4 t4_src 0 V=bit4*v(vdd)
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k

* ELECTRODES
* 10 kOhm in series with 1 nF, and 10 GOhm of charge-transfer resistance
* across the 1 nF, which gives the input pins their DC path.
Re_rec sig rec 10k
Ce_rec rec inp 1n
Rct_rec rec inp 10G
Re_ref 0 ref 10k
Ce_ref ref inr 1n
Rct_ref ref inr 10G
