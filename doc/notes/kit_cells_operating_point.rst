Operating point with kit cells at slow_cold
===========================================

The offset testbench stopped at slow_cold in every sample with "Transient op
failed, timestep too small" and NaN at an inner node of the phase drivers
(offset testbench, schematic, slow_cold).

Cause: at -40 C the stacked inner nodes of the kit's standard cells have almost
no DC path, and the operating point does not converge. The drivers testbench had
met the same fault and started from uic.

Fix: every testbench that holds the phase drivers sets rshunt=1e12, a 1 Tohm
path from every node to ground, which adds about 1 pA per volt.
