"""Liberty boolean expressions, legal states, one-hot moves and the arcs that they drive."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from functools import lru_cache

import sympy
from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function


@dataclass(frozen=True)
class Expr:
    """A Liberty function, parsed by the liberty-parser package and compiled for 0/1 pin values."""
    text: str
    pins: tuple[str, ...]
    fn: object


def parse(expr: str) -> Expr:
    """Liberty syntax, its precedence (! ^ & |) and its other spellings (' * + and a space for and)."""
    try:
        f = parse_boolean_function(expr)
    except LarkError as err:
        raise ValueError(f"{expr!r}: not a Liberty function: {err}") from None
    pins = tuple(sorted(str(p) for p in f.free_symbols))
    return Expr(expr, pins, sympy.lambdify([sympy.Symbol(p) for p in pins], f, "math"))


def evaluate(expr: Expr, values: dict[str, int]) -> int:
    missing = [p for p in expr.pins if p not in values]
    if missing:
        raise KeyError(f"pins {missing} have no value")
    return int(bool(expr.fn(*(values[p] for p in expr.pins))))


def pins_of(expr: Expr) -> set[str]:
    return set(expr.pins)


@dataclass(frozen=True)
class Move:
    """A legal change of one pin, or of two where neither may move alone."""
    before: tuple[int, ...]
    after: tuple[int, ...]
    pins: tuple[str, ...]


@dataclass
class Transition:
    move: Move
    outputs: dict[str, str]          # output -> "rise" or "fall"


class Cell:
    def __init__(self, name: str, inputs: list[str], functions: dict[str, str], legal: str | None):
        self.name, self.inputs = name, list(inputs)
        self.functions = {o: parse(f) for o, f in functions.items()}
        self.legal_tree = parse(legal) if legal else None
        for o, t in self.functions.items():
            if not pins_of(t) <= set(self.inputs):
                raise ValueError(f"{name}: {o} reads pins that are not inputs: {pins_of(t) - set(self.inputs)}")

    def values(self, state) -> dict[str, int]:
        return dict(zip(self.inputs, state))

    def legal(self, state) -> bool:
        return self.legal_tree is None or bool(evaluate(self.legal_tree, self.values(state)))

    @lru_cache(maxsize=None)
    def states(self) -> list[tuple[int, ...]]:
        return [s for s in itertools.product((0, 1), repeat=len(self.inputs)) if self.legal(s)]

    def output(self, state) -> dict[str, int]:
        v = self.values(state)
        return {o: evaluate(t, v) for o, t in self.functions.items()}

    def moves_from(self, state) -> list[Move]:
        out, n = [], len(self.inputs)
        singles = set()
        for i in range(n):
            s = list(state)
            s[i] ^= 1
            if self.legal(tuple(s)):
                out.append(Move(state, tuple(s), (self.inputs[i],)))
                singles.add(i)
        for i, j in itertools.combinations(range(n), 2):
            if i in singles or j in singles:
                continue
            s = list(state)
            s[i] ^= 1
            s[j] ^= 1
            if self.legal(tuple(s)):
                out.append(Move(state, tuple(s), (self.inputs[i], self.inputs[j])))
        return out

    def moves_into(self, state) -> list[Move]:
        return [Move(m.after, m.before, m.pins) for m in self.moves_from(state)]

    @lru_cache(maxsize=None)
    def transitions(self) -> list[Transition]:
        out = []
        for s in self.states():
            before = self.output(s)
            for m in self.moves_from(s):
                after = self.output(m.after)
                changed = {o: ("rise" if after[o] else "fall") for o in before if before[o] != after[o]}
                if changed:
                    out.append(Transition(m, changed))
        return out


def edge(move: Move, cell: Cell, pin: str) -> str:
    i = cell.inputs.index(pin)
    return "rise" if move.after[i] else "fall"


@dataclass
class Arc:
    output: str
    related: str
    sense: str                      # positive_unate or negative_unate
    when: str | None
    transitions: list[Transition]


def arcs(cell: Cell) -> list[Arc]:
    """One arc per output, related pin and sense; where a pin drives an output both ways, each sense
    gets a when over the pins that stay still, the least set of them that decides the sense."""
    groups: dict[tuple[str, str], list[tuple[str, Transition]]] = {}
    for t in cell.transitions():
        for o, e_out in t.outputs.items():
            for r in t.move.pins:
                sense = "positive_unate" if edge(t.move, cell, r) == e_out else "negative_unate"
                groups.setdefault((o, r), []).append((sense, t))
    out = []
    for (o, r), items in groups.items():
        senses = sorted({s for s, _ in items})
        if len(senses) == 1:
            out.append(Arc(o, r, senses[0], None, [t for _, t in items]))
            continue
        moving = set().union(*(t.move.pins for _, t in items))
        side = [p for p in cell.inputs if p not in moving]
        cond = _deciding_when(cell, side, items)
        for sense in senses:
            out.append(Arc(o, r, sense, cond[sense], [t for s, t in items if s == sense]))
    order = {p: k for k, p in enumerate(cell.inputs)}
    outs = list(cell.functions)
    out.sort(key=lambda a: (outs.index(a.output), order[a.related], a.sense))
    return out


def _deciding_when(cell: Cell, side: list[str], items) -> dict[str, str]:
    for size in range(1, len(side) + 1):
        for subset in itertools.combinations(side, size):
            idx = [cell.inputs.index(p) for p in subset]
            seen: dict[tuple, str] = {}
            ok = True
            for sense, t in items:
                key = tuple(t.move.before[i] for i in idx)
                if seen.setdefault(key, sense) != sense:
                    ok = False
                    break
            if not ok:
                continue
            reachable = {tuple(s[i] for i in idx) for s in cell.states()}
            result = {}
            for sense in set(seen.values()):
                on = {k for k, s in seen.items() if s == sense}
                dont_care = reachable - set(seen)
                dont_care |= set(itertools.product((0, 1), repeat=size)) - reachable
                result[sense] = sop(list(subset), on, dont_care)
            return result
    raise ValueError(f"{cell.name}: no pins that stay still decide the sense of an arc")


def sop(names: list[str], on: set[tuple], dont_care: set[tuple]) -> str:
    """A small sum of products for the minterms on (Quine-McCluskey, then a greedy cover)."""
    n = len(names)
    terms = {tuple(m) for m in on | dont_care}
    primes = set()
    while terms:
        merged, used = set(), set()
        tl = sorted(terms, key=str)
        for a, b in itertools.combinations(tl, 2):
            diff = [k for k in range(n) if a[k] != b[k]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                m = list(a)
                m[diff[0]] = "-"
                merged.add(tuple(m))
                used |= {a, b}
        primes |= terms - used
        terms = merged

    def covers(p, m):
        return all(pc == "-" or pc == mc for pc, mc in zip(p, m))

    left, chosen = set(on), []
    while left:
        best = max(sorted(primes, key=str), key=lambda p: (sum(covers(p, m) for m in left),
                                                           sum(c == "-" for c in p)))
        chosen.append(best)
        left = {m for m in left if not covers(best, m)}
    products = []
    for p in chosen:
        lits = [(names[k] if c == 1 else "!" + names[k]) for k, c in enumerate(p) if c != "-"]
        products.append("&".join(lits) if lits else "1")
    if len(products) == 1:
        return products[0]
    return "|".join(f"({p})" if "&" in p else p for p in products)


def _fits(cube: dict[int, int], key: tuple) -> bool:
    return all(key[i] == v for i, v in cube.items())


def cover(names: list[str], on: list[tuple], off: list[tuple]) -> str:
    """A sum of products over names that is true of every key of on and of no key of off; every other
    key is free. Each key of on not yet covered grows into a cube by dropping literals, in the names'
    order and in reverse, while the cube meets no key of off; the cube that covers most is kept."""
    if not on:
        raise ValueError("no key to cover")
    if set(on) & set(off):
        raise ValueError(f"keys both on and off: {sorted(set(on) & set(off))[:3]}")
    n, cubes, left = len(names), [], set(on)
    for seed in sorted(on):
        if seed not in left:
            continue
        best = None
        for order in (list(range(n)), list(reversed(range(n)))):
            cube = dict(enumerate(seed))
            for i in order:
                trial = {k: v for k, v in cube.items() if k != i}
                if not any(_fits(trial, key) for key in off):
                    cube = trial
            score = (sum(_fits(cube, key) for key in left), -len(cube))
            if best is None or score > best[0]:
                best = (score, cube)
        cubes.append(best[1])
        left = {key for key in left if not _fits(best[1], key)}
    for cube in list(cubes):
        rest = [c for c in cubes if c is not cube]
        if all(any(_fits(c, key) for c in rest) for key in on):
            cubes = rest
    products = ["&".join(names[i] if v else "!" + names[i] for i, v in sorted(c.items())) or "1" for c in cubes]
    if len(products) == 1:
        return products[0]
    return "|".join(f"({p})" if "&" in p else p for p in products)


def split(cell: Cell, arcs_: list[Arc], vector, lead, close) -> list[Arc]:
    """Each output and related pin's arcs cut into parts by whens over the pins that stay still, so that
    within a part every side state's vector lies close to every other's. vector(t, output) gives a
    transition's measures by name (edge, point, quantity); a side state takes the greatest of its
    transitions'; close(a, b) decides two values. Side states are taken in the order of lead(t, output),
    greatest first, and each joins the first part that it fits, else starts one."""
    pairs: dict[tuple[str, str], list[Arc]] = {}
    for a in arcs_:
        pairs.setdefault((a.output, a.related), []).append(a)
    out = []
    for (o, r), group in pairs.items():
        items = [(a.sense, t) for a in group for t in a.transitions]
        moving = set().union(*(t.move.pins for _, t in items))
        side = [p for p in cell.inputs if p not in moving]
        idx = [cell.inputs.index(p) for p in side]
        keys: dict[tuple, dict] = {}
        for sense, t in items:
            k = keys.setdefault(tuple(t.move.before[i] for i in idx), {"sense": sense, "trans": [], "vec": {}})
            if k["sense"] != sense:
                raise ValueError(f"{cell.name}: {r} drives {o} both ways from one side state")
            k["trans"].append(t)
            for name, value in vector(t, o).items():
                k["vec"][name] = max(value, k["vec"].get(name, value))
            k["lead"] = max(lead(t, o), k.get("lead", lead(t, o)))
        order = sorted(keys, key=lambda q: (keys[q]["sense"], -keys[q]["lead"], q))
        parts: list[tuple[list, dict, dict]] = []
        for q in order:
            vec = keys[q]["vec"]
            for members, lo, hi in parts:
                if keys[members[0]]["sense"] != keys[q]["sense"] or set(lo) != set(vec):
                    continue
                if all(close(min(lo[x], vec[x]), max(hi[x], vec[x])) for x in vec):
                    members.append(q)
                    for x in vec:
                        lo[x], hi[x] = min(lo[x], vec[x]), max(hi[x], vec[x])
                    break
            else:
                parts.append(([q], dict(vec), dict(vec)))
        for members, _, _ in parts:
            off = [q for q in keys if q not in members]
            when = cover(side, members, off) if off else None
            trans = [t for q in members for t in keys[q]["trans"]]
            out.append(Arc(o, r, keys[members[0]]["sense"], when, trans))
    return out


def power_parts(cell: Cell, arcs_: list[Arc], vector, lead, close) -> dict[int, list[Arc]]:
    """Each arc cut again into power parts, so that within a part every side state's energies lie
    close (split's rule on vector). A part's when is true of its side states and false of every other
    side state of its output and related pin, so that a power tool reads one group for each event."""
    pairs: dict[tuple[str, str], list[int]] = {}
    for i, a in enumerate(arcs_):
        pairs.setdefault((a.output, a.related), []).append(i)
    out: dict[int, list[Arc]] = {}
    for (o, r), idxs in pairs.items():
        moving = set().union(*(t.move.pins for i in idxs for t in arcs_[i].transitions))
        side = [p for p in cell.inputs if p not in moving]
        ix = [cell.inputs.index(p) for p in side]

        def key(t):
            return tuple(t.move.before[j] for j in ix)

        every = {key(t) for i in idxs for t in arcs_[i].transitions}
        for i in idxs:
            a = arcs_[i]
            subs = split(cell, [Arc(a.output, a.related, a.sense, None, a.transitions)], vector, lead, close)
            if len(subs) == 1:
                out[i] = [a]
                continue
            out[i] = []
            for sub in subs:
                on = sorted({key(t) for t in sub.transitions})
                out[i].append(Arc(o, r, a.sense, cover(side, on, sorted(every - set(on))), sub.transitions))
    return out

