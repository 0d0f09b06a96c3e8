"""python -m kuriv.char update|check|cell|key|repro|lib|kitlib; `--help` on each"""
from __future__ import annotations

import argparse
import importlib
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from kuriv import ROOT, liberty
from kuriv.char import fragment, key, library, run, sim

CORNERS, KIT_CORNER = library.CORNERS, library.KIT_CORNER
EXTRACTED = ROOT / "build" / "extracted"
KIT = "kit"


def _spec(cell: str, kit: bool, netlist: Path | None) -> run.CellSpec:
    netlist = netlist or EXTRACTED / f"{cell}.spice"
    if kit:
        return library.kit_spec(cell, netlist, sim.kit_root() / library.KIT_LIBERTY)
    return library.spec(cell, netlist)


def _files(kit: bool) -> list[Path]:
    """Files besides netlists and models that a characterisation reads: the kit's Liberty for kit cells."""
    return [sim.kit_root() / library.KIT_LIBERTY] if kit else []


def _corners(kit: bool) -> dict[str, sim.Corner]:
    return {KIT: KIT_CORNER} if kit else CORNERS


def _key(spec: run.CellSpec, kit: bool) -> dict:
    """The key of every fragment of a cell: the arcs of a split cell come from all its corners. The
    module that characterises the cell is imported first, so that the key holds it."""
    importlib.import_module(spec.engine)
    return key.make(key.inputs(library.description(spec), list(_corners(kit).values()), [spec.netlist],
                               _files(kit)))


def _keys(cell: str, kit: bool, netlist: Path | None) -> dict[str, dict]:
    """Today's key of the cell at each of its corners."""
    k = _key(_spec(cell, kit, netlist), kit)
    return {name: k for name in _corners(kit)}


def _today(cell: str, kit: bool, netlist: Path | None) -> dict[str, dict]:
    """Today's keys from a process of their own."""
    cmd = [sys.executable, "-m", "kuriv.char", "key", cell] + (["--kit"] if kit else [])
    if netlist:
        cmd += ["--netlist", str(netlist)]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=300)
    if proc.returncode != 0:
        raise sim.SimError(f"the key of {cell} could not be computed: {proc.stderr.strip()[-400:]}")
    return json.loads(proc.stdout)


def stale(cells: list[str], kit_cells: list[str], folder: Path, netlists: Path | None) -> list[tuple]:
    """(cell, kit, corner, reason) of every fragment that is missing, garbled, foreign or keyed to
    other inputs than today's."""
    out = []
    for cell, kit in [(c, False) for c in cells] + [(c, True) for c in kit_cells]:
        today = _today(cell, kit, netlists / f"{cell}.spice" if netlists else None)
        for name, corner in _corners(kit).items():
            p = fragment.path(name, cell, folder)
            try:
                committed = fragment.load(p, cell, corner)
            except fragment.FragmentError as err:
                out.append((cell, kit, name, str(err)))
                continue
            changed = key.changes(committed["key"], today[name])
            if changed:
                out.append((cell, kit, name, f"{p.relative_to(ROOT) if p.is_relative_to(ROOT) else p} is "
                                             f"stale; inputs changed: {', '.join(changed)}"))
    return out


def characterise(cell: str, kit: bool, netlist: Path | None, folder: Path, jobs: int) -> dict[str, dict]:
    """The cell at every corner of its kind, into folder/CORNER/CELL.json."""
    spec = _spec(cell, kit, netlist)
    corners = _corners(kit)
    k = _key(spec, kit)
    modules = key.kuriv_modules()
    work = ROOT / "build" / "char" / "work" / cell
    t0 = time.monotonic()
    results = importlib.import_module(spec.engine).characterise_corners(spec, corners, work, jobs)
    missed = sorted(set(key.kuriv_modules()) - set(modules)) + key.unkeyed_imports()
    if missed:
        raise sim.SimError(f"kuriv modules that the key misses were imported: {missed}")
    wall = round(time.monotonic() - t0, 1)
    out = {}
    for name, result in results.items():
        result["log"]["wall_seconds"] = wall
        result = {"cell": result.pop("cell"), "corner": result.pop("corner"), "key": k} | result
        p = fragment.path(name, cell, folder)
        fragment.write(result, p)
        lg, c = result["log"], corners[name]
        print(f"kuriv.char: {cell} {c.name} {c.temp:g} C: {lg['runs']} runs in {lg['decks']} decks, "
              f"{lg['seconds']} s of simulation on {lg['jobs']} workers; {p}")
        out[name] = result
    print(f"kuriv.char: {cell}: {wall} s")
    return out


def _sub(cmd: list[str]) -> int:
    return subprocess.run([sys.executable, "-m", "kuriv.char"] + cmd, cwd=ROOT).returncode


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuriv.char")
    sub = ap.add_subparsers(dest="cmd", required=True)
    u = sub.add_parser("update", help="characterise every fragment whose key differs from today's")
    u.add_argument("cells", nargs="*")
    u.add_argument("--kit", nargs="*", default=[], help="kit cells, at the kit's typical corner")
    u.add_argument("--all", action="store_true", help="characterise every fragment afresh (a release)")
    u.add_argument("--dry-run", action="store_true", help="print what is stale, characterise nothing")
    u.add_argument("--netlists", type=Path, help="default: build/extracted")
    u.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ck = sub.add_parser("check", help="fail on any fragment that is missing, garbled, foreign or stale")
    ck.add_argument("cells", nargs="*")
    ck.add_argument("--kit", nargs="*", default=[])
    ck.add_argument("--folder", type=Path, default=fragment.FOLDER)
    c = sub.add_parser("cell", help="characterise one cell at each of its corners into its fragments")
    c.add_argument("cell")
    c.add_argument("--kit", action="store_true", help="a kit cell, at the kit's typical corner")
    c.add_argument("--netlist", type=Path, help="default: build/extracted/CELL.spice")
    c.add_argument("--folder", type=Path, default=fragment.FOLDER, help="default: lib/char")
    c.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    k = sub.add_parser("key", help="print today's key of one cell at each of its corners")
    k.add_argument("cell")
    k.add_argument("--kit", action="store_true")
    k.add_argument("--netlist", type=Path)
    r = sub.add_parser("repro", help="characterise one cell afresh and hold it to its fragments")
    r.add_argument("cell")
    r.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    lib = sub.add_parser("lib", help="join lib/char/CORNER/*.json into build/lib/<library>.lib")
    lib.add_argument("--corner", required=True, choices=sorted(CORNERS))
    lib.add_argument("cells", nargs="+")
    lib.add_argument("--out", type=Path)
    kl = sub.add_parser("kitlib", help="join lib/char/kit/*.json into build/lib/kitref_typ_1p20V_25C.lib")
    kl.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)

    try:
        if args.cmd == "key":
            print(json.dumps(_keys(args.cell, args.kit, args.netlist)))
            return 0

        if args.cmd == "cell":
            try:
                characterise(args.cell, args.kit, args.netlist, args.folder, args.jobs)
            except (sim.SimError, liberty.LibertyError) as err:
                print(f"kuriv.char: {args.cell} failed: {err}", file=sys.stderr)
                return 1
            return 0

        if args.cmd in ("update", "check"):
            if not args.cells and not args.kit:
                print(f"kuriv.char: {args.cmd} names no cell", file=sys.stderr)
                return 1
            t0 = time.monotonic()
            folder = fragment.FOLDER if args.cmd == "update" else args.folder
            netlists = args.netlists if args.cmd == "update" else None
            if args.cmd == "update" and args.all:
                todo = [(c, False, n, "a release characterises every cell") for c in args.cells for n in CORNERS]
                todo += [(c, True, KIT, "a release characterises every cell") for c in args.kit]
            else:
                todo = stale(args.cells, args.kit, folder, netlists)
            for cell, kit, corner, reason in todo:
                print(f"kuriv.char: {cell} at {corner}: {reason}")
            if args.cmd == "check":
                total = len(args.cells) * len(CORNERS) + len(args.kit)
                print(f"kuriv.char: {total - len(todo)} of {total} fragments carry today's key "
                      f"({time.monotonic() - t0:.1f} s)")
                return 1 if todo else 0
            if args.dry_run:
                return 0
            for cell, kit in dict.fromkeys((cell, kit) for cell, kit, _, _ in todo):
                cmd = ["cell", cell, "-j", str(args.jobs)] + (["--kit"] if kit else [])
                if netlists:
                    cmd += ["--netlist", str(netlists / f"{cell}.spice")]
                if _sub(cmd) != 0:
                    return 1
            return 0

        if args.cmd == "repro":
            fails = []
            results = characterise(args.cell, False, None, ROOT / "build" / "char" / "repro", args.jobs)
            for name in CORNERS:
                committed = fragment.load(fragment.path(name, args.cell), args.cell, CORNERS[name])
                fresh = results[name]
                changed = key.changes(committed["key"], fresh["key"])
                if changed:
                    fails.append(f"{name}: the fragment is stale ({', '.join(changed)})")
                fails += [f"{name}: {d}" for d in fragment.differences(fresh, committed)]
            for f in fails[:40]:
                print(f"kuriv.char: {args.cell} reproduced: {f}", file=sys.stderr)
            print(f"kuriv.char: {args.cell} reproduced within {fragment.REPRO_PCT:g}%: "
                  f"{'no' if fails else 'yes'} ({len(fails)} differences)")
            return 1 if fails else 0

        corner = CORNERS[args.corner] if args.cmd == "lib" else KIT_CORNER
        folder = args.corner if args.cmd == "lib" else KIT
        results = [fragment.load(fragment.path(folder, c), c, corner) for c in args.cells]
        name = library.library_name(corner, "kuriv" if args.cmd == "lib" else "kitref")
        out = (args.out if args.cmd == "lib" and args.out else ROOT / "build" / "lib" / f"{name}.lib")
        out.parent.mkdir(parents=True, exist_ok=True)
        from kuriv.char import join      # the Liberty text is not a fragment's input
        out.write_text(join.text(corner, results, name))
        print(f"kuriv.char: {out}")
        return 0
    except (sim.SimError, liberty.LibertyError) as err:
        print(f"kuriv.char: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
