"""Build a cell's layout: generator -> Magic Tcl -> GDS and LEF under build/."""
from __future__ import annotations

from pathlib import Path

from kuriv import ROOT, cells, draw, magic, template


def tcl_for(name: str, row=None) -> str:
    mod = cells.get(name)
    rc = mod.layout(row or template.load())
    return draw.to_tcl(rc.canvas, mod.__name__, mod.PORTS)


def build(name: str, out_root: Path = ROOT / "build") -> dict:
    return magic.run(name, tcl_for(name), out_root=out_root)
