Test block
==========

The test block places and routes kuriv cells beside the kit's standard cells, so that every row cell is
seen by a router and by the kit's DRC and LVS on every landing. The block holds one adder slice for each
CLA cell drawn, kuriv_cla1_4 and kuriv_cla2f_4, and a kuriv_maj3_1 voter; the rings and the TMR chain
follow.

Design
------

``block/kuriv_block.v`` registers A[3:0], B[3:0] and C0 in kit flip-flops and feeds them to two adder
slices. Each slice is four kuriv_pgn_1, its CLA cell (kuriv_cla1_4 taking P, G and NB; kuriv_cla2f_4
taking P, GB and N) and four kit ``sg13g2_xor2_1`` that form the sums from P and the carries; each
registers its S[3:0] and C4. A kuriv_maj3_1 takes the majority of V[2:0], registered, into the
registered output VOTE. The kuriv cells and the sum gates are instantiated by name; Yosys maps the
flip-flops and the glue onto ``sg13g2_stdcell``. No kuriv cell carries a ``cell_footprint``, so the
resizer never swaps one.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - input
     - clock of every register
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``a[3:0]``, ``b[3:0]``, ``c0``
     - input
     - operands and carry in
   * - ``s[3:0]``, ``c4``
     - output
     - registered sum and carry out of the kuriv_cla1_4 slice
   * - ``s2[3:0]``, ``c4_2``
     - output
     - registered sum and carry out of the kuriv_cla2f_4 slice
   * - ``v[2:0]``
     - input
     - the voter's three bits
   * - ``vote``
     - output
     - registered majority of ``v``

Flow
----

``make block`` runs OpenROAD-flow-scripts on the ``ihp-sg13g2`` platform with ``block/config.mk``, which
adds kuriv's LEF (``lef/``), typical Liberty (``lib/``) and GDS (``build/gds/``). The die is 160 um
square with a 120 um core, which the platform's power grid needs. Routing tracks come from
``block/make_tracks.tcl`` on the technology LEF's grid (horizontal layers at 0.42 um, vertical ones at
0.48 um) rather than the platform's. The clock period is 20 ns, with 20 % of it taken by the input and
output delays. The flow leaves ``build/block/6_final.odb``, ``6_final.gds`` and ``6_final.spef``;
nothing routed is committed. Signoff's ``routed`` check reads the database and the GDS.

Results
-------

Figures of ``make block`` and of ``block/timing.tcl`` (``make block-timing``) on the views of commit
36eee31, the flow on two cores. The timing uses the routed parasitics with propagated clocks. At the
slow corner the kit's file is at 125 C and kuriv's at 27 C.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - design area, utilisation
     - 2108 um\ :sup:`2`, 15 %
     -
   * - slowest path through kuriv_cla1_4: arrival at S[3] from A[0] through G1 and C3
     - 2.024 ns
     - 7.680 ns
   * - of which kuriv_cla1_4 (G1 falling to C3 falling)
     - 1.281 ns
     - 6.304 ns
   * - slowest path through kuriv_cla2f_4, typ: arrival at S2[3] from A[1] through P2 and C3
     - 2.264 ns
     -
   * - slowest path through kuriv_cla2f_4, slow: arrival at C4_2 from B[1] through P2 and C4
     -
     - 7.462 ns
   * - of which kuriv_cla2f_4 (P2 rising to C3 rising; P2 rising to C4 rising)
     - 1.337 ns
     - 6.166 ns
   * - slowest path through kuriv_maj3_1: arrival at VOTE's register from V[1]
     - 0.490 ns
     - 0.777 ns
   * - of which kuriv_maj3_1
     - 0.128 ns
     - 0.197 ns
   * - worst setup slack
     - 15.555 ns
     - 12.243 ns
   * - worst hold slack (V[2] through kuriv_maj3_1 to VOTE)
     - 0.011 ns
     - 0.028 ns

The voter's path is the shortest register-to-register path of the block, so it holds the worst hold
slack: one kit flip-flop's clock-to-Q and 0.102 ns through kuriv_maj3_1 at typ against the capturing
flip-flop's hold time and the clock skew. At commit 31d0d5d, before the voter, the worst hold slack was
0.087 and 0.153 ns.

In ``signoff run signoff/kuriv.toml`` on commit 36eee31's working tree, ``routed`` passes its six items: the block uses
the four kuriv cells as drawn, and its GDS passes the kit's KLayout DRC and LVS. That DRC leaves out
the kit's density rules. The kit's deck run for density alone (``run_drc.py --density_only`` under
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc``, on the block GDS of a clean-clone ``.ci/run`` of
commit 9460df3) exits 1: Metal1 to Metal5 cover 25.9, 18.4, 19.5, 24.3 and 25.2 % of the block against
the 35 % minimum (M1.j to M5.j), and AFil.g fails. ORFS's metal fill ran (``USE_FILL``, with the
platform's ``fill.json``) and leaves them there. The block is not ready for a shuttle until its fill
meets the deck; pending ``project:block:density``.
