Metal3 too close to the bias MIM
================================

Magic reported capm.11 on the pbias capacitor. The via from the pbias bus (metal3) to the top plate (metal4) sat 0.77 um from the capacitor.

Cause
-----
Metal3 that is not the bottom plate must stay 1.34 um from the MIM, and the via's metal3 pad counts as such metal.

Fix
---
The via3 moved 0.8 um further out, and metal4 carries pbias across the gap to the top plate.
