Gate lines beside the floating nodes
====================================

Over 40 mismatch samples the schematic core meets the low-power residual-offset
row at typical and misses the others by less than 1 mV, while the extracted
core misses all four by 2 to 7 mV. The table below compares the two (offset
testbench, ``signoff sim signoff/haboc.toml offset --schematic``, runs
``dev_offset_sch/typical`` and ``dev_offset_sch/slow_cold`` of 2026-12-26,
against the whole CI run of commit 9727c01 for the extracted core).

=====================  ==================  ==================
Range, corner          Schematic, mV       Extracted core, mV
=====================  ==================  ==================
fast, typical          2.89                5.65
low-power, typical     1.29                4.08
fast, slow_cold        2.71                8.94
low-power, slow_cold   2.96                7.11
=====================  ==================  ==================

Each figure is the absolute mean plus 3 sigma. The raw offsets of both runs
are of the same size (20 and 16 mV at typical).

Cause: the share of a planted input offset that survives auto-zero (record
"Residual offset, fast range", section 10) is 0.26 in the low-power range at
typical on the nominal extracted core, against 0.10 on the schematic (planted
+-10 mV in series with M2's gate, the offset testbench's deck and search, run
by hand). The trace of the extracted case shows the same mechanism with larger
steps: between the end of slot 11 and the strobe the common mode of E and F
falls by 10.4 mV (5.0 mV on the schematic), with a transient of -26 mV as EQ
and S9 S10 open, and A and B rise by 58 mV in common mode (18 mV). The
extraction couples the gate line x of S9 S10 to P and Q by 0.98 fF each, and
eqs and eqsb to E and F by 0.93 and 0.49 fF. These capacitors added to the
schematic core raise its share to 0.25, the extracted figure, while the
extraction's couplings of E to A, F and Q added alone leave it at 0.09.

Fix: the storage drops now leave each row on the side away from the gates,
and E and P rise on Metal5 jumpers over supply shields, so every switching
line couples at most 0.022 fF to E, F, P or Q in the extraction (own row
``floating_coupling`` of ``signoff/core.toml``, note "Core layout"). The
schematic figures above still missed the row through the same mechanism on
the devices' own charge, which the cross-coupled loads remove (record
"Residual offset, fast range", section 11).
