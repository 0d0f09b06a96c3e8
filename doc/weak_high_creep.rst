Weak high creep of the kuriv_cla1_4 carry chain
===============================================

The carry chain of kuriv_cla1_4 carries not C through NMOS pass transistors, so a chain node that is
pulled high through them rises only towards one threshold below VDD, and it keeps rising for
microseconds after the edge. This report gives the level of that weak high against time, the delay of
the rising carry that follows from it, and the switching point of the restoring output inverter that
reads it. It answers case S2 of the design review.

Run
---

The figures come from one run of ``make study-creep`` on 2026-12-19, on the hand schematic of
kuriv_cla1_4 as of commit 95574f0 (no parasitics), with ngspice 45 and the kit's ``cornerMOSlv.lib``
section ``mos_ss`` at VDD 1.08 V. The target runs two plain ngspice decks into build/creep/, one thread
each, in about 2 minutes. They are study decks, not sign-off benches, and print ``name = value`` lines.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - deck
     - what it runs
   * - ``cla1_weak_high.sp``
     - Every bit in propagate (P = 1, G = 0, NB = 1) with 2 fF on each carry. In case A, at -40 C
       and 27 C, C0 falls with a 50 ps ramp after a long high, and X1 and X4 are read 1, 3, 10, 29
       and 100 ns and 1 and 10 us after the C0 50% point. The case also gives the DC point with
       C0 = 0 V, C0 fall to C4 fall at 0.54 V, and the switching point of one output inverter alone
       (the input at which the output equals the input). In case B, at -40 C, C0 stays low for
       3 ns, 29 ns or 1 us and then rises, and the deck reads X4 and C4 before the edge, C0 rise to
       X4 at 108 mV and C0 rise to C4 rise at 0.54 V (``none`` when C4 never fell).
   * - ``restoring_vm.sp``
     - The switching point of the output inverter of kuriv_cla1_4 (PMOS 0.30 um, NMOS 0.66 um) and
       of three variants with a narrower or longer PMOS, at -40 C and 27 C.

Results
-------

Case A, C0 falling after a long high. Figures in mV and ps as printed by the run above.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - -40 C
     - 27 C
   * - X4, 1 ns after C0 falls
     - 429.8
     - 452.6
   * - X4, 3 ns
     - 484.3
     - 495.7
   * - X4, 29 ns
     - 526.9
     - 591.6
   * - X4, 10 us
     - 696.9
     - 772.8
   * - X4, DC (C0 = 0)
     - 783.6
     - 877.9
   * - restoring inverter switching point
     - 509.7
     - 502.2
   * - C0 fall to C4 fall
     - 16683.5
     - 5617.9

Case B, C0 low for a given time and then rising, at -40 C, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - C0 low for
     - X4 before the edge (mV)
     - C0 rise to C4 rise (ps)
   * - 3 ns
     - 484.1
     - none (C4 had not yet fallen)
   * - 29 ns
     - 526.9
     - 282.9
   * - 1 us
     - 643.0
     - 376.3

Switching point of the restoring inverter at -40 C by sizing, from the same run. Widths and lengths
are in um.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - PMOS W/L
     - NMOS W/L
     - switching point (mV)
   * - 0.30/0.13 (kuriv_cla1_4)
     - 0.66/0.13
     - 509.7 (``cla1_weak_high.sp``)
   * - 0.15/0.13
     - 0.66/0.13
     - 498.6
   * - 0.15/0.30
     - 0.66/0.13
     - 506.8
   * - 0.15/0.50
     - 1.32/0.13
     - 481.6

Consequences
------------

The rising carry's delay grows by a third between a 29 ns and a 1 us hold, so the level from which a
chain node falls depends on how long the vector was held. The project therefore uses two times. The
cold-margin figure is taken at a fixed 3 ns after the carry edge, and that time is in the name of the
figure (``cold_margin.<cell>_margin_3ns_mv``) in the specification's limits file. Maximum-delay arcs
and their re-simulation start from the settled state. Both rules wait for the characteriser and the
cold-margin bench, which are not built (pending rows ``project:study:characterisation-start`` and
``kuriv:spec:*_cold_margin``).

At 3 ns the cold margin of CLA-I on the schematic is about -25 mV (484.3 mV against 509.7 mV at
-40 C). Sizing moves the switching point little, because it sits near the NMOS threshold whatever the
ratio, so the margin may be out of reach at 1.08 V. The row is listed in ``signoff/pending``, not
redefined.

kuriv_cla1_4 holds every vector for 20 ns today. That is long enough for its slowest fall at the slow
corner (5.6 ns at 27 C above) in signoff's logic check, but at -40 C the same fall takes 16.7 ns.
