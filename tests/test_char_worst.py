"""Arcs whose slowest side state signoff's sample leaves out (signoff/pending, rows with 'tool:'): the
committed table equals a second simulation of the slowest path (its entry move, held step_ns, then the
edge), and that path is slower than the slowest of signoff's sample, from its operating point, by more
than the re-simulation's 5%."""
from pathlib import Path

import pytest
from kuriv import ROOT, liberty
from kuriv.char import library, run
from kuriv.char.library import CORNERS

CLA2F_PROP = "C0=0 P1=1 GB1=1 N1=0 P2=1 GB2=1 N2=0 P3=1 GB3=1 N3=0 P4=1 GB4=1 N4=0"
CLA2F_KILL1 = "C0=0 P1=0 GB1=1 N1=1 P2=1 GB2=1 N2=0 P3=1 GB3=1 N3=0 P4=1 GB4=1 N4=0"
CASES = [
    # cell, corner, output, related, kind, edge, slew ns, load pF, slowest state, its entry move,
    # signoff's slowest sampled state, moving pins
    ("kuriv_cla1_4", "typ", "C2", "G2", "delay", "fall", 0.3294, 0.03,
     "C0=0 P1=1 G1=0 NB1=1 P2=0 G2=1 NB2=1 P3=1 G3=0 NB3=1 P4=1 G4=0 NB4=1", None,
     "C0=0 P1=0 G1=0 NB1=0 P2=0 G2=1 NB2=1 P3=1 G3=0 NB3=1 P4=1 G4=0 NB4=1", ("P2", "G2")),
    ("kuriv_cla1_4", "slow", "C1", "G1", "delay", "fall", 0.0966, 0.001,
     "C0=0 P1=0 G1=1 NB1=1 P2=1 G2=0 NB2=1 P3=1 G3=0 NB3=1 P4=1 G4=0 NB4=1", None,
     "C0=0 P1=0 G1=1 NB1=1 P2=1 G2=0 NB2=1 P3=1 G3=0 NB3=1 P4=0 G4=0 NB4=0", ("P1", "G1")),
    ("kuriv_cla1_4", "slow", "C1", "G1", "slew", "fall", 0.0966, 0.001,
     "C0=0 P1=0 G1=1 NB1=1 P2=1 G2=0 NB2=1 P3=1 G3=0 NB3=1 P4=1 G4=0 NB4=1", None,
     "C0=0 P1=0 G1=1 NB1=1 P2=1 G2=0 NB2=1 P3=1 G3=0 NB3=1 P4=0 G4=0 NB4=0", ("P1", "G1")),
    # kuriv_cla2f_4: a generate in a chain whose bypass is still on, with C0 low
    ("kuriv_cla2f_4", "typ", "C2", "GB2", "delay", "rise", 0.0966, 0.06, CLA2F_PROP, ("P4", "GB4"),
     CLA2F_KILL1, ("P2", "GB2")),
    ("kuriv_cla2f_4", "typ", "C3", "GB3", "delay", "rise", 0.0966, 0.06, CLA2F_PROP, ("P1", "GB1"),
     CLA2F_KILL1, ("P3", "GB3")),
    ("kuriv_cla2f_4", "typ", "C4", "GB4", "delay", "rise", 0.3294, 0.006, CLA2F_PROP, ("C0",),
     CLA2F_KILL1, ("P4", "GB4")),
    ("kuriv_cla2f_4", "slow", "C1", "GB1", "delay", "rise", 0.0966, 0.03, CLA2F_PROP, None,
     "C0=0 P1=1 GB1=1 N1=0 P2=1 GB2=1 N2=0 P3=1 GB3=1 N3=0 P4=0 GB4=0 N4=0", ("P1", "GB1")),
    ("kuriv_cla2f_4", "slow", "C3", "GB3", "delay", "fall", 0.3294, 0.06,
     "C0=1 P1=0 GB1=1 N1=1 P2=1 GB2=1 N2=0 P3=0 GB3=0 N3=0 P4=1 GB4=1 N4=0", ("P3", "GB3"),
     "C0=1 P1=0 GB1=1 N1=1 P2=0 GB2=1 N2=1 P3=0 GB3=0 N3=0 P4=1 GB4=1 N4=0", ("P3", "GB3")),
    ("kuriv_cla2f_4", "slow", "C3", "N3", "delay", "rise", 0.0186, 0.03,
     "C0=1 P1=0 GB1=0 N1=0 P2=1 GB2=1 N2=0 P3=0 GB3=1 N3=1 P4=1 GB4=1 N4=0", ("P3", "N3"),
     "C0=1 P1=1 GB1=1 N1=0 P2=0 GB2=0 N2=0 P3=0 GB3=1 N3=1 P4=1 GB4=1 N4=0", ("P3", "N3")),
]
LIBS = {"typ": "kuriv_typ_1p20V_27C.lib", "slow": "kuriv_slow_1p08V_27C.lib"}


def table_value(cell_name, corner, output, related, kind, edge, slew, load):
    cell = liberty.find_cell((ROOT / "lib" / LIBS[corner]).read_text(), cell_name)
    pin = [p for p in cell.get_groups("pin") if liberty.name_of(p) == output][0]
    timing = [t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == related]
    assert len(timing) == 1
    group = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
             ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}[(kind, edge)]
    table = timing[0].get_groups(group)[0]
    slews = [float(v) for v in table.get_array("index_1")[0]]
    loads = [float(v) for v in table.get_array("index_2")[0]]
    return float(table.get_array("values")[slews.index(slew)][loads.index(load)])


@pytest.mark.parametrize("case", CASES, ids=[f"{c[0]}-{c[1]}-{c[3]}-{c[2]}-{c[4]}-{c[5]}" for c in CASES])
def test_table_holds_the_slowest_state(case, tmp_path):
    cell, corner, output, related, kind, edge, slew, load, slowest, entry, sampled, pins = case
    spec = library.spec(cell, ROOT / "build" / "extracted" / f"{cell}.spice")
    ch = run.Characteriser(spec, CORNERS[corner], Path(tmp_path), 2)

    def state(text):
        values = dict(kv.split("=") for kv in text.split())
        return tuple(int(values[p]) for p in ch.cell.inputs)

    def move(s, moving):
        found = [m for m in ch.cell.moves_from(s) if set(m.pins) == set(moving)]
        assert len(found) == 1
        return found[0]

    edge_move = move(state(slowest), pins)
    if entry is None:
        path, first = [edge_move], state(slowest)
    else:
        into = [m for m in ch.cell.moves_into(state(slowest)) if set(m.pins) == set(entry)]
        assert len(into) == 1
        path, first = [into[0], edge_move], into[0].before
    other = move(state(sampled), pins)
    jobs = [(path, first, slew, load), ([other], state(sampled), slew, load)]
    worst, theirs = [getattr(r.outputs[output], "delay_ns" if kind == "delay" else "slew_ns")
                     for r in ch.simulate(jobs, "check")]
    table = table_value(cell, corner, output, related, kind, edge, slew, load)
    assert table == pytest.approx(worst, rel=0.005)
    assert worst > 1.05 * theirs, (worst, theirs)
