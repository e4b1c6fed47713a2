Resistance extraction of the decoupling block crashes
=====================================================

The decoupling block was first signed off with ``parasitics = "rc"``, so that the metal straps in series with the damping leg would show in the rail impedance. Magic's resistance extraction of the flattened block ended with a segmentation fault (exit -11), after 352 warnings of "device missing 1 terminal", one for every capacitor finger.

Cause
-----
The warnings point at the capacitor fingers, each of which has its source, drain and body on vss. Which part of the layout stops ``extresist`` was not isolated. The capacitance extraction of the same layout passes LVS with all eight capacitors and eight leg resistors.

Fix
---
- The block is extracted with capacitance only, which is enough for the capacitance and the leg resistor itself.
- The series resistance that this extraction leaves out was estimated by hand: about 0.5 ohm of metal (row plates, resistor heads, vss bands and the side buses, fed from one end), 0.2 ohm of gate poly and 0.2 ohm of channel. The leg resistor was kept at 7 ohm, so that the modelled leg stays inside 5 to 10 ohm at every corner (5.19 ohm at ff_cold, 8.96 ohm at ss_hot), and the estimated total reaches about 6.1 and 9.9 ohm there.
