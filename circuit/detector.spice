.subckt detector drain det oos idet vdd vss

* BIAS
xmref idet idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror input, long for matching
xmpm pbias idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA into the PMOS diode
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ lvt, Vgs leaves room at 1.62 V
xmpvb vb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA into vb
xrvb vb vblow vss sky130_fd_pr__res_high_po w=0.35 l=39.15   $ 40k puts vb near 1.2 V
xmvb vblow vblow vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ base of vb
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF

* FOLLOWER GATE BIAS
* Separate from vb, so the auto-zero switches never kick the follower gates
xmpsf vsf pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA into vsf
xrsf vsf vsflow vss sky130_fd_pr__res_high_po w=0.35 l=39.15   $ as xrvb
xmsfb vsflow vsflow vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as xmvb
xcsfb vsf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF, RF leaking back

* AUTO-ZERO DRIVE
xioos oos vss vss vdd vdd oosb sky130_fd_sc_hd__inv_1
xiaz oosb vss vss vdd vdd az sky130_fd_sc_hd__inv_1

* SOURCE FOLLOWER
xcin drain sfg sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   $ about 30 fF on the tank
xrsfg sfg vsf vss sky130_fd_pr__res_high_po w=0.35 l=49.2   $ 50k, corner far below 1.8 GHz
xmsf vdd sfg sfs vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small gate, weak inversion at 5 uA
xmsfi sfs idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 5 uA
xcsf sfs vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ about 300 fF, ripple to a few mV

* RIPPLE FILTER
xrflt sfs flt vss sky130_fd_pr__res_high_po w=0.35 l=9.06   $ 10k
xcflt flt vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ about 150 fF, pole near 100 MHz

* REPLICA FOLLOWER
* Same follower with no RF, so drift of vsf, vdd and idet reaches both pair inputs
xcinr vdd sfgr sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   $ matches xcin
xrsfgr sfgr vsf vss sky130_fd_pr__res_high_po w=0.35 l=49.2   $ matches xrsfg
xmsfr vdd sfgr sfsr vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xmsf
xmsfir sfsr idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches xmsfi
xcsfr sfsr vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ matches xcsf
xrfltr sfsr fltr vss sky130_fd_pr__res_high_po w=0.35 l=9.06   $ matches xrflt
xcfltr fltr vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ matches xcflt

* FIRST STAGE
xcc1 flt g1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF against the pair gate
xcc2 fltr g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ matches xcc1
xmz1n g1 az vb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt, vb is near 1.2 V
xmz1p g1 oosb vb vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt minimum length
xmz2n g2 az vb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz2p g2 oosb vb vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1a o1m g1 tail1 vss sky130_fd_pr__nfet_01v8 l=0.3 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ near weak inversion at 10 uA
xm1b o1p g2 tail1 vss sky130_fd_pr__nfet_01v8 l=0.3 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ matches xm1a
xmt1 tail1 idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA
xrl1a vdd o1m vss sky130_fd_pr__res_high_po w=0.35 l=39.15   $ 40k, gain near 8
xrl1b vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=39.15   $ matches xrl1a

* SECOND STAGE
xcc3 o1p g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF
xcc4 o1m g4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ matches xcc3
xmz3n g3 az vb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz3p g3 oosb vb vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz4n g4 az vb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz4p g4 oosb vb vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2a o2m g3 tail2 vss sky130_fd_pr__nfet_01v8 l=0.3 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as xm1a
xm2b o2p g4 tail2 vss sky130_fd_pr__nfet_01v8 l=0.3 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ matches xm2a
xmt2 tail2 idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA
xrl2a vdd o2m vss sky130_fd_pr__res_high_po w=0.35 l=39.15   $ 40k, gain near 8
xrl2b vdd o2p vss sky130_fd_pr__res_high_po w=0.35 l=39.15   $ matches xrl2a

* OUTPUT STAGE
xcc5 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 200 fF
xcc6 o2m g6 sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ matches xcc5
xmz5n g5 az vb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz5p g5 oosb vb vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz6n g6 az vb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmz6p g6 oosb vb vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3a o3m g5 tail3 vss sky130_fd_pr__nfet_01v8 l=0.3 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wider for 20 uA a side
xm3b det g6 tail3 vss sky130_fd_pr__nfet_01v8 l=0.3 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ matches xm3a
xmt3 tail3 idet vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 40 uA for the hold capacitor load
xrl3a vdd o3m vss sky130_fd_pr__res_high_po w=0.35 l=29.1   $ 30k, det sits 0.6 V below vdd
xrl3b vdd det vss sky130_fd_pr__res_high_po w=0.35 l=29.1   $ matches xrl3a

.ends detector
