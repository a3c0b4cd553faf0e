Equaliser symmetry
==================

Without mismatch the residual offset was -0.55 mV at typical and +0.31 mV at
slow_cold, and at typical E - F stepped by +0.27 mV when EQ opened, in a core
whose two sides are otherwise alike (offset deck with nominal models, fast
range, schematic).

Cause: each half of EQ was drawn as two fingers, with one diffusion strip on E
(ad = 1.2 pm2) and two on F (as = 2.3 pm2). E and F then differ in junction and
in the charge they take when EQ opens, so its opening is partly differential.

Fix: each half of EQ is one finger of 8 um with equal diffusion on both sides.
Without mismatch the residual is then -0.04 mV at typical and +0.10 mV at
slow_cold (same deck). The drawn EQ must keep E and F alike in the same way.
