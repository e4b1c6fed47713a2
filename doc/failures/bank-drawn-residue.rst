Drawn bank moved the best code to 2 at ss_hot
=============================================

With the extracted bank in the whole circuit, the S21 sweep put the best code at 3 at tt, 2 at ss_hot, 4 at ss_cold and 5 at ff_cold, against 5, 4, 5 and 7 with the schematic bank. At ss_hot no start three codes below the best exists, so the sparam bench gives no step figures there.

================================  ========================  ==============
Unit figure at tt, 1.8 GHz        Pi synthesis (schematic)  Extracted bank
================================  ========================  ==============
MIM, switch on (fF)               146.47                    154.81
Off-state residue, unit-cj (fF)   42.29                     66.68
Q, switch on                      73.2                      70.2
Q, switch off                     9.33                      16.2
================================  ========================  ==============

Cause
-----
Every unit's plate carries 22.9 fF of wiring capacitance to vss that the schematic does not have. About 14 fF of it lies between the drain and source strips of the ten 9 um fingers (contact, local interconnect and metal 1 side by side). Most of the rest is the MIM's bottom plate over the metal 2 source straps of the switch below it. In the off state this adds to the switch's drain capacitance, so the residue of an off unit rises by about 60%. The bank's capacitance at code 0 rises from 0.49 pF to 0.70 pF, and the Pi, still synthesised for the schematic bank, then peaks at lower codes. The node bus over the plates adds 7.3 fF to each unit's MIM, and the bus and its neighbours add about 30 fF of fixed load on ``node``.

Fix
---
- The Pi must be resynthesised from the extracted unit figures above (``--unit-mim 154.81e-15 --unit-cj 66.68e-15 --unit-q-on 70.2 --unit-q-off 16.2`` in ``PI_ARGS``), which brings the best code back near the middle of the bank.
- The bank's own step is still equal: its smallest code step is 0.991 of the mean step or more at tt, ss_hot and ff_cold (``signoff/bank.toml``). The step itself falls from 114 fF to 108 fF at tt.
- A later layout can cut the residue by keeping the source straps out from under the bottom plate and by shortening the metal 1 on the drain strips.
