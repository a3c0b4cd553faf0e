CI cost
=======

Every configuration in ``signoff/`` is run whole on each landing, so the cost of
CI is the sum of the testbenches over their corners and mismatch samples. The
budget is 200 core-minutes of CPU and 30 minutes of wall time on the 8-core
machine, with room left for the extracted core and its DRC, LVS and
extraction. ``.ci/run`` prints both at its end.

1 Cost of each testbench
------------------------

Each figure below is the user plus system time of one ``signoff sim`` run of
one testbench at one corner (``signoff sim signoff/haboc.toml BENCH --corner
CORNER -j 1 --out build/ci/RUN``), measured with ``/usr/bin/time``. Every run
simulated the schematic with the cells of commit 0ed4e6c. The runs named
``base_*`` used the testbenches of that commit, and the runs named ``new_*``
used the testbenches described in section 2. Other simulations shared the
machine during these runs, so a figure may differ by some percent from a run on
an idle machine.

.. table:: CPU time of each testbench at one corner, in minutes

   =============  ===========  ==================  ======  ====================  ======
   Testbench      Corner       Run before          Before  Run after             After
   =============  ===========  ==================  ======  ====================  ======
   offset         slow_cold    base_offset         2.17    new_offset_sc         1.06
   offset         typical                                  new_offset_tt         1.05
   decide         typical      base_decide         10.06
   decide         slow_cold                                first_decide_sc       10.55
   decide         fast_hot                                 new_decide_fh         10.01
   supply_step    typical      base_supply_step    14.67
   supply_step    slow_cold                                first_supply_step_sc  23.9
   channel        typical      base_channel        6.07
   delay          slow_cold    base_delay          1.29
   rate20         typical      base_rate20         2.58
   current        typical      base_current        4.76    new_current_tt        4.04
   loop           typical      base_loop           0.03
   ladder         typical      base_ladder         0.40
   drivers        typical      base_drivers        0.63
   startup        typical      base_startup        0.03
   =============  ===========  ==================  ======  ====================  ======

The offset figures are per mismatch sample, from runs of two samples. The runs
``first_decide_sc`` and ``new_decide_fh`` simulated a variant of ``decide`` of
the same length whose input followed the reference pins (section 2.2), and show
its cost at the other two corners.
The run ``first_supply_step_sc`` judged the trip point by the regenerated
decision without the end of slot 14, resumed each run after the restorer fired,
and stopped with a time step too small in a resumed run after 25 of its 28
searches (103 runs in 21.4 minutes), so its figure is scaled to 28 searches.
Runs are no longer resumed. The supply-step testbench now runs 28 trip searches at each
corner, against 16 before, because it covers steps from the start of slot 12 to
the strobe in both ranges.

2 Where the time went
---------------------

2.1 Trip searches
~~~~~~~~~~~~~~~~~

The offset and supply-step testbenches bisected on ``dout`` over 14 or 15 runs
a search, and each run simulated to the end of slot 14. The searches now run a
secant on the growth of A - B over a fixed window after the strobe, which is
zero near the trip point and linear in the input around it, and confirm the
estimate on ``dout`` half a resolution below and above it. A first window early
after the strobe is linear over several mV, a second, later one is closer to
the decision, and bisection between the nearest known answers remains the
fallback. Each run stops as soon as ``dout`` has risen or the restorer has
reset the latch, and otherwise reads ``dout`` at the end of slot 14 as before.
The resolution stays at 0.05 mV for the offset and 0.2 mV for the supply step.

Note that at slow_cold in the fast range the restorer can fire late enough that
the end of slot 14 decides the trip point. In sample 2 the restorer fired
12.5 ns after the strobe at +0.75 mV, while A - B had regenerated towards a 1
within about 6 ns, so the search reports +0.91 mV (``base_offset``) where the
regenerated decision changes sign near +0.09 mV. Sample 1 shows +0.86 against
+0.73 mV. Such a search costs more runs, because the analog figure points at the
sign change and the confirmation on ``dout`` then fails.

2.2 Whole-channel testbenches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks that run the sequencer through d_cosim cost about 90 CPU-seconds per
simulated microsecond in the fast range and 33 in the low-power range at
typical, whose clock still runs at 160 MHz. ngspice lowers the truncation
tolerance ``trtol`` from 7 to 1 for the whole circuit once it holds an XSPICE
device, which sets most of that cost. With ``set xtrtol=7`` the first 2.2 us of
``decide`` ran eight times faster but stopped with a time step too small at
307 ns, and ``xtrtol=3`` saved 18 % while it moved the delay of a 1 mV decision
by up to 0.43 ns, so the default stays. A 3 ns largest step saved 3.5 %.

The cases of ``decide`` are the ones that its row needs, so its run length
stays. A variant whose input follows the threshold at the reference pins, so
that every small decision lands at 1.1 mV, decided all 16 small decisions
correctly at slow_cold and fast_hot, but at typical, and at fast_hot without
filters on the pins, the run stopped with a time step too small at 1.108 us,
7.4 ns after the strobe of the 1.1 mV decision at code 63 with raised
references. An input set from the ideal sources with the same overdrive
stopped at the same point, and ``reltol=1e-4`` passed it at 1.8 times the cost,
so the deck keeps its input until the channel simulates that decision. The
last low-power decision of ``current`` was part of neither average and is
removed (122.02 and 18.86 uA as before, run ``new_current_tt``), and
``channel`` now ends 6 ns after its last ``valid`` pulse
instead of 81 ns.

3 Whole run
-----------

The estimate below adds each testbench at the corners and samples that its
rows ask for: ``offset`` 40 samples at typical and 40 at slow_cold,
``decide``, ``supply_step``, ``loop``, ``ladder``, ``drivers`` and
``startup`` at three corners, ``delay`` at slow_cold, and ``channel``,
``rate20`` and ``current`` at typical. The planted fault reruns ``startup``
at three corners. A testbench measured at one corner is counted at the same
cost at the others. The supply-step figure is that of ``first_supply_step_sc``
at every corner, since no run of the present testbench has finished.

.. table:: Estimated CPU time of the whole run, in core-minutes

   ====================  ==========  =========
   Part                  Before      After
   ====================  ==========  =========
   offset                174         84
   decide                30          31
   supply_step           44          72
   other testbenches     18          17
   total                 266         204
   ====================  ==========  =========

The estimate stands just over the budget of 200 core-minutes, with no room for
the extracted core. The supply-step testbench is its largest part after the offset
samples, because of its 28 searches of 3 to 5 runs of about 12 CPU-seconds, of
which some 2 seconds are the operating point. The longest single job, a
supply-step run at slow_cold of about 24 minutes, sets the wall time on 8
cores, to which the build and tests add a few minutes.

4 First whole run with the extracted core
-----------------------------------------

The whole ``.ci/run`` on a clean clone of commit 347f818 took 40 minutes and
295.5 core-minutes. Its supply-step runs were still going 20 minutes after the
other testbenches had ended: with the extracted core (58 transistors and about
300 capacitors in place of 33 transistors) one trip-search run costs about three
times as much. The specification sets the supply-step row on the schematic, so
that testbench now swaps the extracted core of its netlist for the schematic one
and runs its four range and code groups in four ngspice processes.

The whole ``.ci/run`` on a clean clone of commit 92ae293, with the supply-step
testbench on the schematic core in four processes, took 35 minutes and 249.5
core-minutes.

5 Operating point, late decisions and the order of runs
-------------------------------------------------------

Three changes followed, each measured with ``signoff sim`` of one testbench at
one corner (``/usr/bin/time``, user plus system time, other simulations sharing
the machine).

- The operating point of each offset run took 2.3 of its 5.9 CPU-seconds:
  Newton and both kinds of gmin stepping failed before source stepping found
  it. The offset deck now skips gmin stepping (``gminsteps=0``), which gives the
  same node voltages to 1e-10 V in 0.25 s (extracted core, typical). The
  supply-step deck keeps gmin stepping: without it source stepping failed in
  the low-power range at code 63, slow_cold.
- Near the trip point in the fast range the restorer, not the regeneration, set
  the decision time, so the figure of the old secant (the growth of A - B after
  the strobe) turned up to 4 mV away from the trip point read at the deadline,
  and most searches ended in bisection (9 to 13 fast runs a sample). A run now
  goes on past the deadline until ``dout`` rises or the restorer resets the
  latch, and gives the time at which ``dout`` rose and its regeneration time
  constant. The search (``trip_timed`` in ``benches/measure.py``) takes its next
  estimate from that timing, which regeneration makes linear in the input,
  estimates again after each bisection step that a failed estimate leaves, and
  the restorer is faster (note on restorer speed). In the low-power range a later
  growth window turns within 0.01 mV of the trip point.
- The testbenches are listed in ``signoff/haboc.toml`` from the longest run to
  the shortest.

A shorter ``decide``, without the low-power case of 1 mV after 250 mV of the
same sign at code 32 (10.1 us simulated in place of 14.1 us, run
``decide2_tt``), passed at typical, but in the whole CI run of commit 1bbf8d1 it
stopped at fast_hot with a time step too small at the analog supply node,
9.98 us into the run, during a low-power decision at code 63 that the full deck
also makes at the same time and passed at every corner and crossing. That points to
the solver's path through the shorter deck rather than to the circuit, and the
full deck stays.

.. table:: CPU time of one testbench at one corner, in minutes, after these changes

   =============  ===========  ======================  =======  ===================
   Testbench      Corner       Run                     Minutes  Runs
   =============  ===========  ======================  =======  ===================
   offset         typical      ``offset_i_tt``         0.62     5 to 6 fast, 4 low-power, a sample
   offset         slow_cold    ``offset_n_sc``         0.90     6 fast, 4 low-power, a sample
   offset         typical      ``offset_m_tt``         0.72     6 to 12 fast, 4 to 5 low-power, 4 samples
   offset         slow_cold    ``offset_p_sc``         1.08     4 to 13 fast, 4 to 7 low-power, 4 samples
   supply_step    slow_cold    ``ss_n_sc``             21.6     96 runs, 4 processes
   supply_step    typical      ``ss_n_tt``             17.2     81 runs, 4 processes
   supply_step    slow_cold    ``ss_f_sc``             24.3     97 runs, present deck
   supply_step    typical      ``ss_f_tt``             20.7     87 runs, present deck
   supply_step    fast_hot     ``ss_c_fh``             12.2     deck before runs went on to the end of the growth window
   decide         typical      ``decide_tt``           12.3     14.1 us simulated
   decide         typical      ``decide2_tt``          8.48     10.1 us simulated
   channel        typical      ``channel_tt``          7.25
   current        typical      ``current_tt``          4.66
   rate20         typical      ``rate20_tt``           3.04
   =============  ===========  ======================  =======  ===================

Each offset figure is per mismatch sample, from runs of two or four samples; sample 4,
with 12 to 16 mV of raw offset, takes the most runs; ``offset_i_tt``
ran before the restorer's mirror was narrowed to its present size. The offset
runs before these changes took 1.50 minutes a sample at slow_cold (run
``offset_ext_sc``). A supply-step run of the schematic costs about 13
CPU-seconds, three quarters of it in the string and its tree (a trial of one run with
the string replaced by a source took 4.2 s against 18.2 s, both on a loaded
machine), which the testbench keeps, since the step reaches the tap through it.

6 Whole runs after these changes
--------------------------------

The whole ``.ci/run`` on a clean clone of commit 1bbf8d1 (with the shorter
``decide``) took 23 minutes and 169.9 core-minutes, and failed on the decide
run at fast_hot described above. The whole run on a clean clone of commit
f3b35ef, with the full ``decide``, took 23 minutes of wall time and 173.5
core-minutes, within the budget of 30 minutes and 200 core-minutes, and ended
green with every configuration signed off or open on its pending rows.
The whole run on a clean clone of commit c0db241, which changed only how the
searches compute their lateness and the notes, took 24 minutes and 177.8
core-minutes and gave the same figures.

7 Model, sequencer and flow
---------------------------

The model testbench runs at the three corners, about 0.8 CPU-minutes each, the
sequencer's testbench and reset test once in about 10 CPU-seconds, and the
stock OpenROAD flow on the sequencer once in about 1.25 CPU-minutes with two
threads (each measured with ``/usr/bin/time`` on ``signoff sim``). The whole
run on a clean clone of commit 07ce1c4 took 30 minutes and 44 seconds of wall
time and 195.1 core-minutes, over the budget of 30 minutes: its planted bias
fault named the row ``current_fast``, so sign-off ran the whole-channel current
testbench again (4.8 minutes) after every other testbench had ended. The fault
now names the own row ``unit_current_fast`` of the operating-point testbench,
which it also fails, in a few seconds. The whole run on a clean clone of
commit 9727c01 then took 25 minutes of wall time and 187.4 core-minutes, with
the faults at 11 seconds.

6 After the changed core and supply network
-------------------------------------------

Three whole ``.ci/run`` runs on clean clones followed the core's change, each
on 8 cores with other simulations on the machine. Commit 696ea14 took 28
minutes and 212.7 core-minutes, with ``decide`` stopped early at two corners.
Commit d14fade took 30 minutes and 217.4 core-minutes, with ``channel``
stopped early. Commit 47ed2a7 took 28 minutes and 189.1 core-minutes, with
``decide`` stopped early at slow_cold. The supply-step testbench, which now
finds its largest shift to 0.02 mV, is the largest part (about 27 CPU-minutes
a corner, run ``ss_sel_sc``), before the 80 offset samples at 0.02 mV. The
channel testbenches now run at a relative tolerance of 1e-4, which an earlier
measurement put at 1.8 times the cost of ``decide``, so the next whole run is
expected above the budget of 200 core-minutes. It was not measured whole.

8 Decisions at the crossings
----------------------------

``signoff/crossing.toml`` runs ``decide_ends`` (9.3 us simulated, 1.3 us of
it in the fast range) at ten crossings, and the whole ``.ci/run`` on a clean
clone of commit eae9a2a took 82 minutes of wall time and 533.7 core-minutes:
the crossing configuration 33 minutes of wall time, the channel's 48. The
crossings' ten runs are ten of the longest jobs and run after the core's
configuration and before the channel's, so about six cores idle while the
last two finish.

The same ``decide_ends`` deck at tt, 1.08 V, 105 C took 12 minutes of wall time
with six other simulations on the machine (run ``fix_typical_hot_low``) and,
three hours later, 21.5 CPU-minutes with three others (run ``cost12``), so the
machine's speed varied by nearly a factor of 2 within the session, and the
figures of this section carry that uncertainty. The shunt of the channel
testbenches costs a few percent at most: with ``rshunt=1e10`` the deck took
1291 CPU-seconds against 1324 with ``rshunt=1e12``, and the full ``decide`` at
typical 2141 against 2089, each pair run side by side (runs ``cost10`` and
``cost12``).

A 2-core machine would need more than 4 hours at this CPU time, over CI's
limit of 120 minutes, so the budget row stays pending.
