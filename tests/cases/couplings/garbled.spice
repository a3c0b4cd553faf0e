* a capacitor value that is no number
.subckt haboc_core e f p q x vss
Cw0 e x 0.01f
Cw1 f vss 5f
Cw2 p x 1.2.3f
Cw3 q vss 5f
.ends haboc_core
