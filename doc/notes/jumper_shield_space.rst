Storage jumper shields too close
================================

With the Metal4 strips under the storage jumpers narrowed from 3 um to 1.5 um,
the kit DRC of ``signoff run signoff/core.toml`` failed on M4.b (Metal4 space
at least 0.21 um) at four places over the N2 and P channels.

Cause: the jumpers of E and P stand 1.6 um apart, so two strips of 1.5 um left
a gap of 0.1 um between them. At 3 um the strips overlapped and merged.

Fix: the strips are 1.35 um wide, which leaves at least 0.25 um between them
at the smallest jumper spacing that the script allows.
