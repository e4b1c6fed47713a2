Bias noise through the follower tails
=====================================

The first complementary-follower detector gave 2.17 mV rms of noise at det in a held difference (estimate from .noise at tt), about as much as the LNA's own envelope noise there.

Cause
-----
Both follower tails were mirrored from idet. The bias current's noise (mostly the degeneration resistor of the constant-gm core) lowers the NMOS source and raises the PMOS source, so it adds in the difference that the first stage amplifies instead of cancelling. It gave 0.23 uV/sqrt(Hz) at det at 2 MHz, ten times any device of the detector.

Fix
---
The follower tails are poly resistors. Their own noise is 4kT/R, and the detector's noise in a held difference fell to 0.68 mV at tt.
