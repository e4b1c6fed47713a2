* Detection chain, one decision on a 0.01 dB tone step
.param amp=0.1 ftone=1.80037g rtank=300 ibias=20u delta=0.00115
.options reltol=1e-4 vntol=1e-7 method=gear

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vddd vdd vdd_det 0
vddt vdd vdd_th 0
vddp vdd vdd_pre 0
vddl vdd vdd_lat 0
iidet vdd idet {ibias}
iipre vdd ipre {ibias}

* TANK STAND-IN
* The tone amplitude steps by delta at the code change that starts cycle 3
vk k 0 pwl(0 1 200.3n 1 201.3n {1+delta})
btank tank 0 v = {vdd} + {amp}*v(k)*sin(6.283185307*{ftone}*time)
rtank tank drain {rtank}
ctank drain 0 20f

* LOGIC STAND-IN
* Reset and cycle 1 are offset storage with both capacitors tracking, A tracks in
* cycle 2, B in cycle 3, and the latch fires on the falling edge inside cycle 4
vclk clkr 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 24.9n 50n)
voos oosr 0 pwl(0 {vdd} 150.3n {vdd} 150.4n 0)
vta tar 0 pwl(0 {vdd} 200.3n {vdd} 200.4n 0)
vtb tbr 0 pwl(0 {vdd} 150.3n {vdd} 150.4n 0 200.3n 0 200.4n {vdd} 250.3n {vdd} 250.4n 0)
xbc1 clkr vss vss vdd vdd clkm sky130_fd_sc_hd__inv_1
xbc2 clkm vss vss vdd vdd clk sky130_fd_sc_hd__inv_1
xbo1 oosr vss vss vdd vdd oosm sky130_fd_sc_hd__inv_1
xbo2 oosm vss vss vdd vdd oos sky130_fd_sc_hd__inv_1
xba1 tar vss vss vdd vdd tam sky130_fd_sc_hd__inv_1
xba2 tam vss vss vdd vdd track_a sky130_fd_sc_hd__inv_1
xbb1 tbr vss vss vdd vdd tbm sky130_fd_sc_hd__inv_1
xbb2 tbm vss vss vdd vdd track_b sky130_fd_sc_hd__inv_1

* CHAIN
xdet drain det oos idet vdd_det vss detector
xth det hold_a hold_b track_a track_b vdd_th vss track_hold
xpre hold_a hold_b out_p out_n oos ipre vdd_pre vss preamp
xlat out_p out_n clk cmp vdd_lat vss latch
cdet det vss 5f   $ wire estimate
cout cmp vss 5f   $ logic input

.control
set num_threads=1
save v(det) v(hold_a) v(hold_b) v(out_p) v(out_n) v(cmp) i(vddd) i(vddt) i(vddp) i(vddl)
tran 20p 300n 0 20p
meas tran det_a avg v(det) from=199n to=200n
meas tran det_b avg v(det) from=249n to=250n
meas tran det_b45 avg v(det) from=245n to=245.5n
meas tran hold_a avg v(hold_a) from=272n to=274n
meas tran hold_b avg v(hold_b) from=272n to=274n
meas tran out_p avg v(out_p) from=272n to=274n
meas tran out_n avg v(out_n) from=272n to=274n
meas tran cmp_out find v(cmp) at=299n
meas tran i_det avg i(vddd) from=200n to=300n
meas tran i_th avg i(vddt) from=200n to=300n
meas tran i_pre avg i(vddp) from=200n to=300n
meas tran i_lat avg i(vddl) from=200n to=300n

* cmp is 0 here, because B holds the larger level
let det_diff_mv = 1000*(det_b-det_a)
let settle_mv = 1000*(det_b45-det_b)
let held_diff_mv = 1000*(hold_b-hold_a)
let latch_in_mv = 1000*(out_p-out_n)
let cmp_bit = cmp_out gt 0.9
let det_ua = 1e6*i_det
let th_ua = 1e6*i_th
let pre_ua = 1e6*i_pre
let lat_ua = 1e6*i_lat
echo "det_level = $&det_a"
echo "det_diff_mv = $&det_diff_mv"
echo "settle_mv = $&settle_mv"
echo "held_diff_mv = $&held_diff_mv"
echo "latch_in_mv = $&latch_in_mv"
echo "cmp = $&cmp_bit"
echo "det_ua = $&det_ua"
echo "th_ua = $&th_ua"
echo "pre_ua = $&pre_ua"
echo "lat_ua = $&lat_ua"
.endc
.end
