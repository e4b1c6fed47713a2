Model search stopped five codes short of the best
=================================================

The first model bench at tt ended the calibration from code 15 at code 9, 0.144 dB below the best code's S21, and from code 14 at code 8.

Cause
-----
The detector law was fitted as a cubic through the auto-zero point on the steps of 2% and 5%. The real chain clips toward the rail, so the cubic term came out large and negative, and beyond about 6% of amplitude change the fitted law turned over. From code 15 the tank amplitude at code 8 is about 7% above the auto-zero point, so the model's det fell while S21 still rose and the probe lost.

Fix
---
The law is now ``s tanh(g x / s)`` with its own swing s on each side, the slope g from the 2% steps and each swing from the 5% step on its side. It cannot turn over. From code 15 the search now ends at code 4, the best code, and the worst calibration error at tt fell to 0.026 dB.
