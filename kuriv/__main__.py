"""python -m kuriv layout [--out DIR] CELL ... | python -m kuriv verilog [--out DIR] CELL ..."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from kuriv import ROOT, cells


def one_line(err: BaseException, name: str | None = None) -> str:
    """The error's message on one line, led by the cell's name when it does not already say it."""
    text = err.args[0] if isinstance(err, KeyError) and err.args else str(err)
    text = " ".join(str(text).split()) or type(err).__name__
    return text if name is None or text.startswith(f"{name}:") else f"{name}: {text}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuriv")
    sub = ap.add_subparsers(dest="cmd", required=True)
    lay = sub.add_parser("layout", help="generate Tcl, run Magic, write build/tcl, build/gds and build/lef; "
                                         "a failure writes none of them")
    ver = sub.add_parser("verilog", help="write build/verilog/CELL.v from the cell description")
    for p in (lay, ver):
        p.add_argument("--out", type=Path, default=ROOT / "build", help="build folder (default build/)")
        p.add_argument("cells", nargs="*", default=list(cells.CELLS))
    args = ap.parse_args(argv)
    from kuriv import magic
    try:
        for name in args.cells:
            cells.get(name)
    except KeyError as err:
        return fail(args.cmd, one_line(err))
    if args.cmd == "layout":
        from kuriv import layout
        try:
            built = layout.build_all(args.cells, out_root=args.out)
        except (magic.MagicError, ValueError) as err:   # TemplateError and GeneratorError are ValueErrors
            return fail(args.cmd, one_line(err))
        for out in built:
            print(f"{out['cell']}: {out['gds']} {out['lef']} (Magic DRC {out['drc_count']})")
    elif args.cmd == "verilog":
        from kuriv import verilog
        for name in args.cells:
            try:
                path = verilog.write(name, out_root=args.out)
            except ValueError as err:
                return fail(args.cmd, one_line(err, name))
            print(f"{name}: {path}")
    return 0


def fail(cmd: str, message: str) -> int:
    print(f"kuriv {cmd}: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
