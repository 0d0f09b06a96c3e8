"""Arcs whose slowest side state signoff's sample leaves out (signoff/pending, rows with 'tool:'): the
committed table equals a second simulation of the slowest state, and that state is slower than the
slowest of signoff's sample by more than the re-simulation's 5%."""
from pathlib import Path

import pytest
from kuriv import ROOT, liberty
from kuriv.char import library, run
from kuriv.char.library import CORNERS

CASES = [
    # corner, output, related, kind, slew ns, load pF, slowest state, signoff's slowest sampled state, moving pins
    ("typ", "C2", "G2", "delay", 0.3294, 0.03,
     "C0=0 P1=1 G1=0 NB1=1 P2=0 G2=1 NB2=1 P3=1 G3=0 NB3=1 P4=1 G4=0 NB4=1",
     "C0=0 P1=0 G1=0 NB1=0 P2=0 G2=1 NB2=1 P3=1 G3=0 NB3=1 P4=1 G4=0 NB4=1", ("P2", "G2")),
    ("slow", "C1", "G1", "delay", 0.0966, 0.001,
     "C0=0 P1=0 G1=1 NB1=1 P2=1 G2=0 NB2=1 P3=1 G3=0 NB3=1 P4=1 G4=0 NB4=1",
     "C0=0 P1=0 G1=1 NB1=1 P2=1 G2=0 NB2=1 P3=1 G3=0 NB3=1 P4=0 G4=0 NB4=0", ("P1", "G1")),
    ("slow", "C1", "G1", "slew", 0.0966, 0.001,
     "C0=0 P1=0 G1=1 NB1=1 P2=1 G2=0 NB2=1 P3=1 G3=0 NB3=1 P4=1 G4=0 NB4=1",
     "C0=0 P1=0 G1=1 NB1=1 P2=1 G2=0 NB2=1 P3=1 G3=0 NB3=1 P4=0 G4=0 NB4=0", ("P1", "G1")),
]
LIBS = {"typ": "kuriv_typ_1p20V_27C.lib", "slow": "kuriv_slow_1p08V_27C.lib"}


def table_fall(corner, output, related, kind, slew, load):
    cell = liberty.find_cell((ROOT / "lib" / LIBS[corner]).read_text(), "kuriv_cla1_4")
    pin = [p for p in cell.get_groups("pin") if liberty.name_of(p) == output][0]
    timing = [t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == related]
    assert len(timing) == 1
    table = timing[0].get_groups("cell_fall" if kind == "delay" else "fall_transition")[0]
    slews = [float(v) for v in table.get_array("index_1")[0]]
    loads = [float(v) for v in table.get_array("index_2")[0]]
    return float(table.get_array("values")[slews.index(slew)][loads.index(load)])


@pytest.mark.parametrize("case", CASES, ids=[f"{c[0]}-{c[2]}-{c[1]}-{c[3]}" for c in CASES])
def test_table_holds_the_slowest_state(case, tmp_path):
    corner, output, related, kind, slew, load, slowest, sampled, pins = case
    spec = library.spec("kuriv_cla1_4", ROOT / "build" / "char" / "net" / "kuriv_cla1_4.spice")
    ch = run.Characteriser(spec, CORNERS[corner], Path(tmp_path), 2)

    def state(text):
        values = dict(kv.split("=") for kv in text.split())
        return tuple(int(values[p]) for p in ch.cell.inputs)

    jobs = []
    for text in (slowest, sampled):
        s = state(text)
        move = [m for m in ch.cell.moves_from(s) if set(m.pins) == set(pins)]
        assert len(move) == 1
        jobs.append(([move[0]], s, slew, load))
    worst, other = [getattr(r.outputs[output], "delay_ns" if kind == "delay" else "slew_ns")
                    for r in ch.simulate(jobs, "check")]
    table = table_fall(corner, output, related, kind, slew, load)
    assert table == pytest.approx(worst, rel=0.005)
    assert worst > 1.05 * other, (worst, other)
