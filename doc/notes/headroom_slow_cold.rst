Core headroom at slow_cold
==========================

The first core (diode loads of 3 um at L = 0.5 um, M3 M4 of 6 um, followers of
8 um at L = 0.25 um) put A and B at 0.47 V in auto-zero at slow_cold. The
followers' outputs fell to 0.07 V and the Gm2 tail to 0.075 V, so slot 11
latched and, at a 0.90 V common mode, the loop stopped regenerating: the core
decided wrongly at 1 mV (development bench with ideal phases, schematic).

Cause: PMOS diode loads at a current density far into strong inversion, and
NMOS devices at L where their threshold is highest.

Fix: diode loads and injection devices at L = 0.25 um and four times wider,
M3 M4 and the followers at 24 um and L = 0.5 um, where the reverse short-channel
effect lowers the NMOS threshold. A and B now sit at 0.57 V at slow_cold, and
M1 keeps 0.15 V of drain voltage at a 0.896 V common mode.
