.subckt bias ilna idet ipre vdd vss

* CORE
* The NMOS pair runs near weak inversion, so the current goes as kT/q over R and
* keeps about 0.68 of typical at ss_cold, where the square law would give half.
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32
xmn2 pbias nbias ndeg vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=16 ad=23.2 as=31.9 pd=164.64 ps=226.38  ; ratio 4
xrdeg ndeg vss vss sky130_fd_pr__res_high_po w=0.35 l=5
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* START-UP
xmpk kick vss vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up
xmnk kick nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsu pbias kick vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUTS
xmpl ilna pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=80 nf=20 ad=11.6 as=11.6 pd=85.8 ps=85.8
xmpd idet pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=16 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmpp ipre pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=16 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
.ends bias
