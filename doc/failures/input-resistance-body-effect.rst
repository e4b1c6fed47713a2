Input resistance capped by the body effect
==========================================

With M1's body on vss the series input resistance of the core could not be raised past about 65 ohm, so R2 stayed far below the 100 to 150 ohm that a Pi of at most 2 dB needs.

Cause
-----
The body transconductance of the wide input device adds to its gm in the real part of the input impedance.

Fix
---
M1's body is tied to its source, which needs an isolated p-well in deep n-well in the layout. The well junction is carried as an estimated capacitor until the block is drawn.
