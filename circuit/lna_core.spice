.subckt lna_core rf_in pi_a gate src drain rf_out ibias vdd vss

xcdc rf_in pi_a sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3  ; dc block 30 pF, a smaller one eats into C_L

* BIAS MIRROR
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=28.29 nf=1 ad=8.204 as=8.204 pd=57.16 ps=57.16  ; W ratio 1:61
xcref ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* The gate's DC node carries the 30 pF DC block through L_pi, so the gate
* resistor sets a 150 ns bias settling. 5 kohm keeps that inside start-up and
* costs about 0.05 dB of noise figure against R2.
xrg ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=4.4

* INPUT PAIR
* M1 sits in an isolated p-well tied to its source. With the body on vss, gmb
* caps 1/Re(Y11) near 65 ohm of series resistance and R2 cannot reach the Pi.
* The width sets R2 near 79 ohm, low enough for a Pi that gives the bank a
* measurable step. A gate-source MIM does the same at 0.8 dB more noise figure at ss_hot.
xm1 m1d gate src src sky130_fd_pr__nfet_01v8 l=0.15 w=1728 nf=144 ad=250.56 as=254.04 pd=1769.76 ps=1794.34
* LVT cascode leaves M1 more drain voltage at ss_cold, so the mirror holds its ratio
xm2 drain vdd m1d vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=336 nf=28 ad=48.72 as=52.2 pd=344.12 ps=368.7

* OUTPUT TAP
xct1 drain rf_out sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  ; 50 ohm tapped to the coil's own loss
xct2 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

xcbyp vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Isolated p-well to deep n-well junction of M1, estimated for 2600 um^2 at 1.6 V
* reverse bias. A linear capacitor stands in for the kit's pw2dn diode, whose
* model stalled the 100 us start-up ramp at ss_hot.
cdpw src vdd 0.69p

* wire load estimates
cwg gate vss 34f
cws src vss 17f
cwm m1d vss 17f
cwd drain vss 20f
.ends lna_core
