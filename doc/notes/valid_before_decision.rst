valid before the decision
=========================

Seen: at tt, 1.08 V, 105 C the four 1 mV decisions at code 63 of the full
``decide`` deck (one pair with the references raised by a step) reached
``dout`` 1.2 to 2.05 ns after ``valid`` rose, so a host that takes ``dout``
when ``valid`` rises read the previous decision (``signoff sim
signoff/crossing.toml decide --corner typical_hot_low``, run ``base_thl``,
extracted core, 4 of 32 wrong once ``dout`` was judged at the edge of
``valid``). The measurement had read ``dout`` in the middle of the ``valid``
pulse, 3.1 ns after its edge, and the crossings had not been run with the
present core and supply network, so the testbenches passed.

Inner nodes of the same case, fast range, times from the strobe (hand run of
that deck to 945 ns with A, B, ``sn``, ``rn`` and the sequencer's slot 15
saved):

========================  ================  =================  =================
Event                     code 0, +1.24 mV  code 63, +1.16 mV  code 63, -1.04 mV
========================  ================  =================  =================
abs(A - B) at 10 mV       3.72 ns           4.85 ns            4.27 ns
abs(A - B) at 80 mV       8.64 ns           11.40 ns           10.80 ns
restorer output falls     10.76 ns          13.96 ns           13.35 ns
``dout`` at vddd/2        11.09 ns          14.30 ns           13.74 ns
slot 15 starts            12.40 ns          12.40 ns           12.40 ns
========================  ================  =================  =================

Cause: at a 0.896 V common mode and 1.08 V the input pair sits at the edge of
saturation (the headroom inequalities that stay pending), so it loads A and B
and the regeneration time constant grows from about 2.4 ns at code 0 to
3.1 ns at code 63. The restorer then needs 2.6 ns from 80 mV of A - B to its
output. The sequencer raised ``valid`` at the start of slot 15 whatever the
decision had done by then.

Fix: ``valid`` follows the latch. The block ``haboc_valid`` passes the
sequencer's slot 15 to the pin only once ``dout`` shows the side that the
restorer fired, and a delay cell keeps ``valid`` behind ``dout`` for the
host's setup. ``valid`` therefore rises at the start of slot 15 or, for a late
decision, once ``dout`` holds it, and falls at the end of slot 15. A review of
the change found that a decision arriving in the last nanosecond or so of
slot 15 gives a short pulse or none. A run of the gate alone with kit cells
(restorer gates, latch and 50 fF on each pin) gave a ``valid`` of at least
1 ns for a ``dout`` that moves 1.9 ns (ss, 1.08 V, -40 C) or 1.4 ns (ff,
1.32 V, -40 C) before the end of slot 15, and ``dout`` ahead of ``valid`` by
0.29 ns (ff, 1.32 V, -40 C) to 0.75 ns (ss, 1.08 V, -40 C). The testbenches
count a ``valid`` narrower than 1 ns as a wrong decision.

With the change, the cases of ``decide`` at the string ends gave no wrong
decision at tt, ss and ff with 1.08 V and 105 C and at tt, 1.08 V, -40 C
(``signoff sim signoff/crossing.toml decide_ends``, runs ``fix_*``, extracted
core). The latest ``valid`` rose 3.78 ns into slot 15 (ss, 1.08 V, 105 C,
code 63) and was 2.86 ns wide. With 2 pF at ``vin`` beside its 1 kohm, where
S2's kick leaves the pin at +1.32 to +1.42 mV and -0.74 to -0.86 mV
before the strobe, the same corner
raised ``valid`` 3.53 ns into slot 15 at the latest, 15.91 ns after the
strobe, and every decision was right (hand run of that deck to 1.33 us).
