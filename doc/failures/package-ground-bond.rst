Supply decoupling alone did not make the packaged amplifier stable
==================================================================

With 1 nH and 0.1 ohm on each supply pin, L_s returned to the board's ground and L_d to the board's supply, the least Rollett factor from 0.1 to 6 GHz was -0.44 at tt and -0.37 at ss_hot. The plan expected the decoupling block (46 pF of MOS capacitance behind a 7 ohm leg) to cure it. With the drawn block the factor was still -0.22 at tt and at ss_hot.

Cause
-----
We moved one pin at a time to an ideal connection in the ss_hot package deck, with an ideal 40 pF and 7 ohm leg in place:

| Case | Least factor |
|---|---|
| vdd pin only (vss ideal) | 4.29 |
| vss pin only (vdd ideal) | 0.54 |
| vss pin at 0.25 nH | 0.36 |
| cascode gate through 1 nH, supplies ideal | -2.09 |

The decoupling settles the vdd pin. The vss pin is the problem, because the on-chip vss is the return of the cascode's gate (through the decoupling), of the Pi's shunt capacitors, of the bank and of the output tap's shunt arm, while the RF ports and L_s return to the board. The bond wire then sits in the cascode's gate, where it gives the drain a negative conductance of about gm2 omega^2 L Cgd2, and it couples the output tap's return current into the input. Separate ground pins for the Pi and for the tap made it worse (-1.7), because the currents no longer partly cancelled in the shared wire.

Fix
---
The output tap's shunt capacitor returns to vss through a 150 ohm poly resistor (res_generic_po, w 2 um, l 6.2 um), which damps the output from 2 to 5 GHz. At 1.8 GHz the arm's reactance is about 190 ohm, so S21 with ideal supplies moved by less than 0.05 dB at ss_hot. With the decoupling block and the damped tap, the least factor in the package is 1.97 (ff_cold) to 2.65 (tt) with the core's capacitance. A 100 ohm arm gave 1.08 at ff_cold, which was too little margin.
