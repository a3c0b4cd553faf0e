Simulation time of the whole channel
====================================

One low-power decision of the whole channel with its sequencer took 75 s at
typical, and the first channel testbench, written with a 50 ps print step,
had not finished 6.5 us after 16 minutes.

Cause: ngspice limits its internal step to the print step, and every edge of
the 160 MHz clock forces small steps; the ladder's 300 transistors and the
drivers' 150 are evaluated at every step. KLU was slower, and the default
tolerance saved little.

Fix: the transient decks use a 1 ns print step, and the trip searches (offset,
supply step) run the channel without the sequencer, with its outputs played
by sources, from the operating point of a late auto-zero slot.
