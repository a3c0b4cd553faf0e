Restorer late in the low-power range
====================================

Seen: in the low-power range at slow_cold, offset sample 34 (extracted core,
CI run of commit 47ed2a7) regenerated A - B to -443 mV within 1.5 slots of the
strobe at +1 mV, but ``sn`` fell only after the end of slot 14, and sample 36
did not decide before the deadline up to +19.6 mV.

Cause: the cross-coupled loads leave the regenerated low side near 0.61 V at
slow_cold, so the restorer's detector PMOS has about 0.47 V of drive at -40 C
and charges its node in tens of nanoseconds.

Fix, not built: 2 um detectors decided in time but raised the supply current to
146.3 and 21.07 uA at typical, above both limits, because the detectors
conduct in every slot (run ``cur_r2``). A restorer whose detectors draw current
only while ``ren`` is high would afford them (pending row ``restorer_lp``).
