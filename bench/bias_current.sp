* Whetra bias: mirror output currents after a supply ramp
.param ramp=1u

* SUPPLY
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* LOADS
* The ilna load is the core's mirror diode. Detector and preamp loads are their mirror inputs.
vsense_lna ilna lna_diode 0
xmref lna_diode lna_diode 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=28.29 nf=1 ad=8.204 as=8.204 pd=57.16 ps=57.16
vsense_det idet det_diode 0
xmdet det_diode det_diode 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_pre ipre pre_diode 0
xmpre pre_diode pre_diode 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut ilna idet ipre vdd 0 bias

.control
set num_threads=1

* A bias that never starts leaves the average near zero, which fails the row
tran 10n 20u 0 20n uic
meas tran ilna_avg avg i(vsense_lna) from=18u to=20u
meas tran idet_avg avg i(vsense_det) from=18u to=20u
meas tran ipre_avg avg i(vsense_pre) from=18u to=20u
let ilna_ua = ilna_avg*1e6
let idet_ua = idet_avg*1e6
let ipre_ua = ipre_avg*1e6
print ilna_ua idet_ua ipre_ua
.endc
.end
