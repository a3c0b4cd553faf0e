Phase-driver gaps
=================

With kit delay cells the gap from EQ opening to S9 S10 opening spread from 254
to 597 ps over the corners, and the strobe through a kit OAI and inverter took
173 ps (drivers testbench, schematic).

Cause: the kit delay cells' spread over process and temperature, and the
stacked gates of the kit OAI.

Fix: a four-stage chain of the kit cell's topology at L = 0.45 um, fed ahead of
its gating, gives 230 to 536 ps over five corners, and an OAI of the project's
own with 3 um NMOS drives the strobe in 85 ps at typical. The other gaps are
interlocks taken from the complement of the switch that must open first.
