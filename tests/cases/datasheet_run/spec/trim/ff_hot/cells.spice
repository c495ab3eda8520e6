* The cells of bench trim
* arela_preamp, extracted by Magic
.subckt arela_preamp inp inr out fb vref ib ipr settle en enb vdd vss
.ends
