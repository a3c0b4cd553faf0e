* ============================================================================
* haboc_core.spice
* Core whose subcircuit is never closed
* ============================================================================

.subckt haboc_core a b vdda vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
