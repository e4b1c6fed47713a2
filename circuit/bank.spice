.subckt bank node b0 b1 b2 b3 vdd vss

* BIT DRIVERS
xi0 b0 vss vss vdd vdd n0 sky130_fd_sc_hd__inv_1
xd0 n0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_1
xi1 b1 vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
xd1 n1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
xi2 b2 vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1
xd2 n2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1
xi3 b3 vss vss vdd vdd n3 sky130_fd_sc_hd__inv_1
xd3 n3 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_1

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

* DUMMY UNITS
* Drawn at both ends of the row and in its centre, top plate and drive on vss.
xdl vss vss vss bank_unit
xdc vss vss vss bank_unit
xdr vss vss vss bank_unit
.ends bank

.subckt bank_unit node drive vss
xc node plate sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36  ; 145 fF
* Six 9.02 um fingers, drains on the three inner strips. The on-state Q is near
* 42 at tt, and the off-state residue falls with the width, so no wider.
xm plate gate vss body sky130_fd_pr__nfet_01v8 l=0.15 w=54.12 nf=6 ad=8.93 as=11.55 pd=56.10 ps=74.72

* Gate and body are fed through resistors ten times their reactance at 1.8 GHz.
* Both then float at RF, so the off switch's drain junction and overlap are seen
* in series with its source side and the off-state residue is 30% lower. Their
* time constants stay near 5 ns, so a code step settles well inside a cycle.
xrg drive gate vss sky130_fd_pr__res_high_po w=0.35 l=20   ; 20 kohm
xrb body vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* Off-state plate held at vss, so a code step moves no DC charge to the gate.
* 20 kohm settles the plate in about 5 ns at ss_hot for an off-state Q near 9.
xr plate vss vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends bank_unit
