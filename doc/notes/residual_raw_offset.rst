Residual and raw offset
=======================

Over mismatch samples of the present core and of three cores with a shorter
input pair, the low-power residual offset had the sign of the raw offset in
every sample, at 0.07 to 0.20 times its size at slow_cold. At typical, the
fast residual of each sample with more than 5 mV of raw offset was 0.05 to
0.11 times the raw offset, with its sign (offset testbench script on hand
netlists, schematic).

Cause: in the low-power range, EQ's common-mode step at its opening. It most
likely moves the current of M7 M8 and with it the gain from the input to A - B
between slot 11 and the strobe, so a part of the stored offset is left (the
gain change itself was not measured).
Half-size dummies on E and F clocked against EQ cut the low-power share to
about 0.03 at slow_cold. In the fast range a share of 0.05 to 0.1 remained with
the dummies, most likely from the unsettled slot 11, and its sign turned at
slow_cold, where the dummies overcompensate.

Consequence: the residual offset grows with the input pair's mismatch. An input
pair at L = 0.13 um, which holds every headroom inequality, doubled the raw
offset and moved the residuals of two typical samples from -0.41 and -0.27 mV
to -1.25 and -1.61 mV, and some slow_cold samples then gave no trip point at
all. The input pair keeps L = 0.5 um until this share is found and reduced.
