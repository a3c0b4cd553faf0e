* the switches' own coupling of e to eqs and p to x, plus 0.03 fF of wiring
.subckt haboc_core e f p q eqs x vss
Cw0 e eqs 0.244f
Cw1 f eqs 0.214f
Cw2 p x 0.058f
Cw3 q x 0.058f
.ends haboc_core
