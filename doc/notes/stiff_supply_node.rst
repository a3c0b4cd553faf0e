Stiff supply node
=================

The channel testbenches fed vdda and vddd through 0.5 ohm from an ideal source,
with nothing on the node but the blocks' own device capacitance. ``decide`` at
ss, 1.32 V, -40 C with wcs passives stopped 507.7 ns into the run with a time
step too small at vdda (run ``decide_base_ext``, extracted core, ``signoff sim
benches/crossings.toml decide``).

Cause: a node of a few pF tied through 0.5 ohm to an ideal source has a time
constant near 1 ps, far below the edges of the switching currents that reach it,
and the solver could not follow it where the restorer and the latch switched.
Earlier stops of the same kind at the analog supply node (``decide`` at fast_hot
and fast_hot_low, ``delay`` at fast_hot_wcs) were avoided rather than mended.

Fix: the channel carries its own decoupling, ``haboc_decap``. On each supply it
places 10 pF of cap_cmim on the pin and four MOS units of 10 pF, each behind
20 ohm of rppd, whose 5 ohm together damp the decoupling's resonance with a
package inductance. Every channel testbench feeds each pin through the chip's
supply rail, 0.5 ohm of grid from the source with 100 pF of the chip's own
decoupling at the pin, so the pin's time constant is about 55 ps. The supply-step testbench feeds the channel through the 2 ohm and 1 nH
that its row sets, with 10 pF where the source's 2 ohm meets the inductor for
the pad, its ESD clamp and the package pin. The core's loop testbench
(``core_loop.sp``) tests the drawn core alone with a fixture and keeps its
source.

The channel testbenches carried the supply-step network at first, 2 ohm,
10 pF and 1 nH in every deck. In the whole CI run of commit 696ea14 ``decide``
then stopped with a time step too small at the pad node, at 1.308 us (typical)
and at 10.02 us (slow_cold), as the restorer fired on a 1 mV decision. A hand
run of the typical deck reproduced the stop, and passed the same point with
0.5 ohm and no inductor, and also with 100 pF at the pad (runs
``dstop/v0``, ``va`` and ``vb``). The inductor's resonance with the small pad
capacitance was not traced further. A chip's bond wire lies beyond the chip's
own decoupling, so the channel testbenches feed the pins from the grid, and
only the supply-step testbench, whose row names the 2 ohm and 1 nH, keeps
them.

With 0.5 ohm and the channel's own decoupling alone, the whole CI run of
commit d14fade passed ``decide`` at every corner, but the channel testbench
stopped at 604 ns at typical with a time step too small at vdda, whose time
constant was then 5 ps (0.5 ohm on the pin's 10 pF). A hand run of its deck
reproduced the stop, and passed the same point with 2 ohm in place of 0.5 ohm,
with 100 pF beside the 0.5 ohm, and with 2 ohm, 100 pF and 1 nH (runs
``cstop/c0`` to ``c3``). The channel testbenches therefore carry the chip's
100 pF of rail decoupling at the pin.

That did not settle it. In the whole CI run of commit 47ed2a7 ``decide``
stopped at slow_cold at 1.51 us, again at vdda, and the crossing of the first
paragraph stopped at 0.91 us (run ``dec_x_c3``). Hand runs of both decks
stopped at the same points with the MOS units of the decoupling replaced by
cap_cmim, with 2 ohm in place of the 0.5 ohm and 100 pF, and (``decide`` at
slow_cold) with no decoupling at all (runs ``fin/dsc_0`` to ``dsc_2``,
``dsc_c1``, ``dx_0`` to ``dx_2``, ``dx_c1``). No supply network removed every
stop, so the supply network is not their only cause. With a relative tolerance
of 1e-4, as the offset, supply-step and loop testbenches already use, the same
decks passed each of those points (runs ``fin/dsc_0_rt``, ``dx_0_rt`` and
``cstop/c3_rt``), and the channel testbenches now run at it. What makes the
solver lose the step where the restorer fires, at the default tolerance, is
not traced; the tighter tolerance costs CPU time (record "CI cost").

Two details of the network were set by runs that stopped:

- With 1 pF at the bench's pad node (2 ps on the 2 ohm) the supply-step
  testbench stopped there twice in 158 runs at slow_cold, in the low-power range
  (run ``ss_two_sc``), as it had with no capacitance there before (note on
  solver stops). With 10 pF, a time constant of 20 ps that is still far below the
  1 ns edges of the supply step, it stopped there once in 123 runs (run
  ``ss_sel_sc``). This stop is not mended. The testbench repeats such a run
  once 1 uV higher, and each repetition passed.
- With a MOS unit on the pin in place of cap_cmim, ``decide`` at the same
  crossing stopped at 711.4 ns with a time step too small at vdda, as the
  restorer fired 11 ns after the strobe of a 1.1 mV decision at code 63 (run
  ``decide_x2_ext``; a hand run of its deck stopped at the same time). With
  cap_cmim on the pin the same hand run passed that point (runs
  ``stop711/stop`` and ``stop711/e1``). The stop followed the kind of capacitor
  on the pin, and was not traced further, so the pin carries the kit's linear
  capacitor. The MIM plates lie above the MOS array, so they share its area.

With the network as it now stands, ``decide`` at the crossing of the first
paragraph runs to its end and decides all 32 cases correctly (run
``decide_x3_ext``, crossings record).

The table below compares the two supply networks over the seven decisions of the
``delay`` deck at slow_cold (extracted core, deck of run ``delay_sc_ext`` rerun
by hand with the supply nodes saved and, for the new network, with the final
decoupling), after the first 100 ns.

.. table:: Supply excursions from 1.08 V during the delay deck, slow_cold

   ===============================  ============  ============  ====================
   Network                          vdda, mV      vddd, mV      Run
   ===============================  ============  ============  ====================
   0.5 ohm, no decoupling           -0.16, +0.04  -0.36, +0.08  ``ring_sc/ring_old``
   2 ohm, 1 nH and ``haboc_decap``  -0.63, +0.26  -2.77, +0.90  ``ring_sc/ring_final``
   ===============================  ============  ============  ====================

The ideal source held the supplies closer than a chip can, since it had no
inductance. With the new network a disturbance of vddd decays to below
0.1 mV within 1 ns, and vdda moves by less than 1 mV. The delay deck itself gave 6.31 and 6.44 ns at 10 mV with the first version of the
decoupling (run ``delay_sc_ext``).

The decoupling adds 19760 um2 of device area, of which 13320 um2 are MIM plates
above the MOS array, and about 0.09 uA of gate leakage on each supply at 1.2 V
and typical (operating point of one 1000 um2 NMOS, 29 nA).
