Bias live operating point
=========================

From a partial .nodeset, Newton's method gave NaN in the PSP model, and a
transient with uic started from the nodeset values (pgate at -0.86 V) rather
than from 0 V (startup testbench, schematic).

Cause: unset nodes started at 0 V beside set ones, and uic takes the nodesets as
initial conditions.

Fix: the nodeset covers every node with typical values and supply offsets, with
itl1=500; the live point is solved with the transient fallback off, and the
ramps run without uic from the operating point at 0 V.
