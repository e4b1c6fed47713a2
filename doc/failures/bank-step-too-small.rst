Bank step too small for the calibration
=======================================

The first bank moved S21 by 0.004 and 0.003 dB on the first two moves from three codes below the best code at tt, and by 0.0028 and 0.0018 dB at MIM factor 0.85 in ``whetra.match``. The envelope noise of the LNA itself hides steps of that size.

Cause
-----
An off unit keeps its MIM in series with the switch's drain capacitance. The switch must keep an on-state Q of 40 at ss_hot, so its Ron Coff (about 0.9 ps at ss_hot) fixes that residue at about 0.4 of the unit MIM, whatever the unit size. Fifteen off residues then fill most of C_L, and the relative step of one unit stays small. A larger C_L would help, but the Pi's loss (coil Q of 5) limits it.

Attempts
--------
1. A larger unit with a smaller switch, held to Q = 40 at ss_hot, with the core unchanged (R2 of 131 ohm). No unit size gave more than about 0.003 and 0.002 dB at MIM factor 0.85 with the loss at 2 dB.
2. R2 lowered to 78 ohm by a 0.95 pF gate-source MIM, with a 152 fF unit whose gate and body are fed through resistors. The steps met 0.010 and 0.006 dB at every corner, but the noise figure at ss_hot rose from 4.30 to 5.98 dB, because the MIM lowers the core's transit frequency.
3. The same unit with 50 kohm on the gate, 100 kohm on the body and 60 kohm on the plate. At ss_hot the tank envelope came within a quarter of a code step only about 50 ns after the step, because each node settled with a time constant of 11 to 16 ns.

Fix
---
- The switch's gate and body are fed through 20 kohm res_high_po, about ten times their reactance at 1.8 GHz. The off-state residue falls by 30% and each node settles with a time constant of about 5 ns.
- The plate pull-down is 20 kohm. The off-state Q falls to about 9, which tilts S21 slightly toward the higher codes and adds to the upward steps.
- M1 is widened to 1728 um instead of adding a gate-source MIM, so R2 is 79 ohm with a noise figure of 5.24 dB at ss_hot.
- The unit is 145 fF with a 90.2 um switch (Q of 41 at ss_hot), and the Pi is resynthesised with the bank at code 5.

The transistor sweep gives first steps of 0.018 to 0.034 dB and second steps of 0.011 to 0.023 dB at the four corners. After the carry step from code 3 to 4 at ss_hot the envelope is within a tenth of the step after 26 ns.
