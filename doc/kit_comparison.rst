Kit comparison
==============

Each kuriv adder is four kuriv_pgn_1, the CLA cell, and four of the kit's ``sg13g2_xor2_1`` as the
sum block until kuriv_sum4_1 is drawn. Beside it stands the 4-bit adder that Yosys maps onto
``sg13g2_stdcell`` from ``compare/adder4.v`` (``make compare``): 20 kit cells, in
``compare/kit_adder4.spice``. The specification holds each CLA adder's tp_wc, tp_C1 and tp_C0 to at
most the kit adder's at typ and slow (section *Acceptance*, *Comparison with the kit*); Ruiz's ratios
are context.

Method
------

Area
   From the LEFs: the kit's ``sg13g2_stdcell.lef`` and kuriv's ``lef/`` (``python -m kuriv.compare
   area``).

Delays and energy
   The ``delay_vectors`` bench (``kuriv.delays``), with the kit adder on the same deck: 50 ps ramps,
   10 fF on every sum and C4, each vector held 20 ns (the ``step_ns`` of kuriv_cla1_4). Each adder has
   its own supply and its own 0 V source from the shared C0.

   .. list-table::
      :header-rows: 1

      * - time
        - edge
        - figures
      * - 20 ns
        - A from 0 to 0xF, B = 0, C0 = 1
        - ``tp_wc``: to the last 50 % crossing of S1 to S4 and C4
      * - 40 ns
        - C0 falls, A = 0xF, B = 0 (every P high)
        - ``tp_c0`` to C4; ``e_c0_fall_fj`` from 40 to 60 ns
      * - 60 ns
        - C0 rises, A = 0xF, B = 0
        - ``tp_c1`` to C4; ``tp_wc_c0`` to the last of S1 to S4 and C4; ``e_c0_rise_fj`` from 60 to 80 ns

   ``e_c0_*`` is the integral of the supply's power over the 20 ns after the edge, so it holds the
   settling tail and 20 ns of leakage, about 0.05 fJ at most. ``e_in_*`` is the same integral for the
   adder's carry-in source: what the stage that drives C0 gives, or takes back on the fall.

Leakage
   The ``adder512`` bench (``kuriv.decks``, ``kuriv.post``): one dc sweep of the vector number over all
   512 values of A, B and C0, each point an operating point that starts from the last one's solution.
   Each adder has its own supply and carry-in source. Every point's sums and carry are checked, the
   kit adder's against addition and kuriv's against the cells' models, so each current is that of
   the state named. ``leak_max_na`` is the largest supply current and ``leak_mean_na`` the mean over
   the 512 points; ``in_leak_max_na`` is the largest current through the carry-in source, 0.057 nA
   at most.

Results
-------

``signoff sim signoff/kuriv.toml delay_vectors`` and ``adder512``, each with ``--corner typ`` and
``--corner slow``, on the decks of commit 64c6206 and the layouts of commit 17d1c97 (extracted
netlists), 2026-12-21, tabled by ``python -m kuriv.compare table``. Ratios are over the kit adder.
Ruiz's are his Table 2 over AddConv, a hand-drawn static CLA adder at 1.0 um; his AddCLA-IIf is
printed AddCLA-IIIf there. His power is at 1 MHz, against an energy for one pair of C0 edges here.

Typical, tt 1.20 V 27 C:

=====================================  =====  ======  =======  ============  =============  ===========  ============
figure                                 kit    cla1_4  cla2f_4  cla1_4 / kit  cla2f_4 / kit  Ruiz cla1_4  Ruiz cla2f_4
=====================================  =====  ======  =======  ============  =============  ===========  ============
area (um2)                             206.8  279.4   402.8    1.35          1.95           0.81         0.80
tp_wc, A 0 to 0xF (ps)                 523    727     1330     1.39          2.54           0.93         0.82
tp_wc, C0 rising (ps)                  442    544     1113     1.23          2.52
tp_C1 (ps)                             442    544     868      1.23          1.96           0.64         0.37
tp_C0 (ps)                             397    1356    462      3.41          1.16           0.53         0.27
energy, C0 fall and rise (fJ)          185.4  193.3   275.3    1.04          1.48           0.87         0.83
energy, C0 fall (fJ)                   120.3  128.3   157.6    1.07          1.31
energy, C0 rise (fJ)                   65.2   65.0    117.7    1.00          1.81
from the carry in, fall and rise (fJ)  2.25   2.41    2.27     1.07          1.01
leakage, largest (nA)                  2.184  1.526   1.864    0.70          0.85
leakage, mean (nA)                     2.018  1.444   1.738    0.72          0.86
=====================================  =====  ======  =======  ============  =============  ===========  ============

Slow, ss 1.08 V 27 C:

=====================================  =====  ======  =======  ============  =============  ===========  ============
figure                                 kit    cla1_4  cla2f_4  cla1_4 / kit  cla2f_4 / kit  Ruiz cla1_4  Ruiz cla2f_4
=====================================  =====  ======  =======  ============  =============  ===========  ============
area (um2)                             206.8  279.4   402.8    1.35          1.95           0.81         0.80
tp_wc, A 0 to 0xF (ps)                 811    1190    4506     1.47          5.56           0.93         0.82
tp_wc, C0 rising (ps)                  679    904     4415     1.33          6.51
tp_C1 (ps)                             679    903     3198     1.33          4.71           0.64         0.37
tp_C0 (ps)                             628    6552    784      10.43         1.25           0.53         0.27
energy, C0 fall and rise (fJ)          146.9  152.6   219.3    1.04          1.49           0.87         0.83
energy, C0 fall (fJ)                   95.5   99.7    127.4    1.04          1.33
energy, C0 rise (fJ)                   51.4   52.9    91.9     1.03          1.79
from the carry in, fall and rise (fJ)  1.80   2.03    1.82     1.13          1.01
leakage, largest (nA)                  0.239  0.162   0.181    0.68          0.76
leakage, mean (nA)                     0.200  0.137   0.162    0.69          0.81
=====================================  =====  ======  =======  ============  =============  ===========  ============

Every CLA adder is larger and slower than the kit adder on every edge, at both corners, where Ruiz's
were smaller and faster than his conventional adder; the three delay rows of each cell stand in
``signoff/pending`` with their attempts. The kit's gates are small single-stage cells that Yosys
picks per bit, while kuriv_pgn_1 takes 22 sites against 18 for the kit's gates of the same function
(pending ``project:layout:kuriv_pgn_1-width``), and kuriv_cla2f_4 adds a C0 buffer, an AND chain for
the bypass and a driver per carry. kuriv_cla1_4's adder spends within 4 % of the kit adder's energy
on a pair of C0 edges; kuriv_cla2f_4's spends about half as much again, most of the difference on
the rise. Both kuriv adders leak less than the kit adder, by the largest state and by the mean, at
both corners.

A review at commit 17d1c97 gave, at typ, areas of 206.8, 279.4 and 402.8 um2 and energies of 185.7,
190.9 and 274.5 fJ for the kit, cla1_4 and cla2f_4 adders. The areas are the same; the energies here
are within 1.3 % of them.

Second simulation
   ``tests/test_delays.py::test_energy_of_the_cla1_adder_against_ngspice_meas`` runs the
   ``delay_vectors`` deck of kuriv_cla1_4 and the kit adder at typ through ngspice, and a second deck
   of one kuriv_cla1_4 adder alone whose supply charge ngspice's own ``meas ... integ`` reads over the
   same windows. Both must agree within 5 %. With the kit's schematic ``sg13g2_xor2_1`` in both decks
   they gave 133.07 and 67.68 fJ against 132.95 and 67.64 fJ for the fall and the rise (a run of the
   test on the code of commit 64c6206).

Static current and leakage
--------------------------

The locked rows ``<cell>_static_current`` (at most 100 nA in any legal state held still, at typ and
slow) bind ``static.<cell>_max_na``. That figure is the greater of two. One is ``max_op_na``, the
cell's own supply current at the operating point of each of its 162 legal states. The other is
``max_entry_na``, its supply current at the end of each 20 ns hold of a walk that takes every legal
move once. The rows therefore bind a current held 20 ns, not the leakage. For kuriv_cla2f_4 the two
differ: ``signoff sim signoff/kuriv.toml static`` at commit 64c6206 gave 3.920 nA at the end of a
hold against 0.551 nA at the largest operating point at typ, and 3.435 against 0.046 nA at slow.
The node is still settling through its weak high 20 ns after the move (pending
``project:bench:static-settled``). kuriv_cla1_4 gave 0.258 nA both ways at typ and 0.022 nA at slow.
The leakage of this chapter is that of the whole adder at its operating points, as ``adder512``
gives it.

Majority of three
-----------------

kuriv_maj3_1 stands beside the kit mapping of ``compare/maj3.v`` (two ``sg13g2_nand2_1`` and one
``sg13g2_o21ai_1``, in ``compare/kit_maj3.spice``) on the ``voter`` bench, both on their extracted
netlists. Its twelve arcs, the method and the figures are in the *kuriv_maj3_1* chapter, *Beside
the kit*. In short: the slowest arc is 0.938 times the mapping's at typ and 0.978 at slow, the
energy per toggle 0.959 and 0.962 times, and the area 1.077 times, 25.40 against 23.59 um\ :sup:`2`.
``tests/test_voter.py`` measures all twelve arcs of kuriv_maj3_1 and the energy once more with
ngspice's own ``meas`` on the same deck (within 1 %), and holds the energy above half the load's
C V\ :sup:`2` per toggle.
