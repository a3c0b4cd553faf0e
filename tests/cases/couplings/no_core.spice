* no haboc_core subcircuit
.subckt haboc_gm2 e f a b pbias nbias vdda vss
Cw0 e f 1f
.ends haboc_gm2
