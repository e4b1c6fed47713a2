DC block moved the best code to 0
=================================

The first transistor S21 sweep at tt put the best code at 0, with S11 still falling below code 0, while the synthesis placed it at code 7.

Cause
-----
The 9.8 pF DC block in series with the 50 ohm antenna has about 9 ohm of reactance. Seen from ``pi_a`` the source then carries a capacitive susceptance worth about 0.31 pF, which the Pi's own C_L no longer needs. The bank was sized as if the whole C_L had to come from the bank and the fixed MIM.

Fix
---
The DC block was raised to 30 pF and ``whetra.match`` now takes it as ``--c-dc``. Its share of C_L is subtracted from the fixed MIM and the block is part of the two-port evaluation, so the pytest cases on the best code see it too. The sweep at tt then gave best code 6 (sparam on the RF path alone, before the detection chain was in).
