Storage jumpers beside the bias and the tap
===========================================

With the switching lines moved out of the storage channels, the first routing
of the drawn core met the 0.1 fF row on every switching line (the switches'
own overlap left out), but its E jumper coupled 0.24 fF to pbias and 0.31 fF
to the tap, against 0.12 fF from the tap to F (extraction by ``signoff extract
signoff/core.toml haboc_core``).

Cause: the jumpers of E and P, which rise from the N1 channel to the capacitor
channel, were placed only clear of drops. The E jumper ran on Metal4 over the
bias diode MPB in the P2 row, where a 1 um Metal3 shield under it covered the
channels only, and within 0.7 um of the TopMetal1 tab that brings the tap down
to the P channel, which has no partner on the F side.

Fix: the jumpers run on Metal5 over Metal4 strips 3 um wide, tied to vss over
the N2 channel and to vdda over the channels above it, and the script keeps
them 3 um from every tab of an input. The tap's tab moved along Ctap to make
room. With that routing, E coupled 0.11 fF to pbias and 0.10 fF to the tap
(0.11 fF for F), and the largest coupling to a switching line stayed 0.03 fF.

The present core has no pbias and no P2 row, so the vdda strip covers only the
P channel. Its extraction gives 0.10 fF from the tap to E, 0.11 fF to F and
0.09 fF to P, and 0.022 fF as the largest coupling to a switching line.
