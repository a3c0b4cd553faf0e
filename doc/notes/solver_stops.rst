Solver stops in the testbenches
===============================

Four runs of the trip-search testbenches stopped or gave a false start while
the searches were made cheaper, and the channel testbenches stopped at their
supply nodes. Each case is listed with its cause and fix.

1. Operating point without gmin stepping. The offset deck skips gmin stepping
   (note "CI cost", section 5). In sample 4 of an 8-sample run at slow_cold on
   the schematic (``signoff sim`` run ``offset_sch_sc``) source stepping and
   then the pseudo-transient operating point failed in the low-power range.
   Cause: source stepping alone does not converge for every sample. Fix: a run
   that fails is repeated once with gmin stepping, and the testbench prints a
   line that says so.

2. Latch set at the strobe. In sample 4 at slow_cold (extracted core, run
   ``offset_m_sc``) one fast-range run halted as soon as the stop conditions
   were armed, with ``dout`` high and no rise of its own, and the search took
   it for a decision of 1. Cause: the pseudo-transient operating point, which
   ngspice takes after source stepping fails, left the SR latch set; the deck's
   ``.ic`` sets it to 0 only through a converged operating point. Fix: a run
   whose ``dout`` is high at the strobe fails and is repeated as in 1. The
   whole CI run of commit f3b35ef repeated runs in 13 of the 40 samples at
   slow_cold, and none at typical.

3. Supply node of the supply-step deck. At fast_hot, low-power range, code 63,
   a run stopped with a time step too small at the node between the source's
   2 ohm and the 1 nH, as the latch switched (run ``ss_n_fh``, schematic), and
   its repetition 1 uV higher stopped the same way. Cause: that node had no
   capacitance. Fix: 1 pF on it, a 2 ps time constant with the 2 ohm, far below
   the 1 ns edges of the step; the failing run then finished, and the largest
   shift at slow_cold moved from 1.9987 to 1.9976 mV (runs ``ss_n_sc`` and
   ``ss_c_sc``).

4. A shorter ``decide`` deck. Without the low-power case at code 32 the deck
   stopped at fast_hot with a time step too small at the analog supply node
   (whole CI run of commit 1bbf8d1), during a decision that the full deck
   makes at the same time and passes. The full deck was kept (note "CI
   cost", section 5), which avoided the stop without mending it. The stop was
   at the same node as that of item 5, whose fix covers this deck as well.

5. Supply nodes of the channel testbenches. ``decide`` at ss, 1.32 V, -40 C
   with wcs passives stopped at 507.7 ns with a time step too small at vdda
   (run ``decide_base_ext``, extracted core). Cause: each deck fed vdda and
   vddd through 0.5 ohm from an ideal source with no capacitance on the node
   beyond the devices' own, a time constant near 1 ps. Fix: the channel
   carries its own damped decoupling, ``haboc_decap``, with a linear capacitor
   on each pin, and the channel testbenches feed it from the chip's grid
   through 0.5 ohm (note "Stiff supply node", which also records the stops
   that set the pad and pin capacitors and why the channel testbenches carry
   no inductor). The same deck at the same crossing then ran to its end (run
   ``decide_x3_ext``, with the 2 ohm and 1 nH network of that time). The supply-step
   deck's damping resistor of 100 ohm across its inductor, which had been added
   against a ringing stop at fast_hot, is no longer needed with the decoupling
   in place and is removed, and its pad capacitor is 10 pF instead of the 1 pF
   of item 3. The stop of item 3 at that pad node still occurs about once in a
   hundred low-power runs at slow_cold (run ``ss_sel_sc``), and the run passes
   when repeated 1 uV higher, so its cause remains open.
