# kuriv — review table

One row for each finding of the design review of the architecture (its table, ids O1 to B5), with
the test or run of this repository that answers it, or the `signoff/pending` row that holds it until
its part is built.

| id | finding (short) | answered by | state |
|---|---|---|---|
| O1 | CLA-II C0 on a pass-transistor terminal | `tests/test_cells.py::test_every_input_pin_is_a_gate` on every built cell; cla2_4 and cla2f_4 not drawn | pending: `project:cell:kuriv_cla2f_4` |
| O2 | no Liberty at the block's corners | not built | pending: `project:view:lib-temps` |
| O3 | CLA-I weak high ignored | signoff `logic` of kuriv_cla1_4 at typ and slow (restoring output inverters, PMOS 0.30 / NMOS 0.66 um); CLA-I rows of `cold_margin` not built | logic passes in `signoff run signoff/kuriv.toml`; pending: `kuriv:spec:*_cold_margin` |
| O4 | pin grid against the block's tracks | `tests/test_layoutfacts.py` (pins on x = 0.48k over two 0.42 um tracks, and the past-limit cases); signoff `routed` not built | pending: `kuriv:routed` |
| O5 | committed Tcl written in place | `make views` copies from build/; signoff `rebuilt` on `cells/*/*.tcl`, `lef/`, `verilog/`; planted `tests/faults/stale_tcl.patch` caught by `rebuilt` | signoff `faults` passes |
| L1 | weak high depends on how long the carry was high | `step_ns = 20` for kuriv_cla1_4 in the configuration; arcs not built | pending: `kuriv:arcs`, `project:study:characterisation-start` |
| L2 | temperature files never judged | not built | pending: `project:view:lib-temps` |
| L3 | rings without inversion or enable | not built | pending: `project:block:core`, `project:bench:ring` |
| L4 | critical-charge bisection without a bracket | not built | pending: `project:bench:seu` |
| L5 | TMR constraints judged at Q | not built | pending: `project:cell:kuriv_tmrdfrtp_1`, `kuriv:spec:tmr_clkq_at_setup` |
| B1 | characterisation too slow on 2 cores | not built | pending: `project:view:liberty` |
| B2 | spec benches too heavy | not built | pending: `project:bench:adder512`, `project:bench:seu` |
| B3 | temperature files cost four times | not built | pending: `project:view:lib-temps`, `project:fault:stale_temperature_lib` |
| B4 | one library per corner re-characterises all | not built | pending: `project:test:makefile-one-cell` |
| B5 | shuttle block signed off on every landing | not built | pending: `project:block:shuttle` |
