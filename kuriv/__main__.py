"""python -m kuriv layout CELL ... | python -m kuriv verilog CELL ..."""
from __future__ import annotations

import argparse
import sys

from kuriv import cells


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuriv")
    sub = ap.add_subparsers(dest="cmd", required=True)
    lay = sub.add_parser("layout", help="generate Tcl, run Magic, write build/gds and build/lef")
    lay.add_argument("cells", nargs="*", default=list(cells.CELLS))
    ver = sub.add_parser("verilog", help="write build/verilog/CELL.v from the cell description")
    ver.add_argument("cells", nargs="*", default=list(cells.CELLS))
    args = ap.parse_args(argv)
    if args.cmd == "layout":
        from kuriv import layout
        for name in args.cells:
            out = layout.build(name)
            print(f"{name}: {out['gds']} {out['lef']} (Magic DRC {out['drc_count']})")
    elif args.cmd == "verilog":
        from kuriv import verilog
        for name in args.cells:
            print(f"{name}: {verilog.write(name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
