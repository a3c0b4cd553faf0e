* ============================================================================
* haboc_core_wires.spice
* Estimated wire loads on the undrawn core
* ============================================================================

* Routing from the pair to the followers and the storage plates, about 20 um of
* Metal2 at 0.1 fF/um on each net with a via stack at each end.
.subckt haboc_core_wires a b a1 b1 e f p q vss
CWA  a  vss 3f
CWB  b  vss 3f
CWA1 a1 vss 3f
CWB1 b1 vss 3f
CWE  e  vss 3f
CWF  f  vss 3f
CWP  p  vss 3f
CWQ  q  vss 3f
.ends haboc_core_wires
