"""ngspice decks for the CLA cells: python -m kuriv.decks adder512 static --out build/benches"""
from __future__ import annotations

import argparse
import ast
import functools
import itertools
import operator
import re
import sys
from pathlib import Path

from kuriv import ROOT, cells
from kuriv.cells import pgn
from kuriv.verilog import liberty_to_verilog

PGN = "kuriv_pgn_1"
SUM_CELL = "sg13g2_xor2_1"
SUM_PORTS = ["X", "A", "B", "VDD", "VSS"]    # the kit's netlist order
RAMP_PS = 50
TMAX_NS = 1.0                               # transient step limit of the static walk
READ_BEFORE_PS = 1000                       # the walk's current is read this long before the next move
VECTORS = 512                               # A[3:0], B[3:0], C0
ADDER_FILE = "adder512.txt"
KIT = "kit"
KIT_NETLIST = ROOT / "build" / "compare" / "kit_adder4.spice"
STATIC_FILE = "static.txt"


# cell descriptions

def cla_cells() -> list[str]:
    return [name for name in cells.CELLS
            if name.startswith("kuriv_cla") and cells.get(name).LEGAL]


def short(cell: str) -> str:
    return cell.removeprefix("kuriv_")


_OPS = {ast.BitAnd: operator.and_, ast.BitOr: operator.or_, ast.BitXor: operator.xor}


@functools.lru_cache(maxsize=None)
def _parse(expr: str) -> ast.expr:
    try:
        return ast.parse(liberty_to_verilog(expr), mode="eval").body
    except SyntaxError as err:
        raise ValueError(f"cannot parse function {expr!r}") from err


def _value(node: ast.expr, values: dict[str, int]) -> int:
    if isinstance(node, ast.Name):
        if node.id not in values:
            raise ValueError(f"no value for {node.id}")
        return values[node.id]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.Invert):
        return ~_value(node.operand, values)
    if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
        return _OPS[type(node.op)](_value(node.left, values), _value(node.right, values))
    raise ValueError(f"unsupported term {ast.unparse(node)!r}")


def evaluate(expr: str, values: dict[str, int]) -> int:
    """A Liberty function as its Verilog model computes it (~ before & before ^ before |)."""
    return _value(_parse(expr), values) & 1


def bit_inputs(mod) -> dict[str, tuple[str, int]]:
    """Per-bit inputs of a CLA cell: pin -> (pgn output, bit); C0 is the carry in."""
    found = {}
    for pin in mod.INPUTS:
        if pin == "C0":
            continue
        m = re.fullmatch(r"([A-Z]+)([1-9][0-9]*)", pin)
        if not m or m.group(1) not in pgn.FUNCTIONS:
            raise ValueError(f"{mod.NAME}: input {pin} is no output of {PGN} with a bit number")
        found[pin] = (m.group(1), int(m.group(2)))
    return found


def bits(mod) -> int:
    n = max(k for _, k in bit_inputs(mod).values())
    missing = [f"C{k}" for k in range(1, n + 1) if f"C{k}" not in mod.FUNCTIONS]
    if missing or "C0" not in mod.INPUTS:
        raise ValueError(f"{mod.NAME}: a {n}-bit CLA needs input C0 and outputs C1..C{n}")
    return n


def adder_outputs(mod) -> list[str]:
    n = bits(mod)
    return [f"S{k}" for k in range(1, n + 1)] + [f"C{n}"]


def adder_expected(mod, vector: int) -> dict[str, int]:
    """Sums and carry out of one vector (A = bits 0-3, B = bits 4-7, C0 = bit 8) from the models."""
    n = bits(mod)
    a = [(vector >> k) & 1 for k in range(n)]
    b = [(vector >> (n + k)) & 1 for k in range(n)]
    values = {"C0": (vector >> (2 * n)) & 1}
    per_bit = [{out: evaluate(f, {"A": a[k], "B": b[k]}) for out, f in pgn.FUNCTIONS.items()}
               for k in range(n)]
    for pin, (signal, k) in bit_inputs(mod).items():
        values[pin] = per_bit[k - 1][signal]
    carry = {0: values["C0"]} | {k: evaluate(mod.FUNCTIONS[f"C{k}"], values) for k in range(1, n + 1)}
    out = {f"S{k}": per_bit[k - 1]["P"] ^ carry[k - 1] for k in range(1, n + 1)}
    out[f"C{n}"] = carry[n]
    return out


# legal states and moves

def legal_states(inputs: list[str], legal: str) -> list[tuple[int, ...]]:
    return list(_legal_states(tuple(inputs), legal))


@functools.lru_cache(maxsize=None)
def _legal_states(inputs: tuple[str, ...], legal: str) -> tuple[tuple[int, ...], ...]:
    return tuple(s for s in itertools.product((0, 1), repeat=len(inputs))
                 if evaluate(legal, dict(zip(inputs, s))))


def _flip(state: tuple[int, ...], *pins: int) -> tuple[int, ...]:
    return tuple(v ^ 1 if i in pins else v for i, v in enumerate(state))


def legal_moves(inputs: list[str], legal: str) -> list[tuple[tuple[int, ...], tuple[int, ...]]]:
    """Directed moves: one pin, or two pins where neither single-pin step is legal."""
    states = set(legal_states(inputs, legal))
    moves = []
    for s in sorted(states):
        for i in range(len(inputs)):
            if _flip(s, i) in states:
                moves.append((s, _flip(s, i)))
        for i, j in itertools.combinations(range(len(inputs)), 2):
            if (_flip(s, i, j) in states and _flip(s, i) not in states
                    and _flip(s, j) not in states):
                moves.append((s, _flip(s, i, j)))
    return moves


def euler_walk(moves) -> list[tuple[int, ...]]:
    """States of a closed walk that takes every directed move once (Hierholzer)."""
    if not moves:
        raise ValueError("no legal moves")
    out = {}
    for s, t in moves:
        out.setdefault(s, []).append(t)
        out.setdefault(t, [])
    taken = dict.fromkeys(out, 0)
    stack, walk = [moves[0][0]], []
    while stack:
        s = stack[-1]
        if taken[s] < len(out[s]):
            stack.append(out[s][taken[s]])
            taken[s] += 1
        else:
            walk.append(stack.pop())
    walk.reverse()
    if len(walk) != len(moves) + 1:
        raise ValueError(f"legal moves are not one connected set: a walk takes {len(walk) - 1} "
                         f"of {len(moves)}")
    return walk


def cell_walk(mod) -> list[tuple[int, ...]]:
    return euler_walk(legal_moves(mod.INPUTS, mod.LEGAL))


# deck text

def control() -> list[str]:
    # noopiter: newton from zero fails on these operating points before gmin stepping finds them,
    # so skipping it halves the run (the first point of a dc sweep alike)
    return [".control", "set num_threads=1", "option noopiter"]


def title(name: str, about: str) -> list[str]:
    return [f"* {name}: {about}", "* generated by kuriv.decks; do not edit: run `python -m kuriv.decks`", ""]


def instance(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    return f"x{name} {' '.join(nets[p] for p in ports)} {cell}"


def pwl(points: list[tuple[int, str]], per_line: int = 6) -> list[str]:
    text = [f"{t_ps}p {v}" for t_ps, v in points]
    lines = [" ".join(text[i:i + per_line]) for i in range(0, len(text), per_line)]
    return [f"+ {line}" for line in lines]


def adder(mod, a_net, b_net, c0="c0", vdd="vdd", cla_vdd=None) -> list[str]:
    """One CLA adder: kuriv_pgn_1 per bit on nets a_net(k), b_net(k), the CLA cell (on cla_vdd, else
    vdd), and the sum block; its nets are TAG_s1.. and TAG_cN."""
    tag, n = short(mod.NAME), bits(mod)
    lines = ["", f"* {tag} adder"]
    for k in range(1, n + 1):
        nets = {"A": a_net(k), "B": b_net(k), "VDD": vdd, "VSS": "vss"}
        nets |= {out: f"{tag}_{out.lower()}{k}" for out in pgn.FUNCTIONS}
        lines.append(instance(f"{tag}_pgn{k}", PGN, pgn.PORTS, nets))
    nets = {"C0": c0, "VDD": cla_vdd or vdd, "VSS": "vss"}
    nets |= {pin: f"{tag}_{signal.lower()}{k}" for pin, (signal, k) in bit_inputs(mod).items()}
    nets |= {f"C{k}": f"{tag}_c{k}" for k in range(1, n + 1)}
    lines.append(instance(tag, mod.NAME, mod.PORTS, nets))
    for k in range(1, n + 1):
        carry_in = c0 if k == 1 else f"{tag}_c{k - 1}"
        nets = {"X": f"{tag}_s{k}", "A": f"{tag}_p{k}", "B": carry_in, "VDD": vdd, "VSS": "vss"}
        lines.append(instance(f"{tag}_sum{k}", SUM_CELL, SUM_PORTS, nets))
    return lines


def kit_subckt(netlist: Path = KIT_NETLIST, name: str = "kit_adder4") -> list[str]:
    """The .subckt of a kit mapping that make compare wrote, for a deck to carry inline."""
    try:
        lines = netlist.read_text().splitlines()
    except OSError as err:
        raise ValueError(f"cannot read the kit mapping {netlist}: {err.strerror}") from None
    body = [ln for ln in lines if ln and not ln.startswith("*")]
    if not body or body[0].lower().split()[:2] != [".subckt", name] or body[-1].lower() != ".ends":
        raise ValueError(f"{netlist}: no .subckt {name} ... .ends")
    return body


def kit_adder(a_net, b_net, c0="c0", vdd="vdd", n: int = 4) -> list[str]:
    """The kit adder on nets a_net(k), b_net(k); its S0..S3 are the sums kit_s1..kit_s4."""
    ports = ([a_net(k) for k in range(1, n + 1)] + [b_net(k) for k in range(1, n + 1)] + [c0]
             + [f"{KIT}_s{k}" for k in range(1, n + 1)] + [f"{KIT}_c{n}", vdd, "vss"])
    return ["", "* kit adder: its S0..S3 are the sums S1..S4", f"x{KIT} {' '.join(ports)} kit_adder4"]


def supplies(tag: str) -> list[str]:
    """An adder's own supply TAG_vdd, and its carry in TAG_c0 through a 0 V source from c0."""
    return [f"vdd_{tag} {tag}_vdd 0 {{vdd}}", f"vin_{tag} c0 {tag}_c0 0"]


def adder512(cell_names: list[str]) -> str:
    lines = title("adder512", f"all {VECTORS} A[3:0], B[3:0], C0 through {PGN}, each CLA cell and the sum, "
                  "and through the kit adder")
    lines += [f"* the kit's {SUM_CELL} is the sum block (S = P xor carry in) until kuriv_sum4_1 is drawn",
              "* vector n: A = n mod 16, B = (n / 16) mod 16, C0 = n / 256; bit 1 is the least;",
              "* each adder on its own supply, so that each point gives its leakage in that state", ""]
    lines += kit_subckt()
    lines += ["", "vss vss 0 0"]
    mods = [cells.get(c) for c in cell_names]
    n = bits(mods[0])
    if any(bits(m) != n for m in mods) or 2 ** (2 * n + 1) != VECTORS:
        raise ValueError(f"adder512 takes 4-bit CLA cells only: {cell_names}")
    sources = [f"a{k}" for k in range(1, n + 1)] + [f"b{k}" for k in range(1, n + 1)] + ["c0"]
    # one dc sweep of the vector number: each point starts from the last one's solution, a third of the
    # Newton iterations of an operating point from zero; the half keeps floor off its steps
    lines.append("vvector vector 0 dc 0")
    for i, s in enumerate(sources):
        bit = f"floor((v(vector) + 0.5)/{2 ** i}) - 2*floor((v(vector) + 0.5)/{2 ** (i + 1)})"
        lines.append(f"b{s} {s} 0 v = {{vdd}}*({bit})")

    tags = [KIT] + [short(m.NAME) for m in mods]
    for tag in tags:
        lines += supplies(tag)
    for mod in mods:
        tag = short(mod.NAME)
        lines += adder(mod, lambda k: f"a{k}", lambda k: f"b{k}", c0=f"{tag}_c0", vdd=f"{tag}_vdd")
    lines += kit_adder(lambda k: f"a{k}", lambda k: f"b{k}", c0=f"{KIT}_c0", vdd=f"{KIT}_vdd", n=n)

    outs = [f"s{k}" for k in range(1, n + 1)] + [f"c{n}"]
    lines += ["", *control(), f"dc vvector 0 {VECTORS - 1} 1", f"let vdd_v = v({KIT}_vdd)[0]",
              f'echo "vdd $&vdd_v" > {ADDER_FILE}', "set k = 0", f"while $k < {VECTORS}",
              "  let number = floor(v(vector)[$k] + 0.5)"]
    for tag in tags:
        lines += [f"  let i_vdd = -i(vdd_{tag})[$k]", f"  let i_in = i(vin_{tag})[$k]"]
        lines += [f"  let {o} = v({tag}_{o})[$k]" for o in outs]
        lines.append(f'  echo "{tag} $&number $&i_vdd $&i_in {" ".join(f"$&{o}" for o in outs)}" >> {ADDER_FILE}')
    lines += ["  let next = $k + 1", '  set k = "$&next"', "end", ".endc", ".end", ""]
    return "\n".join(lines)


def static_hold_ns(mods) -> int:
    """One hold for every walk, the longest step of the cells. A cell's step lets its delays settle,
    and its supply current may take longer: after 10 ns, hold 195 of kuriv_cla2f_4's walk read from
    -212 to +29 nA at slow as the solver's tolerances changed, and 3.43 nA after 20 ns."""
    if any(not float(mod.STEP_NS).is_integer() for mod in mods):
        raise ValueError("static reads the holds on a 1 ns grid: STEP_NS must be whole")
    return max(int(mod.STEP_NS) for mod in mods)


def static_circuit(mods, walks, hold_ns: int) -> list[str]:
    """Each cell on its own supply, its inputs from pwl sources that walk its legal moves."""
    lines = ["vss vss 0 0"]
    for mod in mods:
        tag, walk = short(mod.NAME), walks[mod.NAME]
        lines += ["", f"* {tag}: {len(legal_states(mod.INPUTS, mod.LEGAL))} legal states, "
                  f"{len(walk) - 1} moves, {hold_ns} ns holds",
                  f"vdd_{tag} {tag}_vdd 0 {{vdd}}"]
        for i, pin in enumerate(mod.INPUTS):
            points = [(0, walk[0][i])]
            for j in range(1, len(walk)):
                if walk[j][i] != walk[j - 1][i]:
                    # moves lie off the reading grid, so that no reading falls on an edge
                    t_ps = j * hold_ns * 1000 + READ_BEFORE_PS
                    points += [(t_ps, walk[j - 1][i]), (t_ps + RAMP_PS, walk[j][i])]
            lines.append(f"v{tag}_{pin.lower()} {tag}_{pin.lower()} 0 dc 0 pwl(")
            lines += pwl([(t, "{vdd}" if v else "0") for t, v in points]) + ["+ )"]
        nets = {p: f"{tag}_{p.lower()}" for p in mod.PORTS} | {"VDD": f"{tag}_vdd", "VSS": "vss"}
        lines.append(instance(tag, mod.NAME, mod.PORTS, nets))
    return lines


def static_ops(mods) -> list[str]:
    """Control lines: an operating point from power-up in each legal state."""
    lines = ["op", f"let vdd_v = v({short(mods[0].NAME)}_vdd)", 'set vdd_v = "$&vdd_v"',
             f'echo "vdd $vdd_v" > {STATIC_FILE}', "destroy $curplot"]
    for mod in mods:
        tag = short(mod.NAME)
        lines += ["", f"* {tag}: operating points"]
        prev = (0,) * len(mod.INPUTS)
        for k, state in enumerate(legal_states(mod.INPUTS, mod.LEGAL)):
            lines += [f"alter v{tag}_{pin.lower()} dc = {'$vdd_v' if v else 0}"
                      for pin, v, was in zip(mod.INPUTS, state, prev) if v != was]
            lines += ["op", f"let i_a = -i(vdd_{tag})", f'echo "{tag} op {k} $&i_a" >> {STATIC_FILE}',
                      "destroy $curplot"]
            prev = state
    return lines


def static_walk(mods, walks, hold_ns: int) -> list[str]:
    """Control lines: one transient for every cell's walk, the current at the end of each hold."""
    grid_ns = hold_ns
    stop_ns = max(len(walks[mod.NAME]) for mod in mods) * hold_ns
    # gear: trapezoidal integration rings on the supply current by 10 uA at the hold ends. steps of
    # 1 ns at most: 20 ns steps read the weak highs' current 45% low; 1 ns reads it within 2% of
    # 0.1 ns (the largest of the walk, kuriv_cla2f_4 at typ: 3.404 against 3.458 nA) in a fifth of the time
    # within 0.5% (typ, the first 780 holds, where 0.05 ns stopped on a time step too small)
    # reltol 1e-4: at 1e-3 the slow walk stopped on a time step too small in kuriv_cla1_4 (23.04 us)
    lines = ["", "* walks", "option method=gear reltol=1e-4", f"tran {grid_ns}n {stop_ns}n 0 {TMAX_NS}n",
             "let t_last_s = time[length(time) - 1]",
             f"if t_last_s < {(stop_ns - grid_ns / 2) * 1e-9:.9e}",
             '  echo "static: the transient stopped at $&t_last_s s"', "else"]
    # the pwl corners fall on the grid, so the linearized points are computed ones
    outputs = {mod.NAME: [f"{short(mod.NAME)}_{o.lower()}" for o in mod.FUNCTIONS] for mod in mods}
    reads = ["linearize " + " ".join(f"vdd_{short(mod.NAME)}#branch " + " ".join(outputs[mod.NAME])
                                     for mod in mods)]
    for mod in mods:
        tag, holds = short(mod.NAME), len(walks[mod.NAME]) - 1
        per_hold = hold_ns // grid_ns
        levels = []
        for k, net in enumerate(outputs[mod.NAME]):
            levels += [f"  let v{k} = {net}[($j + 1)*{per_hold}]"]
        words = " ".join(f"$&v{k}" for k in range(len(outputs[mod.NAME])))
        reads += [f"* {tag}: hold j ends at (j + 1) * {hold_ns} ns", "set j = 1", f"while $j <= {holds}",
                  f"  let i_a = -vdd_{tag}#branch[($j + 1)*{per_hold}]",
                  f'  echo "{tag} entry $j $&i_a" >> {STATIC_FILE}', *levels,
                  f'  echo "{tag} level $j {words}" >> {STATIC_FILE}',
                  "  let next = $j + 1", '  set j = "$&next"', "end"]
    return lines + [f"  {line}" for line in reads] + ["end"]


def static(cell_names: list[str], hold_ns: int | None = None) -> str:
    mods = [cells.get(c) for c in cell_names]
    walks = {mod.NAME: cell_walk(mod) for mod in mods}
    hold_ns = hold_ns or static_hold_ns(mods)
    lines = title("static", "supply current of each CLA cell in every legal input state")
    lines += ["* operating points from power-up, then one transient that takes every legal move once;",
              "* the current is read at the end of each hold", ""]
    lines += static_circuit(mods, walks, hold_ns)
    lines += ["", *control(), *static_ops(mods), *static_walk(mods, walks, hold_ns), ".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"adder512": adder512, "static": static}


def write(name: str, out_dir: Path) -> Path:
    out = out_dir / f"{name}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(DECKS[name](cla_cells()))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kuriv.decks")
    ap.add_argument("decks", nargs="+", choices=list(DECKS))
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "benches")
    args = ap.parse_args(argv)
    for name in args.decks:
        print(f"{name}: {write(name, args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
