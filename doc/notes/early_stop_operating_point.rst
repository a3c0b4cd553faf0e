Early stop at the operating point
=================================

In the whole CI run of commit 347f818, 12 of the 80 offset runs and two of the
three supply-step runs gave no figure (extracted core). The offset runs failed
with "indexing a scalar (time)": the transient held a single point.

Cause: each trip-search run stops early once dout has risen or the restorer has
reset the latch after the strobe (a stop condition with a time guard). ngspice
judged that condition at the operating point of the next run against the node
values of the previous run, whose time and dout were still high, printed
"condition met" and halted the run before its first time step. A guard on the
restorer's enable did not help, because its value was stale in the same way.

Fix: a run that ends before the strobe is repeated once without the stop
conditions, to its full length. The supply-step failures were time steps too
small at the supply inductor's node in a repeated run; that testbench now
simulates the schematic core, and the next whole CI run shows whether they
remain.
