"""Decks of kuriv.decks: legal moves, the walk over them, the adder's expected values and their Verilog."""
import collections
import math
import os
import re
import shutil
import subprocess

import pytest

from kuriv import ROOT, cells, decks, post

CLA = "kuriv_cla1_4"
ONE_HOT = "(P&!G&!N)|(!P&G&!N)|(!P&!G&N)"


# moves counted by hand

def test_single_pin_moves_by_hand():
    # legal: all but A = B = 1; 14 single-pin moves, and no pair whose two steps are both illegal
    moves = decks.legal_moves(["A", "B", "C"], "!(A&B)")
    assert len(moves) == 14
    assert ((0, 1, 0), (1, 1, 0)) not in moves
    assert ((0, 0, 0), (0, 1, 1)) not in moves      # by two pins, though 010 and 001 are legal


def test_two_pin_moves_by_hand():
    # one-hot P, G, N: three states, each pair two pins apart with both steps illegal
    moves = decks.legal_moves(["P", "G", "N"], ONE_HOT)
    assert sorted(moves) == sorted([((1, 0, 0), (0, 1, 0)), ((0, 1, 0), (1, 0, 0)),
                                    ((1, 0, 0), (0, 0, 1)), ((0, 0, 1), (1, 0, 0)),
                                    ((0, 1, 0), (0, 0, 1)), ((0, 0, 1), (0, 1, 0))])


def test_free_pin_adds_its_own_moves():
    # one-hot with a free C0: 6 states, 12 two-pin moves and 6 moves of C0
    assert len(decks.legal_moves(["C0", "P", "G", "N"], ONE_HOT)) == 18


def test_cla1_4_states_and_moves():
    # per bit three states on a triangle of two-pin moves, and C0: 162 states of degree 9
    mod = cells.get(CLA)
    assert len(decks.legal_states(mod.INPUTS, mod.LEGAL)) == 162
    assert len(decks.legal_moves(mod.INPUTS, mod.LEGAL)) == 162 * 9


# the walk

@pytest.mark.parametrize("inputs,legal", [(["A", "B", "C"], "!(A&B)"),
                                          (["C0", "P", "G", "N"], ONE_HOT),
                                          (cells.get(CLA).INPUTS, cells.get(CLA).LEGAL)])
def test_walk_takes_every_move_once(inputs, legal):
    moves = decks.legal_moves(inputs, legal)
    walk = decks.euler_walk(moves)
    assert walk[0] == walk[-1]
    assert collections.Counter(zip(walk, walk[1:])) == collections.Counter(moves)


def test_walk_refuses_two_separate_sets():
    moves = decks.legal_moves(["A", "B", "C", "D"], "(!A&!B&!C)|(A&B&C)")
    assert len(moves) == 4
    with pytest.raises(ValueError, match="not one connected set"):
        decks.euler_walk(moves)


def test_walk_refuses_no_moves():
    with pytest.raises(ValueError, match="no legal moves"):
        decks.euler_walk(decks.legal_moves(["A", "B"], "(A&B)|(!A&!B&A)"))


# functions as the Verilog model reads them

@pytest.mark.parametrize("expr,values,result", [
    ("A|B&C", dict(A=1, B=0, C=0), 1),
    ("A^B&C", dict(A=1, B=1, C=0), 1),      # & before ^
    ("A|B^C", dict(A=1, B=1, C=1), 1),      # ^ before |
    ("!A&B", dict(A=0, B=1), 1),
    ("!(A&B)", dict(A=1, B=1), 0),
])
def test_evaluate_takes_verilog_precedence(expr, values, result):
    assert decks.evaluate(expr, values) == result


@pytest.mark.parametrize("expr", ["A&", "A B", "A+B", "A&Q"])
def test_evaluate_refuses_garbled_function(expr):
    with pytest.raises(ValueError):
        decks.evaluate(expr, dict(A=1, B=0))


def test_expected_sums_are_the_arithmetic_sum():
    mod = cells.get(CLA)
    for n in range(decks.VECTORS):
        out = decks.adder_expected(mod, n)
        total = sum(out[f"S{k}"] << (k - 1) for k in range(1, 5)) + (out["C4"] << 4)
        assert total == (n & 15) + ((n >> 4) & 15) + (n >> 8), n


def test_cla_cells_come_from_the_descriptions():
    assert decks.cla_cells() == [CLA, "kuriv_cla2f_4"]
    assert decks.bit_inputs(cells.get(CLA))["NB3"] == ("NB", 3)
    assert decks.bit_inputs(cells.get("kuriv_cla2f_4"))["GB3"] == ("GB", 3)


def adder_testbench(mod) -> str:
    pgn_outs = list(decks.pgn.FUNCTIONS)
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg [8:0] v;", "  integer n;"]
    lines += [f"  wire [4:1] {o};" for o in pgn_outs] + ["  wire [4:1] c, s;"]
    for k in range(1, 5):
        ports = [f".A(v[{k - 1}])", f".B(v[{k + 3}])"] + [f".{o}({o}[{k}])" for o in pgn_outs]
        lines.append(f"  kuriv_pgn_1 g{k} ({', '.join(ports)});")
    ports = [".C0(v[8])"] + [f".{p}({sig}[{k}])" for p, (sig, k) in decks.bit_inputs(mod).items()]
    ports += [f".C{k}(c[{k}])" for k in range(1, 5)]
    lines.append(f"  {mod.NAME} cla ({', '.join(ports)});")
    lines += ["  assign s = P ^ {c[3:1], v[8]};",
              "  initial begin",
              "    for (n = 0; n < 512; n = n + 1) begin",
              "      v = n; #1;",
              '      $display("%0d %b %b %b %b %b", n, s[1], s[2], s[3], s[4], c[4]);',
              "    end",
              "  end", "endmodule", ""]
    return "\n".join(lines)


def test_verilog_model_agrees_with_the_expected_sums(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH"
    mod = cells.get(CLA)
    (tmp_path / "tb.v").write_text(adder_testbench(mod))
    sources = [str(ROOT / "verilog" / f"{c}.v") for c in ("kuriv_pgn_1", CLA)]
    subprocess.run(["iverilog", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.v"), *sources],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], check=True, capture_output=True, text=True)
    rows = [ln.split() for ln in run.stdout.splitlines() if re.fullmatch(r"\d+( [01]){5}", ln)]
    assert len(rows) == decks.VECTORS
    for n, *levels in rows:
        expected = decks.adder_expected(mod, int(n))
        assert [int(b) for b in levels] == [expected[o] for o in decks.adder_outputs(mod)], n


# the decks

@pytest.mark.parametrize("name", list(decks.DECKS))
def test_deck_opens_with_title_and_generated_line(name):
    lines = decks.DECKS[name](decks.cla_cells()).splitlines()
    assert lines[0].startswith(f"* {name}: ")
    assert "generated by kuriv.decks" in lines[1]
    assert lines[-1] == ".end"


def test_adder512_sources_decode_the_vector_number_into_its_bits():
    deck = decks.adder512(decks.cla_cells())
    sources = dict(re.findall(r"^b(\w+) \w+ 0 v = \{vdd\}\*\((.*)\)$", deck, re.M))
    assert sorted(sources) == sorted([f"a{k}" for k in range(1, 5)] + [f"b{k}" for k in range(1, 5)] + ["c0"])
    for n in range(decks.VECTORS):
        # the sweep's value a rounding step either side of n
        for value in (n - 1e-9, n + 1e-9):
            level = {s: eval(e.replace("v(vector)", repr(value)), {"floor": math.floor}) for s, e in sources.items()}
            assert [level[f"a{k}"] for k in range(1, 5)] == [(n >> (k - 1)) & 1 for k in range(1, 5)]
            assert [level[f"b{k}"] for k in range(1, 5)] == [(n >> (k + 3)) & 1 for k in range(1, 5)]
            assert level["c0"] == n >> 8
    assert f"dc vvector 0 {decks.VECTORS - 1} 1" in deck


def pwl_levels(deck: str) -> dict[str, list[tuple[float, int]]]:
    """Each pwl source's (time in ps, level) corners, level 1 for {vdd}."""
    found = {}
    for m in re.finditer(r"^(v\S+) \S+ 0 dc 0 pwl\(\n((?:\+ .*\n)+)", deck, re.M):
        words = " ".join(ln[2:] for ln in m.group(2).splitlines()).replace(")", "").split()
        found[m.group(1)] = [(float(t.rstrip("p")), int(v == "{vdd}")) for t, v in zip(words[::2], words[1::2])]
    return found


def level_at(corners, t_ps):
    return [v for t, v in corners if t <= t_ps][-1]


def test_static_sources_hold_each_state_of_the_walk():
    mod = cells.get(CLA)
    walk = decks.cell_walk(mod)
    deck = decks.static([CLA])
    corners = pwl_levels(deck)
    assert sorted(corners) == sorted(f"vcla1_4_{p.lower()}" for p in mod.INPUTS)
    step_ps = decks.static_hold_ns([mod]) * 1000
    for j, state in enumerate(walk):
        # at the reading, just before the next ramp, and just after this one
        nxt = (j + 1) * step_ps + decks.READ_BEFORE_PS
        for t_ps in ((j + 1) * step_ps, nxt - 1, j * step_ps + decks.READ_BEFORE_PS + decks.RAMP_PS):
            got = tuple(level_at(corners[f"vcla1_4_{p.lower()}"], t_ps) for p in mod.INPUTS)
            assert got == state, (j, t_ps)
    stop_ns = int(re.search(r"^tran \S+ (\d+)n ", deck, re.M).group(1))
    assert stop_ns == len(walk) * mod.STEP_NS
    assert f"while $j <= {len(walk) - 1}" in deck


@pytest.mark.parametrize("order", [1, -1])
def test_static_walks_share_the_longest_step_in_either_order(order):
    names = ["kuriv_cla1_4", "kuriv_cla2f_4"][::order]
    steps = [cells.get(n).STEP_NS for n in names]
    assert steps[0] != steps[1]
    deck = decks.static(names)
    assert decks.static_hold_ns([cells.get(n) for n in names]) == max(steps)
    assert re.search(rf"^tran {max(steps)}n ", deck, re.M)
    assert deck.count(f"moves, {max(steps)} ns holds") == 2


# one operating point against a plain deck of its own

def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.exists(), f"no {path}: run `make extract` first"
    return path


def ngspice(folder, deck_text):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    shutil.copy(os.path.join(kit, ".spiceinit"), folder / ".spiceinit")
    header = [f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2",
              f".include {extracted(CLA)}"]
    lines = deck_text.splitlines()
    (folder / "run.sp").write_text("\n".join([lines[0], *header, *lines[1:]]) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def test_static_operating_point_agrees_with_a_plain_deck(tmp_path):
    mod = cells.get(CLA)
    walks = {CLA: decks.cell_walk(mod)}
    bench = tmp_path / "bench"
    bench.mkdir()
    ngspice(bench, "\n".join(["* static op states", *decks.static_circuit([mod], walks, decks.static_hold_ns([mod])),
                              *decks.control(), *decks.static_ops([mod]), ".endc", ".end"]))
    _, rows = post.read_rows(bench / decks.STATIC_FILE)
    op_a = {int(w[2]): float(w[3]) for _, w in rows if w[1] == "op"}
    states = decks.legal_states(mod.INPUTS, mod.LEGAL)
    assert len(op_a) == len(states)

    # the state of the most and of the least current, each in a deck with fixed sources
    for k in (max(op_a, key=op_a.get), min(op_a, key=op_a.get)):
        plain = tmp_path / f"plain{k}"
        plain.mkdir()
        sources = [f"v{p} {p.lower()} 0 {1.2 * v}" for p, v in zip(mod.INPUTS, states[k])]
        ports = " ".join("vdd" if p == "VDD" else "0" if p == "VSS" else p.lower() for p in mod.PORTS)
        out = ngspice(plain, "\n".join(["* plain op", "vdd vdd 0 1.2", *sources, f"xdut {ports} {CLA}",
                                        ".control", "op", "let i_a = -i(vdd)", 'echo "i_a = $&i_a"',
                                        ".endc", ".end"]))
        i_a = float(re.search(r"^i_a = (\S+)$", out, re.M).group(1))
        assert op_a[k] == pytest.approx(i_a, rel=0.02), (k, op_a[k], i_a)
