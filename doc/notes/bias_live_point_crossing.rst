Bias live point at a crossing
=============================

At ss, 1.08 V, -40 C with bcs passives (a crossing run of the startup
testbench, schematic) the live operating point did not converge: Newton went
to NaN in every copy of the bias, so the testbench gave no ratio, although all
four ramps reached 0.399 uA.

Cause: the nodeset held typical values. At this crossing the live point has
ngate at 0.33 V, pgate at 0.59 V and nbias at 0.37 V (the end of a ramp), and
Newton's first steps from 0.25, 0.77 and 0.31 V drove the rppd model past its
voltage range.

Fix: the nodeset values now lie between typical and slow_cold (ngate 0.29 V,
pgate vdd - 0.47 V, source 0.07 V, fast nbias 0.34 V, fast drain 0.36 V). The
live point converges at typical, slow_cold, fast_hot and all four crossings
(startup testbench, schematic, the same day), with ratios of 0.9999 to 1.0001.
