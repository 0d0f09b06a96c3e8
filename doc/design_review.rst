Design review: cases from a second reading of the plan
======================================================

The cases below came from a second reading of the plan and the specification, before anything was
simulated. Each is entered here in our own words where it held for the plan, with what was run and
where it stands. A rule for a part that is not built yet stands in that part's row of
``signoff/pending`` and, where the specification gives a figure, as a row of
``signoff/kuriv.limits.toml``.

All five cases held for the plan as written.

1. The shuttle block is never timed where the carry is slowest
--------------------------------------------------------------

The plan times the shuttle block at typ 25 C, slow 1.08 V 125 C and fast 1.32 V -40 C. The carry
path's weak high is lowest at ss, 1.08 V, -40 C (case 2's run below: X4 still under the restoring
inverter's switching point 3 ns after the edge), so a clock period that passes setup at 125 C can
capture wrong sums at -40 C with every block timing check passing.

*Rule:* the shuttle block also gets a setup check at ss, 1.08 V, -40 C, with kuriv's slow -40 C
Liberty and the kit's cells from their slow file with a stated derate.

*State:* not built yet (shuttle block, order-of-work step 10); pending row
``project:block:shuttle-cold-setup``.

2. One step time sets both the cold margin and the starting state of the arcs
-----------------------------------------------------------------------------

A CLA weak high keeps rising for microseconds, so the level from which a falling chain node starts
depends on how long the vector was held, and a cold margin read after a long hold reads the DC value.

*Run:* ``make study-creep`` (``benches/creep/cla1_weak_high.sp`` and ``restoring_vm.sp``, ngspice 45)
on the hand schematic of kuriv_cla1_4 as of commit 95574f0, run 2026-12-19; ss, 1.08 V, all P high,
2 fF on each carry. Figures in mV and ps as printed:

=====================================  ==========  ==========
figure                                 -40 C       27 C
=====================================  ==========  ==========
X4, 1 ns after C0 falls                429.8       452.6
X4, 3 ns                               484.3       495.7
X4, 29 ns                              526.9       591.6
X4, 10 us                              696.9       772.8
X4, DC (C0 = 0)                        783.6       877.9
restoring inverter switching point     509.7       502.2
C0 fall to C4 fall                     16683.5     5617.9
=====================================  ==========  ==========

At -40 C, with C0 low for 3 ns, 29 ns or 1 us before it rises again, X4 stands at 484.1, 526.9 and
643.0 mV, and C0 rise to C4 rise takes: none (C4 had not yet fallen after 3 ns), 282.9 ps and
376.3 ps. The rising carry's delay grows by a third between a 29 ns and a 1 us hold: the case holds.
The same run shows that CLA-I's cold margin at 3 ns is about -25 mV on the schematic (484.3 mV against
509.7 mV), and ``restoring_vm.sp`` shows that sizing moves the switching point little: 498.6 mV with a
0.15 um PMOS, 506.8 mV with a 0.15/0.30 um PMOS and 481.6 mV with a 0.15/0.50 um PMOS and a 1.32 um
NMOS, at -40 C. The switching point sits near the NMOS threshold whatever the ratio, so the margin may
be out of reach at 1.08 V; it is listed, not redefined.

*Rule:* two times. The cold-margin figure is taken at a fixed 3 ns after the carry edge, and that time
is in the name of the row's figure (``cold_margin.<cell>_margin_3ns_mv``) in the specification's
limits file. Maximum-delay arcs, and their re-simulation, start from the settled state.

*State:* still open, and listed: the characteriser and the cold-margin bench are not built (pending
rows ``project:study:characterisation-start``, ``kuriv:spec:*_cold_margin``). kuriv_cla1_4 holds
every vector for 20 ns today, long enough for its slowest fall at the slow corner (5.6 ns above) in
signoff's logic check; at -40 C the same fall takes 16.7 ns.

3. A setup time found by capture alone hides a late clock-to-Q
--------------------------------------------------------------

Bisection on "all three copies capture" converges on the edge of metastability, where each copy
captures but resolves late; the clock-to-Q table is measured with early data and misses that delay.

*Rule:* a setup, hold or recovery limit of kuriv_tmrdfrtp_1 is met only when clock-to-Q, and each
copy's clock-to-output, stays within 10% of its value with early data. Row ``tmr_clkq_at_setup``
(max 1.10) in the limits file.

*State:* not built yet (kuriv_tmrdfrtp_1, step 5); pending rows ``kuriv:spec:tmr_clkq_at_setup`` and
``project:cell:kuriv_tmrdfrtp_1``.

4. The natural cold-margin vector hides the fast cell's worst node
------------------------------------------------------------------

With every P high the bypass of kuriv_cla2f_4 is on, so no chain node is more than two pass devices
from a driver. With P1..P3 high and bit 4 killed, or with bit 1 moving from N to G and P2..P4 high,
a node charges through three devices, lower and later.

*Rule:* the cold-margin bench measures every chain node over every legal state and transition that
drives it high through pass devices, bypass on and off, and the row holds the smallest margin.

*State:* not built yet (kuriv_cla2f_4 is step 2, the bench step 4); the rule stands in the pending row
``kuriv:spec:*_cold_margin`` and in the row's description in the limits file.

5. Nothing tests that kuriv_tfilt_1 filters a glitch
----------------------------------------------------

In steady state the filter follows its input, so logic, arcs and LVS all pass on a filter that lets a
200 ps glitch through, and no rejected width is stated for designer and user to share.

*Rule:* kuriv_tfilt_1's description and datasheet state the rejected pulse width; a bench applies
pulses of that width, both polarities, at every corner, and the output must not move. Row
``tfilt_rejects_glitch`` (max 0 passed pulses) in the limits file.

*State:* not built yet (step 8); pending rows ``kuriv:spec:tfilt_rejects_glitch`` and
``project:cell:kuriv_tfilt_1``.
