Ladder supply coupling
======================

The first tree coupled 3.1 to 3.7 mV onto the tap for a 50 mV supply step, and
1.4 to 2.3 mV once its PMOS gate lines ran from vref_hi (ladder testbench,
schematic, three corners).

Cause: the n-wells of the tree's wide PMOS devices sat at vdda, so the step
reached the tap through the well junctions and the channel-to-well
capacitance.

Fix: the tree's n-wells sit at vref_hi. No tap lies above vref_hi, so every
junction stays reverse biased, and the lower well voltage also lowers the PMOS
threshold. The peak kick fell to 0.18 to 0.31 mV and the largest tap resistance
at slow_cold from 4.95 kohm to 3.88 kohm.

Note that PMOS fingers wider than about 15 um lose much of their current per
width in the kit's model, so the tree keeps fingers at 10 um or less.
