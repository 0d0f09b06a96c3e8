Restoring stage of kuriv_cla1_4
===============================

Design
------

Each stage of kuriv_cla1_4 carries not C on node Xk through an NMOS pass device, so a rising Xk
reaches only one threshold below VDD. The stage that turns Xk into the pin Ck is chosen here. The
library cell uses the option ``restorer``: a restoring inverter Xk to Ck (NMOS 0.66 um, PMOS 0.30 um)
and a weak PMOS level restorer (0.15/0.50 um) from VDD to Xk, gated by Ck. Once the inverter has
switched, the restorer lifts Xk to VDD, so no inverter rests with its input at the weak high and the
node's level no longer depends on how the state was entered.

======================  ================  ========
device                  W/L (um)          gate
======================  ================  ========
input inverter          0.66 / 0.90 n/p   C0
pass device             0.66 n            Pk
pull-down               0.30 n            Gk
pull-up                 0.30 p            NBk
restoring inverter      0.66 / 0.30 n/p   Xk
level restorer          0.15/0.50 p       Ck
======================  ================  ========

The chain is Ruiz's NMOS pass chain, unchanged. Every length is 0.13 um but the restorer's.

Options
-------

Each option is drawn by the generator (``kuriv.cells.cla1.OPTIONS``), extracted by ``signoff sim`` and
simulated on its extracted netlist. Its schematic is written from the same sizes by ``kuriv.study``,
since only the library cell has a schematic written by hand.

================  ==============================================================================
option            restoring stage
================  ==============================================================================
inv               the first landing's stage: inverter 0.66/0.30 um n/p, chain pull-up 0.90 um,
                  pull-down 0.66 um, input inverter 0.42/0.64 um
lowvm             as inv, with a low switching point: PMOS 0.15/0.50 um (review R2's sizing, NMOS
                  0.66 um, the widest a draw row holds)
restorer          inverter 0.66/0.30 um and a level restorer 0.15/0.50 um gated by Ck; pull-up and
                  pull-down 0.30 um, input inverter 0.66/0.90 um (the library cell)
restorer_p45      as restorer, inverter PMOS 0.45 um
restorer_p60      as restorer, inverter PMOS 0.60 um
driver            restoring inverter 0.66/0.30 um Xk to Yk, restorer gated by Yk, then Yk to Zk
                  (0.42/0.64 um) and a pin driver Zk to Ck (0.66/0.90 um)
driver_lowvm      as driver, restoring inverter PMOS 0.15/0.30 um: a low switching point with a
                  driver of its own (review R2)
================  ==============================================================================

Wider pass devices were not drawn. A draw column holds one NMOS of at most 0.66 um, which the pass
devices already are, so wider ones need two fingers and a new arrangement of the chain (pending
``project:study:restoring-fingers``).

Method
------

All figures below come from one run of ``make study-restoring`` at commit c89f6c0 on 2026-12-20,
which writes ``build/study/restoring/results.json``; ``python -m kuriv.study --tables`` prints the
tables from it. The corners are typ (tt 1.20 V 27 C), slow (ss 1.08 V 27 C) and cold
(ss 1.08 V -40 C). Four decks run on each option:

* ``delay_vectors``, the sign-off bench: four kuriv_pgn_1, the option and four kit
  ``sg13g2_xor2_1`` beside the kit's Yosys-mapped adder, 50 ps ramps, 10 fF on every output, 20 ns
  holds. A figure that does not cross within its 20 ns window fails the whole deck ("no figure").
* ``static``, the sign-off bench: every legal state as an operating point, and every legal move
  once in a 29 us walk, the current read 1 ns before the next move. The walk also reads every
  output against the function at the end of each hold. For the library's stage it runs at the eight
  corners ss, ff, sf and fs at -40 and 150 C too.
* ``paths``: the cell alone with 10 fF on each carry. C0 falls with every P high, and the chain
  nodes are read 3 ns after the edge against the switching point of the restoring inverter alone
  (its input tied to its output). Settling is C0 falling to C4 within 10% of VSS. The state C0 low,
  every P high is then entered once by C0 falling and once by bit 4 moving from N to P (review R1),
  and X4, the supply current and tp_C1 are read for each entry.
* ``release``: C0 rising through four pass devices, G4 rising and G1 rising, each pulling chain
  nodes low against their restorers, at the eight corners above. "Released" counts the corners at
  which C4 rose every time in this deck and, for the library's stage, the static walk found no wrong
  output either.

Results
-------

Delays are in ps with the ratio over the kit adder of the same run in brackets, and static is the
largest supply current over every state and entry.

.. results-start

.. results-end

Choice
------

No option meets the specification at both corners. The level restorer is the only way found to
meet the static-current limit: every option without one draws 0.5 to 2 uA after a falling carry,
because its inverter rests near its switching point. Of the options with a restorer, ``restorer``
has the shortest tp_C0 but one (``driver_lowvm``, which doubles tp_C1), the shortest settling at the
cold corner but the driver options, and the smallest cost in cell width (16.32 um against 31.68 um
for the driver options, whose longer routing also adds capacitance to every chain node). A wider
restoring PMOS (``restorer_p45``, ``restorer_p60``) buys tp_C1 with tp_C0 and settling at -40 C.

The restorer costs tp_C1: a rising carry now pulls a chain node down from VDD instead of from one
threshold below it. The rows ``cla1_4_tp_c1_vs_kit``, ``cla1_4_tp_c0_vs_kit`` and
``cla1_4_tp_wc_vs_kit`` stay pending with their figures and the three best attempts. tp_C0 is the
pass chain's own limit: the node must climb through four NMOS pass devices to the restoring
inverter's switching point, and at 1.08 V that takes several nanoseconds whatever the stage. The
cold margin at 3 ns is negative for every option, as the creep study found on the schematic.
