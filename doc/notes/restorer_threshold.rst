Restorer threshold
==================

The first restorer compared each of A and B with a fixed fraction of its own
diode load's current. It never fired on 1 mV decisions, although A - B
regenerated to 0.56 V (development bench, typical, schematic).

Cause: the falling side stays on its diode load and drops only about 150 mV,
while the rising side moves 400 mV towards the supply. The common mode of A and
B also drifts by about 35 mV in slot 12, so no fixed level separates the
regenerated state from the reference state with margin.

Fix: each detector compares a PMOS on its own side with four times the mirrored
current of a PMOS on the other side, so it reads B - A beyond about 80 mV and
ignores the common mode. It is biased from A and B themselves and follows the
range.
