Drawn core lost its stretch stability margin
============================================

With the drawn core in the whole circuit, the least Rollett factor from 0.1 to 6 GHz fell to -0.82 at ss_hot, -0.55 at ss_cold and 0.72 at tt (run CI 4bf07de, stability). It was 1.75 at worst with the schematic core. Only ff_cold (1.18) keeps the stretch row.

Cause
-----
The factor collapses above 5.3 GHz. At ss_hot |S22| reaches 1 at 5.55 GHz and keeps rising, while |S11| stays near 0.92, so the output shows a negative resistance well above the band. The drawn core adds couplings that the schematic did not have, among them 66 fF from drain to m1d and 413 fF from m1d to src. L_s alone is not the cause: in a copy of the ss_hot deck the factor was -0.82 at 1.1 nH, -1.02 at 1.3 nH and -0.33 at 1.6 nH.

Fix
---
Not found yet. The row is on the pending list. The next steps are to find the loop in the core's extraction (drain to m1d around M2, or the cascode gate through vdd) and to damp it with a small resistance in the cascode's gate or a shorter m1d node, then to check the factor with the core's wire resistance, which the stability bench does not yet include.
