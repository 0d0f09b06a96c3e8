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

Delay vectors and static current, typ (tt 1.20 V 27 C):

============  ================  ================  ================  =========
option        tp_C1 ps (ratio)  tp_C0 ps (ratio)  tp_wc ps (ratio)  static nA
============  ================  ================  ================  =========
inv           370 (0.84)        1533 (3.86)       728 (1.39)        2e+03
lowvm         953 (2.15)        1415 (3.56)       1321 (2.52)       543
restorer      533 (1.21)        1338 (3.37)       717 (1.37)        0.258
restorer_p45  481 (1.09)        1497 (3.77)       665 (1.27)        0.283
restorer_p60  457 (1.03)        1669 (4.20)       641 (1.23)        0.306
driver        576 (1.30)        1349 (3.40)       771 (1.47)        0.551
driver_lowvm  822 (1.86)        1193 (3.00)       1030 (1.97)       0.52
kit adder     442               397               523
============  ================  ================  ================  =========

Delay vectors and static current, slow (ss 1.08 V 27 C):

============  ================  ================  ================  =========
option        tp_C1 ps (ratio)  tp_C0 ps (ratio)  tp_wc ps (ratio)  static nA
============  ================  ================  ================  =========
inv           547 (0.81)        8599 (13.70)      1193 (1.47)       1.2e+03
lowvm         1367 (2.01)       7928 (12.63)      2037 (2.51)       449
restorer      885 (1.30)        6465 (10.30)      1174 (1.45)       0.022
restorer_p45  792 (1.17)        7316 (11.65)      1084 (1.34)       0.024
restorer_p60  751 (1.11)        8186 (13.04)      1041 (1.28)       0.025
driver        969 (1.43)        6282 (10.00)      1283 (1.58)       0.048
driver_lowvm  1349 (1.99)       5879 (9.36)       1676 (2.07)       0.046
kit adder     679               628               811
============  ================  ================  ================  =========

Delay vectors, cold (ss 1.08 V -40 C):

============  ================  ================  ================  =========
option        tp_C1 ps (ratio)  tp_C0 ps (ratio)  tp_wc ps (ratio)  static nA
============  ================  ================  ================  =========
inv           no figure         no figure         no figure         not run
lowvm         no figure         no figure         no figure         not run
restorer      949 (1.43)        15290 (24.72)     1230 (1.54)       not run
restorer_p45  847 (1.27)        17390 (28.11)     1130 (1.42)       not run
restorer_p60  574 (0.86)        19580 (31.66)     1085 (1.36)       not run
driver        1042 (1.57)       14430 (23.33)     1339 (1.68)       not run
driver_lowvm  1381 (2.08)       14810 (23.95)     1683 (2.11)       not run
kit adder     665               618               798
============  ================  ================  ================  =========

Paths deck, typ:

============  ==================  ======================  =========  ===========  ==============================  ==========================  ========
option        switching point mV  lowest node at 3 ns mV  margin mV  settling ns  X4 before, C0 / bit 4 entry mV  tp_C1, C0 / bit 4 entry ps  released
============  ==================  ======================  =========  ===========  ==============================  ==========================  ========
inv           542.9               639.2                   96.3       2.4          774 / 1328                      365 / 430                   8 of 8
lowvm         479.0               641.8                   162.8      2.1          772 / 1324                      949 / 1021                  8 of 8
restorer      542.9               1199.8                  656.9      1.7          1200 / 1200                     533 / 533                   8 of 8
restorer_p45  564.1               1199.5                  635.4      1.9          1200 / 1200                     477 / 477                   8 of 8
restorer_p60  579.5               1198.3                  618.8      2.1          1200 / 1200                     451 / 451                   8 of 8
driver        542.9               1199.9                  657.0      1.4          1200 / 1200                     562 / 562                   8 of 8
driver_lowvm  496.5               1200.0                  703.5      1.2          1200 / 1200                     807 / 807                   8 of 8
============  ==================  ======================  =========  ===========  ==============================  ==========================  ========

Paths deck, slow:

============  ==================  ======================  =========  ===========  ==============================  ==========================  ========
option        switching point mV  lowest node at 3 ns mV  margin mV  settling ns  X4 before, C0 / bit 4 entry mV  tp_C1, C0 / bit 4 entry ps  released
============  ==================  ======================  =========  ===========  ==============================  ==========================  ========
inv           502.2               501.8                   -0.3       15.6         597 / 1219                      548 / 679
lowvm         477.0               495.1                   18.2       13.3         597 / 1213                      1370 / 1518
restorer      502.2               503.3                   1.1        8.2          1080 / 1080                     888 / 888
restorer_p45  517.1               504.5                   -12.6      9.2          1080 / 1080                     787 / 787
restorer_p60  527.1               505.2                   -21.9      10.2         1080 / 1080                     742 / 742
driver        502.2               490.5                   -11.7      6.4          1080 / 1080                     946 / 946
driver_lowvm  485.6               486.0                   0.5        6.0          1080 / 1080                     1326 / 1326
============  ==================  ======================  =========  ===========  ==============================  ==========================  ========

Paths deck, cold:

============  ==================  ======================  =========  ===========  ==============================  ==========================  ========
option        switching point mV  lowest node at 3 ns mV  margin mV  settling ns  X4 before, C0 / bit 4 entry mV  tp_C1, C0 / bit 4 entry ps  released
============  ==================  ======================  =========  ===========  ==============================  ==========================  ========
inv           509.7               480.0                   -29.7      80.2         533 / 1219                      431 / 662
lowvm         503.4               474.2                   -29.2      80.2         532 / 1214                      884 / 1307
restorer      509.7               484.6                   -25.1      19.4         1080 / 1080                     967 / 967
restorer_p45  521.7               483.9                   -37.8      21.8         1080 / 1080                     853 / 853
restorer_p60  529.6               482.9                   -46.7      24.2         1080 / 1080                     802 / 802
driver        509.7               478.8                   -30.9      14.6         1080 / 1080                     1019 / 1019
driver_lowvm  506.8               476.6                   -30.2      14.9         1080 / 1080                     1359 / 1359
============  ==================  ======================  =========  ===========  ==============================  ==========================  ========

Static walk of the library's stage at the restorer's corners:

========  ==============  ================
corner    static nA       wrong outputs
========  ==============  ================
ss_m40    0.012           0
ff_m40    0.478           0
sf_m40    0.075           0
fs_m40    0.11            0
ss_150    4.44            0
ff_150    140             0
sf_150    36              0
fs_150    38.4            0
========  ==============  ================


Notes on the tables: a cold ``delay_vectors`` run of ``inv`` and ``lowvm`` gives no figure because
their tp_C0 (23 ns on the paths deck) does not end within the 20 ns window, and the bench fails as a
whole. The cold tp_C1 of ``restorer_p60`` (574 ps) starts before C4 has settled from the previous
edge (settling 24.2 ns against 20 ns holds) and is too short; the paths deck's 802 ps stands for it.
"Released" means nothing for ``inv`` and ``lowvm``, which have no restorer. At ff 150 C the library
stage's static current is 140 nA at its operating points, the leakage of the whole cell with every
node at a rail; no specification corner is that hot.

Choice
------

No option meets the specification at both corners. The level restorer is the only way found to
meet the static-current limit: both options without one draw 0.5 to 2 uA at typ after a falling
carry, because their inverters rest near the switching point. With a restorer every chain node sits
at VDD, the static current is under 1 nA at typ and slow, and X4 and tp_C1 no longer depend on the
entry path (review R1: 774 and 1328 mV, 365 and 430 ps without it, at typ).

Of the options with a restorer, ``restorer`` is chosen. Its tp_C0 lies within 13% of the best option
at typ and slow, it settles within 20 ns at the cold corner (19.4 ns), and it keeps the first
landing's width of 16.32 um, against 31.68 um for the driver options, whose longer routing also
loads every chain node. A wider restoring PMOS (``restorer_p45``, ``restorer_p60``) buys tp_C1 with
tp_C0 and with settling past 20 ns at -40 C. A low switching point with a driver of its own
(``driver_lowvm``) gives the shortest tp_C0 but nearly doubles tp_C1 (review R2).

The restorer costs tp_C1: a rising carry now pulls a chain node down from VDD instead of from one
threshold below it. The rows ``cla1_4_tp_c1_vs_kit``, ``cla1_4_tp_c0_vs_kit`` and
``cla1_4_tp_wc_vs_kit`` stay pending with their figures and the three best attempts. tp_C0 is the
pass chain's own limit: the node must climb through four NMOS pass devices to the restoring
inverter's switching point, which takes 6 to 9 ns at 1.08 V whatever the stage. The cold margin at
3 ns is negative for every option, as the creep study found on the schematic.
