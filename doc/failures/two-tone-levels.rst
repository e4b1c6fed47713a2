Two-tone levels outside the third-order range
=============================================

The first two-tone bench drove -30 and -24 dBm a tone. At tt the third-order products rose by 5.0 dB per dB, so the bench refused the intercept. With -36 and -30 dBm the slope was 3.7, and the slope-corrected intercept came out near -11 dBm while the standard one from each level was -2 to -4 dBm.

Cause
-----
At -30 dBm a tone the peak envelope is 6 dB higher, close to the input P1dB, and higher orders add to the third-order products.

Fix
---
The levels are -42 and -36 dBm a tone. At tt the slope is 3.1 with the default tolerance and 3.2 with reltol 1e-6, so the transient's accuracy is not the limit there. At ss_hot the slope is 2.35 in run CI 2b841bb and the figure is refused. That corner is still open and on the pending list.
