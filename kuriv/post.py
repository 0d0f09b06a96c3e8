"""Figures from the files that the benches write: python -m kuriv.post adder512|static [--dir DIR]"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from kuriv import cells, decks

BAND = 0.1     # an output within 10% of vdd of vdd/2 is no level


class PostError(RuntimeError):
    pass


def read_rows(path: Path) -> tuple[float, list[tuple[int, list[str]]]]:
    """(vdd, [(line number, words)]) of a bench file whose first line is `vdd VALUE`."""
    try:
        text = path.read_text()
    except OSError as err:
        raise PostError(f"cannot read {path}: {err.strerror}") from err
    lines = text.splitlines()
    head = lines[0].split() if lines else []
    if len(head) != 2 or head[0] != "vdd":
        raise PostError(f"{path}:1: no `vdd VALUE` line")
    vdd = number(head[1], path, 1)
    if vdd <= 0:
        raise PostError(f"{path}:1: vdd {vdd} is not positive")
    return vdd, [(i, ln.split()) for i, ln in enumerate(lines[1:], 2)]


def number(word: str, path: Path, line: int) -> float:
    try:
        value = float(word)
    except ValueError:
        raise PostError(f"{path}:{line}: {word!r} is no number") from None
    if not math.isfinite(value):
        raise PostError(f"{path}:{line}: {word!r} is no number")
    return value


def index(word: str, count: int, path: Path, line: int) -> int:
    if not word.isdigit() or int(word) >= count:
        raise PostError(f"{path}:{line}: index {word!r} is not below {count}")
    return int(word)


def complete(seen: dict, count: int, what: str, path: Path, first: int = 0) -> None:
    missing = [i for i in range(first, first + count) if i not in seen]
    if missing:
        raise PostError(f"{path}: {len(missing)} of {count} {what} rows missing (first {missing[0]})")


def wrong(volts: float, expected: int, vdd: float) -> bool:
    """On the wrong side of vdd/2, or within the band of it."""
    above = volts - vdd / 2
    return abs(above) < BAND * vdd or (above > 0) != bool(expected)


def arithmetic(vector: int, n: int = 4) -> dict[str, int]:
    """Sums and carry out of one vector by addition, for the kit adder."""
    mask = (1 << n) - 1
    total = (vector & mask) + ((vector >> n) & mask) + ((vector >> (2 * n)) & 1)
    return {f"S{k}": (total >> (k - 1)) & 1 for k in range(1, n + 1)} | {f"C{n}": (total >> n) & 1}


def adder512(run_dir: Path, cell_names: list[str]) -> dict[str, float]:
    """Mismatches of each adder over the 512 vectors, and its supply current at their operating points:
    the largest and the mean, and the largest from its carry in."""
    path = run_dir / decks.ADDER_FILE
    vdd, rows = read_rows(path)
    mods = {decks.short(c): cells.get(c) for c in cell_names}
    n = decks.bits(next(iter(mods.values())))
    outputs = [f"S{k}" for k in range(1, n + 1)] + [f"C{n}"]
    expect = {decks.KIT: lambda v: arithmetic(v, n)}
    expect |= {tag: (lambda v, mod=mod: decks.adder_expected(mod, v)) for tag, mod in mods.items()}
    seen = {tag: {} for tag in expect}
    for line, words in rows:
        if not words or words[0] not in seen or len(words) != 4 + len(outputs):
            raise PostError(f"{path}:{line}: not `ADDER VECTOR I_VDD I_IN {' '.join(outputs)}`")
        tag = words[0]
        k = index(words[1], decks.VECTORS, path, line)
        if k in seen[tag]:
            raise PostError(f"{path}:{line}: vector {k} of {tag} a second time")
        seen[tag][k] = [number(w, path, line) for w in words[2:]]
    figures = {}
    for tag in seen:
        complete(seen[tag], decks.VECTORS, tag, path)
        bad = 0
        for k, row in seen[tag].items():
            expected = expect[tag](k)
            bad += any(wrong(v, expected[o], vdd) for o, v in zip(outputs, row[2:]))
        supply = [seen[tag][k][0] for k in range(decks.VECTORS)]
        worst = max(range(decks.VECTORS), key=lambda k: supply[k])
        figures[f"{tag}_mismatches"] = bad
        figures[f"{tag}_leak_max_na"] = supply[worst] * 1e9
        figures[f"{tag}_leak_max_vector"] = worst
        figures[f"{tag}_leak_mean_na"] = sum(supply) / len(supply) * 1e9
        figures[f"{tag}_in_leak_max_na"] = max(abs(seen[tag][k][1]) for k in seen[tag]) * 1e9
    return figures


def static(run_dir: Path, cell_names: list[str]) -> dict[str, float]:
    path = run_dir / decks.STATIC_FILE
    vdd, rows = read_rows(path)
    mods = {decks.short(c): cells.get(c) for c in cell_names}
    count = {tag: {"op": len(decks.legal_states(mod.INPUTS, mod.LEGAL)),
                   "entry": len(decks.cell_walk(mod)) - 1} for tag, mod in mods.items()}
    seen = {tag: {"op": {}, "entry": {}} for tag in mods}
    levels = {tag: {} for tag in mods}
    for line, words in rows:
        if len(words) >= 2 and words[0] in mods and words[1] == "level":
            tag = words[0]
            outs = list(mods[tag].FUNCTIONS)
            if len(words) != 3 + len(outs):
                raise PostError(f"{path}:{line}: not `CELL level INDEX {' '.join(outs)}`")
            k = index(words[2], count[tag]["entry"] + 1, path, line)
            if k < 1 or k in levels[tag]:
                raise PostError(f"{path}:{line}: {tag} level {k} out of order or a second time")
            levels[tag][k] = [number(w, path, line) for w in words[3:]]
            continue
        if len(words) != 4 or words[0] not in mods or words[1] not in ("op", "entry"):
            raise PostError(f"{path}:{line}: not `CELL op|entry INDEX AMPERES`")
        tag, kind = words[0], words[1]
        first = 1 if kind == "entry" else 0
        k = index(words[2], count[tag][kind] + first, path, line)
        if k < first or k in seen[tag][kind]:
            raise PostError(f"{path}:{line}: {tag} {kind} {k} out of order or a second time")
        seen[tag][kind][k] = number(words[3], path, line)
    figures = {}
    for tag in mods:
        complete(seen[tag]["op"], count[tag]["op"], f"{tag} op", path)
        complete(seen[tag]["entry"], count[tag]["entry"], f"{tag} entry", path, first=1)
        op_na = max(seen[tag]["op"].values()) * 1e9
        entry_na = max(seen[tag]["entry"].values()) * 1e9
        figures[f"{tag}_max_na"] = max(op_na, entry_na)
        figures[f"{tag}_max_op_na"] = op_na
        figures[f"{tag}_max_entry_na"] = entry_na
        complete(levels[tag], count[tag]["entry"], f"{tag} level", path, first=1)
        walk = decks.cell_walk(mods[tag])
        bad = 0
        for k, volts in levels[tag].items():
            values = dict(zip(mods[tag].INPUTS, walk[k]))
            expected = [decks.evaluate(f, values) for f in mods[tag].FUNCTIONS.values()]
            bad += any(wrong(v, e, vdd) for v, e in zip(volts, expected))
        figures[f"{tag}_walk_mismatches"] = bad
    return figures


POSTS = {"adder512": adder512, "static": static}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kuriv.post")
    ap.add_argument("bench", choices=list(POSTS))
    ap.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args(argv)
    if args.dir is None:
        print(f"{args.bench}: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = POSTS[args.bench](args.dir, decks.cla_cells())
    except (PostError, ValueError) as err:
        print(f"{args.bench}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
