# kuriv

kuriv is a cell library for IHP SG13G2 (the open kit under `$PDK_ROOT/ihp-sg13g2`) that isolates the
carry path of an adder so that it can be measured on silicon across temperature. It implements the
static multi-output carry-lookahead units of G.A. Ruiz, *New static multi-output carry lookahead CMOS
adders* (IEE Proceedings, 1997): CLA-I and CLA-II, with and without the C0-to-C4 bypass, with the
P/G/N generator and sum block around them, triple-redundant read-out cells and a test block for a
shuttle. Today's cells synthesised from `sg13g2_stdcell` give ring frequencies but no cell that holds
the carry chain alone; CLA-II passes the carry through NMOS pass transistors, and that weak high is
what moves between -40 and 125 C.

## Cells built

| cell | function | size (um), from the generator (`make layout`) |
|---|---|---|
| kuriv_pgn_1 | P = A xor B, G = A and B, GB, N = nor, NB = or (Ruiz eqns. 2, 3, 6); Metal1 and GatPoly only | 10.56 x 3.78 |
| kuriv_cla1_4 | CLA-I, 4 bits (Ruiz Fig. 3): C1..C4 from C0, P1..P4, G1..G4, NB1..NB4; each stage a restoring inverter with a PMOS level restorer | 16.32 x 3.78 |
| kuriv_cla2f_4 | CLA-II with the C0-to-C4 bypass, 4 bits (Ruiz Figs. 4 and 5): C1..C4 from C0, P1..P4, GB1..GB4, N1..N4; C0 buffered, each stage a restoring inverter with a keeper and a driver, the bypass gated by an enable chain | 47.04 x 3.78 |

Every other cell, view and study of the specification is listed in `signoff/pending` until built.

## Commands

On a fresh machine with the kit, Magic, ngspice, KLayout and `signoff` (the machine's EDA image):

    make          # set up .venv, build every view under build/, copy the committed views out
    make test     # rebuild every view from source, check the characterisation's keys, characterise
                  # kuriv_pgn_1 again, route the block, run the tests, print signoff/pending, run
                  # signoff; each part prints its seconds

`make` and `make test` create the virtual environment and install the Python packages themselves, at
the versions of `constraints.txt`.
Other targets: `make layout` (generator -> Magic Tcl -> GDS and LEF under build/), `make verilog`,
`make compare` (the kit's 4-bit adder mapped by Yosys onto sg13g2_stdcell, as a SPICE subcircuit),
`make benches` (the decks delay_vectors, adder512 and static), `make views`, `make extract`
(`signoff extract`: the netlists that characterisation must simulate, kit cells' too), `make lib`
(characterises every cell and corner whose fragment under `lib/char/` is stale, then joins the Liberty
files at typ and slow and the kit cells' reference library; `JOBS=N` sets its workers), `make
lib-check` (fails in seconds on a missing or stale fragment and names what changed), `make lib-repro`
(characterises kuriv_pgn_1 again and holds it to its fragments within 1 %), `make lib-release`
(characterises every cell from an empty `lib/char/`), `make block` and `make block-timing` (the routed
test block and its timing at typ and slow), and `make study-restoring` (the restoring-stage study of
kuriv_cla1_4, about 20 minutes on 8 cores).

## Sign-off

The project needs `signoff`, the machine's sign-off tool, and does not check what it checks.
`make test` ends with `signoff run signoff/kuriv.toml` and `signoff run signoff/kitref.toml`; the last
line of each is its verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, with its reason; no release is cut while that file holds a row.

## Layout

- `tech/row.toml`: the row template (the kit's row: 3.78 um, CoreSite 0.48 um, rails, tap cuts,
  NWell and pSD edges, pin tracks). `python -m kuriv.layoutfacts build/gds/*.gds` reads every number
  back from the GDS, and gate and contact column centres too; the tests fail on any cell that differs,
  and on any drawn device whose W or L differs from the hand schematic's.
- `kuriv/cells/<cell>.py`: a cell's single description (pins, functions, legal inputs, step time)
  and its layout in `kuriv.draw` columns; `kuriv.magic` runs `magic -dnull -noconsole` with the kit's
  technology and fails on any Magic DRC error.
- `cells/<cell>/<cell>.spice`: the schematic, written by hand. `cells/<cell>/<cell>.tcl`, `lef/`,
  `lib/`, `verilog/`, `benches/*.sp` and `compare/kit_adder4.spice`: generated, committed by
  `make views` and compared with a fresh build by signoff.

## Characterisation

`kuriv.char` simulates each cell's `signoff extract` netlist in ngspice, finds each arc's slowest side
state and entry path, and writes slew by load tables, pin capacitance, internal energy and the leakage
of every legal state. Its results are committed under `lib/char/`, one fragment per cell and corner,
each with the key of every input that it read; after a change to a cell, the kit, ngspice, the Python
packages or the characteriser, run `make lib` and commit what it changed. The *Characterisation*
chapter of the reference manual in `doc/` describes the method and its figures.
