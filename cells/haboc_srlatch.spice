* ============================================================================
* haboc_srlatch.spice
* NAND latch holding the decision
* ============================================================================

.subckt haboc_srlatch sn rn dout vddd vss

XN1 q  sn qb vddd vss sg13g2_nand2_1 $ smallest cell, the restorer drives it
XN2 qb rn q  vddd vss sg13g2_nand2_1 $ as XN1

* output drive for the pin
XBO dout q vddd vss sg13g2_buf_2 $ drives the pin and 50 fF within 0.1 ns

.ends haboc_srlatch
