.subckt lna_core rf_in pi_a gate src drain rf_out ibias vdd vss

* DC BLOCK
* 30 pF as sixteen 30 um units, top plates on pi_a, so that the bottom plates'
* substrate capacitance sits on the 50 ohm side and not on the Pi's C_L.
xcdc1 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc2 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc3 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc4 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc5 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc6 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc7 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc8 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc9 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc10 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc11 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc12 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc13 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc14 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc15 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc16 pi_a rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* BIAS MIRROR
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=28.29 nf=1 ad=8.770 as=8.770 pd=57.20 ps=57.20  ; W ratio 1:61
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
* Fingers of 6 um, three rows of 96, keep the gate's series resistance near
* 2 ohm. Longer fingers cost S21 and noise figure through the poly.
xm1 m1d gate src src sky130_fd_pr__nfet_01v8 l=0.15 w=1728 nf=288 ad=290.34 as=285.12 pd=1860.78 ps=1823.04
* LVT cascode leaves M1 more drain voltage at ss_cold, so the mirror holds its ratio.
* Its gate is AC ground through vdd, and 5.6 um fingers keep it under 10 ohm.
xm2 drain vdd m1d vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=336 nf=60 ad=57.06 as=55.44 pd=367.58 ps=355.80

* OUTPUT TAP
* The tap's shunt arm returns through 150 ohm, because in the package the
* on-chip vss sits 1 nH above the board and an undamped arm there gave the
* output a negative resistance from 2 to 5 GHz.
xct1 drain rf_out sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  ; 50 ohm tapped to the coil's own loss
xct2 rf_out tap_return sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrt tap_return vss sky130_fd_pr__res_generic_po w=2.0 l=6.2

* SUPPLY BYPASS
xcbyp1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbyp2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbyp3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbyp4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends lna_core
