.subckt preamp hold_a hold_b out_p out_n oos ipre vdd vss

* BIAS
xmref ipre ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror input
xmtail tail ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 40 uA
xmrs vref ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 5 uA
xmrd vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt diode, vref near vdd - 0.55 V
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF

* OFFSET STORAGE DRIVE
* The RC delays the release by about 7 ns, so the offset is stored after the
* latch reset kick at the same rising edge has died away
xioos oos vss vss vdd vdd oosn sky130_fd_sc_hd__inv_1
xrosd oosn oosd vss sky130_fd_pr__res_high_po w=0.35 l=99.3   $ 100k
xcosd oosd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ about 100 fF
xiaz oosd vss vss vdd vdd az sky130_fd_sc_hd__inv_1
xioosb az vss vss vdd vdd oosb sky130_fd_sc_hd__inv_1

* INPUT SHORT
xmsin hold_a az hold_b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ lvt, minimum
xmsip hold_a oosb hold_b vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt minimum length

* INPUT PAIR
xma drn_a hold_a tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt for tail room at 1.62 V, small Cgd
xmb drn_b hold_b tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xma
xrla vdd drn_a vss sky130_fd_pr__res_high_po w=0.35 l=29.1   $ 30k, 0.6 V drop, gain near 7
xrlb vdd drn_b vss sky130_fd_pr__res_high_po w=0.35 l=29.1   $ matches xrla

* OUTPUT OFFSET STORAGE
xcsn drn_a out_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF, ten times the latch gate
xcsp drn_b out_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ matches xcsn
xmrnn out_n az vref vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt, minimum
xmrnp out_n oosb vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt minimum length
xmrpn out_p az vref vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xmrnn
xmrpp out_p oosb vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xmrnp

cwa drn_a vss 3f   $ wire estimate
cwb drn_b vss 3f   $ wire estimate

.ends preamp
