Bank off-state residue limits the Pi
====================================

The bank sits on the antenna-side shunt of the input Pi, and at the centre code 4 eleven of its fifteen units are off. An off unit is its MIM in series with the switch's residue, so that residue sets how much of C_L the bank holds when it is meant to hold little. With the first drawn switch (ten 9.02 um fingers) the extracted residue was 66.7 fF a unit at tt, and the off units held 0.51 pF of C_L. Together with the core's 0.245 pF on the antenna node, the Pi could then only be met with a virtual resistance that cost more than the 2 dB loss budget.

Cause
-----
Only about 34 fF of the residue came from the switch itself (drain junction and overlap, seen through the floating gate and body). The rest was wiring, mostly:

- about 14 fF between the drain and source strips, where contact, li and m1 run side by side along ten 9 um fingers
- the MIM's bottom plate over the m2 source straps of the switch below it
- about 2 fF of fixed load on ``node`` per unit, which the step bench books to the units

The switch had also been sized for an on-state Q of 40 at ss_hot, which made it wider than the Pi needs at tt.

Fix
---
We sized the switch for an on-state Q of 40 or more at tt and removed what wiring we could.

- The switch is six fingers of 9.02 um (54.12 um), down from ten.
- The sources leave through m2 stubs under the bottom gate row to a bar below the MIM, so no vss metal lies under the bottom plate.
- The drain strips carry m1 only in taps 1 um apart under an m2 strip, and one m2 strap takes the drains to the plate's via2. The li between taps adds about 0.2 ohm in series, which the extraction does not see.
- The node bus stops short of the end dummies.

================  =====  ======  =======
Figure            tt     ss_hot  ff_cold
================  =====  ======  =======
unit_mim_ff       154.4  174.4   135.7
unit_cj_ff        39.5   43.3    37.2
unit_q_on         42.0   24.1    88.1
unit_q_off        8.6    10.7    7.1
step_ratio        0.991  0.971   0.990
================  =====  ======  =======

With the tt figures and the core's R2 of 66.2 ohm (L_s = 1.2 nH), ``whetra.match pi`` at a virtual resistance of 27.5 ohm gives 2.000 dB of loss, with steps of 0.0200, 0.0131 and 0.0060 dB at MIM 0.85. At 27 ohm the loss is 2.038 dB, and at 28 ohm C_L falls below the bank's capacitance at code 4. L_s was then lowered to 1.1 nH, which brings R2 to 64.0 ohm, and the Pi at 27.5 ohm loses 1.963 dB with steps of 0.0207 and 0.0137 dB at MIM 0.85 (``make pi``).

Open items
----------
- The largest remaining part of the residue is the drain to source coupling of the six fingers (about 7 fF), followed by the plate's coupling to the deep n-well and the fixed load on ``node``.
- The on-state Q at ss_hot is now 24, against 40 before.
- The off-state Q has fallen to 8.6 at tt, because the 20 kohm plate resistor is now across a smaller residue.
