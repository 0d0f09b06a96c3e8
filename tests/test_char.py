"""kuriv.char: legal moves and arcs, measures, the slowest pick, brackets, failing inputs, one hand estimate."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kuriv.cells import cla1, pgn
from kuriv.char import fragment, join, library, logic, run, sim

TYP = sim.Corner("typ", "tt", 1.20, 27)


# expressions and moves

def test_precedence_is_liberty_s():
    v = {"A": 1, "B": 1, "C": 0}
    assert logic.evaluate(logic.parse("A^B&C"), v) == 0          # (A^B)&C
    assert logic.evaluate(logic.parse("!A|B&C"), v) == 0
    assert logic.evaluate(logic.parse("!((A*B)+C)"), v) == 0


@pytest.mark.parametrize("bad", ["A&", "(A|B", "A$B", ""])
def test_garbled_expression_fails(bad):
    with pytest.raises(ValueError):
        logic.parse(bad)


def test_cla1_moves_are_one_hot_pairs():
    cell = logic.Cell(cla1.NAME, cla1.INPUTS, cla1.FUNCTIONS, cla1.LEGAL)
    assert len(cell.states()) == 2 * 3 ** 4
    for state in cell.states()[:20]:
        moves = cell.moves_from(state)
        assert sum(len(m.pins) == 1 for m in moves) == 1          # C0 alone
        assert all(cell.legal(m.after) for m in moves)
        assert len(moves) == 1 + 4 * 2


def test_arcs_of_both_cells():
    cells = [logic.Cell(m.NAME, m.INPUTS, m.FUNCTIONS, m.LEGAL) for m in (pgn, cla1)]
    arcs = [logic.arcs(c) for c in cells]
    assert len(arcs[0]) == 12 and len(arcs[1]) == 44
    xor = {(a.related, a.sense): a.when for a in arcs[0] if a.output == "P"}
    assert xor[("A", "positive_unate")] == "!B" and xor[("A", "negative_unate")] == "B"
    p2 = {a.sense: a.when for a in arcs[1] if (a.output, a.related) == ("C2", "P2")}
    assert p2["positive_unate"] == "G1|(C0&P1)"


def test_sum_of_products_covers_exactly():
    on = {(1, 0), (0, 1)}
    expr = logic.sop(["A", "B"], on, set())
    for a in (0, 1):
        for b in (0, 1):
            assert logic.evaluate(logic.parse(expr), {"A": a, "B": b}) == int((a, b) in on)


# measures on made-up waves

def _wave(v_out, v_in=None):
    t = np.linspace(0, 4e-9, 401)
    w = sim.Wave(t)
    w.v["A"] = v_in if v_in is not None else np.where(t < 1e-9, 0.0, np.minimum(1.2, (t - 1e-9) / 0.1e-9 * 1.2))
    w.v["Y"] = v_out(t)
    w.i["A"] = np.zeros_like(t)
    w.i["VDD"] = np.zeros_like(t)
    return w


INV = logic.Cell("inv", ["A"], {"Y": "!A"}, None)
MOVE = logic.Move((0,), (1,), ("A",))


def test_output_that_never_crosses_fails():
    w = _wave(lambda t: np.full_like(t, 1.2))
    with pytest.raises(sim.SimError, match="does not cross"):
        run.measure(INV, 1.2, w, 1e-9, 0.06, MOVE, 0.001, 4e-9)


def test_output_stuck_halfway_fails():
    w = _wave(lambda t: np.where(t < 2e-9, 1.2, 0.2))
    with pytest.raises(sim.SimError, match="not settled"):
        run.measure(INV, 1.2, w, 1e-9, 0.06, MOVE, 0.001, 4e-9)


def test_delay_and_slew_of_a_ramp():
    # input 50% at 1.05 ns; output falls linearly from 2.0 to 2.5 ns: 50% at 2.25, 80-20% over 0.3 ns
    w = _wave(lambda t: np.clip(1.2 - (t - 2e-9) / 0.5e-9 * 1.2, 0, 1.2))
    r = run.measure(INV, 1.2, w, 1e-9, 0.06, MOVE, 0.001, 4e-9)
    assert r.outputs["Y"].delay_ns == pytest.approx(1.2, abs=0.01)
    assert r.outputs["Y"].slew_ns == pytest.approx(0.3, abs=0.01)


# picks and brackets

@pytest.mark.parametrize("delays", [[1.0, 2.0], [2.0, 1.0]])
def test_slowest_side_state_in_both_orders(delays):
    names = ["first", "second"]
    best = run.slowest(names, lambda n: delays[names.index(n)])
    assert best == names[delays.index(2.0)]


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        run.slowest([], lambda n: 0)


def test_bracket_search_finds_the_edge():
    assert run.bracket_search(lambda x: x < 0.3, 0.0, 1.0, 12) == pytest.approx(0.3, abs=1e-3)


def test_bracket_whose_low_end_fails_fails():
    with pytest.raises(ValueError, match="low end"):
        run.bracket_search(lambda x: x < -1, 0.0, 1.0, 12)


def test_bracket_whose_high_end_passes_fails():
    with pytest.raises(ValueError, match="high end"):
        run.bracket_search(lambda x: True, 0.0, 1.0, 12)


# inputs that are missing or garbled

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sim.SimError, match="no netlist"):
        library.spec("kuriv_pgn_1", tmp_path / "nothing.spice")


def _tiny_spec(tmp_path, body):
    net = tmp_path / "inv.spice"
    net.write_text(".subckt tinv A Y VDD VSS\n" + body + ".ends tinv\n")
    return run.CellSpec("tinv", ["A", "Y", "VDD", "VSS"], ["A"], {"Y": "!A"}, None, 2.0,
                        [0.05], [0.002], net, 1.0)


def test_garbled_netlist_fails(tmp_path):
    spec = _tiny_spec(tmp_path, "XN1 Y A VSS VSS no_such_model w=0.5u l=0.13u\n")
    with pytest.raises(sim.SimError):
        run.Characteriser(spec, TYP, tmp_path / "work", 1).characterise()


def test_stage_that_never_rises_fails(tmp_path):
    # an inverter without its PMOS: Y never rises, so the cell fails
    spec = _tiny_spec(tmp_path, "XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n")
    with pytest.raises(sim.SimError, match="cross|settled"):
        run.Characteriser(spec, TYP, tmp_path / "work", 1).characterise()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim.SimError, match="ihp-sg13g2"):
        sim.header(TYP)


# one delay against a hand estimate

def test_fall_delay_slope_matches_the_driver_resistance(tmp_path):
    """Slope of the fall delay over load at the smallest slew against 0.69 R C, with R = 3/4 VDD/Idsat of
    the NMOS (its saturation current from an operating point): a factor of 2 or a swapped edge fails."""
    w_n, w_p = 0.6, 0.9
    spec = _tiny_spec(tmp_path, f"XN1 Y A VSS VSS sg13_lv_nmos w={w_n}u l=0.13u ng=1 m=1\n"
                                f"XP1 Y A VDD VDD sg13_lv_pmos w={w_p}u l=0.13u ng=1 m=1\n")
    spec.loads_pf = [0.02, 0.06]
    result = run.Characteriser(spec, TYP, tmp_path / "work", 1).characterise()
    fall = result["arcs"][0]["fall"]["delay_ns"][0]
    slope_ns_per_pf = (fall[1] - fall[0]) / (0.06 - 0.02)

    deck = tmp_path / "idsat.sp"
    deck.write_text("\n".join(["* idsat"] + sim.header(TYP) + [
        f"XN1 d g 0 0 sg13_lv_nmos w={w_n}u l=0.13u ng=1 m=1", "vd d 0 1.2", "vg g 0 1.2",
        ".control", "op", "echo idsat = $&i(vd)", "quit", ".endc", ".end"]) + "\n")
    sim.spiceinit(tmp_path)
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env={**__import__("os").environ, "PDK": sim.KIT}, timeout=120).stdout
    idsat = abs(float(next(ln for ln in out.splitlines() if ln.startswith("idsat")).split("=")[1]))
    hand_ns_per_pf = 0.69 * 0.75 * 1.2 / idsat * 1e-12 * 1e9
    assert slope_ns_per_pf == pytest.approx(hand_ns_per_pf, rel=0.3), (slope_ns_per_pf, hand_ns_per_pf)


def test_liberty_reads_back_with_its_tables():
    from liberty.parser import parse_liberty
    for corner in ("typ", "slow"):
        result = fragment.load(fragment.path(corner, "kuriv_pgn_1"), "kuriv_pgn_1", library.CORNERS[corner])
        text = join.text(library.CORNERS[corner], [result])
        lib = parse_liberty(text)
        cell = lib.get_groups("cell")[0]
        pin = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "G"][0]
        table = pin.get_groups("timing")[0].get_groups("cell_rise")[0].get_array("values")
        arc = [a for a in result["arcs"] if a["output"] == "G"][0]
        assert np.allclose(table, np.array(arc["rise"]["delay_ns"]), rtol=1e-5)
