Auto-zero release kicked the detector follower
==============================================

Releasing the auto-zero switches moved det by tens of millivolts.

Cause
-----
The follower's gate bias was shared with the auto-zero reference, so the release kicked the follower.

Fix
---
A matched follower without RF drives the other input of the gain stage, and the follower has its own gate bias.
