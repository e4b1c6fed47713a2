.subckt whetra rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd vss

* SIGNAL PATH
xcore rf_in pi_a gate src drain rf_out ilna vdd vss lna_core
xpi pi_a gate vss pi_match
xbank pi_a code0 code1 code2 code3 vdd vss bank

* COILS, OFF-CORE
* The Pi's own coil is placed inside the generated pi_match netlist.
xls src vss coil l=1.6n q=5 f0=1.8g
xld drain vdd coil l=12n q=5 f0=1.8g

* BIAS
xbias ilna idet ipre vdd vss bias

* DETECTION AND DECISION
xdet drain det oos idet vdd vss detector
xth det hold_a hold_b track_a track_b vdd vss track_hold
xpre hold_a hold_b out_p out_n oos ipre vdd vss preamp
xlatch out_p out_n clk cmp vdd vss latch
.ends whetra
