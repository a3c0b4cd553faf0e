* known sums: e to x from three capacitors in both node orders, q to azs
* over a continuation line, and a lookalike cell that must be left out
.subckt other e x
C1 e x 5f
.ends other
.subckt haboc_core vin tap a b sa sb a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb eqs eqsb vdda vss
Cw0 e x 2e-17
Cw1 x e 0.03f
Cw2 e x 10a
Cw3 e vss 12f
Cw4 f vss 12f
Cw5 p vss 8f
Cw6 q
+ azs 4.5e-17
Cw7 azs q 0.005fF
Cw8 a b 1p
Cw9 f eqsb 2.5E-18
.ends haboc_core
