Co-simulated logic not found in a folder with capitals
======================================================

A CI run in a clone whose path held a capital letter stalled in the calibration bench. Every calibration transient printed "Unable to open input file" for the compiled logic, under the clone's path in lower case, and then made no progress until the bench's time limit.

Cause
-----
ngspice lowercases the strings of a model card, so d_cosim's ``sim_args`` named a file that did not exist. d_cosim does not stop when Icarus cannot start.

Fix
---
The calibration, model and logic bench scripts copy ``build/rtl/cal_fsm.vvp`` into their run folder and the decks name it without a folder. A missing compiled logic now stops the script with an error before ngspice starts.
