.subckt track_hold det hold_a hold_b track_a track_b vdd vss

* A SWITCH DRIVE
* Opening waits nine gate delays, so the preamp has ended offset storage
* before A lets go at the first edge. Closing waits seventeen, so a
* capacitor that starts tracking never shares charge with one that holds.
xia0 track_a vss vss vdd vdd tan0 sky130_fd_sc_hd__inv_1
xia1 tan0 vss vss vdd vdd tan1 sky130_fd_sc_hd__inv_1
xia2 tan1 vss vss vdd vdd tan2 sky130_fd_sc_hd__inv_1
xia3 tan2 vss vss vdd vdd tan3 sky130_fd_sc_hd__inv_1
xia4 tan3 vss vss vdd vdd tan4 sky130_fd_sc_hd__inv_1
xia5 tan4 vss vss vdd vdd tan5 sky130_fd_sc_hd__inv_1
xia6 tan5 vss vss vdd vdd tan6 sky130_fd_sc_hd__inv_1
xia7 tan6 vss vss vdd vdd tan7 sky130_fd_sc_hd__inv_1
xia8 tan7 vss vss vdd vdd tan8 sky130_fd_sc_hd__inv_1
xia9 tan8 vss vss vdd vdd tan9 sky130_fd_sc_hd__inv_1
xia10 tan9 vss vss vdd vdd tan10 sky130_fd_sc_hd__inv_1
xia11 tan10 vss vss vdd vdd tan11 sky130_fd_sc_hd__inv_1
xia12 tan11 vss vss vdd vdd tan12 sky130_fd_sc_hd__inv_1
xia13 tan12 vss vss vdd vdd tan13 sky130_fd_sc_hd__inv_1
xia14 tan13 vss vss vdd vdd tan14 sky130_fd_sc_hd__inv_1
xia15 tan14 vss vss vdd vdd tan15 sky130_fd_sc_hd__inv_1
xia16 tan15 vss vss vdd vdd tan16 sky130_fd_sc_hd__inv_1
xna tan8 tan16 vss vss vdd vdd ena sky130_fd_sc_hd__nor2_1
xiac ena vss vss vdd vdd onab sky130_fd_sc_hd__inv_2   $ sharp gate edges
xiad onab vss vss vdd vdd ona sky130_fd_sc_hd__inv_2   $ sharp gate edges

* B SWITCH DRIVE
xib0 track_b vss vss vdd vdd tbn0 sky130_fd_sc_hd__inv_1
xib1 tbn0 vss vss vdd vdd tbn1 sky130_fd_sc_hd__inv_1
xib2 tbn1 vss vss vdd vdd tbn2 sky130_fd_sc_hd__inv_1
xib3 tbn2 vss vss vdd vdd tbn3 sky130_fd_sc_hd__inv_1
xib4 tbn3 vss vss vdd vdd tbn4 sky130_fd_sc_hd__inv_1
xib5 tbn4 vss vss vdd vdd tbn5 sky130_fd_sc_hd__inv_1
xib6 tbn5 vss vss vdd vdd tbn6 sky130_fd_sc_hd__inv_1
xib7 tbn6 vss vss vdd vdd tbn7 sky130_fd_sc_hd__inv_1
xib8 tbn7 vss vss vdd vdd tbn8 sky130_fd_sc_hd__inv_1
xib9 tbn8 vss vss vdd vdd tbn9 sky130_fd_sc_hd__inv_1
xib10 tbn9 vss vss vdd vdd tbn10 sky130_fd_sc_hd__inv_1
xib11 tbn10 vss vss vdd vdd tbn11 sky130_fd_sc_hd__inv_1
xib12 tbn11 vss vss vdd vdd tbn12 sky130_fd_sc_hd__inv_1
xib13 tbn12 vss vss vdd vdd tbn13 sky130_fd_sc_hd__inv_1
xib14 tbn13 vss vss vdd vdd tbn14 sky130_fd_sc_hd__inv_1
xib15 tbn14 vss vss vdd vdd tbn15 sky130_fd_sc_hd__inv_1
xib16 tbn15 vss vss vdd vdd tbn16 sky130_fd_sc_hd__inv_1
xnb tbn8 tbn16 vss vss vdd vdd enb sky130_fd_sc_hd__nor2_1
xibc enb vss vss vdd vdd onbb sky130_fd_sc_hd__inv_2   $ sharp gate edges
xibd onbb vss vss vdd vdd onb sky130_fd_sc_hd__inv_2   $ sharp gate edges

* A SAMPLE
xmsan det ona hold_a vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ lvt, minimum
xmsap det onab hold_a vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt, det sits near vdd - 0.2 V
xmdap hold_a ona hold_a vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ half of xmsap, takes back its charge
xcha hold_a vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ about 300 fF, halves switch charge mismatch

* B SAMPLE
xmsbn det onb hold_b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ matches xmsan
xmsbp det onbb hold_b vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches xmsap
xmdbp hold_b onb hold_b vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ matches xmdap
xchb hold_b vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ matches xcha

cwa hold_a vss 3f   $ wire estimate
cwb hold_b vss 3f   $ wire estimate

.ends track_hold
