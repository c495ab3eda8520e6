* The cells of bench ac
* arela_preamp, extracted by Magic
.subckt arela_preamp inp inr out fb vref ib ipr settle en enb vdd vss
.ends
