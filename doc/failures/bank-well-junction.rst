P-well junction of the bank switches under-extracted
====================================================

Each bank switch sits in its own p-well island (7.25 um by 11.9 um) inside one deep n-well tied to vdd. Magic's extraction gives 11.4 fF from each island to vdd. The kit's pw2dn junction model gives about 31 fF for the same 86 um^2 and 38 um of edge at 1.8 V of reverse bias (0.24 fF/um^2 and 0.27 fF/um).

Cause
-----
The sky130 extraction rules treat p-well over deep n-well as a plain area overlap of 0.12 fF/um^2, which is below the junction's biased value and has no sidewall term. The schematic can no longer carry the 38 fF estimate (``cwell``), because an ideal capacitor in a drawn block fails LVS.

Fix
---
- ``cwell`` was removed from ``circuit/bank.spice``, and the bank is simulated with what the extraction gives.
- From the schematic, each femtofarad on the body adds about 0.22 fF to the off-state residue at tt, so the missing 20 fF understate the residue by about 4 fF of 67 fF (6%).
- The smallest honest correction is in the extracted netlist, one kit ``sky130_fd_pr__model__parasitic__diode_pw2dn`` from each isolated p-well to its deep n-well, sized by the island's area and edge. Sign-off's extraction does not add it, so that stays open.
