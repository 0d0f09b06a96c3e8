Characterisation
================

kuriv's Liberty files come from ``kuriv.char``, which drives ngspice on the netlist that
``signoff extract`` writes for each cell, with the kit's ``cornerMOSlv.lib`` section of the corner.
``make lib`` writes one fragment per cell and corner (``build/char/<corner>/<cell>.json``) and joins
them into one library per corner (``build/lib/kuriv_typ_1p20V_27C.lib`` and
``build/lib/kuriv_slow_1p08V_27C.lib``). ``make views`` copies the two files to ``lib/``, and
``kuriv.verilog`` takes the specify delays of ``verilog/`` from the typical one.

Corners and conventions
-----------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - library
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - ``kuriv_typ_1p20V_27C``
   * - slow
     - ss
     - 1.08 V
     - 27 C
     - ``kuriv_slow_1p08V_27C``

Delays are taken between the 50 % points of input and output, slews between 20 and 80 % of the swing,
and the input is a straight ramp whose 20 to 80 % time is the table's slew. Every output carries the
table's load at once, as in the re-simulation of signoff's ``arcs`` check, so that one run gives the
delays of every output that moves. Times are in ns, capacitance in pF, energy in pJ and leakage in pW.
The simulator options are those of that re-simulation (Gear integration, ``reltol`` 1e-3, ``trtol``
0.15), with a time step of 1/204 of the window and a largest step ten times that.

Arcs
----

The characteriser reads a cell's pins, functions and ``legal`` expression from its description in
``kuriv/cells/``. It lists every legal state and every legal move out of it: one pin, or two pins
where neither may move alone (each one-hot change of a CLA bit is such a pair). A move that changes an
output is a transition, and it belongs to one arc for each moving pin: the arc of that output, that
related pin and the sense that the two edges give. Where one pin drives an output in both senses (P of
kuriv_pgn_1 from A or B, and every P to a carry of kuriv_cla1_4), each sense gets a ``when`` over the
pins that stay still: the least set of them that decides the sense, as a small sum of products. For
P2 to C2 of kuriv_cla1_4 the conditions are ``G1|(C0&P1)`` (C1 high, positive) and
``(!P1&!G1)|(!C0&!G1)`` (C1 low, negative). kuriv_pgn_1 has 12 arcs, and kuriv_cla1_4 and
kuriv_cla2f_4 have 44 each.

Note that a ``when`` cannot name a pin that moves with the related pin, so a rising G1 from both P
and N falls under one arc.

Each arc is characterised at its slowest side state:

1. Every transition is simulated once at the middle slew and load of the table, from the operating
   point of its starting state, with the edge 0.5 ns after the start. The slowest transition of each
   arc and output edge is kept (918 transitions for kuriv_cla1_4).
2. Each kept starting state is entered again by every legal move into it, held ``step_ns`` (20 ns for
   kuriv_cla1_4, 6 ns where a cell states none), and the slowest entry is kept. For kuriv_cla1_4 the
   entries agree with the operating point to within 0.5 ps, because the level restorer holds every
   chain node at a rail (G1 falling with bits 2 to 4 propagating, slow corner, 96.6 ps and 1 fF: all
   ten paths between 1985.8 and 1986.1 ps, in a probe of ``kuriv.char`` at commit 1df4e4f).
3. The table of the kept path is simulated at every slew and load. A transition that drives several
   outputs gives all their tables from the same runs.

A measure that does not cross its threshold within the window, or an output that has not settled
within 10 % of its rail at the end of the window, fails the cell; a table entry is never clipped.

Indices
-------

kuriv cells use five slews (0.0186, 0.0966, 0.3294, 0.6408 and 1.263 ns) and five loads (1, 6, 15, 30
and 60 fF). Every kuriv_cla1_4 arc settles within its 20 ns step at 60 fF at the slow corner, since
``make lib`` fails on any output that has not.

Kit cells are characterised on the kit's own seven by seven index, and the middle of every grid cell
is simulated as well. Where a delay or slew there lies more than 4 % and 1.6 ps off the bilinear
table, the slew and load of that middle join the index of that path's tables, and the cells next to
the new points are probed once more.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - pin capacitance
     - charge drawn from the pin's source over a transition, over the swing, averaged over every
       transition of the side-state search in which the pin rises (``rise_capacitance``) or falls
   * - internal energy
     - energy from VDD over the window of each table run, less the leakage over that window and the
       load's C VDD\ :sup:`2` for each output that rises; written under every arc of the run
   * - leakage
     - power from every source at the operating point of each legal state (162 for kuriv_cla1_4),
       each with its state as ``when``; ``cell_leakage_power`` is their mean

Runs
----

Runs are batched 24 to an ngspice process, each process in its own folder with one thread, and the
processes spread over a pool of workers (``make lib JOBS=N``). Each fragment logs its run count and
seconds under ``log``.

Kit cells
---------

``signoff/kitref.toml`` (kind ``models``) holds five kit cells, ``sg13g2_inv_1``, ``sg13g2_nand2_1``,
``sg13g2_nor2_1``, ``sg13g2_xor2_1`` and ``sg13g2_a21oi_1``, characterised by ``make kitref`` on the
netlists that ``signoff extract`` writes from the kit's layouts, at the kit's typical corner (tt,
1.20 V, 25 C). Its ``reference`` check holds the median error of their delays and slews against the
kit's own tables to 10 %.

Results
-------

Run counts and seconds of the characterisation in ``.ci/run`` on a clean clone at commit 31d0d5d with
an empty HOME, held to two cores (``taskset -c 0,1``, two workers):

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - runs
     - seconds
   * - kuriv_pgn_1
     - typ
     - 303
     - 17.1
   * - kuriv_cla1_4
     - typ
     - 2296
     - 187.4
   * - kuriv_cla2f_4
     - typ
     - 2502
     - 638.1
   * - kuriv_pgn_1
     - slow
     - 378
     - 22.1
   * - kuriv_cla1_4
     - slow
     - 2489
     - 203.6
   * - kuriv_cla2f_4
     - slow
     - 2627
     - 773.7
   * - sg13g2_inv_1
     - kit typ
     - 660
     - 8.4
   * - sg13g2_nand2_1
     - kit typ
     - 1263
     - 20.0
   * - sg13g2_nor2_1
     - kit typ
     - 1215
     - 21.4
   * - sg13g2_xor2_1
     - kit typ
     - 1517
     - 51.1
   * - sg13g2_a21oi_1
     - kit typ
     - 1613
     - 41.2

The three kuriv cells take 1842 s at both corners and the kit cells 142 s; ``make test`` reports
2016 s for the characterisation part, with extraction and the Liberty and Verilog writers. A
kuriv_cla2f_4 run costs about three times a kuriv_cla1_4 run: it has 54 devices against 24, and its
extracted netlist carries the coupling of three tracks that run the cell's length.

In ``.ci/run`` on a clean clone at commit ff57822 (six cores), ``signoff run signoff/kitref.toml``
gives a median error of 4.5 % against the kit's tables (``kit_median_error_typ_extracted_pct``) and
passes ``liberty``, ``reference``, ``logic`` and ``arcs``. ``signoff run signoff/kuriv.toml`` passes
``liberty`` for the three cells at both corners, and its ``arcs`` check passes every item but three of
kuriv_cla1_4 and eleven of kuriv_cla2f_4. Nine of those are paths that signoff's sample of side states
leaves out, slower than its slowest sample (see *Design review*, rows C1 and C5); two are misses of the
characteriser: a slower state at a corner of one grid (C6) and an energy read from a path with
contention (C7).

A second simulation, written apart from the characteriser and measured with ngspice's own ``meas``
and ``op``, gives the rise capacitance of A, the leakage with both inputs high and the energy of G
rising from A of kuriv_pgn_1 within 3, 1 and 5 % (``tests/test_char_figures.py``). The slope of the
fall delay of an inverter over load lies within 3 % of 0.69 R C with R = 3/4 VDD / Idsat
(``tests/test_char.py``).
