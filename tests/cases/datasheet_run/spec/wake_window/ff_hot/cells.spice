* The cells of bench wake_window
* arela_preamp, extracted by Magic
.subckt arela_preamp inp inr out fb vref ib ipr settle en enb servo_n follow_n servo_p follow_p vdd vss
.ends
