.subckt detector drain det oos idet vdd vss

* BIAS
xmref idet idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror input
xcref idet vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ about 1.8 pF

* GATE BIAS
* The follower gates sit near mid-supply, between the NMOS tail's room and the PMOS tail's
xrvg1 vdd vgate vss sky130_fd_pr__res_high_po w=0.35 l=84.3   $ 85k, vgate near 0.54 vdd
xrvg2 vgate vss vss sky130_fd_pr__res_high_po w=0.35 l=99.3   $ 100k
xcvg vgate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ about 1.8 pF
xcin drain sfg sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3   $ about 80 fF on the tank
xrsfg sfg vgate vss sky130_fd_pr__res_high_po w=0.35 l=49.2   $ 50k, corner far below 1.8 GHz

* COMPLEMENTARY FOLLOWERS
* Both followers read the same gate, so the gate resistor's noise and the
* drain's baseband noise reach both sources alike and cancel in the first
* stage. The NMOS source rises with the RF amplitude and the PMOS source
* falls, so the envelope adds. Each body is tied to its source (isolated
* p-well for the NMOS), which keeps both baseband gains near one.
xmsn vdd sfg sfn sfn sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32   $ weak inversion at 25 uA
* Resistor tails, because mirrored tails carry the bias noise into the two
* sources with opposite signs
xrsn sfn vss vss sky130_fd_pr__res_high_po w=0.35 l=13.1   $ 14k, about 25 uA
* The source capacitors set the ripple that each rectifying follower peaks
* on. They are large against the first-stage coupling capacitors, whose RF
* load changes when the auto-zero opens and would otherwise shift the two
* sources' DC levels by different amounts.
xcsn sfn vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38   $ about 3 pF
xmsp vss sfg sfp sfp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32   $ lvt, 50 uA
xrsp vdd sfp vss sky130_fd_pr__res_high_po w=0.35 l=7.1   $ 8k, about 50 uA
xcsp sfp vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38   $ about 3 pF

* AUTO-ZERO DRIVE
* The third stage lets go about 2 ns after the first, so its auto-zero takes
* up the fast part of the first stage's release. A longer delay would also
* store the start of the first probe, whose code changes on the same edge.
xioos oos vss vss vdd vdd oosb sky130_fd_sc_hd__inv_1
xiaz oosb vss vss vdd vdd az sky130_fd_sc_hd__inv_1
xrd3 az azr vss sky130_fd_pr__res_high_po w=0.35 l=29.1   $ 30k
xcd3 azr vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ about 100 fF
xid3 azr vss vss vdd vdd oosb3 sky130_fd_sc_hd__inv_1
xia3 oosb3 vss vss vdd vdd az3 sky130_fd_sc_hd__inv_1

* AUTO-ZERO REFERENCE
xrz1 vdd vaz vss sky130_fd_pr__res_high_po w=0.35 l=53.3   $ 54k
xrz2 vaz vss vss sky130_fd_pr__res_high_po w=0.35 l=99.3   $ 100k, vaz near 0.65 vdd
xcaz vaz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ about 1.8 pF

* FIRST STAGE
* Wide auto-zero switches settle the coupling capacitors in about 10 ns after
* the tone starts. Their frozen kT/C is common to every hold.
xcc1 sfn g1a sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ about 2 pF, six times the pair gate
xcc2 sfp g1b sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ matches xcc1
xmz1n g1a az vaz vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmz1p g1a oosb vaz vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmz2n g1b az vaz vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmz2p g1b oosb vaz vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half-size dummies take back most of the release charge, so the opening
* kicks the followers' sources less
xmd1p g1a az g1a vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1n g1a oosb g1a vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmd2p g1b az g1b vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2n g1b oosb g1b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm1a d1a g1a tail1 vss sky130_fd_pr__nfet_01v8 l=1 w=48 nf=8 ad=6.96 as=8.12 pd=51.74 ps=60.32   $ weak inversion at 40 uA, area against flicker noise
xm1b d1b g1b tail1 vss sky130_fd_pr__nfet_01v8 l=1 w=48 nf=8 ad=6.96 as=8.12 pd=51.74 ps=60.32   $ matches xm1a
xmt1 tail1 idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 80 uA
xrl1a vdd d1a vss sky130_fd_pr__res_high_po w=0.35 l=9.06   $ 10k, 0.4 V drop, gain near 10
xrl1b vdd d1b vss sky130_fd_pr__res_high_po w=0.35 l=9.06   $ matches xrl1a

* SECOND STAGE
* DC-coupled, so nothing is released between the first two stages
xm2a o2a d1a tail2 vss sky130_fd_pr__nfet_01v8 l=0.3 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ 20 uA a side
xm2b o2b d1b tail2 vss sky130_fd_pr__nfet_01v8 l=0.3 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ matches xm2a
xmt2 tail2 idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 40 uA
xrl2a vdd o2a vss sky130_fd_pr__res_high_po w=0.35 l=11.1   $ 12k, 0.24 V drop
xrl2b vdd o2b vss sky130_fd_pr__res_high_po w=0.35 l=11.1   $ matches xrl2a

* THIRD STAGE AND ENVELOPE FILTER
* Auto-zeroed again, so the offset of the first two stages never reaches
* det. Behind a gain of about 30 its release and kT/C are small. The
* capacitor on det sets the envelope pole near 60 ns, common to both hold
* capacitors.
xcc3 o2a g3a sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ about 0.5 pF, so the auto-zero settles through the 12k load in 10 ns
xcc4 o2b g3b sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ matches xcc3
xmz3n g3a az3 vaz vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmz3p g3a oosb3 vaz vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmz4n g3b az3 vaz vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmz4p g3b oosb3 vaz vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd3p g3a az3 g3a vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ dummy
xmd3n g3a oosb3 g3a vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy
xmd4p g3b az3 g3b vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ dummy
xmd4n g3b oosb3 g3b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy
xm3a o3a g3a tail3 vss sky130_fd_pr__nfet_01v8 l=0.3 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ 20 uA a side
xm3b det g3b tail3 vss sky130_fd_pr__nfet_01v8 l=0.3 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ matches xm3a, det rises with the RF amplitude
xmt3 tail3 idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 40 uA
xrl3a vdd o3a vss sky130_fd_pr__res_high_po w=0.35 l=14.1   $ 15k, 0.3 V drop, gain near 6
xrl3b vdd det vss sky130_fd_pr__res_high_po w=0.35 l=14.1   $ matches xrl3a
xcf det vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ about 4 pF
xcfb o3a vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ matches xcf

cwg sfg vss 3f   $ wire estimate
cw1a d1a vss 3f   $ wire estimate
cw1b d1b vss 3f   $ wire estimate

.ends detector
