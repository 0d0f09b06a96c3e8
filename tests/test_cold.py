"""The cold_margin bench: its cases, its picks and its reading of a run, on made-up runs, and its
switching point against a second simulation."""
import os
import subprocess

import numpy as np
import pytest

from kuriv import cold, decks
from kuriv.char import sim

NAMES = decks.cla_cells()


def test_every_case_raises_a_node_that_ends_high_through_pass_devices():
    for name in NAMES:
        found = cold.cases(name)
        assert len(found) == 284
        assert {c.kind for c in found} == {"carry edge", "into propagate"}
        # with C0 and every bit propagating, each node is raised by C0's edge
        c0 = [c for c in found if c.pins == ("C0",) and c.bypass]
        assert sorted(c.node for c in c0) == [1, 2, 3, 4]


def test_cla2f_carry_edge_into_the_bypass_state_is_a_case():
    # C0 rising with every bit propagating raises X4 through the bypass and the chain
    found = [c for c in cold.cases("kuriv_cla2f_4") if c.node == 4 and c.pins == ("C0",)]
    assert len(found) == 1 and found[0].bypass and found[0].after[0] == 1


def _reading(margin):
    c = cold.cases("kuriv_cla2f_4")[0]
    return cold.Reading(c, 0.5 + margin, margin, 1.0, 1.0)


@pytest.mark.parametrize("margins", [[0.03, -0.006, 0.015], [0.015, -0.006, 0.03], [-0.006, 0.03, 0.015]])
def test_the_least_margin_in_any_order(margins):
    assert cold.least([_reading(m) for m in margins]).margin_v == -0.006


def test_least_of_nothing_fails():
    with pytest.raises(cold.ColdError):
        cold.least([])


def test_crossing_is_the_last_rise_through_the_level():
    t = np.linspace(0, 10e-9, 101)
    v = np.clip((t - 1e-9) / 4e-9, 0, 1)                 # crosses 0.5 at 3 ns
    assert cold.crossing(t, v, 0.5, 0.5e-9) == pytest.approx(3e-9)
    assert cold.crossing(t, np.full_like(t, 0.8), 0.5, 0.5e-9) == pytest.approx(0.5e-9)


def test_a_node_that_never_crosses_gives_none_not_a_clipped_time():
    t = np.linspace(0, 10e-9, 101)
    assert cold.crossing(t, np.full_like(t, 0.49), 0.5, 0.5e-9) is None


# a whole made-up run folder

def _write_run(folder, level_of, vm=0.5, drop=None, columns=None):
    """Every run's wrdata file: node k of each cell rises from 0 to level_of(name, k, run) by 2 ns."""
    plan = cold.runs(NAMES)
    lines = ["vdd 1.08"] + [f"{cold.tag(n)} vm {vm}" for n in NAMES] + [f"run {i}" for i in range(len(plan))]
    (folder / cold.RESULT_FILE).write_text("\n".join(lines) + "\n")
    t = np.linspace(0, (cold.EDGE_AT_NS + cold.WINDOW_NS) * 1e-9, 121)
    for i in range(len(plan)):
        cols = []
        for name in NAMES:
            for k in range(1, 5):
                top = level_of(name, k, i)
                cols += [t, np.clip((t - 0.5e-9) / 2e-9, 0, 1) * top]
        data = np.column_stack(cols[:columns] if columns else cols)
        if drop != i:
            np.savetxt(folder / f"cold_{i}.txt", data)


def test_a_made_up_run_gives_the_least_margin_and_its_crossing(tmp_path):
    # one node of kuriv_cla1_4 in run 7 ends at 0.47 V, 30 mV under the switching point, and never
    # crosses it; every other node ends at 0.9 V
    run = 7
    move = cold.runs(NAMES)[run]["kuriv_cla1_4"]
    node = next(c.node for c in cold.cases("kuriv_cla1_4") if (c.before, c.after) == move)
    _write_run(tmp_path, lambda name, k, i: 0.47 if (name, k, i) == ("kuriv_cla1_4", node, run) else 0.9)
    figs, notes = cold.figures(tmp_path, NAMES)
    assert figs["cla1_4_margin_3ns_mv"] == pytest.approx(-30, abs=0.5)
    assert figs["cla1_4_crossed"] == 0 and "cla1_4_cross_ns" not in figs
    assert figs["cla1_4_level_end_mv"] == pytest.approx(470, abs=0.5)
    assert figs["cla2f_4_margin_3ns_mv"] == pytest.approx(400, abs=0.5) and figs["cla2f_4_crossed"] == 1
    assert figs["cla2f_4_vm_mv"] == pytest.approx(500)
    assert any(n.startswith(f"cla1_4: least margin at X{node}") for n in notes)


def test_a_crossing_time_is_from_the_edge(tmp_path):
    _write_run(tmp_path, lambda name, k, i: 0.9)
    figs, _ = cold.figures(tmp_path, NAMES)
    # 0 to 0.9 V in 2 ns from 0.5 ns crosses 0.5 V at 1.611 ns, 1.086 ns after the edge's middle
    assert figs["cla2f_4_cross_ns"] == pytest.approx(0.5 + 2 * 0.5 / 0.9 - 0.525, abs=0.02)
    assert figs["cla2f_4_margin_3ns_mv"] == pytest.approx(400, abs=0.5)


def test_a_missing_run_file_fails(tmp_path):
    _write_run(tmp_path, lambda name, k, i: 0.9, drop=3)
    with pytest.raises(cold.ColdError, match="cold_3.txt"):
        cold.figures(tmp_path, NAMES)


def test_a_missing_node_column_fails(tmp_path):
    _write_run(tmp_path, lambda name, k, i: 0.9, columns=14)
    with pytest.raises(cold.ColdError, match="columns"):
        cold.figures(tmp_path, NAMES)


@pytest.mark.parametrize("line", ["cla1_4 vm nan_or_so", "run x", "something else"])
def test_a_garbled_result_line_fails(tmp_path, line):
    _write_run(tmp_path, lambda name, k, i: 0.9)
    path = tmp_path / cold.RESULT_FILE
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(cold.ColdError, match="not `vdd V`"):
        cold.figures(tmp_path, NAMES)


def test_an_unfinished_run_fails(tmp_path):
    _write_run(tmp_path, lambda name, k, i: 0.9)
    path = tmp_path / cold.RESULT_FILE
    path.write_text(path.read_text().replace("run 5\n", ""))
    with pytest.raises(cold.ColdError, match="did not finish"):
        cold.figures(tmp_path, NAMES)


def test_the_post_command_fails_on_an_empty_folder(tmp_path):
    assert cold.main(["post", "--dir", str(tmp_path)]) == 1


# the switching point against a second simulation

def test_switching_point_against_a_dc_sweep(tmp_path):
    """The bench's tied inverter of kuriv_cla2f_4 at ss 1.08 V -40 C, by an operating point, against a
    dc sweep of the same inverter with its output read by ngspice's own meas."""
    wn, wp, lp = cold.chains()["kuriv_cla2f_4"].inverter
    corner = sim.Corner("cold", "ss", 1.08, -40)
    tied = [f"xn vm vm 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1",
            f"xp vm vm vdd vdd sg13_lv_pmos w={wp}u l={lp}u ng=1 m=1"]
    swept = [f"xn2 out in 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1",
             f"xp2 out in vdd vdd sg13_lv_pmos w={wp}u l={lp}u ng=1 m=1", "vin in 0 0"]
    deck = tmp_path / "vm.sp"
    deck.write_text("\n".join(["* switching point"] + sim.header(corner) + ["vdd vdd 0 1.08"] + tied + swept + [
        ".control", "op", "let k_op = v(vm)", 'echo "k_op = $&k_op"', "dc vin 0 1.08 0.0005",
        "meas dc k_sweep when v(out)=v(in) cross=1", ".endc", ".end"]) + "\n")
    sim.spiceinit(tmp_path)
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": sim.KIT}, timeout=300).stdout
    values = {}
    for ln in out.splitlines():
        parts = ln.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("k_op", "k_sweep"):
            values[parts[0]] = float(parts[2])
    assert set(values) == {"k_op", "k_sweep"}, out[-2000:]
    assert values["k_op"] == pytest.approx(values["k_sweep"], abs=0.005)
    assert 0.3 < values["k_op"] < 0.78
