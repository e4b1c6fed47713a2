.subckt bank node b0 b1 b2 b3 vdd vss

* BIT DRIVERS
xi0 b0 vss vss vdd vdd n0 sky130_fd_sc_hd__inv_1
xd0 n0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_1
xi1 b1 vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
xd1 n1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_2
xi2 b2 vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1
xd2 n2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_2
xi3 b3 vss vss vdd vdd n3 sky130_fd_sc_hd__inv_1
xd3 n3 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_4

* UNIT CELLS, 1 + 2 + 4 + 8
xu0 node g0 vss bank_unit
xu1a node g1 vss bank_unit
xu1b node g1 vss bank_unit
xu2a node g2 vss bank_unit
xu2b node g2 vss bank_unit
xu2c node g2 vss bank_unit
xu2d node g2 vss bank_unit
xu3a node g3 vss bank_unit
xu3b node g3 vss bank_unit
xu3c node g3 vss bank_unit
xu3d node g3 vss bank_unit
xu3e node g3 vss bank_unit
xu3f node g3 vss bank_unit
xu3g node g3 vss bank_unit
xu3h node g3 vss bank_unit

* wire load estimate, bank bus to pi_a
cwire node vss 15f
.ends bank

.subckt bank_unit node gate vss
xc node plate sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
* switch Q above 40 at ss_hot
xm plate gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
* off-state plate held at vss, so a code step moves no DC charge to the gate
xr plate vss vss sky130_fd_pr__res_high_po w=0.35 l=110
.ends bank_unit
