Average across a step
=====================

The supply-current average read 2.25 where 2.0 was right on a square wave
whose steps fall on repeated time points, as ngspice writes them at
breakpoints (measurement test).

Cause: interpolation at a repeated time point returns one value for both
samples, so the step was lost.

Fix: the average takes the recorded samples as they are and interpolates only
at the ends of its window.
