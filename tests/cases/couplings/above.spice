* largest coupling 0.12 fF, from x to p over two capacitors
.subckt haboc_core e f p q eqs azs x vss
Cw0 e eqs 0.05f
Cw1 f vss 10f
Cw2 p x 0.07f
Cw3 x p 5e-17
Cw4 q x 0.09f
.ends haboc_core
