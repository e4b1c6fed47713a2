Kickback onto the holding capacitor
===================================

The track-and-hold's error was 0.77 mV at tt, and its spread over mismatch was the second largest offset term.

Cause
-----
The preamplifier's input pair couples the other capacitor's tracking swing onto the holding capacitor through its Miller capacitance.

Fix
---
A narrower input pair and larger hold capacitors (300 fF in the final design) brought the error below 0.3 mV and its spread to 0.22 mV.
