"""python -m kuriv.char cell CELL --corner typ | python -m kuriv.char lib --corner typ"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

from kuriv import ROOT
from kuriv.char import library, run, sim

CORNERS = {
    "typ": sim.Corner("typ", "tt", 1.20, 27),
    "slow": sim.Corner("slow", "ss", 1.08, 27),
}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuriv.char")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cell", help="characterise one cell at one corner into build/char/CORNER/CELL.json")
    c.add_argument("cell")
    c.add_argument("--corner", required=True, choices=sorted(CORNERS))
    c.add_argument("--netlist", type=Path, help="default: build/char/net/CELL.spice")
    c.add_argument("--out", type=Path, help="default: build/char/CORNER/CELL.json")
    c.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    lib = sub.add_parser("lib", help="join build/char/CORNER/*.json into build/lib/<library>.lib")
    lib.add_argument("--corner", required=True, choices=sorted(CORNERS))
    lib.add_argument("cells", nargs="+")
    lib.add_argument("--out", type=Path)
    args = ap.parse_args(argv)

    if args.cmd == "cell":
        corner = CORNERS[args.corner]
        netlist = args.netlist or ROOT / "build" / "char" / "net" / f"{args.cell}.spice"
        out = args.out or ROOT / "build" / "char" / args.corner / f"{args.cell}.json"
        spec = library.spec(args.cell, netlist)
        work = out.parent / f"{args.cell}.work"
        t0 = time.monotonic()
        try:
            result = run.Characteriser(spec, corner, work, args.jobs).characterise()
        except sim.SimError as err:
            print(f"kuriv.char: {args.cell} at {args.corner} failed: {err}", file=sys.stderr)
            return 1
        result["log"]["wall_seconds"] = round(time.monotonic() - t0, 1)
        run.write(result, out)
        lg = result["log"]
        print(f"kuriv.char: {args.cell} {args.corner}: {lg['runs']} runs in {lg['decks']} decks, "
              f"{lg['wall_seconds']} s on {lg['jobs']} workers; {out}")
        return 0

    corner = CORNERS[args.corner]
    results = []
    for cell in args.cells:
        path = ROOT / "build" / "char" / args.corner / f"{cell}.json"
        if not path.is_file():
            print(f"kuriv.char: no characterisation of {cell} at {args.corner} ({path})", file=sys.stderr)
            return 1
        results.append(json.loads(path.read_text()))
    name = library.library_name(corner)
    out = args.out or ROOT / "build" / "lib" / f"{name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library.text(corner, results))
    print(f"kuriv.char: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
