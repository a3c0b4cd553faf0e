* largest coupling 0.08 fF, from eqs to f
.subckt haboc_core e f p q eqs azs x vss
Cw0 e eqs 0.05f
Cw1 f eqs 0.08f
Cw2 p azs 0.02f
Cw3 q x 0.01f
.ends haboc_core
