* ============================================================================
* haboc_switch.spice
* Transmission-gate switch for mid-rail nodes
* ============================================================================

.subckt haboc_switch x y on onb vdda vss

XMN x on  y vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ least charge, the PMOS carries 0.65 to 0.90 V
XMP x onb y vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u $ a few kohm at 0.65 V slow_cold, against 50 fF on M1's gate

.ends haboc_switch
