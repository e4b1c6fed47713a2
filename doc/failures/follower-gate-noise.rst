Follower gate noise against the envelope noise
==============================================

An AC-coupled follower whose gate is biased through a resistor sees that resistor's noise in full across the envelope band. With the 50 kohm gate resistor it is about 29 nV/sqrt(Hz), against roughly 16 nV/sqrt(Hz) that the LNA's envelope noise is worth at the gate with the -30 dBm tone at tt. A smaller resistor loads and detunes the tank, and a larger one lets the drain's baseband noise through the coupling capacitor instead.

Attempts
--------
1. DC coupling of the follower gate to the drain removes the resistor, but the drain carries the LNA's baseband noise through the coil's series resistance: 38 nV/sqrt(Hz) at 1 MHz and 15 nV/sqrt(Hz) at 2.5 MHz (.noise at tt, code 7). It was not built.

Fix
---
An NMOS and a PMOS follower share the gate, each with its body on its source. The gate's baseband voltage (resistor, bias divider and drain) reaches both sources alike and cancels in the first stage, while the NMOS source rises and the PMOS source falls with the RF amplitude, so the envelope adds. At 2 MHz the gate resistor gives 39 nV/sqrt(Hz) at det, against about 0.8 uV/sqrt(Hz) of LNA envelope noise there.
