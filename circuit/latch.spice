.subckt latch in_p in_n clk cmp vdd vss

* CLOCK BUFFER
* The latch evaluates for about 10 ns from 2 ns after the falling edge and is
* back in reset long before the next rising edge, where the track-and-hold
* lets go and the preamp ends offset storage. Its reset kick then never lands
* on a floating preamp output.
xic0 clk vss vss vdd vdd clkn0 sky130_fd_sc_hd__inv_1
xrcd clkn0 clkd vss sky130_fd_pr__res_high_po w=0.35 l=29.1   $ 30k
xccd clkd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ about 100 fF, 2 ns
xic1 clkd vss vss vdd vdd clkn1 sky130_fd_sc_hd__inv_1
xrce clkd clke vss sky130_fd_pr__res_high_po w=0.35 l=99.3   $ 100k
xcce clke vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ about 100 fF, 10 ns
xic3 clke vss vss vdd vdd clken sky130_fd_sc_hd__inv_1
xic4 clken vss vss vdd vdd clkee sky130_fd_sc_hd__inv_1
xnev clkn1 clkee vss vss vdd vdd pulse sky130_fd_sc_hd__nor2_1
xic5 pulse vss vss vdd vdd pulsen sky130_fd_sc_hd__inv_1
xic2 pulsen vss vss vdd vdd eval sky130_fd_sc_hd__inv_4   $ drives the tail and four resets

* STRONGARM
xmtail tail eval vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ fast discharge of the larger pair
xm1 mid_p in_p tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ area for offset
xm2 mid_n in_n tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ matches xm1
xm3 lat_p lat_n mid_p vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ area for offset
xm4 lat_n lat_p mid_n vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xm3
xm5 lat_p lat_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ area for offset
xm6 lat_n lat_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xm5

* RESET
xm7 lat_p eval vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 lat_n eval vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 mid_p eval vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 mid_n eval vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH AND OUTPUT
* Matched inverters isolate the StrongARM outputs from the SR latch, whose
* state-dependent input load would otherwise favour the previous decision
xisp lat_p vss vss vdd vdd set sky130_fd_sc_hd__inv_1
xisn lat_n vss vss vdd vdd clear sky130_fd_sc_hd__inv_1
xnq clear qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
xnqb set q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
xiout qb vss vss vdd vdd cmp sky130_fd_sc_hd__inv_2

.ends latch
