Noise listing of OSDI devices
=============================

The model testbench checks that every rppd and cap_cmim of its run makes
thermal noise before it uses a noise figure. ngspice 45 lists the integrated
noise of each device and of each of its noise sources after ``noise ... 1``
(``print all`` of the noise2 plot).

Seen: for the OSDI devices (the PSP transistors and rppd's r3_cmc model) the
entry that carries the device's own name holds another figure than its
parts. One rppd of 5.2 kohm between a source and a 1 Gohm load listed a device
total of 1.24 uV from 1 to 10 kHz, against a root-sum-square of its parts of
0.88 uV, which is also the plot's total and 4kTR over that band. A PSP
transistor listed a device total larger than the total of the whole circuit,
and its ``flicker`` part twice.

Cause: the device totals of OSDI devices are misaligned in the listing. Their
parts and the plot's total agree with each other and with 4kTR.

Fix: the check reads the part ``body thermal noise`` of each rppd and the part
``r1_thermal`` of each cap_cmim's series resistor, never a device total, and
fails when either is missing, zero or negative. The noise estimate itself uses
only the total of the plot.
