Driver operating point at slow_cold
===================================

The operating point of the drivers testbench gave NaN at slow_cold with
reltol=1e-4, and a 10 ps print step stopped with "timestep too small" at a
clock edge (drivers testbench, schematic).

Cause: not found. Stacked inner nodes of the kit cells have no DC path, which
rshunt=1e12 also mends.

Fix: the drivers testbench starts with uic and uses a 50 ps print step, which
gives the same gaps within 0.4 ps.
