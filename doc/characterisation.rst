Characterisation
================

kuriv's Liberty files come from ``kuriv.char``, which drives ngspice on the netlist that
``signoff extract`` writes for each cell, with the kit's ``cornerMOSlv.lib`` section of the corner.
Each cell's result at each corner is a fragment, ``lib/char/<corner>/<cell>.json``, committed with
the key of every input that it read. ``make lib`` characterises again each cell with a fragment whose
key differs from today's, at all its corners, and joins the fragments into one library per corner
(``build/lib/kuriv_typ_1p20V_27C.lib`` and ``build/lib/kuriv_slow_1p08V_27C.lib``). ``make views``
copies the two files to ``lib/``, and ``kuriv.verilog`` takes the specify delays of ``verilog/`` from
the typical one. CI judges the fragments by their keys and does not characterise them again (see
*Fragments and keys*).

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
``(!P1&!G1)|(!C0&!G1)`` (C1 low, negative).

The side state of a transition is the value of the pins that stay still in every transition of its
output and related pin. In the CLA cells it moves a delay by up to a factor of two: a carry that
charges the chain node of its own bit waits longer the more of the bits above propagate, since the
node then charges theirs through their pass devices, and in kuriv_cla2f_4 with C0 low and every other
bit propagating the bypass still holds X4 low until the AND chain turns it off (C1 of kuriv_cla2f_4 rising
from GB1, typical corner, 329.4 ps and 15 fF, in the fragments of the split: 405.9 and 424.2 ps with
bit 2 killed, 859.5 ps with bits 2 to 4 propagating and C0 low). A table that holds the slowest of these states is slower than most of them
by a third, and a re-simulation that draws a few states meets its state only by chance. So the arcs of
kuriv cells are split:

1. Every transition is simulated from the operating point of its state at five probe points: the
   middle slew and load, and the four corners of the grid, at every corner of the cell (typical and
   slow).
2. For each output and related pin, the side states are taken in order of their delay at the middle
   point (typical corner), slowest first, and each joins the first part in which every delay and slew,
   of both edges, at every probe point and corner, lies within 4 % or 1.6 ps of every other state's
   (four fifths of the re-simulation's 5 % and 2 ps), else starts a part of its own. A state's figure
   is the greatest over the moves that it holds (GB1 falling from P and from N is one state).
3. Each part gets a ``when`` over the pins that stay still: true of its states and false of every
   other state of that output and related pin, each state that never occurs left free. It is grown
   from each state by dropping pins while it meets no other part, so that it names the pins that
   matter: ``!C0&P2&P3&P4`` is the bypass fight of C1 from GB1 above. Each ``when`` has an ``sdf_cond``
   beside it, the same condition in SDF's form, which the Verilog ``specify`` paths take as their
   ``if``.

Both corners share one set of parts, so that the two libraries have the same ``when`` and
``sdf_cond`` and an SDF of either corner meets the Verilog paths. Every state of an output and related
pin lies in one part, and the libraries hold no arc without a ``when`` beside the parts: OpenSTA then
takes the slowest part for a path whose side state it does not know. Kit cells are not split, so that
their arcs stay those of the kit's own tables.

Note that a ``when`` cannot name a pin that moves with the related pin, so a falling GB1 from both P
and N falls under one part, and a part can still hold states far apart (C1 of kuriv_cla2f_4 rising
from GB1 with bits 2 to 4 propagating and C0 low, from P and from N: 859.5 and 581.9 ps in a probe
of every transition by ``kuriv.char`` on the same netlists, whose runs no fragment keeps).

Each part and edge is characterised as follows:

1. Transitions whose delays and slews agree within 0.5 % or 0.5 ps at the five probe points are
   taken as one, and the first of them stands in for the others at the other grid points.
2. The slowest state at the middle point is entered again by every legal move into it, held
   ``step_ns`` (see *Settling and step time*), and the slowest entry is kept. For kuriv_cla1_4 the
   entries agree with the operating point to within 0.5 ps, because the level restorer holds every
   chain node at a rail (G1 falling with bits 2 to 4 propagating, slow corner, 96.6 ps and 1 fF: all
   ten paths between 1985.8 and 1986.1 ps, in a probe of ``kuriv.char`` at commit 1df4e4f).
3. The kept path of the slowest state and every other state of the part (one for each set of the
   first step) are simulated at every slew and load. The delay table holds at each point the
   slowest of them, and the slew table the greatest slew, so that a state that is slowest only at
   another point than the middle one sets that point. A transition that drives several outputs gives
   all their tables from the same runs.
4. Energy has groups of its own (``power`` under each arc). Each part is cut again where the
   energies of its states, one output's share of each event at the middle point at both corners,
   lie more than 5 % or 1 fJ apart, by the same first-fit rule; each power group's ``when`` is true
   of its states and false of every other state of its output and related pin, so that a power tool
   reads exactly one group for each event. A power group's table is that of its median state: the
   state whose energy at the middle point, from its operating point, is the median of the group's
   (the lower of the two middle ones of an even count), simulated at every slew and load of its
   part. The fragment names that state (``from`` and ``pins`` of the group).
5. The fragment names the part's slowest state in ``from`` and ``pins``. Where a twin of another
   part's state (step 1) stood in for it, ``stand_in`` names the state whose runs were made.

Note that a state that agrees with another within 0.5 % at all five probe points and differs from it
only between them is not seen (``tests/test_char_split.py`` holds such a case as a listed miss;
``project:char:twin-between-probes``).

A measure that does not cross its threshold within the window, or an output that has not settled
within 10 % of its rail at the end of the window, fails the cell; a table entry is never clipped.

Settling and step time
----------------------

Every vector of the characteriser, of signoff's ``logic`` and ``arcs`` checks and of the ``static``
walk is held for the cell's ``step_ns`` before the next edge, and the window after an edge is as long.
The step is set from two figures that each fragment records under ``settling``:

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - ``hold_ns``
     - the least hold after which a delay lies within 1 % or 0.5 ps of the same edge started from
       the operating point of its state, for every longer hold of the set 1, 2, 4, 6, 8, 10, 12, 15,
       20 and 30 ns; taken for each arc's kept entry path (where the operating point was slowest, for
       the slowest entry into that state) at the middle slew and load, and for the ``delay_vectors``
       edges of a CLA cell at its own pins
   * - ``window_ns``
     - the longest time over every table run from the input's 50 % crossing until the output stays
       within 10 % of its rail

The ``delay_vectors`` edges are taken as the bench makes them: every bit from kill to propagate with
C0 high, then C0 falling (tp_C0) and rising again (tp_C1), each move held alike, with 30 ps slews and
10 fF on every carry. Note that they are simulated on the CLA cell alone: the generator and the sum
gates of the bench are not in these runs. A hold too short for the move before to finish leaves no
delay to measure and counts as not settled.

``step_ns`` is the larger figure at the slower corner with a tenth more, rounded up to a whole
nanosecond. ``tests/test_settling.py`` fails when a configuration's ``step_ns`` is below either figure
of any of its corners. The figures of the fragments committed at commit 720f115 stand under
*Results*.

Indices
-------

kuriv cells use five slews (0.0186, 0.0966, 0.3294, 0.6408 and 1.263 ns) and five loads (1, 6, 15, 30
and 60 fF). Every arc settles within its cell's step at 60 fF at the slow corner, since ``make lib``
fails on any output that has not. Each output's ``max_capacitance`` and the library's
``default_max_capacitance`` are the last load, and each input's ``max_transition`` and
``default_max_transition`` the last slew.

The kit's cells take up to 300 fF, kuriv's up to 60 fF. kuriv's outputs drive the next stage of a
carry chain and a sum gate, a few femtofarads, through small drivers, and at 60 fF their slews already
reach the last slew index. At the slow corner, from an 18.6 ps input, P of kuriv_pgn_1 rises in
1.10 ns at 60 fF (0.06 ns at 1 fF), C4 of kuriv_cla2f_4 in 0.85 ns, and C4 of kuriv_cla1_4 falls in
8.69 ns (2.02 ns at 1 fF). At 300 fF the slews would lie about five times as far past the index, where
no kuriv or kit input is characterised, so the index stops at 60 fF and a larger load must be
buffered. Note that the falling carries of kuriv_cla1_4 at the slow corner pass the last slew index
at every load (C4 from P1, 2.02 ns at 1 fF), and so the ``max_transition`` of any input that they
drive. This is the slow chain of ``kuriv:spec:cla1_4_tp_c0_vs_kit``. The figures
are those of the fragments committed at commit 2beef10 (``make lib``, 8 cores), and the fragments of
the split arcs give the same to three digits (the greatest over each output and related pin's parts).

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
       transition at the middle probe point in which the pin rises (``rise_capacitance``) or falls
   * - internal energy
     - energy from VDD over the window of a table run of the arc's median state (see *Arcs*), less
       the leakage over that window and the load's C VDD\ :sup:`2` for each output that rises,
       divided equally among the outputs that switch in that run, so that a power tool, which adds
       the ``internal_power`` of every output that toggles, counts the event once (*Views*, Liberty)
   * - leakage
     - power from every source at the operating point of each legal state (162 for kuriv_cla1_4),
       each with its state as ``when``; ``cell_leakage_power`` is their mean

Runs
----

Runs are batched 24 to an ngspice process, each process in its own folder with one thread, and the
processes spread over a pool of workers (``make lib JOBS=N``). Each fragment logs its run count and
seconds under ``log``.

Fragments and keys
------------------

A fragment's ``key`` names every input of its characterisation with the hash of its content (the
first 16 hexadecimal digits of SHA-256) or its value:

.. list-table::
   :header-rows: 1

   * - input
     - what is keyed
   * - ``netlist CELL``
     - the netlist of ``signoff extract`` (``build/extracted/CELL.spice``)
   * - ``model ...``
     - ``cornerMOSlv.lib`` and every file that it reaches by ``.include``, ``.inc`` or ``.lib FILE
       SECTION``, in any section, down to the parameter files
   * - ``spiceinit ...``, ``osdi ...``
     - the kit's ``.spiceinit`` and each ``.osdi`` that it loads
   * - ``module ...``
     - each module of the characteriser (``kuriv/char/``, and ``kuriv/__init__.py``) that the
       cell's characterisation imports. Cell modules, ``kuriv.draw``, ``kuriv.template`` and
       ``kuriv.liberty`` are not keyed: they reach a fragment only through the netlist and the
       description, which are. The join of the Liberty (``kuriv.char.join``) is imported by no
       characterisation, and a cell whose description names a module of its own (``ENGINE``) has
       that module in its key, and no other cell has
   * - ``ngspice``, ``python``, ``package ...``
     - the version line of ``ngspice -v``, Python's version, and the version of each package that the
       characteriser imports
   * - ``corners``, ``description``
     - every corner of the cell, since its parts come from all of them (see *Arcs*), and the cell's
       ports, functions, ``legal``, ``step_ns``, indices, area, ``delay_vectors`` edges and whether
       its arcs are split
   * - ``file ...``
     - the kit's typical Liberty, for a kit cell (its functions and index are read from it)

Paths in the kit are named from ``$PDK_ROOT`` and the project's from its root, without following
links, so a key depends neither on where the checkout lies nor on a kit laid out through a link (a
versions folder). Today's key of a cell is computed in a process of its own that imports the
characteriser and that cell's description only, so that its module list is that of a
characterisation run; a characterisation fails if a characteriser module is imported after its key
was taken, or a kuriv module that neither the key nor the netlist and description cover.

Each fragment also carries a ``digest`` of its body. Loading a fragment checks the digest and that the
fragment is whole: every table the shape of its indices with finite values, a rising and a falling
arc from every input that each output's function reads, a capacitance for every input and a leakage
figure for each legal state. A damaged fragment fails ``make lib-check`` and the join, naming its
file and the cause.
The package versions are pinned in ``constraints.txt``, which the virtual environment is made from, so
that a new release of a package changes no key until that file changes.

The targets:

.. list-table::
   :header-rows: 1

   * - target
     - what it does
   * - ``make lib``
     - characterises each cell with a fragment that is missing or stale, at all its corners, then
       joins the libraries
   * - ``make lib-check``
     - characterises nothing, and fails on a fragment that is missing, garbled, of another cell or
       corner, or stale, naming each input that changed
   * - ``make lib-repro``
     - characterises kuriv_pgn_1 at both corners again and fails unless every delay, slew, energy,
       capacitance and leakage lies within 1 % of its fragment (or within 0.5 ps, 0.01 fJ, 0.01 fF or
       1 pW)
   * - ``make lib-release``
     - characterises every cell from an empty ``lib/char/``

``make test`` runs ``lib-check`` and ``lib-repro`` and never characterises the library, so a change
of the kit, a tool, a package or the characteriser costs a developer's ``make lib`` and a commit of the
fragments that it remade, not a CI run. A planted fault, ``tests/faults/char_threshold.patch``, moves
the characteriser's delay threshold from 50 to 45 % without ``make lib``; signoff's ``faults`` check
requires ``kuriv.char check`` to report the fragments stale, naming ``kuriv/char/run.py``.

Kit cells
---------

``signoff/kitref.toml`` (kind ``models``) holds five kit cells, ``sg13g2_inv_1``, ``sg13g2_nand2_1``,
``sg13g2_nor2_1``, ``sg13g2_xor2_1`` and ``sg13g2_a21oi_1``, characterised by ``make lib`` into
``lib/char/kit/`` on the netlists that ``signoff extract`` writes from the kit's layouts, at the kit's
typical corner (tt, 1.20 V, 25 C), and joined into ``build/lib/kitref_typ_1p20V_25C.lib``. Its
``reference`` check holds the median error of their delays and slews against the kit's own tables to
10 %. The kit's flip-flop ``sg13g2_dfrbp_1`` joined them with the clocked characteriser (*Clocked
cells*).

Clocked cells
-------------

A cell whose description names ``kuriv.char.seq`` as its engine, or a kit cell whose Liberty has an
``ff`` group, is characterised by ``kuriv/char/seq.py``; combinational cells do not import it, so their
keys do not hold it. Each run brings the cell into its state by a sequence from an operating point
with the clear held: the clear released (side ``reset``), or a rising clock edge that stores the level
(side ``clocked``), then the clock and the data set, each move held ``step_ns``. The measured edges
follow a further ``step_ns`` later.

* Clock-to-Q and Q_N (``rising_edge``, ``non_unate``) and the clear (``clear`` on Q, ``preset`` on
  Q_N) on the cell's own slew and load grid, from the slowest side state at the middle of the grid.
* Setup and hold (``setup_rising``, ``hold_rising``) of D rising and falling, recovery and removal
  (``recovery_rising``, ``removal_rising``) of the clear, on the grid of the kit's ``CONSTRAINT_4x4``
  (constrained pin slew by clock slew), at the grid's lightest load; the minimum pulse widths of the
  clock high and low and of the clear low on the kit's ``mpw_CONSTRAINT_4x4`` slews.
* Each constraint is the least gap, 50 % to 50 %, at which the cell works: every storage node ends
  at the level that the order of events stores, Q ends there too, and the delays of Q and of each
  storage node lie within 10 % of their delays at the working end of the bracket (early data, a late
  hold, a long pulse). The storage node of ``sg13g2_dfrbp_1`` is the slave latch's node ``net5`` of
  the extracted netlist, which Q and Q_N buffer. Those of ``kuriv_tmrdfrtp_1`` are the three copies'
  outputs ``e1``, ``e2`` and ``e3``, so that a constraint holds only when every copy captures in time,
  not only the two that outvote the third. Removal, where Q stands, works while Q strays less than 10 % of the swing. The gap is found
  by bisection in 12 steps, after checking that the low end of the bracket fails and the high end
  works; either check failing fails the cell. The slowest side state is the one of the greatest
  constraint at the middle of the grid.
* A pulse narrower than its own ramps never reaches the rail, so the width stated is at least the
  0 to 100 % ramp; the fragment keeps the edge found beside it (``edges_ns``).
* Leakage per state after a 100 us hold, since the nodes inside a stack charge through leakage alone
  (after 6 ns a state drew up to 11 nA against 0.59 nA at its operating point).
* Settling as for combinational cells: the least hold of the entry moves after which the picked
  delay cases lie within 1 % or 0.5 ps of their delays after 30 ns (1 ns for ``sg13g2_dfrbp_1``), and
  the longest time for an output to come within 10 % of its rail (2.69 ns).

The fragment has ``ff`` (``clocked_on``, ``next_state``, ``clear``), and the join writes ``function :
"IQ"`` and ``"IQN"`` and the ``ff (IQ,IQN)`` group as the kit does. Internal power is written on the
outputs, from the clock and from the clear, and on each input for its own moves where no output
moves (``passive`` tables over the slew: D when CLK and when !CLK, CLK with D at the stored level,
RESET_B with 0 stored), as the kit writes them; the kit's further whens of the clock pin over D, Q and
RESET_B are not split.

The table holds ``sg13g2_dfrbp_1`` at the kit's typical corner beside the kit's typical Liberty, at
the first grid point (18.6 ps slews, 1 fF load for the delays). The first column is the committed
fragment, ``kuriv.char cell sg13g2_dfrbp_1 --kit -j 4`` (2022 runs, 1528 s on four workers; the
fragment of commit 2ead3e9). "Bare capture" is the same search with the push-out and the stray
left out (works while the level is stored and Q ends right with no stray past half), from a scratch
run on the same netlist:

.. list-table::
   :header-rows: 1

   * - entry
     - kuriv.char, ps
     - bare capture, ps
     - kit, ps
   * - CLK to Q rise / fall
     - 158.8 / 158.4
     -
     - 189.9 / 172.3
   * - CLK to Q_N rise / fall
     - 126.2 / 121.8
     -
     - 134.4 / 146.1
   * - RESET_B to Q fall, to Q_N rise
     - 240.3, 209.1
     -
     - 242.1, 204.6
   * - setup D rise / fall
     - 175.5 / 152.3
     - 114.6 / 120.6
     - 112.5 / 114.9
   * - hold D rise / fall
     - -16.9 / -30.7
     - -84.8 / -85.2
     - -56.2 / -31.8
   * - recovery, removal
     - 182.1, -115.0
     - 115.7, -115.5
     - 119.8, -102.7
   * - pulse CLK high / low, RESET_B low
     - 102.1 / 172.6, 124.0
     - 99.9 / 135.5, 107.5
     - 111.8 / 131.1, 111.8

Over the whole tables, delays and slews lie 1.5 % from the kit's at the median (from -17 % at the
fastest clock to +3 %). ``signoff run signoff/kitref.toml`` on that fragment passes ``liberty``,
``reference`` (4.2 % over 8710 entries of the six cells), ``logic`` and ``arcs`` (all 45 items of
``sg13g2_dfrbp_1``: each constraint works just past its entry and is disturbed 30 % short of it),
and gives ``kit_median_error_typ_constraints_pct`` 21.2 % against the goal of 15 %. The kit's setup,
recovery and pulse widths sit at the bare capture edge, its holds between that and ours, and its
pulse widths at slow slews at 0.99 of the ramp.

The definition is not the whole difference. The median errors over the 108 constraint entries are
below for the committed fragment, for that of commit 5f551f4, which judged the push-out at Q alone,
and for two scratch runs at 5f551f4 with the criterion changed in a copy of the search (2400 runs
each in about 1520 s on four workers):

.. list-table::
   :header-rows: 1

   * - criterion
     - median
     - setup rise / fall
     - hold rise / fall
     - recovery
     - removal
   * - push-out 10 % at Q and net5 (committed)
     - 21.2 %
     - 39.5 / 23.2 %
     - 20.3 / 8.6 %
     - 28.2 %
     - 16.3 %
   * - push-out 10 % at Q alone
     - 20.7 %
     - 35.0 / 22.7 %
     - 19.8 / 11.5 %
     - 24.0 %
     - 16.6 %
   * - push-out 30 %
     - 17.4 %
     - 22.1 / 14.4 %
     - 25.2 / 32.9 %
     - 14.0 %
     - 16.6 %
   * - bare capture
     - 16.1 %
     - 20.2 / 11.1 %
     - 34.7 / 43.3 %
     - 10.4 %
     - 16.6 %

The error grows with the constrained pin's slew. At 18.6 ps the bare capture edges of setup and
recovery lie within 6 ps of the kit's, and at 2.5074 ns they lie 47 to 83 ps after them, while the
removal lies 67 ps before the kit's. At the kit's own setup of 307.0 ps (D rising, both slews 2.5074 ns), the
extracted flip-flop, driven by the straight ramps that the Liberty's 20 to 80 % thresholds describe,
stores the old level. It stores the new one from 389.6 ps on, with clock-to-Q at 666 ps against
507 ps with early data. The kit's recovery of 374.8 ps and its setup of D falling, 336.5 ps, fail
alike. The kit's tables at slow slews therefore come from another input waveform or another netlist
than the one that ``signoff extract`` writes. The goal stays, on ``signoff/pending``.

Results
-------

``make lib JOBS=8`` characterised every cell afresh after the split of arcs, in 41.9 minutes on eight
workers (kuriv_pgn_1 33 s, kuriv_cla1_4 570 s and kuriv_cla2f_4 1772 s for both corners, the kit
cells 89 s). They gave, per corner, the timing groups (arcs), the runs and the seconds of simulation:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - arcs
     - runs
     - seconds
     - ``hold_ns``
     - ``window_ns``
     - ``step_ns``
   * - kuriv_pgn_1
     - typ
     - 12
     - 425
     - 16.9
     - 1
     - 2.93
     - 7
   * - kuriv_cla1_4
     - typ
     - 169
     - 14125
     - 287.3
     - 4
     - 4.29
     - 20
   * - kuriv_cla2f_4
     - typ
     - 183
     - 14691
     - 827.9
     - 2
     - 3.13
     - 10
   * - kuriv_pgn_1
     - slow
     - 12
     - 395
     - 15.4
     - 6
     - 4.43
     - 7
   * - kuriv_cla1_4
     - slow
     - 169
     - 13576
     - 274.9
     - 10
     - 18.14
     - 20
   * - kuriv_cla2f_4
     - slow
     - 183
     - 15276
     - 917.1
     - 8
     - 8.86
     - 10
   * - sg13g2_inv_1
     - kit typ
     - 1
     - 1005
     - 8.1
     - 1
     - 3.06
     - 6
   * - sg13g2_nand2_1
     - kit typ
     - 2
     - 1618
     - 13.6
     - 1
     - 3.72
     - 6
   * - sg13g2_nor2_1
     - kit typ
     - 2
     - 2195
     - 16.4
     - 2
     - 5.11
     - 6
   * - sg13g2_xor2_1
     - kit typ
     - 4
     - 1854
     - 25.5
     - 2
     - 5.00
     - 6
   * - sg13g2_a21oi_1
     - kit typ
     - 3
     - 3270
     - 23.0
     - 2
     - 5.13
     - 6

The fragments committed now were made by ``make lib JOBS=8`` with the power groups (*Arcs*), in 64
minutes on eight workers on the same machine (kuriv_pgn_1 42 s, kuriv_cla1_4 865 s, kuriv_cla2f_4
2675 s, the kit cells 86 s), with the same runs and arcs as above but for kuriv_cla2f_4: 223 power
groups beside its 183 timing groups, and 15591 and 16136 runs at typ and slow against 14691 and
15276, the 900 more for the power groups' median states. kuriv_pgn_1 and kuriv_cla1_4 have one power group for each timing group. The same
runs took about half as long again as at d88e33a (kuriv_cla1_4 428.9 s against 287.3 s of simulation
at typ), which no change to the runs explains.

The fragment and library modules changed for clocked cells at commit 7fb5d07, so every fragment was
made again by ``make lib JOBS=7``, beside another characterisation on four workers: 73 minutes
(kuriv_pgn_1 42 s, kuriv_cla1_4 897 s, kuriv_cla2f_4 3199 s, kuriv_maj3_1 33 s, the kit cells 125 s).
Only the keys changed: the joined Liberty files came out byte for byte as before.

kuriv_maj3_1 came before that, and its registration left the other fragments current. ``make lib JOBS=2``
characterised it alone in 39 s: 5 timing groups at each corner, 538 runs (20.5 s of simulation) at
typ and 488 (18.2 s) at slow, a ``window_ns`` of 0.96 and 1.51 ns. Its fragments record no settled
hold, since its stack nodes creep past every hold up to 30 ns (*kuriv_maj3_1*, Stack nodes); its
``step_ns`` of 4 ns covers its window.

Before the split kuriv_pgn_1 had 12 arcs, and kuriv_cla1_4 and kuriv_cla2f_4 had 44 each; the split
leaves kuriv_pgn_1 as it was and gives kuriv_cla1_4 169 and kuriv_cla2f_4 183. A CLA cell's runs grew
about fivefold (2747 and 3122 at typ before): 4590 are the probe, and most of the rest are the tables
of every state that a part holds. Each Liberty file is 1.3 MB, most of it the tables of the CLA cells'
timing groups.

The longest hold to settle is that of kuriv_cla1_4 at slow: the ``delay_vectors`` edge tp_C1, C0
rising after it has fallen with every P high, which needs the falling carry to have passed (10 ns at
10 fF). Its step is set by its window, C4 falling at 60 fF and the slowest slew (18.1 ns), a tenth
under its 20 ns step. kuriv_cla2f_4 settles within 8.9 ns at slow, so its step is 10 ns, half of
kuriv_cla1_4's. The kit cells keep signoff's 6 ns. A
kuriv_cla2f_4 run costs about three times a kuriv_cla1_4 run: it has 54 devices against 24, and its
extracted netlist carries the coupling of three tracks that run the cell's length.

``signoff run signoff/kuriv.toml`` on the working tree that became the commit of the split (eight
cores) passes ``liberty`` for the three cells at both corners, and ``arcs`` passes all its 3456 items
with the default draw of side states; with the review's draw, ``--only arcs --seed 20261222``, it
passes all 3455. With the power groups (commit ddf88a4), ``--only arcs --seed 20261222`` and
``--seed 20261230`` each pass all 3455 items (1022 and 1037 s, side by side on four cores each, on
clean clones). With kuriv_maj3_1 (the working tree of commit 36eee31), ``--only arcs`` on four cores
passes all 3512 items in 561 s. ``signoff run signoff/kitref.toml`` gives a median error of 4.5 % against
the kit's tables (``kit_median_error_typ_extracted_pct``) and passes ``liberty``, ``reference``,
``logic`` and ``arcs``.

``make lib-repro`` reproduces both fragments of kuriv_pgn_1 within 1 % in ``.ci/run``.
``tests/test_settling.py`` holds one settled hold, that of the ``delay_vectors`` edge tp_C1 of
kuriv_cla1_4 at slow, to a second simulation measured with ngspice's own ``meas``: the delay after a
10 ns hold lies within 1 % of the delay from the operating point, and after 8 ns it does not.
There is no second simulation of ``window_ns``.

A second simulation, written apart from the characteriser and measured with ngspice's own ``meas``
and ``op``, gives the rise capacitance of A, the leakage with both inputs high and the energy of G
rising from A of kuriv_pgn_1 within 3, 1 and 5 %, and the energy of C1 rising from NB1 of kuriv_cla1_4
from the state that its fragment names as the median within 5 % (``tests/test_char_figures.py``). The slope of the
fall delay of an inverter over load lies within 3 % of 0.69 R C with R = 3/4 VDD / Idsat
(``tests/test_char.py``).

Cost
----

The specification gives CI 60 minutes on two cores. CI characterises only kuriv_pgn_1; the rest of its
time is signoff's. The parts of ``make test`` as ``.ci/run`` prints them, on clean clones of commit
d88e33a (the split of arcs) with an empty HOME, one held to two cores (``taskset -c 0,1``) and one to
the other six, run side by side:

.. list-table::
   :header-rows: 1

   * - part
     - two cores, s
     - six cores, s
   * - set-up (virtual environment)
     - 23
     - 25
   * - build (layout, compare, benches)
     - 6
     - 5
   * - extraction
     - 7
     - 5
   * - key check
     - 13
     - 13
   * - reproduced cell (kuriv_pgn_1, both corners)
     - 43
     - 26
   * - join and Verilog
     - 5
     - 6
   * - block
     - 54
     - 57
   * - pytest
     - 64
     - 61
   * - signoff (both configurations)
     - 1339
     - 613
   * - total
     - 1554
     - 811

The split of arcs costs CI nothing: ``arcs`` took 1179 s on two cores with 3456 items, where the
two-core clean-clone run at commit 2beef10, before the split, took 1739 s for its ``arcs`` with 1140
items, 1907 s for signoff and 2191 s in all (the figures that ``project:ci:ten-cells`` records; that
run's log is not kept). Why the check took less time with four times as many timing groups was not
studied; its transient runs per cell are in the table below. The split's cost is the developer's: ``make lib`` takes 41.9 minutes on eight workers against about 11.5 before (*Results*),
and each Liberty file grew from 0.40 to 1.3 MB.

signoff runs its checks side by side, so their seconds overlap. In the two-core run at commit d88e33a
the checks of ``signoff/kuriv.toml`` took: ``arcs`` 1179 s, ``spec`` 568 s, ``logic`` 215 s,
``faults`` 153 s, ``routed`` 135 s, ``abutment`` 126 s and ``drc`` 41 s, and every other check 8 s
or less; ``signoff/kitref.toml`` took about 11 s. The share of each cell and corner in ``arcs``, from
the times between each deck's writing and its log's last line in that run (decks overlap, so these
are shares, not core-seconds), with the seconds of the check that they give and signoff's transient
runs:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - timing groups
     - ``arcs`` share
     - ``arcs``, s
     - runs
   * - kuriv_pgn_1
     - typ
     - 12
     - 5.7 %
     - 67
     - 47
   * - kuriv_pgn_1
     - slow
     - 12
     - 7.3 %
     - 86
     - 48
   * - kuriv_cla1_4
     - typ
     - 169
     - 11.6 %
     - 137
     - 1008
   * - kuriv_cla1_4
     - slow
     - 169
     - 24.2 %
     - 286
     - 1041
   * - kuriv_cla2f_4
     - typ
     - 183
     - 22.2 %
     - 262
     - 1046
   * - kuriv_cla2f_4
     - slow
     - 183
     - 28.9 %
     - 341
     - 1202
   * - kuriv_maj3_1 (at ec2dcaf)
     - typ
     - 5
     - 3.9 %
     - 69
     - 31
   * - kuriv_maj3_1 (at ec2dcaf)
     - slow
     - 5
     - 0.1 %
     - 2
     - 31

The kuriv_maj3_1 rows come from the two-core clean-clone run of commit ec2dcaf, alone on the machine,
which took 2513 s (exit 0): set-up 28 s, build 10, extraction 9, key check 22, reproduced cell 55,
join and Verilog 9, block 75, pytest 248 and signoff 2057 (``arcs`` 1785 s with 3512 items, ``spec``
1783, ``logic`` 296, ``faults`` 234; kitref's ``arcs`` 35 s with the kit flip-flop). By the same
method the other cells took 4.0 and 5.7 % (kuriv_pgn_1), 11.2 and 10.3 % (kuriv_cla1_4), and 28.2
and 36.5 % (kuriv_cla2f_4) at typ and slow. kuriv_maj3_1's typical deck ran for 166 s beside the
benches of ``spec`` and its slow deck for 2 s alone, so for a cell this small the method measures
the contention more than the cell.

The tables of commit 720f115, before the step of kuriv_cla2f_4 was halved and before the split, gave
CI 1893 s on two cores (``arcs`` 1438 s, 70 % of it kuriv_cla2f_4) and 791 s on eight.

The ``cold_margin`` bench (*Cold margin*) came at commit 354da68. It runs at the slow corner only, at
-40, 27 and 125 C, each run one ngspice process of 216 transients (427 s of CPU for the three in
``signoff sim``). In the two-core clean-clone run of that commit, CI took 1793 s (exit 0): signoff
1539 s, its ``spec`` 1340 s against 568 s at d88e33a, and ``arcs`` 1257 s, the two now side by side
for most of the run. pytest took 100 s against 64 s, most of the growth in the bench's tests, which
now keep their case list between calls (8 s for ``tests/test_cold.py`` alone on eight cores). On six
cores the same commit took 880 s.

Each bench, run alone by ``signoff sim`` as one ngspice process at commit 720f115 (one core, beside
the two-core run), and the same decks at commit 88af388:

.. list-table::
   :header-rows: 1

   * - bench
     - typ, s
     - slow, s
     - typ at 88af388, s
     - slow at 88af388, s
   * - ``static``
     - 124
     - 96
     - 107
     - 84
   * - ``adder512``
     - 45
     - 74
     - 191
     - 284
   * - ``delay_vectors``
     - 57
     - 61
     - 65
     - 69

At commit 64c6206 ``adder512`` holds the kit adder too and gives each adder its own supply
(*Kit comparison*), and ``delay_vectors`` gives each its own supply and carry-in source. Four ``signoff
sim`` runs side by side on eight cores, with the test suite running beside them, took: ``adder512``
195 s at typ and 266 s at slow, ``delay_vectors`` 102 s at typ and 104 s at slow; ``static``, run next
as two side by side, 218 s at typ and 206 s at slow. Adding the kit adder to the sweep costs more
than the kit adder alone: scratch runs of the typical deck took 33 s with the kit adder alone and
94 s with the two kuriv adders alone, against 195 s for all three.

``adder512`` was the slowest bench. It now runs its 512 vectors as one dc sweep of the vector number,
in which each point starts from the last one's solution: 91 Newton iterations a point against 265 for
an operating point from zero (slow corner), and the same levels to within 3 pV at every vector and
output. What it judges is unchanged. ``static`` is now the slowest. Its one transient lasts as long
as kuriv_cla1_4's walk (1458 moves of 20 ns), and kuriv_cla2f_4 stays in the circuit through all of
it, although its own walk ends halfway since its step was halved; a deck holds one circuit, so the two
walks cannot be given transients of their own without a bench per cell, and the locked rows read one
``static`` bench. The typical run grew by about a sixth, within what the two runs beside it explain.

Projection
^^^^^^^^^^

signoff's ``arcs`` sets CI's time. Ten cells at 27 C, from the two-core run at commit d88e33a, with
kuriv_cla1f_4 and kuriv_cla2_4 costed as kuriv_cla2f_4 (603 s), kuriv_sum4_1, kuriv_maj3_1,
kuriv_maj3_2 and kuriv_tfilt_1 each as kuriv_pgn_1 (153 s), and kuriv_tmrdfrtp_1 as three times
kuriv_pgn_1 for its constraints: ``arcs`` about 3460 s and ``logic`` about 540 s on two cores; the
benches, which hold every CLA cell, double to about 1100 s, ``cold_margin`` (about 470 s of CPU for
two cells) doubles too, and ``seu``, ``ring`` and the filter's bench add perhaps 300 s. With the
checks overlapping as they do today, signoff would take about 66 minutes and CI about 70 on two
cores: over the 60. The temperature files add one configuration per temperature
whose ``arcs`` re-simulates every table at each of its corners: nine more corners at about 2000 s
each, some five hours on two cores. Neither fits; both are on ``signoff/pending``
(``project:ci:ten-cells`` and ``project:view:lib-temps``) with these figures.
