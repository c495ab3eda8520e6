* ARELA recording channel

.subckt arela_channel inp inr out vref iref en settle t0 t1 t2 t3 t4 vdd vss

* BLOCKS
Xbias iref en enb t0 t1 t2 t3 t4 ipre ipr igain vdd vss arela_bias
Xpre inp inr pre pre vref ipre ipr settle en enb servo_n servo_n servo_p servo_p vdd vss arela_preamp
Xgain pre out out vref igain en enb vdd vss arela_gain

* WIRE LOADS
* Estimated for a 400 um by 300 um floorplan with the bias block beside
* the preamplifier, at about 0.1 fF per um of routing. pre, ipre and ipr
* run between the preamplifier and one neighbour and have no estimate, as
* the extracted preamplifier carries their wiring.
XCw_igain igain vss cparasitic c=40f
XCw_en en vss cparasitic c=60f
XCw_enb enb vss cparasitic c=60f
XCw_vref vref vss cparasitic c=50f
XCw_out out vss cparasitic c=30f

.ends arela_channel
