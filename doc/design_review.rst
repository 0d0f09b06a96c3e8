Design review
=============

The table below holds every fault found in the review of the plan (rows O1 to B5 and, from its second
round, R1 to R4, and from its third, T1 to T5), in a second reading of the plan and the specification before anything was
simulated (rows S1 to S5, all of which held for the plan as written), by a random fault draw on
the first cells (rows F1 and F2), in the work on characterisation (rows C1 to C7), in drawing
kuriv_cla2f_4 (rows D1 to D3), and in a trial of the library as a new user takes it at commit 88af388
(rows V1 to V8), and in a second draw of signoff's sample of side states at that commit (rows A1 to
A3, ``signoff run signoff/kuriv.toml --only arcs --seed 20261222``), and in a fourth review at commit
17d1c97 (rows U1 to U10), and in a reading of the documents at commit 645ada6 (row W1). Each row
names the test or sign-off check that shows its fix or, for a part that is not built yet, the row of
``signoff/pending`` that holds it. Severity is high where a faulty cell or block could pass sign-off,
medium where a figure or a check would be wrong, and low where only run time or the order of work
suffers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - O1
     - C0 of CLA-II sits on a pass-transistor terminal. It takes 10.8 fF a swing with P high and
       1.1 fF with P low at tt 27 C, so no single Liberty capacitance fits.
     - high
     - C0 is buffered by an inverter pair in cla2_4 and cla2f_4. Every input pin is a gate.
     - ``tests/test_cells.py::test_every_input_pin_is_a_gate`` on the cells drawn, kuriv_cla2f_4
       among them. Pending ``project:cell:kuriv_cla2_4``.
   * - O2
     - No kuriv Liberty exists at the shuttle block's corners, so hold timing of the TMR chain has
       nothing to read.
     - high
     - ``make lib-temps`` adds the kit's block corners, judged by ``signoff/kuriv-temps.toml``.
     - Not built. Pending ``project:view:lib-temps``.
   * - O3
     - CLA-I's weak high into an inverter of Wp/Wn 1.0 leaves the output at 0.77 V 6.1 ns after the
       edge at ss 1.08 V 27 C, so ``logic`` fails at the slow corner.
     - high
     - Each stage of kuriv_cla1_4 ends in a restoring inverter (PMOS 0.30 um, NMOS 0.66 um) with a
       PMOS level restorer, chosen by the study in *Restoring stage of kuriv_cla1_4*.
     - Signoff ``logic`` of kuriv_cla1_4 at typ and slow. ``make study-restoring``. The
       ``cold_margin`` bench reports both cells (*Cold margin*); pending
       ``kuriv:spec:cla1_4_cold_margin``.
   * - O4
     - Pins on x = 0.48k meet the block flow's 0.42 um Metal2 tracks only every 3.36 um.
     - medium
     - Pins on x = 0.48k span two 0.42 um y-tracks, the block takes its tracks from the technology
       LEF, and cells use Metal1 only.
     - ``tests/test_layoutfacts.py::test_frame_past_limit_fails`` (cases ``pin_off_track`` and
       ``pin_one_track``) and ``tests/test_layoutfacts.py::test_built_cell_keeps_template``.
       ``tests/test_magic.py::test_built_lefs_carry_metal1_only``. Signoff ``routed`` on the block of
       ``make block``, whose tracks follow the technology LEF (``block/make_tracks.tcl``).
   * - O5
     - Tcl regenerated in place before sign-off makes ``rebuilt`` compare a file with itself, and a
       stale generator lands.
     - high
     - Everything is built under build/, ``make views`` copies it out, and ``[[rebuilt]]`` compares
       committed with built.
     - Signoff ``rebuilt`` on ``cells/*/*.tcl``, ``lef/*.lef`` and ``verilog/*.v``. Signoff
       ``faults`` with ``tests/faults/stale_tcl.patch``.
   * - L1
     - A weak high creeps with the time the carry was high (0.41 V at 1 ns, 0.79 V at DC, ss -40 C),
       so arcs start from different levels.
     - medium
     - Each CLA cell states ``step_ns`` (20 ns for kuriv_cla1_4) and every vector is held that long.
       The start state of arcs is set by S2.
     - Signoff ``logic`` and ``arcs`` of kuriv_cla1_4 at typ and slow, on the Liberty of ``make lib``,
       whose entry paths hold each vector ``step_ns`` before the edge.
   * - L2
     - The -40, 125 and 150 C files were in no configuration, and a measure that never crossed gave
       a clipped table entry.
     - high
     - A second configuration runs on every landing. A measure that does not cross fails the cell.
     - ``tests/test_char.py::test_stage_that_never_rises_fails`` and
       ``test_output_that_never_crosses_fails``. The temperature files are pending
       ``project:view:lib-temps``.
   * - L3
     - In propagate mode C4 = C0, so a ring of slices is a latch, and free-running rings pull on
       each other.
     - high
     - Each ring is closed through a kit NAND2 with its own enable, and one ring runs at a time.
     - Not built. Pending ``project:bench:ring``, ``project:block:core`` and
       ``kuriv:spec:ring_*_vs_liberty``.
   * - L4
     - Critical-charge bisection on a node that cannot flip returns its own ceiling.
     - high
     - The strike comes in the holding phase against the stored value and is judged at the struck
       copy's node. Both ends of the bracket are checked.
     - Not built. Pending ``project:bench:seu`` and ``kuriv:spec:tmr_qcrit_min``.
   * - L5
     - TMR setup judged at Q is the median copy's, so at the limit one copy has missed.
     - high
     - A constraint is met only when all three copies capture, judged at each copy's node. Strikes
       follow a capture and a reset release.
     - ``tests/test_char_seq.py``: on three behavioural copies whose masters take 50, 50 and 150 ps,
       the setup is the slow copy's, in either order of the nodes, and judged at Q alone it is the fast
       copies'. The cell and the strikes are pending (``project:cell:kuriv_tmrdfrtp_1``,
       ``project:bench:seu``, ``kuriv:spec:tmr_q_upsets``).
   * - B1
     - Characterisation at one process a point takes about 2.6 h on 2 cores.
     - low
     - One ngspice process serves 24 runs, a transition is simulated once for every output and arc
       that it drives, and run counts and seconds are logged in each fragment. CI characterises only
       kuriv_pgn_1 (see T2).
     - Characterisation seconds in the *Characterisation* chapter of the reference manual, section
       *Cost*.
   * - B2
     - adder512 as a transient takes 40 to 80 CPU-minutes, and serial SEU bisection about 5 min a
       corner.
     - low
     - adder512 runs as 512 operating points in one process, now one dc sweep of the vector number,
       each point starting from the last one's solution. SEU bisection starts from a hand bracket with
       a fixed count.
     - ``adder512`` in ``signoff run``; its seconds per corner in the *Characterisation* chapter,
       section *Cost*. ``tests/test_decks.py::test_adder512_sources_decode_the_vector_number_into_its_bits``.
       SEU pending ``project:bench:seu``.
   * - B3
     - Eight more corners at full characterisation take hours and would be rebuilt by CI.
     - low
     - They are committed under lib/temps/, built by resumable per-cell targets and judged on every
       landing by re-simulation.
     - Not built. Pending ``project:view:lib-temps`` and ``project:fault:stale_temperature_lib``.
   * - B4
     - One library per corner re-characterises every cell after any edit.
     - low
     - Per-cell, per-corner fragments are remade only when their key changes (see T1).
     - ``tests/test_char_keys.py::test_touching_one_netlist_makes_that_cell_alone_stale``.
   * - B5
     - Signing off the shuttle block on every landing takes over 60 min on 2 cores.
     - low
     - CI signs off the padless core through ``routed``. The shuttle joins CI once its time fits.
     - Not built. Pending ``project:block:core`` and ``project:block:shuttle``.
   * - R1
     - X4 of cla1_4 stands at 0.749 or 1.364 V by entry path. C0 rise to C4 rise takes 372 or
       486 ps at typ and 552 or 796 ps at slow, and static current is 1.97 uA or 0.38 nA.
     - high
     - Every entry path is judged. A stage that depends on the path is characterised from its
       slowest entry.
     - The level restorer holds every chain node at VDD, so X4 and tp_C1 no longer depend on the
       path (paths deck of ``make study-restoring``). ``static`` in ``signoff run`` enters every
       legal state from every neighbour. ``make lib`` enters each arc's slowest side state by every
       legal move, and signoff ``arcs`` re-simulates them.
   * - R2
     - A low switching point on CLA-I's pin driver moved tp_C1 from 407 to 1219 ps at typ for
       11 mV of cold margin.
     - medium
     - A low switching point in CLA-I gets a driver of its own behind it. The plan's 0.43 V is
       corrected to 468.5 mV.
     - ``make study-restoring`` at commit c89f6c0 draws a low switching point with a driver of its own
       (``driver_lowvm``): tp_C1 822 ps against 576 ps without the low point at typ, reported in
       *Restoring stage of kuriv_cla1_4*.
   * - R3
     - At ss -40 C, C0 fall to C4 fall takes 25.0 ns at 10 fF against ``step_ns = 20``.
     - medium
     - ``step_ns`` is set per cell in each configuration from the slowest settling at the largest
       table load, with a margin.
     - Settling figures of ``make study-restoring`` at commit c89f6c0 (19.4 ns for the chosen stage at ss -40 C).
       Pending ``project:study:step-ns-cold`` and ``project:view:lib-temps``.
   * - R4
     - tp_wc and adder512 need a sum block, and kuriv_sum4_1 comes after the first cells.
     - low
     - The kit's ``sg13g2_xor2_1`` stands in as the sum block until kuriv_sum4_1 exists.
     - ``delay_vectors`` and ``adder512`` in ``signoff run``, each saying so in a comment.
       Pending ``project:stand-in:sum-block``.
   * - T1
     - A key of hand-listed inputs lets a stale Liberty pass: a refitted ``sg13g2_moslv_parm.lib`` or a
       recompiled ``.osdi`` leaves every key equal, and the old fragments are joined.
     - high
     - The key hashes every file that the characterisation read (the model chain in every section,
       the ``.spiceinit`` and each ``.osdi``, the netlist), every kuriv module imported, ngspice's and
       the packages' versions (pinned in ``constraints.txt``), the corner and the cell's description.
     - ``tests/test_char_keys.py``: a netlist byte, a file deep in a copied model tree, an ``.osdi``, a
       kuriv module, a package version, ngspice's version and ``step_ns`` each change the key and are
       named. Signoff ``faults`` with ``tests/faults/char_threshold.patch``.
   * - T2
     - A changed key on the CI machine turns a landing into a full characterisation past 120 minutes.
     - medium
     - CI runs ``make lib-check`` and never characterises the library. kuriv_pgn_1 is characterised
       again in full and held to its fragments within 1 %. ``make lib-release`` characterises every
       cell from nothing.
     - ``make test`` (its ``key check`` and ``reproduced cell`` parts). ``tests/test_char_keys.py``
       (a bad fragment fails with its path, 1 % either way).
   * - T3
     - A 75-minute budget loosened the specification's 60, and no cost projection existed.
     - medium
     - The budget is 60 minutes on two cores. The *Characterisation* chapter keeps a cost table
       projected to ten cells and the temperature files.
     - The *Cost* section of the *Characterisation* chapter, with its runs. Pending
       ``project:ci:ten-cells``, the projection that misses it.
   * - T4
     - ``step_ns`` set from output settling alone does not bound the start level of a weak-high node,
       and a shorter step can pass a ratio by the hold, not the cell.
     - high
     - Each fragment records the least hold after which each kept path and each ``delay_vectors``
       edge (at the CLA cell's pins) lies within 1 % or 0.5 ps of the same edge from the operating
       point, and the longest output settling. ``step_ns`` is the larger at the slower corner with a
       tenth more.
     - ``tests/test_settling.py::test_each_configurations_step_covers_the_recorded_settling``. The
       *Settling and step time* section of the *Characterisation* chapter.
   * - T5
     - A crossing-time row at -40 C can void or clip the binding cold-margin rows.
     - medium
     - The crossing window is taken from ss -40 C settling, a node that has not crossed prints
       ``crossed = 0`` and its level, and margin lines never depend on the crossing measure.
     - ``tests/test_cold.py`` (a node that never crosses); the ``cold_margin`` bench at -40, 27 and
       125 C (*Cold margin*).
   * - S1
     - The shuttle block is not timed at ss 1.08 V -40 C, where the carry is slowest, so wrong sums
       can pass every timing check.
     - high
     - A setup check at ss 1.08 V -40 C uses kuriv's slow -40 C Liberty and the kit cells' slow
       file with a stated derate.
     - Not built. Pending ``project:block:shuttle-cold-setup``.
   * - S2
     - One step time sets both the cold margin and the start of the arcs. C0 rise to C4 rise takes
       282.9 ps after a 29 ns hold and 376.3 ps after 1 us (ss -40 C).
     - medium
     - The cold margin is taken at a fixed 3 ns (``cold_margin.<cell>_margin_3ns_mv``).
       Maximum-delay arcs and their re-simulation start from the settled state.
     - ``make study-creep``, reported in *Weak high creep of the kuriv_cla1_4 carry chain*. ``make lib``
       starts every arc from the operating point or from an entry held ``step_ns``. The
       ``cold_margin`` bench reads each node 3 ns after the edge; pending
       ``kuriv:spec:cla1_4_cold_margin``.
   * - S3
     - A setup time found by capture alone sits at the edge of metastability, where clock-to-Q is
       late.
     - high
     - A limit of kuriv_tmrdfrtp_1 holds only while clock-to-Q and each copy's output stay within
       10% of their early-data values (``tmr_clkq_at_setup``, max 1.10).
     - ``kuriv.tmrsetup`` and ``tests/test_tmrsetup.py``. A scratch run at typ on the first hand
       schematic (a clock pair per copy) and its own characterisation gave 1.099. The cell is pending
       (``kuriv:spec:tmr_clkq_at_setup``, ``project:cell:kuriv_tmrdfrtp_1``).
   * - S4
     - With every P high the bypass of cla2f_4 is on. P1..P3 high with bit 4 killed, or bit 1 moving
       from N to G with P2..P4 high, charges a node through three pass devices instead.
     - high
     - The cold margin covers every chain node and every legal state and transition that drives it
       high, bypass on and off. The row holds the smallest.
     - The ``cold_margin`` bench: 284 cases per cell. The least of kuriv_cla2f_4 at -40 C is bit 1
       moving from propagate into generate with the bypass on before it (-42.0 mV). Pending
       ``kuriv:spec:cla1_4_cold_margin`` and ``kuriv:spec:cla2f_4_cold_margin``.
   * - S5
     - A kuriv_tfilt_1 that passes a 200 ps glitch still passes logic, arcs and LVS.
     - high
     - The description and datasheet state the rejected pulse width. Pulses of that width, both
       polarities, run at every corner (``tfilt_rejects_glitch``, max 0).
     - Not built. Pending ``kuriv:spec:tfilt_rejects_glitch`` and ``project:cell:kuriv_tfilt_1``.
   * - F1
     - A PMOS of kuriv_pgn_1 drawn 5 nm narrow (0.635 against 0.64 um) passes, because signoff's LVS
       allows 1%.
     - medium
     - Every drawn device's W and L must equal the hand schematic's on the 5 nm grid.
     - ``tests/test_devices.py`` (built cells, and cases 5 nm past each size).
   * - F2
     - A gate column of kuriv_pgn_1 moved 5 nm off its 0.48 um grid passes.
     - low
     - The layout read-back checks every gate and contact column centre against x = 0.48 (i + 1).
     - ``tests/test_layoutfacts.py::test_frame_past_limit_fails`` (column cases 5 nm off).
   * - C1
     - Signoff's sample of side states leaves out the slowest one of three kuriv_cla1_4 items: G2 to
       C2 falling at typ (C0 low, bit 1 propagating) and G1 to C1 falling at slow, delay and slew
       (bits 2 to 4 propagating). The tables hold those states and lie 10.2, 12.8 and 5.0 % over the
       sample's slowest (``signoff run`` in ``.ci/run`` at ba8deb9, the same at 364179a).
     - medium
     - Arcs are split by ``when`` into parts whose states lie within 4 % of each other (A1), so that
       any sample of a part meets its slowest state; the 'tool:' rows are gone.
     - Signoff ``arcs`` with the default draw and with seed 20261222.
   * - C2
     - Kit cells on the kit's seven by seven index miss signoff's between-point check by up to
       10.3 % (``sg13g2_nor2_1`` falling at 951.9 ps and 12.2 fF, in the first ``signoff run
       signoff/kitref.toml``, on the characteriser of commit 1df4e4f before index points were added).
     - medium
     - The middle of every grid cell of a kit cell is simulated, and index points join where it lies
       off the table.
     - Signoff ``arcs`` of ``signoff/kitref.toml``.
   * - C3
     - Magic's LEF carries GatPoly in the PORTs and OBS of both cells, which the kit's LEF never does.
     - medium
     - ``kuriv.magic`` drops GatPoly shapes from the LEF and fails on a PORT left with none.
     - ``tests/test_magic.py`` (``test_lef_keeps_metal_only``, ``test_lef_port_of_poly_alone_fails``
       and ``test_built_lefs_carry_metal1_only``).
   * - C4
     - kuriv_pgn_1 on Metal1 and GatPoly takes 22 sites against an aim of 20.
     - low
     - None found: a maze search of the 19-column orders found no route without a second metal.
     - Pending ``project:layout:kuriv_pgn_1-width``.
   * - C5
     - Signoff's sample of side states leaves out the slowest one of six kuriv_cla2f_4 items: GB2 to
       C2, GB3 to C3 and GB4 to C4 rising at typ and GB1 to C1 rising at slow, where the bypass is on
       with C0 low when the edge starts, and GB3 to C3 falling and N3 to C3 rising at slow. The tables
       hold those paths and lie 8.9 to 47.6 % over the sample's slowest (``signoff run`` at 31d0d5d).
     - medium
     - As C1: the bypass-on states have parts of their own (A1); the 'tool:' rows are gone.
     - Signoff ``arcs`` with the default draw and with seed 20261222.
   * - C6
     - The characteriser picks an arc's slowest side state at the middle of its grid only. For P1 to
       C3 of kuriv_cla2f_4 with C0 high, rising, a state with bit 4 killed is slower at 640.8 ps and
       6 fF: signoff finds 1424 ps against the table's 1293 ps (``signoff run`` at 31d0d5d).
     - high
     - Every state of a part is simulated at every grid point, states that agree within 0.5 % at the
       five probe points once, and each table holds the slowest delay and the greatest slew at each
       point (*Characterisation*, Arcs). A state that differs from its stand-in only between the
       probe points is still missed.
     - ``tests/test_char_split.py`` (a state slowest only at a corner of the grid; the miss between
       probe points as a listed case); signoff ``arcs``.
   * - C7
     - Internal energy is read from the runs of the slowest delay path. For kuriv_cla2f_4 at slow,
       from P2 to C2, that path's contention gives 113.3 fJ against 20.8 to 77.3 fJ over signoff's
       sampled states (``signoff run`` at 31d0d5d).
     - medium
     - Each part's energies are cut into power groups whose states lie within 5 % or 1 fJ; each
       group's table is that of its median state at the middle point, from its operating point, and
       the fragment names the state (``from`` of the group).
     - ``tests/test_char_split.py::test_energy_is_the_median_states_not_the_slowest_ones``;
       ``tests/test_char_figures.py::test_energy_of_a_carry_from_its_median_state`` (a second
       simulation within 5 %); signoff ``arcs``.
   * - D1
     - Two contact columns side by side join their diffusion. The first kuriv_cla2f_4 had the pass
       transistor's drain column next to the pull-down's source column: X1 to X4 merged with VSS and
       the enable nodes with VDD. Magic's DRC passed; signoff ``lvs`` failed.
     - medium
     - ``kuriv.draw`` refuses two abutting contact columns.
     - ``tests/test_draw.py::test_abutting_contact_columns_are_refused``.
   * - D2
     - The first bypass gate came from an enable chain of pass transistors. When a P fell, the
       bypass stayed on until the chain's last node crept up to its inverter's switching point: with
       C0 low, bit 2 moving from propagate to generate and the others propagating, X0 held X4 low
       through the bypass for 1.2 ns, and C2 rose 1568 ps after GB2 at typ, 5.56 ns at slow (96.6 ps
       ramp, 60 fF, scratch simulation of the extracted cell).
     - high
     - PA comes from an AND chain of a NAND and an inverter per stage: C2 rises after 1037 ps and
       1.70 ns.
     - ``tests/test_cells.py::test_cla2f_bypass_is_gated_by_every_p``; signoff ``arcs`` of
       kuriv_cla2f_4 (GB2 to C2 rising). *kuriv_cla2f_4*, Design attempts.
   * - D3
     - CLA-II's rising carry is its weak edge: through the bypass it reaches C4 of kuriv_cla2f_4
       later than CLA-I's rising carry reaches C4 of kuriv_cla1_4 (tp_C1 866 against 534 ps at typ),
       while its falling carry is three times as fast (461 against 1337 ps).
     - medium
     - None: Ruiz's dual chains put the weak high on opposite edges. The rows stand in
       ``signoff/pending`` with their attempts.
     - ``signoff run`` (``delay_vectors``); pending ``kuriv:spec:cla2f_4_tp_c1_vs_kit`` and the
       other ``cla2f_4`` rows.
   * - V1
     - The LEF was Magic's: antenna areas without their layer or ``ANTENNAMODEL``, supply pins
       without ``SHAPE ABUTMENT``, and the obsolete ``NOWIREEXTENSIONATPIN``, over which OpenROAD
       warned once per file.
     - low
     - ``kuriv.magic`` writes each LEF in the form of the kit's sg13g2_nand2_1 and fails on a pin it
       cannot put in that form.
     - ``tests/test_lef.py`` on every built LEF, OpenROAD reading it with no warning among them;
       signoff ``lef``.
   * - V2
     - The Liberty named ``voltage_name`` VDD and VSS with no ``voltage_map``, and its
       ``default_max_transition`` of 2.5 ns lay past the last slew index, 1.263 ns.
     - medium
     - A ``voltage_map`` for each supply, and ``default_max_capacitance`` and
       ``default_max_transition`` at the last index of the tables.
     - ``tests/test_liberty.py``; signoff ``liberty``.
   * - V3
     - Every signal pin was a 0.16 um Metal1 strip, and the template counted the track at 0.42 um,
       where a Via1's Metal1 lies 0.095 um from the VSS rail. On the routed block of commit 12dc91d every one of the 74
       Via1 that the router dropped on a kuriv pin put Metal1 beyond the pin.
     - medium
     - Pins are 0.26 um wide, count only tracks where a Via1 clears both rails, and hold a Via1_YY
       pad whole on at least one track. On the block of commit 2beef10, 13 of 75 landings reach beyond the pin
       (*Views*, Pin access). kuriv_cla2f_4's pins hold a whole pad on one track only, because its
       through tracks T1 and T3 pass 0.18 um from their ends.
     - ``tests/test_template.py``, ``tests/test_layoutfacts.py`` on every built cell; ``make
       block-pins``.
   * - V4
     - The README gave neither the time that ``make`` takes nor the tools, legal inputs or the slow
       corner's temperature, and its kuriv_cla2f_4 row gave 47.04 um and an enable chain.
     - low
     - The README says each, with the runs that timed it.
     - A clean clone with an empty HOME, on two and on eight cores.
   * - V5
     - Bad inputs failed far from their cause: a netlist whose ``.subckt`` pins differ from the
       description ended in ngspice's "incomplete or empty netlist", a truncated Liberty in a parser
       traceback naming no file, and ``python -m kuriv layout nokit_cell`` in a traceback. A rail
       width of 1.60 um built kuriv_pgn_1 with every net merged and Magic DRC 0.
     - high
     - Each stops with one line that names the file and the cause. The row template checks the
       relations that the drawing assumes of it, from the VSS rail to the NWell's top.
     - ``tests/test_char_errors.py``, ``tests/test_liberty.py``, ``tests/test_magic.py`` (the
       ``test_cli_`` cases), ``tests/test_template.py::test_relation_just_past_its_limit_fails``.
   * - V6
     - A failed ``make layout`` deleted the GDS and LEF of the cell that failed and kept the others.
     - low
     - Every cell is built in a folder of its own and all are moved in only when all succeeded.
     - ``tests/test_magic.py::test_failed_run_changes_no_built_file`` and
       ``test_failed_generator_installs_no_cell``.
   * - V7
     - At the slow corner the falling carries of kuriv_cla1_4 leave it with slews past the last
       slew index at every load (C4 from P1: 2.02 ns at 1 fF, 8.69 ns at 60 fF, against 1.263 ns),
       and so the ``max_transition`` of every input that they drive.
     - medium
     - None yet: it is the slow chain of the restoring stage, whose attempts stand in pending.
     - Pending ``kuriv:spec:cla1_4_tp_c0_vs_kit``; *Characterisation*, Indices.
   * - V8
     - The ``static`` walk held each state of kuriv_cla2f_4 for its step, 10 ns since the step was
       set from the settling of its delays, and read a supply current that was still moving: after
       hold 195, 8.96 nA at typ (the cell's largest) and from -212 to +29 nA at slow as the solver's
       tolerances changed. At slow the walk stopped on a time step too small at 23.04 us (signoff
       run and scratch runs of the deck, on the layout of commit 2beef10 before this fix).
     - medium
     - Every walk holds for the longest step of the cells on the deck, 20 ns, and the transient runs at
       ``reltol`` 1e-4. Hold 195 then reads 3.92 nA at typ and 3.43 nA at slow (``.ci/run`` at commit
       2beef10), and 1.67 nA after 40 ns at slow (a scratch run of the deck): the current after that move still creeps down (*Weak high creep*), and the bench
       does not check that a reading has settled. Pending ``project:bench:static-settled``. The
       locked static rows bind the greater of that reading and the cell's operating points, 3.920
       against 0.551 nA at typ for kuriv_cla2f_4 (*Kit comparison*, Static current and leakage).
     - ``tests/test_decks.py::test_static_walks_share_the_longest_step_in_either_order``; signoff
       ``spec`` (``static``).
   * - A1
     - With seed 20261222, 26 arcs items were tables slower than the draw's slowest state, by up to
       64.7 % (kuriv_cla2f_4 typ, GB3 to C3 rising). The bypass-on fight of kuriv_cla2f_4 (C0 low,
       the other bits propagating, the AND chain still holding PA high) sets those tables, most
       states are a third faster, and 23 of the items stood on no pending row.
     - high
     - Each output and related pin is split by ``when`` over the pins that stay still into parts
       whose states lie within 4 % or 1.6 ps of each other at five probe points at both corners,
       with ``sdf_cond`` beside each ``when`` and conditional Verilog paths (*Characterisation*,
       Arcs).
     - ``tests/test_char_split.py``; signoff ``arcs`` with the default draw and with seed 20261222.
   * - A2
     - A table faster than a sampled state: kuriv_cla1_4 typ, NB2 to C2 rising at 640.8 ps and 1 fF,
       377.7 ps against 404.8 ps (-6.7 %), a state slower away from the middle point (as C6).
     - high
     - As C6.
     - As C6.
   * - A3
     - Internal energies read from the slowest delay path: kuriv_cla1_4 typ C1 from NB1, 85.35 fJ
       against -49.73 to 17.16 fJ over the sample, and kuriv_cla2f_4 typ C1 and C4 (as C7).
     - medium
     - As C7.
     - As C7.
   * - U1
     - A ring of four kuriv_cla1_4 in propagate mode through the kit's NAND2, C1 to C3 open, ran at
       6.323 ns at typ and 23.17 ns at slow against 6.725 and 26.49 ns from the Liberty arcs (-6.0 and
       -12.5 %); loaded as characterised, -1.2 and -1.6 %; kuriv_cla2f_4's ring -0.15 and -0.07 %
       (fourth review, its own decks on the extracted netlists). Each restoring inverter of
       kuriv_cla1_4 drives its pin and its level restorer, so a pin's load holds the chain.
     - high
     - None yet: the stages of kuriv_cla1_4 are to be measured in two forms and redrawn.
     - Pending ``project:cell:kuriv_cla1_4-side-loads``.
   * - U2
     - In the slow Liberty, 283 of 728 transition tables, all kuriv_cla1_4's, slew past their last
       index (1.263 ns), up to 8.70 ns at 60 fF, and its falling carries 2.02 ns at 1 fF.
     - high
     - None yet: with U1's redraw, or the index taken to the kit's 2.5074 ns.
     - Pending ``project:lib:slews-past-index``.
   * - U3
     - A power tool adds the ``internal_power`` of every output that toggles, and each switching
       output carried the whole event's energy: OpenSTA's ``report_power`` on one kuriv_pgn_1, A
       toggling once per 10 ns with B high, gave 3.00 uW internal against 1.02 uW from the events
       (fourth review, commit 17d1c97). signoff's ``arcs`` energy items passed either way.
     - medium
     - Each event's supply energy is divided equally among the outputs that switch in it, and
       energy has power groups of its own whose states lie within 5 % or 1 fJ, so that the group
       a tool reads holds the event's own share (*Characterisation*, Arcs and Other figures;
       *Views*, Liberty). With the division alone, kuriv_cla2f_4 read 14.7 % high in the test
       below: C1 and C2 took the median energy of seven states, most of them with fewer outputs
       switching.
     - ``tests/test_power.py``: OpenSTA's ``report_power`` on one instance of each cell against an
       ngspice ``meas`` of the supply over the same events, within 10 %.
   * - U4
     - A damaged fragment carried today's key: every arc of P removed from kuriv_pgn_1's and one of
       four leakage states kept passed ``make lib-check``, and the joined Liberty lost four timing
       groups; a 1 x 1 NaN table, an empty ``capacitance``, an empty ``leakage_pw`` and ``check``
       with no cells passed too.
     - high
     - Each fragment carries a digest of its body, and loading checks it and the fragment's
       wholeness: each table the shape of its indices and finite, a rising and a falling arc from
       every pin that an output reads, a capacitance for every input, a leakage figure for each
       legal state. ``check`` with no cells fails.
     - ``tests/test_char_keys.py::test_a_damaged_fragment_fails_naming_its_file_and_cause`` on the
       damaged copies in ``tests/cases/fragments`` (written by its ``damage.py``),
       ``test_check_names_a_damaged_fragment``, ``test_check_with_no_cells_fails``.
   * - U5
     - The key named kit files by their resolved paths: the same kit reached through a versions
       folder marked all 11 fragments stale, every model, ``.spiceinit`` and ``.osdi`` "no longer
       read" and "new".
     - medium
     - Kit files are named under ``$PDK_ROOT`` without following links.
     - ``tests/test_char_keys.py::test_a_kit_reached_through_a_link_keeps_every_fragment_current``:
       every fragment current through the link, and stale with a changed byte in the linked copy.
   * - U6
     - kuriv_pgn_1's outputs hang on each other: P from A at ss, B low, 15 fF, rose in 0.348, 0.497
       and 0.952 ns with the other four outputs at 1, 15 and 60 fF; every adder leaves two open.
     - medium
     - None yet: a redraw with the second cells.
     - Pending ``project:cell:kuriv_pgn_1-side-loads``.
   * - U7
     - The restoring-stage study's driver pair costs measured figures: 31.68 um against 16.32 um,
       tp_C1 ratio 1.30 against 1.21, cold margin -30.9 against -25.1 mV at ss -40 C.
     - medium
     - None yet: measured against a minimum inverter of its own on each chain node with U1's redraw.
     - Pending ``project:cell:kuriv_cla1_4-side-loads``.
   * - U8
     - A slew rule over every table would fail the kit's own cells: kuriv.char's sg13g2_nor2_1
       fragment slews 2.50961 ns against its 2.5074 ns index.
     - low
     - The slew rule is to read kuriv's Liberty files only.
     - Pending ``project:lib:slews-past-index``.
   * - U9
     - Every key hashed ``kuriv/cells/__init__.py`` and ``kuriv/draw.py``, so registering
       kuriv_maj3_1 and then kuriv_tmrdfrtp_1 would each make every fragment stale (42 minutes on
       eight cores each).
     - low
     - The key holds the netlist, the models, the cell's description and the characteriser's
       modules that its characterisation imports; the join of the Liberty is a module of its own,
       which no characterisation imports, and a cell may name the module that characterises it
       (*Characterisation*, Fragments and keys).
     - ``tests/test_char_keys.py::test_a_new_cell_and_a_drawing_change_leave_every_fragment_current``
       and ``test_a_characteriser_change_stales_every_fragment``.
   * - U10
     - The temperature signal was quoted at ss alone: the 27 to -40 C period ratio at tt 1.20 V is
       1.22 (kuriv_cla2f_4 ring), 1.30 (kuriv_cla1_4) and 0.98 (a ring of kit gates), against 1.93,
       2.07 and 1.00 at ss (fourth review).
     - medium
     - None yet: the ring bench is not built. Every ratio is to carry its corner and supply, and the
       dividers are to be sized for the widest.
     - Pending ``project:bench:ring``.
   * - W1
     - Documents called kuriv_maj3_1's tables 2.4 % fast for inputs held long; they hold that edge.
     - medium
     - Corrected: an edge 4 ns after a move is faster.
     - ``make lib`` slow fragment (7fb5d07): A to Y fall 0.395212 ns, the operating point's.
