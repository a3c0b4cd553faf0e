Trip search stalled
===================

The supply-step trip search stopped after two runs with ngspice idle.

Cause: ngspice buffers its output when it writes to a pipe, so the mark that
ends a command's answer stayed in its buffer while the search waited for it.

Fix: ngspice runs under stdbuf -oL, and the decks set noinit so that the
operating point is not listed at every run.
