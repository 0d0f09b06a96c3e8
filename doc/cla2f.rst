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
     - inverter 0.42/0.50 (C0 to C0B), inverter 0.66/0.80 (C0B to X0)
     - X0 = C0, the chain's start and the bypass source (design review O1)
   * - stage k, chain
     - NMOS 0.66 gated by Pk from X(k-1) to Xk; PMOS 0.30 gated by GBk to VDD; NMOS 0.30 gated by Nk
       to VSS
     - Xk = Gk + Pk X(k-1), high through a pass transistor only to one threshold below VDD
   * - stage k, restoring stage
     - inverter NMOS 0.66, PMOS 0.30 (Xk to Yk); keeper PMOS 0.15/0.50 gated by Yk from VDD to Xk;
       driver 0.52/0.50 (Yk to Ck)
     - the restoring inverter and keeper that *Restoring stage of kuriv_cla1_4* chose, and a driver
   * - enable chain
     - per stage an NMOS 0.30 gated by Pk from EB(k-1) to EBk and a PMOS 0.30 gated by Pk from VDD
       to EBk; EB0 is VSS
     - EB4 is low only when every P is high
   * - bypass
     - inverter 0.42/0.30 (EB4 to PA), keeper PMOS 0.15/0.50 gated by PA on EB4, NMOS 0.66 gated by
       PA from X0 to X4
     - with P1..P4 high, X0 reaches X4 through one pass transistor instead of four

The enable chain takes the AND of P1..P4 without a four-input gate: its series devices sit beside the
pass transistors that they share a gate net with, so that no P needs a wire across the cell.

Layout
------

One row of 97 columns, 47.04 by 3.78 um, Metal1 and GatPoly only, as every kuriv row cell. Three Metal1
tracks run its length inside the band between the device rows: T1 (y = 1.56 um) carries each chain node
to its restoring stage and the next pass transistor, T2 (1.90) the enable chain, T3 (2.24) X0 to the
bypass at the right end. Every crossing of them is poly, on the gates' own poly or on a riser over a
contact column. Each stage's other hops run at d (1.22) and u (2.58), the poly-contact levels just
inside the device rows; a gate contacted there is at most 0.52 um wide in the NMOS row and 0.50 um in
the PMOS row, and every diffusion contact has one cut at the row's outer edge. Pins are Metal1 strips
over two horizontal tracks: C0 and Nk over the NMOS row, Pk, GBk and Ck over the PMOS row.

The generator is ``kuriv/cells/cla2f.py``; its columns and routes are the only description of the
layout, and ``make views`` commits the Magic Tcl and LEF made from it.
