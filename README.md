# kuriv

kuriv is a cell library for IHP SG13G2 (the open kit under `$PDK_ROOT/ihp-sg13g2`) that isolates the
carry path of an adder so that it can be measured on silicon across temperature. It implements the
static multi-output carry-lookahead units of G.A. Ruiz, *New static multi-output carry lookahead CMOS
adders* (IEE Proceedings, 1997): CLA-I and CLA-II, with and without the C0-to-C4 bypass, with the
P/G/N generator and sum block around them, triple-redundant read-out cells and a test block for a
shuttle. CLA-II passes the carry through NMOS pass transistors, and that weak high is what moves
between -40 and 125 C.

## Cells built

| cell | function | size (um), from the generator (`make layout`) |
|---|---|---|
| kuriv_pgn_1 | P = A xor B, G = A and B, GB, N = nor, NB = or (Ruiz eqns. 2, 3, 6); Metal1 and GatPoly only | 10.56 x 3.78 |
| kuriv_cla1_4 | CLA-I, 4 bits (Ruiz Fig. 3): C1..C4 from C0, P1..P4, G1..G4, NB1..NB4; each stage a restoring inverter with a PMOS level restorer | 16.32 x 3.78 |
| kuriv_cla2f_4 | CLA-II with the C0-to-C4 bypass, 4 bits (Ruiz Figs. 4 and 5): C1..C4 from C0, P1..P4, GB1..GB4, N1..N4; C0 buffered, each stage a restoring inverter with a keeper and a driver, the bypass gated by an AND chain of the four P | 48.96 x 3.78 |
| kuriv_maj3_1 | Y = A B + B C + C A, a mirror majority gate and an inverter; Metal1 and GatPoly only | 6.72 x 3.78 |

The CLA cells are correct only on legal inputs: for every bit exactly one of P, G and N is high (G is
!GB in kuriv_cla2f_4, N is !NB in kuriv_cla1_4), as kuriv_pgn_1 gives them. Their Verilog models,
Liberty functions and characterisation hold for those inputs alone. The other cells, views and studies
of the specification are not built; each stands in `signoff/pending`.

## Views

| view | where | made by |
|---|---|---|
| GDS | `build/gds/<cell>.gds` (not committed) | `make layout` |
| LEF abstract | `lef/<cell>.lef` | `make layout`, copied by `make views` |
| Liberty, typical and slow | `lib/kuriv_typ_1p20V_27C.lib`, `lib/kuriv_slow_1p08V_27C.lib` | `make lib` |
| Verilog model | `verilog/<cell>.v` | `make verilog` |
| schematic | `cells/<cell>/<cell>.spice` | by hand |
| Magic Tcl of the layout | `cells/<cell>/<cell>.tcl` | `make layout`, copied by `make views` |

The typical corner is tt 1.20 V at 27 C. The slow corner is ss 1.08 V at 27 C, not at the 125 C of the
kit's slow file: the library is characterised at 27 C only, and the other temperatures are pending.

## Tools

The machine must have the kit under `$PDK_ROOT`, and on the `PATH`: Magic, ngspice, KLayout (with its
Python module), Yosys, Icarus Verilog, OpenROAD, `signoff` and GNU make and patch; OpenROAD-flow-scripts
must be at `$FLOW_HOME`. This machine has Magic 8.3.629, ngspice 45, KLayout 0.30.8, Yosys 0.69,
Icarus Verilog 13.0 and OpenROAD 26Q2 with OpenSTA 3.1.0 (`sta`). ngspice must read the kit as
`PDK=ihp-sg13g2`, which the Makefile sets. Python 3.11 or later builds the virtual environment `.venv`
from `constraints.txt`; it installs the KLayout Python module 0.30.12, which the generator and the
tests import, beside the KLayout 0.30.8 program on the `PATH`.

## Commands

    make          # set up .venv, build every view under build/, copy the committed views out
    make test     # rebuild every view from source, check the characterisation's keys, characterise
                  # kuriv_pgn_1 again, route the block, run the tests, print signoff/pending, run signoff

| command | 2 cores | 6 cores | 8 cores |
|---|---|---|---|
| `make` | 1.1 min (64 s) | | 0.9 min (55 s) |
| `.ci/run` (`make venv`, then `make test`) | 25.9 min (1554 s) | 13.5 min (811 s) | |

Each was run on its own clean clone with an empty HOME: `make` at commit 2beef10, and `.ci/run` at
commit d88e33a on two and on six cores (`taskset -c 0,1` and `taskset -c 2-7`, side by side). `signoff
run` took 1339 s of the two-core `make test` and 613 s of the six-core one.

`make` characterises nothing when the committed fragments under `lib/char/` are current. When every
fragment is stale, `make lib JOBS=8` takes 42 to 64 minutes on 8 cores (41.9 minutes in the run of
the split of arcs, 64 in the run that made the fragments committed with the power groups;
*Characterisation*, Results). Each part of `make test` prints its
seconds.

Other targets: `make layout` (generator, then Magic Tcl, then GDS and LEF under `build/`; a failure
leaves `build/` as it was), `make verilog`, `make compare` (the kit's 4-bit adder mapped by Yosys onto
sg13g2_stdcell, as a SPICE subcircuit), `make benches` (the decks delay_vectors, adder512, static and cold_margin),
`make views`, `make extract` (`signoff extract`: the netlists that characterisation simulates, kit
cells' too), `make lib` (characterises each cell with a stale fragment at both corners, then joins the
Liberty files at typ and slow and the kit cells' reference library; `JOBS=N` sets its workers), `make
lib-check` (fails in seconds on a missing or stale fragment and names what changed), `make lib-repro`
(characterises kuriv_pgn_1 again and holds it to its fragments within 1 %), `make lib-release`
(characterises every cell from an empty `lib/char/`), `make block`, `make block-pins` and `make
block-timing` (the routed test block, its pin access and its timing at typ and slow), and `make
study-restoring` (the restoring-stage study of kuriv_cla1_4, about 20 minutes on 8 cores).

## Using kuriv in your own design

The files a flow needs, from a checkout after `make` (which runs `make layout`; the GDS is built, never
committed):

| view | file |
|---|---|
| LEF abstracts | `lef/<cell>.lef` |
| Liberty, typical and slow | `lib/kuriv_typ_1p20V_27C.lib`, `lib/kuriv_slow_1p08V_27C.lib` |
| GDS | `build/gds/<cell>.gds`, made by `make layout` |
| Verilog models | `verilog/<cell>.v` |

With OpenROAD-flow-scripts, a design's `config.mk` adds them beside the kit's as `block/config.mk`
does, with `KURIV_ROOT` set to the checkout (the project's Makefile sets it only for its own block):

    export ADDITIONAL_LEFS = $(KURIV_ROOT)/lef/kuriv_pgn_1.lef ...
    export ADDITIONAL_LIBS = $(KURIV_ROOT)/lib/kuriv_typ_1p20V_27C.lib
    export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
    export ADDITIONAL_GDS  = $(KURIV_ROOT)/build/gds/kuriv_pgn_1.gds ...
    export MAKE_TRACKS = $(KURIV_ROOT)/block/make_tracks.tcl

Run `make layout` in the checkout first: without the GDS, ORFS stops only at its last step with "No rule
to make target .../build/gds/kuriv_pgn_1.gds". `block/make_tracks.tcl` lays every routing layer's
tracks on the technology LEF's grid (0.48 um across, 0.42 um up) rather than the platform's, so that
kuriv's pins, on x = 0.48 k, sit on tracks (*Design review*, row O4). A review at commit
17d1c97 routed a 16-bit adder of four kuriv slices without this file in 270 s, starting detailed
routing with 82 violations, against 50 s and 22 with it. Outputs that a design leaves open, as every
adder leaves two of kuriv_pgn_1's five, each give one RSZ-0104 warning ("only has one pin") in global
routing: 16 in the test block's flow log, two for each of its eight kuriv_pgn_1.

The CLA cells are slower than the kit's own logic for the same adder: with four kuriv_pgn_1 and four
of the kit's `sg13g2_xor2_1` around them, a kuriv_cla1_4 adder takes 1.39 times the kit adder's tp_wc
and 1.23 times its tp_C1 at typ, and a kuriv_cla2f_4 adder 2.54 and 1.96 times (*Kit comparison*,
from `signoff sim` at commit 64c6206). Their worth is the carry chain that they isolate, not speed.

Every Liberty table was measured with each input held still for the cell's `step_ns` before its edge
(7 ns for kuriv_pgn_1, 20 ns for kuriv_cla1_4, 10 ns for kuriv_cla2f_4, 4 ns for kuriv_maj3_1). An input that moves sooner
meets a chain node that has not settled, and the delay is not the table's: at slow, kuriv_cla1_4's
C4 rose 0.905 ns after C0 rose from a settled state with every P high, 0.844 ns when C0 had fallen
only 8 ns before, and no C4 edge to measure when C0 came back after 6 ns or less (the settling cases of
the slow fragment made by `make lib` at commit d88e33a; *Characterisation*, Settling and step time). A timing tool
does not see this window; a design keeps its inputs still for `step_ns` or times the cell itself.
kuriv_maj3_1's stack nodes creep for microseconds: its tables hold the edge of an input held still
for long, and an edge 4 ns after a move is faster, by up to 2.4 % at slow (*kuriv_maj3_1*, Stack
nodes).

## Sign-off

The project needs `signoff`, the machine's sign-off tool, and does not check what it checks.
`make test` ends with `signoff run signoff/kuriv.toml` and `signoff run signoff/kitref.toml`. The last
line of each is its verdict, and only a last line of `SIGNOFF PASS` is signed off. Each run writes
`build/signoff/<name>/report.json` and each tool's log beside it. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, with its reason, and no release is cut while that file holds a
row. Today kuriv's verdict is OPEN: its `spec` items are the delays of the CLA cells against the kit's
adder and the benches and cells not yet built. Its `arcs` check passes, with the default draw of side
states and with the seeds 20261222 (the review's) and 20261230. kitref's verdict is OPEN: its one open
item is the goal on the constraints of the kit flip-flop against the kit's own, which sit at another edge.

## Reference manual

The chapters in `doc/`:

| chapter | file |
|---|---|
| *Views*: LEF, Liberty and Verilog forms, pin access | `doc/views.rst` |
| *Characterisation*: method, keys, settling, results and cost | `doc/characterisation.rst` |
| *kuriv_cla2f_4*: design and its attempts | `doc/cla2f.rst` |
| *kuriv_maj3_1*: design, beside the kit's mapping, stack nodes | `doc/maj3.rst` |
| *Cold margin*: the chain nodes' high against the restoring inverter, -40 to 125 C | `doc/cold_margin.rst` |
| *Kit comparison*: each CLA adder beside the kit's Yosys adder, and which current the static rows bind | `doc/kit_comparison.rst` |
| *Restoring stage of kuriv_cla1_4* | `doc/restoring_stage.rst` |
| *Weak high creep of the kuriv_cla1_4 carry chain* | `doc/weak_high_creep.rst` |
| *Test block* | `doc/block.rst` |
| *Design review*: every finding, its fix and its test | `doc/design_review.rst` |

## Layout

- `tech/row.toml`: the row template (the kit's row: 3.78 um, CoreSite 0.48 um, rails, tap cuts, NWell
  and pSD edges, pin tracks and pin width). `kuriv.template` checks that its numbers fit together, and
  `python -m kuriv.layoutfacts build/gds/*.gds` reads every number back from the GDS.
- `kuriv/cells/<cell>.py`: a cell's single description (pins, functions, legal inputs, step time)
  and its layout in `kuriv.draw` columns; `kuriv.magic` runs `magic -dnull -noconsole` with the kit's
  technology and fails on any Magic DRC error.
- `cells/<cell>/<cell>.spice`: the schematic, written by hand. `cells/<cell>/<cell>.tcl`, `lef/`,
  `lib/`, `verilog/`, `benches/*.sp` and `compare/kit_adder4.spice` are generated, committed by
  `make views` and compared with a fresh build by signoff.

## Characterisation

`kuriv.char` simulates each cell's `signoff extract` netlist in ngspice, finds each arc's slowest side
state and entry path, and writes slew by load tables, pin capacitance, internal energy and the leakage
of every legal state. Its results are committed under `lib/char/`, one fragment per cell and corner,
each with the key of every input that it read. After a change to a cell, the kit, ngspice, the Python
packages or the characteriser, run `make lib` and commit what it changed.
