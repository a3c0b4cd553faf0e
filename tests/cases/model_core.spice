* Two-level core in the style of the schematic: Gm1 in a subcircuit of its own,
* the rest flat, with one device of each role and the storage units
.subckt core_gm1 g1 g2 a b nbias vdda vss
XM1 a g1 t1 vss sg13_lv_nmos w=8u l=0.5u ng=2
XM2 b g2 t1 vss sg13_lv_nmos w=8u l=0.5u ng=2
XM5 a a vdda vdda sg13_lv_pmos w=8u l=0.25u ng=2
XM6 b b vdda vdda sg13_lv_pmos w=8u l=0.25u ng=2
XM5X a b vdda vdda sg13_lv_pmos w=6u l=0.25u ng=2
XM6X b a vdda vdda sg13_lv_pmos w=6u l=0.25u ng=2
XMT t1 nbias vss vss sg13_lv_nmos w=32u l=1u ng=8
.ends core_gm1

.subckt haboc_core vin tap a b e f p q nbias s2 vdda vss
XS2 vin s2 g1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XG1 g1 tap a b nbias vdda vss core_gm1
XM3 a e t2 vss sg13_lv_nmos w=24u l=0.5u ng=4
XM4 b f t2 vss sg13_lv_nmos w=24u l=0.5u ng=4
XM7 a e vdda vdda sg13_lv_pmos w=24u l=0.25u ng=8
XM8 vdda f b vdda sg13_lv_pmos w=24u l=0.25u ng=8
XEQ e vss f vss sg13_lv_nmos w=8u l=0.5u ng=1
XC1A e p cap_cmim w=12.94u l=12.94u
XC1B p e cap_cmim w=12.94u l=12.94u
XC2A f q cap_cmim w=12.94u l=12.94u
XC2B f q cap_cmim w=12.94u l=12.94u
C0 a vss 1f
.ends haboc_core
