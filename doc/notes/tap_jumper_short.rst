Tap shorted to vss
==================

After the tails and M7 M8 were resized, extraction of the core refused the
layout with the ports tap and vss shorted (``signoff extract
signoff/core.toml haboc_core``).

Cause: the N1 row became 0.6 um narrower, so the edge jumpers moved 0.3 um
inwards, and the vss jumper landed on the via stack of the tap's tab, which is
placed from the hold capacitor and did not move.

Fix: the edge jumpers are placed at least 0.55 um outside the tab of the tap,
whatever the width of the rows.
