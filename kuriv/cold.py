"""The cold_margin bench: every chain node of the CLA cells driven high through pass devices, its
level 3 ns after the edge over the switching point of the inverter that restores it.

python -m kuriv.cold deck [--out DIR]    writes cold_margin.sp
python -m kuriv.cold post [--dir DIR]    prints the figures of a run of it (signoff's post)
"""
from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from kuriv import ROOT, cells, decks, delays, post
from kuriv.char import logic

RESULT_FILE = "cold_margin.txt"
AFTER_NS = 3.0               # the level read after the edge (specification, cold margin)
EDGE_AT_NS = 0.5             # the edge after the operating point of the state before it
RAMP_PS = 50                 # 0 to 100 % of the moving pins, as delay_vectors
# the crossing window: 1.3 times the 19.4 ns that the restorer stage of kuriv_cla1_4 took from C0
# falling to C4 within 10 % at ss 1.08 V -40 C (restoring-stage study, paths deck, commit c89f6c0)
WINDOW_NS = 25.0
MAX_STEP_PS = 50
LOAD_FF = 10                 # on every carry


class ColdError(RuntimeError):
    pass


@dataclass(frozen=True)
class Chain:
    """What a cell's chain nodes hold: node Xk is not Ck (inverted) or Ck, and the inverter that
    reads it (Wn, Wp, Lp in um)."""
    inverted: bool
    inverter: tuple[float, float, float]


def chains() -> dict[str, Chain]:
    from kuriv.cells import cla1, cla2f
    stage = cla1.OPTIONS[cla1.STAGE]
    return {cla1.NAME: Chain(True, (stage["o_n"], stage["o_p"], stage["o_pl"])),
            cla2f.NAME: Chain(False, (cla2f.W["inv_n"], cla2f.W["inv_p"], cla2f.W["inv_pl"]))}


@dataclass(frozen=True)
class Case:
    cell: str
    node: int                # k of Xk
    before: tuple[int, ...]
    after: tuple[int, ...]
    pins: tuple[str, ...]    # the pins that move
    kind: str                # carry edge (the source goes high) or into propagate (a bit of the path)
    bypass: bool             # every bit propagating after the edge


def node_high(cell: logic.Cell, chain: Chain, state, k: int) -> bool:
    c = cell.output(state)[f"C{k}"]
    return bool(1 - c if chain.inverted else c)


def through_pass(cell: logic.Cell, chain: Chain, state, k: int) -> bool:
    """Xk high and passed from X(k-1) by bit k's pass device (or by the bypass, which in every legal
    state with X4 high passes the same level)."""
    return node_high(cell, chain, state, k) and cell.values(state)[f"P{k}"] == 1


@lru_cache(maxsize=None)
def cases(name: str) -> tuple[Case, ...]:
    """Every legal move that raises a chain node which ends high through pass devices."""
    mod, chain = cells.get(name), chains()[name]
    cell = logic.Cell(mod.NAME, mod.INPUTS, mod.FUNCTIONS, mod.LEGAL)
    n = len([o for o in mod.FUNCTIONS])
    out = []
    for state in cell.states():
        for m in cell.moves_into(state):
            for k in range(1, n + 1):
                if not through_pass(cell, chain, state, k) or node_high(cell, chain, m.before, k):
                    continue
                after = cell.values(state)
                into = any(p.startswith("P") and after[p] == 1 for p in m.pins)
                kind = "into propagate" if into else "carry edge"
                bypass = all(after[f"P{j}"] for j in range(1, n + 1))
                out.append(Case(name, k, m.before, state, m.pins, kind, bypass))
    return tuple(out)


def runs(names: list[str]) -> list[dict[str, tuple[tuple, tuple]]]:
    """The transients: run i moves each cell through the i-th of its moves (the last one again where
    a cell has fewer); each cell's move is read for every node that it raises."""
    moves = {}
    for name in names:
        seen = {}
        for c in cases(name):
            seen.setdefault((c.before, c.after), None)
        moves[name] = list(seen)
    count = max(len(v) for v in moves.values())
    return [{name: moves[name][min(i, len(moves[name]) - 1)] for name in names} for i in range(count)]


def tag(name: str) -> str:
    return decks.short(name)


def _pwl(v0: int, v1: int) -> str:
    t0 = EDGE_AT_NS * 1000
    a, b = ("0", "{vdd}") if v0 < v1 else ("{vdd}", "0")
    if v0 == v1:
        a = b = "{vdd}" if v0 else "0"
    return f"pwl(0 {a} {t0:g}p {a} {t0 + RAMP_PS:g}p {b})"


def _alter(v0: int, v1: int) -> str:
    t0 = EDGE_AT_NS * 1000
    lo, hi = "0", "$vdd_v"
    a, b = (hi if v0 else lo), (hi if v1 else lo)
    return f"[ 0 {a} {t0 * 1e-12:.6e} {a} {(t0 + RAMP_PS) * 1e-12:.6e} {b} ]"


def deck(names: list[str]) -> str:
    mods = {name: cells.get(name) for name in names}
    plan = runs(names)
    lines = decks.title("cold_margin", "chain nodes driven high through pass devices, 3 ns after the edge")
    lines += ["* each run: a CLA cell's state from its operating point, then one legal move at "
              f"{EDGE_AT_NS:g} ns;", "* the chain nodes are written for kuriv.cold post", "",
              "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name, mod in mods.items():
        t = tag(name)
        first_before, first_after = plan[0][name]
        lines += ["", f"* {t}", f"vdd_{t} {t}_vdd 0 {{vdd}}"]
        for pin, v0, v1 in zip(mod.INPUTS, first_before, first_after):
            lines.append(f"v{t}_{pin.lower()} {t}_{pin.lower()} 0 {_pwl(v0, v1)}")
        nets = {p: f"{t}_{p.lower()}" for p in mod.PORTS} | {"VDD": f"{t}_vdd", "VSS": "vss"}
        lines.append(decks.instance(t, name, mod.PORTS, nets))
        lines += [f"cl_{t}_c{k} {t}_c{k} 0 {LOAD_FF}f" for k in range(1, len(mod.FUNCTIONS) + 1)]
        wn, wp, lp = chains()[name].inverter
        lines += [f"* {t}: its restoring inverter alone, input tied to output",
                  f"xvm_{t}_n {t}_vm {t}_vm vss vss sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1",
                  f"xvm_{t}_p {t}_vm {t}_vm vdd vdd sg13_lv_pmos w={wp}u l={lp}u ng=1 m=1"]
    nodes = [f"v(x{tag(n)}.x{k})" for n in names for k in range(1, len(mods[n].FUNCTIONS) + 1)]
    ctl = [".control", "set num_threads=1", "option method=gear", "op", "let vdd_v = v(vdd)",
           'set vdd_v = "$&vdd_v"', f'echo "vdd $vdd_v" > {RESULT_FILE}']
    for name in names:
        ctl += [f"let vm = v({tag(name)}_vm)", f'echo "{tag(name)} vm $&vm" >> {RESULT_FILE}']
    ctl += ["destroy all"]
    for i, run in enumerate(plan):
        for name, (before, after) in run.items():
            t = tag(name)
            prev = plan[i - 1][name] if i else None
            for pin, v0, v1, k in zip(mods[name].INPUTS, before, after, range(len(before))):
                if prev is None or (prev[0][k], prev[1][k]) != (v0, v1):
                    if i:
                        ctl.append(f"alter @v{t}_{pin.lower()}[pwl] = {_alter(v0, v1)}")
        ctl += [f"tran 10p {EDGE_AT_NS + WINDOW_NS:g}n 0 {MAX_STEP_PS}p",
                f"wrdata cold_{i}.txt {' '.join(nodes)}", f'echo "run {i}" >> {RESULT_FILE}', "destroy all"]
    return "\n".join(lines + [""] + ctl + [".endc", ".end", ""])


# the figures

@dataclass
class Reading:
    case: Case
    level_v: float           # AFTER_NS after the edge's middle
    margin_v: float
    cross_ns: float | None   # from the edge's middle until the node first stands above vm
    end_v: float


def least(readings: list[Reading]) -> Reading:
    """The reading of the least margin; the first of equals."""
    if not readings:
        raise ColdError("no reading")
    best = readings[0]
    for r in readings[1:]:
        if r.margin_v < best.margin_v:
            best = r
    return best


def crossing(t: np.ndarray, v: np.ndarray, level: float, after: float) -> float | None:
    """The time at which v, rising, last passes level from below after `after`, or None when it
    ends below it; a node that is above it from the start crosses at `after`."""
    keep = t >= after
    t, v = t[keep], v[keep]
    if len(t) == 0:
        raise ColdError("no sample after the edge")
    if v[-1] < level:
        return None
    ups = [x for x, sense in delays.crossings(t, v, level) if sense > 0]
    return ups[-1] if ups else float(after)


def read_wave(path: Path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """time and the count node columns of one run's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ColdError(f"{path}: cannot be read as numbers ({err})") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise ColdError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, not {2 * count} columns")
    return data[:, 0], data[:, 1::2]


def read_result(path: Path, names: list[str], count: int) -> tuple[float, dict[str, float]]:
    """vdd, each cell's switching point, and a check that every run finished."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise ColdError(f"cannot read {path}: {err.strerror}") from None
    vdd, vm, done = None, {}, set()
    for n, ln in enumerate(lines, 1):
        w = ln.split()
        try:
            if len(w) == 2 and w[0] == "vdd":
                vdd = post.number(w[1], path, n)
            elif len(w) == 3 and w[1] == "vm" and w[0] in [tag(x) for x in names]:
                vm[w[0]] = post.number(w[2], path, n)
            elif len(w) == 2 and w[0] == "run" and w[1].isdigit():
                done.add(int(w[1]))
            else:
                raise post.PostError(ln)
        except post.PostError:
            raise ColdError(f"{path}:{n}: not `vdd V`, `CELL vm V` or `run I`: {ln!r}") from None
    if vdd is None or set(vm) != {tag(x) for x in names}:
        raise ColdError(f"{path}: no vdd or no switching point of every cell")
    missing = sorted(set(range(count)) - done)
    if missing:
        raise ColdError(f"{path}: runs {missing[:5]} of {count} did not finish")
    return vdd, vm


def readings(run_dir: Path, names: list[str]) -> tuple[dict[str, list[Reading]], dict[str, float]]:
    plan = runs(names)
    mods = {name: cells.get(name) for name in names}
    vdd, vm = read_result(run_dir / RESULT_FILE, names, len(plan))
    columns, col = {}, 0
    for name in names:
        for k in range(1, len(mods[name].FUNCTIONS) + 1):
            columns[(name, k)] = col
            col += 1
    by_move = {name: {} for name in names}
    for name in names:
        for c in cases(name):
            by_move[name].setdefault((c.before, c.after), []).append(c)
    out = {name: [] for name in names}
    edge = (EDGE_AT_NS * 1e3 + RAMP_PS / 2) * 1e-12
    for i, run in enumerate(plan):
        t, v = read_wave(run_dir / f"cold_{i}.txt", len(columns))
        if t[-1] < edge + AFTER_NS * 1e-9:
            raise ColdError(f"cold_{i}.txt ends at {t[-1]:.3e} s, before the reading")
        for name, move in run.items():
            if any(r.case.before == move[0] and r.case.after == move[1] for r in out[name]):
                continue
            for c in by_move[name][move]:
                wave = v[:, columns[(name, c.node)]]
                level = float(np.interp(edge + AFTER_NS * 1e-9, t, wave))
                cross = crossing(t, wave, vm[tag(name)], edge)
                out[name].append(Reading(c, level, level - vm[tag(name)],
                                         None if cross is None else (cross - edge) * 1e9, float(wave[-1])))
    for name in names:
        if len(out[name]) != len(cases(name)):
            raise ColdError(f"{name}: {len(out[name])} readings of {len(cases(name))} cases")
    return out, vm


def state_text(name: str, state) -> str:
    return " ".join(f"{p}={v}" for p, v in zip(cells.get(name).INPUTS, state))


def figures(run_dir: Path, names: list[str]) -> tuple[dict[str, float], list[str]]:
    found, vm = readings(run_dir, names)
    figs, notes = {}, []
    for name in names:
        t = tag(name)
        worst = least(found[name])
        c = worst.case
        figs[f"{t}_margin_3ns_mv"] = worst.margin_v * 1e3
        figs[f"{t}_vm_mv"] = vm[t] * 1e3
        figs[f"{t}_cases"] = len(found[name])
        figs[f"{t}_crossed"] = int(worst.cross_ns is not None)
        if worst.cross_ns is not None:
            figs[f"{t}_cross_ns"] = worst.cross_ns
        else:
            figs[f"{t}_level_end_mv"] = worst.end_v * 1e3
        notes.append(f"{t}: least margin at X{c.node}, {c.kind}: {' '.join(c.pins)} moving, from "
                     f"{state_text(name, c.before)} to {state_text(name, c.after)}")
    return figs, notes


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kuriv.cold")
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("deck")
    d.add_argument("--out", type=Path, default=ROOT / "build" / "benches")
    p = sub.add_parser("post")
    p.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args(argv)
    names = decks.cla_cells()
    if args.cmd == "deck":
        out = args.out / "cold_margin.sp"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(deck(names))
        print(f"cold_margin: {out}")
        return 0
    if args.dir is None:
        print("cold_margin: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figs, notes = figures(args.dir, names)
    except ColdError as err:
        print(f"cold_margin: {err}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"* {line}")
    for name, value in figs.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
