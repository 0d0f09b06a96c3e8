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

CORNERS, KIT_CORNER = library.CORNERS, library.KIT_CORNER


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuriv.char")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cell", help="characterise one cell at one corner into build/char/CORNER/CELL.json")
    c.add_argument("cell")
    c.add_argument("--corner", required=True, choices=sorted(CORNERS))
    c.add_argument("--netlist", type=Path, help="default: build/char/net/CELL.spice")
    c.add_argument("--out", type=Path, help="default: build/char/CORNER/CELL.json")
    c.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    k = sub.add_parser("kit", help="characterise one kit cell at the kit's typical corner into build/char/kit/CELL.json")
    k.add_argument("cell")
    k.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    kl = sub.add_parser("kitlib", help="join build/char/kit/*.json into build/lib/kitref_typ_1p20V_25C.lib")
    kl.add_argument("cells", nargs="+")
    lib = sub.add_parser("lib", help="join build/char/CORNER/*.json into build/lib/<library>.lib")
    lib.add_argument("--corner", required=True, choices=sorted(CORNERS))
    lib.add_argument("cells", nargs="+")
    lib.add_argument("--out", type=Path)
    args = ap.parse_args(argv)

    if args.cmd in ("cell", "kit"):
        try:
            if args.cmd == "cell":
                corner = CORNERS[args.corner]
                netlist = args.netlist or ROOT / "build" / "char" / "net" / f"{args.cell}.spice"
                out = args.out or ROOT / "build" / "char" / args.corner / f"{args.cell}.json"
                spec = library.spec(args.cell, netlist)
            else:
                corner = KIT_CORNER
                out = ROOT / "build" / "char" / "kit" / f"{args.cell}.json"
                spec = library.kit_spec(args.cell, ROOT / "build" / "extracted" / f"{args.cell}.spice",
                                        (sim.kit_root() / library.KIT_LIBERTY).read_text())
        except sim.SimError as err:
            print(f"kuriv.char: {err}", file=sys.stderr)
            return 1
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
        print(f"kuriv.char: {args.cell} {corner.name} {corner.temp:g} C: {lg['runs']} runs in {lg['decks']} decks, "
              f"{lg['wall_seconds']} s on {lg['jobs']} workers; {out}")
        return 0

    corner = CORNERS[args.corner] if args.cmd == "lib" else KIT_CORNER
    folder = args.corner if args.cmd == "lib" else "kit"
    results = []
    for cell in args.cells:
        path = ROOT / "build" / "char" / folder / f"{cell}.json"
        if not path.is_file():
            print(f"kuriv.char: no characterisation of {cell} at {corner.name} ({path})", file=sys.stderr)
            return 1
        results.append(json.loads(path.read_text()))
    name = library.library_name(corner, "kuriv" if args.cmd == "lib" else "kitref")
    out = (args.out if args.cmd == "lib" and args.out else ROOT / "build" / "lib" / f"{name}.lib")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library.text(corner, results, name))
    print(f"kuriv.char: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
