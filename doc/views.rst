Views
=====

Each cell has a GDS layout, a LEF abstract, a Liberty model at each corner and a Verilog model. They
take the forms of the kit's own ``sg13g2_stdcell`` views, so that OpenROAD, OpenSTA and Yosys read
kuriv's files beside the kit's with no warning.

LEF
---

Magic writes the LEF from the layout (``lef write``), and ``kuriv.magic`` puts it in the form of the
kit's cell LEF:

- Only Metal1 shapes are written in a ``PORT`` or ``OBS``, since kuriv cells route on Metal1 and
  GatPoly only.
- Every ``ANTENNAGATEAREA`` and ``ANTENNADIFFAREA`` names the pin's layer, and ``ANTENNAMODEL
  OXIDE1`` comes before the gate areas.
- The VDD and VSS pins carry ``SHAPE ABUTMENT``.
- The obsolete ``NOWIREEXTENSIONATPIN`` is dropped.

A pin that cannot be put in this form fails the build with the cell's name and the cause. A pin's
``PORT`` holds all the Metal1 of its net, as Magic finds it, so a router may land on any of it.

Pins
----

Every signal pin is a vertical Metal1 strip on a pin track (x a whole number of 0.48 um) and is
0.26 um wide, as wide as the kit's narrowest pins. A Via1's Metal1 (0.21 um across with V1.c) then
lies inside the strip. A horizontal track counts for a pin only where a Via1_XY pad on it keeps M1.b
to both rails, which leaves out the tracks at 0.42 and 3.36 um. Each pin covers at least two such
tracks and holds a Via1_YY pad (0.21 by 0.29 um) whole on at least one. These numbers are in the row
template and are read back from every built GDS.

Every pin of kuriv_pgn_1 and kuriv_cla1_4 holds a whole pad on at least two tracks, and so does C0
of kuriv_cla2f_4. The other pins of kuriv_cla2f_4 hold one on a single track, since its through
tracks T1 and T3 pass 0.18 um from the pins' ends, and a pad on the second track would break M1.b
to them.

Pin access was measured on the routed test block with ``make block-pins``: OpenROAD's pin access on
the block with every instance but those of one master removed, and the Via1 that the detailed router
dropped on each pin of the final DEF, with the area of its Metal1 that lies beyond the pin's LEF
shapes. The rows for 0.16 um pins are of the block at commit 12dc91d, those for 0.26 um of the block
at commit 2beef10 (both on 8 cores), and kuriv_maj3_1's of the block at commit 36eee31 (2 cores).

.. list-table::
   :header-rows: 1

   * - master
     - pin width
     - valid Via1 access points per pin
     - pins without an access point
     - Via1 on its pins
     - of them reaching beyond the pin
     - Metal1 beyond the pins (um\ :sup:`2`)
   * - kuriv_pgn_1
     - 0.16 um
     - 4.86
     - 0
     - 40
     - 40
     - 0.785
   * - kuriv_pgn_1
     - 0.26 um
     - 5.14
     - 0
     - 41
     - 5
     - 0.076
   * - kuriv_cla1_4
     - 0.16 um
     - 4.65
     - 0
     - 17
     - 17
     - 0.368
   * - kuriv_cla1_4
     - 0.26 um
     - 4.88
     - 0
     - 17
     - 4
     - 0.091
   * - kuriv_cla2f_4
     - 0.16 um
     - 3.06
     - 0
     - 17
     - 17
     - 0.416
   * - kuriv_cla2f_4
     - 0.26 um
     - 4.71
     - 0
     - 17
     - 4
     - 0.109
   * - kuriv_maj3_1
     - 0.26 um
     - 5.75
     - 0
     - 4
     - 0
     - 0
   * - sg13g2_xor2_1 (kit)
     -
     - 6.67
     - 0
     - 24
     - 8
     - 0.205
   * - sg13g2_dfrbpq_1 (kit)
     -
     - 6.50
     - 0
     - 76
     - 8
     - 0.140

The landings that still reach beyond a kuriv pin are Via1_XY pads, 0.29 um across, on a 0.26 um
strip, and pads on the 0.16 um Metal1 of an output's net outside its pin strip (C1 to C4 of
kuriv_cla2f_4). The block routed with no violation at both widths. It is small (13 % utilisation),
so these figures show how the router lands on a pin, not how a dense block routes.

Liberty
-------

``kuriv.char`` joins one Liberty file per corner from its fragments. The header carries the kit's
units, thresholds and defaults, and a ``voltage_map`` for VDD (the corner's supply) and VSS (0 V),
which each cell's ``pg_pin`` names. The slew and load indices of kuriv cells end at 1.263 ns and
60 fF, and ``default_max_transition`` and ``default_max_capacitance``, each input's
``max_transition`` and each output's ``max_capacitance`` are these last points, so a timing tool
never reads a table past its end.

The kit's cells take up to 300 fF, kuriv's up to 60 fF. *Characterisation*, Indices gives the
reason.

Where the state of the pins that stay still moves a delay by more than 4 %, an arc is split into
timing groups with a ``when`` each and an ``sdf_cond`` beside it, the same condition in SDF's form
(``C0 == 1'b0 && P2 == 1'b1``), as the kit writes its own conditional arcs. The groups of one output
and related pin cover every legal state, and there is no group without a ``when`` beside them; both
corners have the same groups. *Characterisation*, Arcs gives the rule.

Each ``internal_power`` group holds the energy of an output's edge from its related pin, less the
load's charge (*Characterisation*, Other figures). Where one input edge switches several outputs, as C0
does in the CLA cells with every P high, the supply's energy of that event is divided equally among
the outputs that switch, because a power tool adds the ``internal_power`` of every output that
toggles. The ``internal_power`` groups have ``when`` conditions of their own, finer than the timing
groups' where the energies of one timing group's states lie more than 5 % or 1 fJ apart, and the
groups of one output and related pin never hold one state twice (*Characterisation*, Arcs).

The figures below are, for one instance with the input toggling every 20 ns with an 18.6 ps slew and
1 fF on every output, at typ: OpenSTA 3.1.0's ``report_power``; the same sum by hand from the Liberty
(the rise and fall energies of the one group whose ``when`` holds, for each output that toggles, with
C VDD\ :sup:`2` of its load and the state's leakage); and the supply power of the same edges in
ngspice on the extracted cell, read by its own ``meas`` (``tests/test_power.py``, which holds each
within 10 % of ngspice), with the fragments of the commit that brought the power groups:

.. list-table::
   :header-rows: 1

   * - cell
     - toggling, with
     - ``report_power``, uW
     - by hand, uW
     - ngspice, uW
   * - kuriv_pgn_1
     - A, with B high (P, G and GB switch)
     - 0.6084
     - 0.6162
     - 0.6165
   * - kuriv_cla1_4
     - C0, with every P high (C1 to C4 switch)
     - 1.834
     - 1.841
     - 1.844
   * - kuriv_cla2f_4
     - C0, with every P high (C1 to C4 switch)
     - 4.535
     - 4.000
     - 4.003

OpenSTA reads kuriv_cla2f_4 13 % high although the groups that hold add to the supply's power within
0.1 %; the cause is not found, and the test holds it as a listed miss (pending
``project:view:sta-power-cla2f``).

Before the division the fragments gave each output the whole event, and ``report_power`` read
kuriv_pgn_1's internal power about three times too high (design review U3).

Verilog
-------

Each model states the function of its outputs for legal inputs and a ``specify`` path for each timing
group, with the ``cell_rise`` and ``cell_fall`` of the typical Liberty at its middle table point
(329.4 ps and 15 fF); its header says so. A group with a ``when`` gives a conditional path whose
``if`` is the group's ``sdf_cond``, so that an SDF written by a timing tool from either Liberty meets
the path by its ``COND``.
