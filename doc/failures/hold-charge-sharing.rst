Charge sharing between the hold capacitors
==========================================

At a ping-pong edge the capacitor going into hold could share charge with the one starting to track.

Cause
-----
Both switches changed at the same edge.

Fix
---
A switch opens at once but closes only after a nine-inverter delay.
