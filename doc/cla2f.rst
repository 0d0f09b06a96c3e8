kuriv_cla2f_4
=============

CLA-II of Ruiz (Fig. 4) with the fast carry-propagate circuit (Fig. 5), four bits. Inputs C0, P1..P4,
GB1..GB4 and N1..N4, each of them a gate; outputs C1..C4, full-swing true carries.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - devices (W/L in um)
     - function
   * - C0 buffer
     - inverter 0.52/0.80 (C0 to C0B); inverter 0.66/0.50 (C0B to X0)
     - X0 = C0, the chain's start (design review O1)
   * - stage k, chain
     - NMOS 0.66 gated by Pk from X(k-1) to Xk; PMOS 0.30 gated by GBk to VDD; NMOS 0.30 gated by Nk
       to VSS
     - Xk = Gk + Pk X(k-1), high through a pass transistor only to one threshold below VDD
   * - stage k, restoring stage
     - inverter NMOS 0.66, PMOS 0.30 (Xk to Yk); keeper PMOS 0.15/0.50 gated by Yk from VDD to Xk;
       driver 0.52/0.50 (Yk to Ck)
     - the restoring inverter and keeper that *Restoring stage of kuriv_cla1_4* chose, and a driver
   * - AND chain, stages 2 to 4
     - NAND 0.42/0.30 of E(k-1) and Pk to EkB, inverter 0.42/0.30 to Ek; E1 is P1 and E4 is PA
     - PA = P1 P2 P3 P4 from static gates
   * - bypass
     - inverter 0.66/0.50 (C0B to X0B) beside it; NMOS 0.66 gated by PA from X0B to X4
     - with P1..P4 high, the buffered C0 reaches X4 through one pass transistor instead of four

The bypass source X0B is C0 through its own inverter pair, sharing the first inverter with X0, so
that no chain node carries a wire across the cell: C0B, a gate net, does. Each stage of the AND chain
sits next to its pass transistor and takes Pk from the same gate; no P needs a wire across the cell
either.

Layout
------

One row of 101 columns, 48.96 by 3.78 um, Metal1 and GatPoly only, as every kuriv row cell. Three
Metal1 tracks run its length inside the band between the device rows: T1 (y = 1.56 um) carries each
chain node to its restoring stage and the next pass transistor, T2 (1.90) the AND chain, T3 (2.24) C0B
to the bypass buffer at the right end. Every crossing of them is poly, on a gate's own poly or on a
riser over a contact column. Each stage's other hops run at d (1.22) and u (2.58), the poly-contact
levels just inside the device rows; a gate contacted there is at most 0.52 um wide in the NMOS row and
0.50 um in the PMOS row, and every diffusion contact has one cut at the row's outer edge. Pins are
Metal1 strips over two horizontal tracks: C0 and Nk over the NMOS row, Pk, GBk and Ck over the PMOS row.

The generator is ``kuriv/cells/cla2f.py``; its columns and routes are the only description of the
layout, and ``make views`` commits the Magic Tcl and LEF made from it.

Design attempts
---------------

The ratios below are the cell's delay over the kit adder's on the ``delay_vectors`` deck at typ and
slow, after extraction. Each attempt was drawn, extracted by ``signoff run ... --only pex`` and
simulated in ngspice on the decks of a ``signoff run`` of this issue, with the cell's netlist swapped
for the attempt's by a scratch script that is not kept. The last row is the drawn cell, whose
figures the sign-off run repeats (see *Figures*).

.. list-table::
   :header-rows: 1

   * - attempt
     - tp_wc typ / slow
     - tp_C1 typ / slow
     - tp_C0 typ / slow
   * - one C0 buffer, X0 across the cell to the bypass; enable chain of pass transistors with a
       pull-up on each node, an inverter and keeper to PA
     - 3.647 / 7.159
     - 1.957 / 4.845
     - 1.233 / 1.338
   * - the same with the restoring inverter's PMOS at 0.15 um
     - 3.570 / 6.763
     - 1.897 / 4.592
     - 1.312 / 1.456
   * - the same with that PMOS 0.15/0.30 um
     - 3.456 / 6.919
     - 1.884 / 4.779
     - 1.927 / 1.978
   * - a second inverter beside the bypass, C0B across the cell
     - 3.645 / 7.146
     - 1.892 / 4.589
     - 1.115 / 1.193
   * - and the AND chain of NANDs and inverters (drawn)
     - 2.535 / 5.540
     - 1.958 / 4.706
     - 1.162 / 1.248

The pass-transistor enable chain turned the bypass off only when its last node had crept up through
the pass transistors to the inverter's switching point: with bit 2 moving from propagate to generate
and C0 low, the bypass held X4 low for 1.2 ns, and C2 rose 1568 ps after GB2 at typ and 5.56 ns at
slow (96.6 ps ramp, 60 fF). The AND chain turns it off in 0.43 ns, and C2 rises after 1037 ps and
1.70 ns (the same scratch simulation of the extracted cell).

Figures
-------

From ``signoff run signoff/kuriv.toml`` at commit 31d0d5d (8 cores, six of them given to it). The
delays are those of the ``delay_vectors`` deck: four kuriv_pgn_1 in front, the kit's ``sg13g2_xor2_1``
as the sum block, 50 ps ramps, 10 fF on every sum and C4, each vector held 20 ns; tp_C1 is C0 rising and
tp_C0 C0 falling with every P high, each to C4, and the C3 columns are the same edges to C3, which no
bypass reaches.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - tp_C1 of kuriv_cla2f_4, to C4 through the bypass
     - 866.2 ps
     - 3194 ps
   * - the same edge to C3 of kuriv_cla2f_4
     - 997.7 ps
     - 4167 ps
   * - tp_C1 of kuriv_cla1_4, to C4
     - 533.6 ps
     - 885.8 ps
   * - tp_C0 of kuriv_cla2f_4, to C4 through the bypass
     - 461.4 ps
     - 783.3 ps
   * - the same edge to C3 of kuriv_cla2f_4
     - 506.4 ps
     - 851.8 ps
   * - tp_C0 of kuriv_cla1_4, to C4
     - 1337 ps
     - 6463 ps
   * - tp_wc of kuriv_cla2f_4 (kit adder: 523.2 and 810.9 ps)
     - 1326 ps
     - 4493 ps
   * - largest supply current over the legal states, held still (``static``)
     - 3.458 nA
     - 3.055 nA
   * - wrong sums or carries over the 512 vectors (``adder512``), walk holds off their value
     - 0, 0
     - 0, 0

The bypass shows on both edges: C4 settles 131 ps (typ) and 973 ps (slow) before C3 on the rising
carry, and 45 and 69 ps before it on the falling one. Against kuriv_cla1_4 the two chains trade
edges. CLA-II carries C, so its rising carry is the weak high, and even through the bypass it reaches
C4 later than CLA-I's rising carry, which is a strong low on CLA-I's inverted chain. Its falling carry
is strong and reaches C4 in a third of CLA-I's time at typ and an eighth at slow. Every ratio to the
kit adder stays over 1 (see ``signoff/pending``).

In the same run ``logic`` and ``liberty`` passed for the cell at both corners, and ``arcs`` passed every
item but eleven: nine of them paths that signoff's sample of side states left out (*Design review*,
C5), two misses of the characteriser (C6, C7). Since the arcs were split by ``when``
(*Characterisation*, Arcs), the cell has 183 timing groups, and ``arcs`` passes every item with the
default draw and with the review's seed 20261222. The planted fault, the bypass gate's poly contact cut
(``tests/faults/cla2f_bypass_contact.patch``), was first caught by ``arcs``, which re-simulated every
arc of the cell for it (with the bypass gate floating, C0 rising reached C4 after 2596 ps at 640.8 ps
and 60 fF, against the table's 1436 ps). It is now caught by the row ``cla2f_4_bypass_lead`` alone,
C4 over C3 on the rising carry of ``delay_vectors`` at most 0.95: the clean cell gives 0.868 at typ and
0.766 at slow, the cell with the floating gate 1.114 and 1.135 (signoff's ``faults`` check in
``.ci/run`` on a clean clone at commit 720f115).
