* LNA core input admittance at the gate, 1.8 GHz

* SUPPLY AND BIAS
* 90 uA is the typical mirror current, 5.5 mA in M1 at the 1:61 ratio.
vdd vdd 0 {vdd}
ibias vdd ibias dc 90u

* PORTS
vgate probe 0 dc 0 ac 1
cprobe probe gate 1
rin rf_in 0 50
rpi pi_a 0 1meg
rout rf_out 0 50

* Coils as in circuit/coil.spice, Q = 5 at 1.8 GHz
ls src src_loss 0.95n
rls src_loss 0 2.149
ld drain drain_loss 10.1n
rld drain_loss vdd 22.85
xdut rf_in pi_a gate src drain rf_out ibias vdd 0 lna_core

* M1's p-well junction to the deep n-well, the part that extraction leaves out.
* The well is 1406 um^2 with 160 um of edge, 395 fF of pw2dn junction at 1.5 V
* against the 169 fF that extraction gives as overlap on the deep n-well.
cjunc src vdd 226f

.control
set num_threads=1
op
print v(gate) v(src) v(xdut.m1d) v(drain)
ac lin 1 1.8g 1.8g
let y11 = -i(vgate)/v(gate)
let r2_ohm = 1/real(y11)
let cdev_pf = 1e12*imag(y11)/(2*pi*1.8e9)
print r2_ohm cdev_pf
.endc
.end
