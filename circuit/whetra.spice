.subckt whetra rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd vss load_return source_return

* SIGNAL PATH
xcore rf_in pi_a gate src drain rf_out ilna vdd vss lna_core
xpi pi_a gate vss pi_match
xbank pi_a code0 code1 code2 code3 vdd vss bank

* COILS, OFF-CORE
* The Pi's own coil is placed inside the generated pi_match netlist. L_s
* returns to the board's ground and L_d to the board's supply, each on the
* board side of the supply pins' bond wires (source_return, load_return).
xls src source_return coil l=0.95n q=5 f0=1.8g
xld drain load_return coil l=10.1n q=5 f0=1.8g

* M1'S WELL JUNCTION, THE PART EXTRACTION LEAVES OUT
* The core's extraction gives M1's isolated p-well (1406 um^2, 160 um of edge,
* on src) only as a 0.12 fF/um^2 overlap on the deep n-well (vdd), 169 fF. The
* kit's pw2dn junction at 1.5 V of reverse bias is 0.25 fF/um^2 and 0.27 fF/um,
* 395 fF. The linear remainder stands here, off the drawn core, because the
* diode model stalls the supply ramp at ss_hot.
cjunc src vdd 226f

* BIAS
xbias ilna idet ipre vdd vss bias
xdecap vdd vss decap

* DETECTION AND DECISION
xdet drain det oos idet vdd vss detector
xth det hold_a hold_b track_a track_b vdd vss track_hold
xpre hold_a hold_b out_p out_n oos ipre vdd vss preamp
xlatch out_p out_n clk cmp vdd vss latch
.ends whetra
