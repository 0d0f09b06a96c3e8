Cold margin
===========

The chain nodes of kuriv_cla1_4 and kuriv_cla2f_4 reach their high through NMOS pass devices, one
threshold below the supply, and a restoring inverter reads each of them. The ``cold_margin`` bench
measures how far above that inverter's switching point a node stands 3 ns after the edge that drives
it high, at the slow corner (ss, 1.08 V), where the threshold is highest at -40 C.

Bench
-----

``kuriv.cold`` writes ``benches/cold_margin.sp`` (``make benches``; ``make views`` copies it out),
and signoff runs it as the bench ``cold_margin`` with ``python -m kuriv.cold post`` after each run.

Cases
   Every legal move of a cell into a state in which chain node Xk is high and passed from X(k-1) by
   bit k's pass device, where Xk was low before the move. Xk holds Ck in kuriv_cla2f_4 and not Ck in
   kuriv_cla1_4. The moves are of two kinds: the carry edge, which takes the source of the path high
   (C0, or a bit below moving into generate, or in kuriv_cla1_4 into kill), and a bit of the path
   moving into propagate (design review R1). States with every bit propagating, where the bypass of
   kuriv_cla2f_4 is on, are among them, and so are the moves that turn the bypass off. Each cell has
   284 cases (142 of each kind) on 216 moves; a move that raises several nodes is one run.

Runs
   One deck holds both cells, each with its own sources and 10 fF on every carry. Each run starts
   from the operating point of the state before the move, moves the pins at 0.5 ns with 50 ps ramps,
   and lasts 25 ns more; run *i* takes the *i*-th move of each cell. ngspice writes the chain nodes
   of every run, and the post reads them.

Switching point
   The restoring inverter of each cell alone, input tied to output, by an operating point in the
   same deck (the same corner and temperature): NMOS 0.66 um, PMOS 0.30/0.13 um in both cells.

Figures
   ``<cell>_margin_3ns_mv``: the least, over all cases, of the node's level 3 ns after the middle of
   the edge less the switching point. The post prints the node, the move and both states of that
   case. ``<cell>_cross_ns``: the time from the middle of the edge until that node stands above the
   switching point for good. A node that never gets there within the 25 ns prints ``<cell>_crossed =
   0`` and ``<cell>_level_end_mv`` instead, and the crossing time is in the bench's ``may_fail``;
   the margin never depends on the crossing (design review T5). The window is 1.3 times the 19.4 ns
   that the restoring stage of kuriv_cla1_4 took from C0 falling to C4 within 10 % of its rail at ss
   1.08 V -40 C (*Restoring stage of kuriv_cla1_4*), not a cell's ``step_ns``.

The locked rows ``cla1_4_cold_margin`` and ``cla2f_4_cold_margin`` ask at least 50 mV at -40 C. The
stretch rows ``<cell>_cold_margin_temps`` and ``<cell>_cold_cross_ns`` of ``signoff/kuriv.toml``
print the same figures at -40, 27 and 125 C and gate nothing.

Results
-------

``signoff sim signoff/kuriv.toml cold_margin --corner slow --at temp=-40,27,125`` on the layouts of
commit 7feae65 (extracted netlists), 2026-12-21:

.. list-table::
   :header-rows: 1

   * - cell
     - temperature
     - switching point, mV
     - least margin, mV
     - crossing, ns
   * - kuriv_cla1_4
     - -40 C
     - 509.7
     - -25.7
     - 9.73
   * - kuriv_cla1_4
     - 27 C
     - 502.2
     - 0.7
     - 2.92
   * - kuriv_cla1_4
     - 125 C
     - 488.8
     - 72.7
     - 1.14
   * - kuriv_cla2f_4
     - -40 C
     - 509.7
     - -42.0
     - 9.94
   * - kuriv_cla2f_4
     - 27 C
     - 502.2
     - -14.5
     - 4.41
   * - kuriv_cla2f_4
     - 125 C
     - 488.8
     - 36.5
     - 2.12

Every node crossed within the window at every temperature. At all three temperatures the least
margin is that of X4:

- kuriv_cla1_4: C0 falling with every bit propagating. X4 charges through four pass devices, and
  the case in which bit 1 moves from generate into propagate with the same end state lies 0.2 mV
  above it.
- kuriv_cla2f_4: bit 1 moving from propagate into generate with C0 low and bits 2 to 4 propagating.
  The bypass, on before the move, holds X4 at C0's low until the AND chain turns it off, while X1
  pulls the chain up through three pass devices.

From 125 to -40 C the margin falls by 98 mV in kuriv_cla1_4 and by 79 mV in kuriv_cla2f_4. The
pass devices' threshold rises as the temperature falls, and the switching point rises only 21 mV.

Two cases agree with figures taken apart from the bench:

- kuriv_cla2f_4, every P high and C0 rising: X2 -5.9 mV, X3 -6.0 mV, X4 +15.2 mV and X1 +15.9 mV. A
  review measured -6.0 mV for X2 and X3 and +15 mV for X1 and X4 on the same extracted cell.
- kuriv_cla1_4, C0 falling with every P high: -25.7 mV, against -25.1 mV from the paths deck of the
  restoring-stage study at commit c89f6c0.

Neither cell meets the 50 mV of the locked rows. Both stay pending with these figures
(``kuriv:spec:cla1_4_cold_margin`` and ``kuriv:spec:cla2f_4_cold_margin``).

Tests
-----

``tests/test_cold.py``:

- The switching point by the bench's operating point lies within 5 mV of a dc sweep of the same
  inverter, read by ngspice's own ``meas``, at ss 1.08 V -40 C.
- The least margin is found with unequal values in every order, and a least of nothing fails.
- A node that never crosses gives ``crossed = 0`` and its end level, not a clipped time.
- A crossing time on a made-up ramp is compared with a hand figure.
- A missing run file, a missing node column, a garbled or unknown result line, and a run that did
  not finish each fail the post.
- The case list has 284 cases per cell, of both kinds, and C0 rising into the bypass state of
  kuriv_cla2f_4 is among them.

Cost
----

At one temperature the bench is one ngspice process of 216 transients. The first ``signoff sim``,
at -40 C alone, took 154 s in all. The three temperatures ran side by side in 149 s (427 s of CPU).
In ``signoff run`` it runs at -40, 27 and 125 C at the slow corner only. In the two-core clean-clone
run of commit 354da68, signoff's ``spec`` took 1340 s against 568 s at commit d88e33a, before the bench,
and CI 1793 s against 1554 s (*Characterisation*, Cost).
