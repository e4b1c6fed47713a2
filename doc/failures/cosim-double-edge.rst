Logic advanced twice on each clock edge
=======================================

In the first co-simulation the logic stepped twice per clock edge.

Cause
-----
The analog-to-digital bridges had thresholds at 0.4 and 0.6 of the supply, so every clock edge passed through X. Icarus counts 0 to X and X to 1 as two rising edges.

Fix
---
The bridges now use one threshold at half the supply, with a comment in each deck that uses them.
