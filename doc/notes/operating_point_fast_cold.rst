Operating point at ff, -40 C
============================

Seen: once ``haboc_valid`` was in the channel, ``decide_ends`` at ff, 1.08 V
and 1.32 V, -40 C stopped before its first time step: gmin stepping, source
stepping and the pseudo-transient operating point all failed, with NaN on
every analog node (``signoff sim signoff/crossing.toml decide_ends``, runs
``fix_fast_cold_low`` and ``fix_fast_cold_high``, extracted core). These
corners had not been run on the whole channel before.

Cause: at the operating point the sequencer's view presents 0 on every output,
because it is first evaluated after time zero, so S1, S2 and S5 to S10 are all
open and E, F, P, Q and M1's gate have no DC path but leakage. The restorer's
detector nodes carry only leakage too while A and B sit near the supply. At
-40 C that leakage is far below the 1 pA/V of ``rshunt=1e12``, so these nodes
were set by the shunt alone: E moved from 0.67 V to 0.16 V when the shunt went
to 100 pA/V (operating point at ff, 1.08 V, -40 C without the new block).
Convergence then depended on small changes of the netlist. Hand runs of the
operating point alone failed with the new block and with single added devices
that draw current from vddd, and passed without them.

Fix: the channel testbenches set ``rshunt=1e10``, 100 pA/V from every node.
With it the operating point converged in each of the six variants that had
failed (the channel with the new block at 1.08 and 1.32 V, and four single
device additions), where ``rshunt=1e11`` converged in five. The shunt takes at
most 130 pA from a node at the supply, below 0.06 uA over the channel's 450
nodes, and it moves the common mode of E and F by less than 0.03 mV while they
float in a low-power decision. The decks of the offset,
supply-step and model testbenches drive the phases without the sequencer and
keep ``rshunt=1e12``.
