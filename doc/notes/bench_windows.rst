Testbench windows
=================

Two testbenches gave no figure in the first sign-off run at typical (schematic).
The figures below come from that run and from single-testbench runs of the
schematic made while fixing it.

The supply-step testbench read dout half way through slot 14. At 3 mV of input
its decision came 11.7 ns after the strobe, so the trip search saw no change of
sign within its window. Fix: dout is read at the end of slot 14, before valid
rises, as in the offset testbench.

The current testbench counted decisions from the first one after reset, which
the decision finder does not report because it has no valid pulse before it.
The fast-range average then reached into the low-power range and the low-power
average ran past the last decision. Fix: the averages start at the first and at
the sixth reported decision.

The supply-step testbench then found no trip point in the low-power range. Its
runs started from an operating point taken in slot 10, with EQ closed, where the
low-power core settled with A and B at 1.15 V. In that state the diode loads
carry almost no current, and A - B grew by only 5 mV in the 125 ns after the
strobe. A run that starts in slot 9, with EQ open, keeps A and B near 0.85 V
through slots 10 and 11 and decides 3 mV within 40 ns. Fix: the runs start in
slot 9, as in the offset testbench.

At fast_hot one run of the supply-step testbench stopped with a time step too
small at the node between the 2 ohm resistor and the 1 nH inductor, while the
latch switched. A relative tolerance of 1e-4, as in the offset testbench, passed
that run, but a low-power run stopped in the same way. The node rings at the
resonance of the inductor with the few fF on it, far above the 1 ns edge. A
100 ohm resistor across the inductor damped it at first. It is gone now: the
channel carries its own damped decoupling and the pad node 10 pF (note "Stiff
supply node"), which is the supply network of every channel testbench.

At slow_cold a trip point moved by more than the search window of 3 mV when the
supply stepped at the strobe. The window is now 8 mV, so the testbench reports
that shift instead of stopping.
