kuriv_maj3_1
============

Majority of three, Y = A B + B C + C A, non-inverting. It is the voter of kuriv_tmrdfrtp_1 and of the
read-out chain. Inputs A, B and C, each a gate; output Y. Every input state is legal.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - devices (W/L in um)
     - function
   * - mirror majority gate
     - NMOS 0.50/0.13: A and B in series from YB to VSS, and C from YB to n2 with A and B in parallel
       from n2 to VSS; PMOS 0.80/0.13 in the same network from YB to VDD (p1, p2)
     - YB = not (A B + B C + C A)
   * - output inverter
     - NMOS 0.66/0.13, PMOS 0.80/0.13
     - Y = not YB

The majority is self-dual, so the pull-up network has the pull-down's own shape. Twelve devices in
all. The hand schematic is ``cells/kuriv_maj3_1/kuriv_maj3_1.spice``.

Layout
------

One row of 13 columns, 6.72 by 3.78 um (14 sites), Metal1 and GatPoly only. The mirror gate is one
diffusion run in the Euler order A, B, C, A, B, so that n2 and p2 lie left of YB, and the inverter
shares the last supply column. The cell uses the five-track band with single outer contact cuts:

.. list-table::
   :header-rows: 1

   * - net
     - route
   * - n2, p2
     - t0 and t4, over the device rows, between columns 0 and 4
   * - YB
     - t0 from its NMOS drain and t4 from its PMOS drain to two poly contacts on the inverter's gate,
       whose poly joins them
   * - A
     - mid, between its gates on columns 1 and 7
   * - B
     - hi, between its gates on columns 3 and 9
   * - C
     - its own gate on column 5

Column 5 is the only column where both t0 and t4 are free. It holds the C pin below (a poly contact
at lo, tracks 0.84 and 1.26) and the B pin above (up from the B route at hi, tracks 2.52 and 2.94).
The A pin is the middle band of column 1 (tracks 1.68 and 2.10). The Y pin is the inverter's joined
drains on column 12. The generator is ``kuriv/cells/maj3.py``.

Beside the kit
--------------

Yosys maps the same function (``compare/maj3.v``, ``make compare``) onto two ``sg13g2_nand2_1`` and
one ``sg13g2_o21ai_1``, 6.24 um wide. The ``voter`` bench (``kuriv.voter``) puts both circuits on
one deck on their extracted netlists, each on its own supply, with 50 ps input ramps and 10 fF on
each Y. It moves each input up and down with the other two unequal, twelve arcs, each held 4 ns.
Energy per toggle is the supply's energy over the 4 ns after each arc, averaged over the twelve.
Figures from ``signoff sim signoff/kuriv.toml voter`` on the working tree of this chapter's commit;
``signoff run`` prints the same slowest arcs and energies as stretch rows (``maj3_1_tp_max_ps`` and
the others), which gate nothing:

.. list-table::
   :header-rows: 1

   * - figure
     - kuriv_maj3_1
     - kit mapping
     - ratio
   * - area (um\ :sup:`2`, from the LEFs)
     - 25.40
     - 23.59
     - 1.077
   * - slowest arc, typ (ps)
     - 156.0 (B falling, A high)
     - 166.3 (C falling, B high)
     - 0.938
   * - slowest arc, slow (ps)
     - 248.7 (B falling, C high)
     - 254.3 (C falling, B high)
     - 0.978
   * - energy per toggle, typ (fJ)
     - 14.84
     - 15.47
     - 0.959
   * - energy per toggle, slow (fJ)
     - 11.98
     - 12.45
     - 0.962

The cell is faster on its slowest arc and takes less energy, but it is 7.7 % larger. The kit's
cells place their gates closer than kuriv's 0.48 um column pitch, which the pin grid sets, and fit
fourteen devices into thirteen sites where kuriv_maj3_1 needs fourteen sites for twelve. Its arcs
are also more even: 134 to 156 ps at typ against 95 to 166 ps, so the mapping is faster on most arcs
and slower only where its second NAND waits on the o21ai.

Stack nodes
-----------

The stack nodes n1, n2, p1 and p2 take a weak level in some states: a node cut off from its rail and
joined to YB through a device of the wrong kind follows YB only to a threshold from it, then creeps
on for microseconds. The delay of the next edge that charges the node depends on how long the state
was held. In the fragments of ``make lib`` at commit 7fb5d07, A falling from A = 1, B = 1, C = 0 at
slow took 0.3856 ns after a 4 ns hold, 0.3881 ns after 30 ns and 0.3952 ns from the operating
point, 2.4 % and 1.8 % short of it. No hold up to 30 ns comes within the characteriser's 1 %, so the
fragments record no settled hold. The Liberty's tables hold the operating point's edge, that of an
input held still for long; an edge 4 ns after a move is faster than the table, by up to 2.4 % at
slow in the fragments' settling cases. The pending row ``project:cell:kuriv_maj3_1-stack-creep``
holds it, and ``tests/test_settling.py`` lists it as a miss. The kit's complex gates have such nodes
too (the series PMOS of ``sg13g2_o21ai_1``); their size here was not measured.
