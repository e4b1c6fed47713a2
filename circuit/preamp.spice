.subckt preamp hold_a hold_b out_p out_n oos ipre vdd vss

* BIAS
xmref ipre ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror input
xmt1 tail1 ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 40 uA
xmt2 tail2 ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 40 uA
xmrs vref ipre vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 5 uA
xmrd vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt diode, vref near vdd - 0.55 V
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF

* OFFSET STORAGE DRIVE
* Both capacitors track det through reset, so the inputs are equal without a
* short. The interstage opens first and the output a few gate delays later,
* so the output also stores the first release. Both open within about a
* nanosecond of oos, before the track-and-hold lets A go and long after the
* latch has gone back to reset.
xioos oos vss vss vdd vdd oosn sky130_fd_sc_hd__inv_1
xiaz oosn vss vss vdd vdd az sky130_fd_sc_hd__inv_1
xioosb az vss vss vdd vdd oosb sky130_fd_sc_hd__inv_1
xid1 az vss vss vdd vdd azd1 sky130_fd_sc_hd__inv_1
xid2 azd1 vss vss vdd vdd azd2 sky130_fd_sc_hd__inv_1
xid3 azd2 vss vss vdd vdd azd3 sky130_fd_sc_hd__inv_1
xiaz2 azd3 vss vss vdd vdd az2 sky130_fd_sc_hd__inv_1
xioosb2 az2 vss vss vdd vdd oosb2 sky130_fd_sc_hd__inv_1

* FIRST STAGE
* det sits about 0.2 V below vdd, so the pair has no cascode and its loads
* drop little
xma d1a hold_a tail1 vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, small Cgd onto the hold capacitor
xmb d1b hold_b tail1 vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xma
xrl1a vdd d1a vss sky130_fd_pr__res_high_po w=0.35 l=14.1   $ 15k, 0.3 V drop
xrl1b vdd d1b vss sky130_fd_pr__res_high_po w=0.35 l=14.1   $ matches xrl1a

* INTERSTAGE OFFSET STORAGE
xcia d1a g2a sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF, ten times the pair gate
xcib d1b g2b sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ matches xcia
xmian g2a az vref vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt, minimum
xmiap g2a oosb vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt minimum length
xmibn g2b az vref vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xmian
xmibp g2b oosb vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xmiap

* SECOND STAGE
xm2a d2a g2a tail2 vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as xma
xm2b d2b g2b tail2 vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xm2a
xrl2a vdd d2a vss sky130_fd_pr__res_high_po w=0.35 l=29.1   $ 30k, 0.6 V drop, gain near 7
xrl2b vdd d2b vss sky130_fd_pr__res_high_po w=0.35 l=29.1   $ matches xrl2a

* OUTPUT OFFSET STORAGE
xcsp d2a out_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF, six times the latch gate
xcsn d2b out_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ matches xcsp
xmrpn out_p az2 vref vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt, minimum
xmrpp out_p oosb2 vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt minimum length
xmrnn out_n az2 vref vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xmrpn
xmrnp out_n oosb2 vref vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches xmrpp

cw1a d1a vss 3f   $ wire estimate
cw1b d1b vss 3f   $ wire estimate
cw2a d2a vss 3f   $ wire estimate
cw2b d2b vss 3f   $ wire estimate

.ends preamp
