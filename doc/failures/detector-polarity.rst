Detector output fell with amplitude
===================================

After a third gain stage was added, det fell as the RF amplitude rose, and the logic would have climbed away from the best code.

Cause
-----
Each stage inverts, so the third one flipped the sign.

Fix
---
The output stage's coupling capacitors were swapped.
