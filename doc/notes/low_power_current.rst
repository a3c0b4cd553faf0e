Low-power supply current
========================

The first whole sign-off run (current testbench, schematic) measured 23.1 uA
in the low-power range at typical,
against the 20 uA limit, with the bias bank set to 0.75 uA a unit.

Cause: the core's tails and sinks copy the bank's diode at a much larger drain
voltage, and in weak inversion the copy runs about a third above the diode
current. An operating point of the schematic in auto-zero at typical gave 20.0 uA in the core alone (20 units
of about 1.0 uA each), 1.8 uA in the bias and 0.9 uA in the restorer's
detectors.

Fix: the low-power bank is 1.2 times the reference mirror (0.6 uA), which the
tails copy as about 0.8 uA. The same operating point then gives 16.1 uA in the
core, 1.7 uA in the bias and 0.7 uA in the restorer. The CI run of 2026-12-25 on
commit 1d8d1e5 measured 18.86 uA in the low-power range at typical (current
testbench, schematic).

The live point of the startup testbench, which Newton must reach from its
nodeset alone, then failed to converge at slow_cold. Its low-power bias node was
set to 0.22 V, the typical value of the old bank, against 0.30 V at slow_cold.
Setting it to 0.26 V converges at typical, slow_cold and fast_hot.
