"""The Kit comparison chapter's figures: each CLA adder beside the kit's Yosys adder.

python -m kuriv.compare area                                  each adder's area from the LEFs
python -m kuriv.compare table CORNER=values.csv [...]         the chapter's table for each corner, from
                                                              the delay_vectors and adder512 figures of
                                                              signoff's values.csv
"""
from __future__ import annotations

import argparse
import os
import sys
from collections import Counter
from pathlib import Path

from kuriv import ROOT, decks, pinaccess

KIT = decks.KIT
BITS = 4
RUIZ = {   # Ruiz Table 2, each adder over AddConv, 1.0 um
    "cla1_4": {"area": 0.81, "energy": 0.87, "tp_wc": 0.93, "tp_c1": 0.64, "tp_c0": 0.53},
    "cla2f_4": {"area": 0.80, "energy": 0.83, "tp_wc": 0.82, "tp_c1": 0.37, "tp_c0": 0.27},
}


class CompareError(RuntimeError):
    pass


def tags(cell_names: list[str]) -> list[str]:
    return [KIT] + [decks.short(c) for c in cell_names]


# area and the chapter's tables

def areas(cell_names: list[str]) -> dict[str, float]:
    """Area (um2) of each adder from the LEFs: the kit adder's cells, and four kuriv_pgn_1, the CLA cell
    and four of the sum block for each kuriv adder."""
    kit_lef = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    masters = {}
    for path in [kit_lef] + [ROOT / "lef" / f"{c}.lef" for c in [decks.PGN] + cell_names]:
        try:
            found, _ = pinaccess.read_lef(path.read_text(), str(path))
        except OSError as err:
            raise CompareError(f"cannot read {path}: {err.strerror}") from None
        except pinaccess.PinAccessError as err:
            raise CompareError(str(err)) from None
        masters |= found

    def area(counts: Counter) -> float:
        missing = [m for m in counts if m not in masters]
        if missing:
            raise CompareError(f"no LEF macro {missing[0]}")
        return sum(n * masters[m].width_um * masters[m].height_um for m, n in counts.items())

    out = {KIT: area(kit_cells(decks.KIT_NETLIST))}
    for c in cell_names:
        out[decks.short(c)] = area(Counter({decks.PGN: BITS, c: 1, decks.SUM_CELL: BITS}))
    return out


def kit_cells(path: Path) -> Counter:
    """How many of each cell the kit adder's netlist instantiates."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise CompareError(f"cannot read {path}: {err.strerror}") from None
    found = Counter(ln.split()[-1] for ln in lines if ln[:1].upper() == "X")
    if not found:
        raise CompareError(f"{path}: no instances")
    return found


def read_figures(runs: list[Path], corner: str) -> dict[str, float]:
    """The delay_vectors and adder512 figures of one corner from the posts' logs under signoff spec
    folders (RUN/BENCH/CORNER/post.log), each bench from the first folder that has it."""
    out = {}
    for bench in ("delay_vectors", "adder512"):
        found = [run / bench / corner / "post.log" for run in runs if (run / bench / corner).is_dir()]
        path = found[0] if found else runs[0] / bench / corner / "post.log"
        try:
            lines = path.read_text().splitlines()
        except OSError as err:
            raise CompareError(f"cannot read {path}: {err.strerror}") from None
        for n, line in enumerate(lines, 1):
            words = line.split()
            if len(words) != 3 or words[1] != "=":
                raise CompareError(f"{path}:{n}: not `NAME = VALUE`")
            try:
                out[words[0]] = float(words[2])
            except ValueError:
                raise CompareError(f"{path}:{n}: {words[2]!r} is no number") from None
    return out


ROWS = [  # figure, label, format, Ruiz's column
    ("tp_wc_ps", "tp_wc, A 0 to 0xF (ps)", "{:.0f}", "tp_wc"),
    ("tp_wc_c0_ps", "tp_wc, C0 rising (ps)", "{:.0f}", None),
    ("tp_c1_ps", "tp_C1 (ps)", "{:.0f}", "tp_c1"),
    ("tp_c0_ps", "tp_C0 (ps)", "{:.0f}", "tp_c0"),
    ("e_c0_fj", "energy, C0 fall and rise (fJ)", "{:.1f}", "energy"),
    ("e_c0_fall_fj", "energy, C0 fall (fJ)", "{:.1f}", None),
    ("e_c0_rise_fj", "energy, C0 rise (fJ)", "{:.1f}", None),
    ("e_in_fj", "from the carry in, fall and rise (fJ)", "{:.2f}", None),
    ("leak_max_na", "leakage, largest (nA)", "{:.3f}", None),
    ("leak_mean_na", "leakage, mean (nA)", "{:.3f}", None),
]


def table(values: dict[str, float], area: dict[str, float], names: list[str]) -> str:
    values = dict(values)
    for t in names:
        for key in ("e_c0", "e_in"):
            if f"{t}_{key}_fall_fj" in values and f"{t}_{key}_rise_fj" in values:
                values[f"{t}_{key}_fj"] = values[f"{t}_{key}_fall_fj"] + values[f"{t}_{key}_rise_fj"]
    rows = [("area (um2)", "{:.1f}", [area[t] for t in names], "area")]
    for key, label, fmt, ruiz in ROWS:
        missing = [f"{t}_{key}" for t in names if f"{t}_{key}" not in values]
        if missing:
            raise CompareError(f"no figure {missing[0]}")
        rows.append((label, fmt, [values[f"{t}_{key}"] for t in names], ruiz))
    head = ["figure"] + names + [f"{t} / kit" for t in names[1:]] + [f"Ruiz {t}" for t in names[1:]]
    body = []
    for label, fmt, vals, ruiz in rows:
        ratios = [f"{v / vals[0]:.2f}" if vals[0] > 0 else "" for v in vals[1:]]
        context = [f"{RUIZ[t][ruiz]:.2f}" if ruiz and t in RUIZ else "" for t in names[1:]]
        body.append([label] + [fmt.format(v) for v in vals] + ratios + context)
    widths = [max(len(r[i]) for r in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    text = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    text += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in body]
    return "\n".join(text + [rule])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kuriv.compare")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("area")
    tb = sub.add_parser("table")
    tb.add_argument("runs", nargs="+", help="CORNER=FOLDER[,FOLDER], signoff spec folders that hold "
                    "delay_vectors/CORNER and adder512/CORNER")
    args = ap.parse_args(argv)
    names = decks.cla_cells()
    try:
        area = areas(names)
        if args.cmd == "area":
            for tag, value in area.items():
                print(f"{tag}_area_um2 = {value:.2f}")
            return 0
        for run in args.runs:
            corner, _, folder = run.partition("=")
            if not folder:
                raise CompareError(f"{run!r} is not CORNER=FOLDER")
            runs = [Path(f) for f in folder.split(",")]
            print(f"\n{corner}\n\n{table(read_figures(runs, corner), area, tags(names))}")
    except CompareError as err:
        print(f"kuriv.compare: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
