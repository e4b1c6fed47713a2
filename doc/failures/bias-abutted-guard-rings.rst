Bias guard rings abutted with clashing contacts
===============================================

The first bias layout had 27 Magic DRC errors where the NMOS pair's runs met. Each run of xmn1 or xmn2 is its own generated device with its own p-tap ring, and neighbouring rings were abutted on their bounding boxes.

Cause
-----
The generator spaces the mcon row of a ring's bottom side from that device's own ends. Two abutted rings put their end contacts 0.17 um apart (mcon.2 asks for 0.19 um) and left metal1 notches narrower than 0.14 um.

Fix
---
Neighbouring runs are placed 0.6 um apart, so each ring stays whole. The metal1 plate under the row joins the rings to vss. The pattern B B B A B B A B B B keeps its common centroid because every gap is repeated on both sides of the centre.
