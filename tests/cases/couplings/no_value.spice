* a capacitor with no value
.subckt haboc_core e f p q x vss
Cw0 e x 0.01f
Cw1 f vss 5f
Cw2 p x
Cw3 q vss 5f
.ends haboc_core
