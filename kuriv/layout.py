"""Build a cell's layout: generator -> Magic Tcl -> GDS and LEF under build/."""
from __future__ import annotations

from pathlib import Path
from typing import Iterable

from kuriv import ROOT, cells, draw, magic, template


class GeneratorError(ValueError):
    """A cell's generator failed; the message names the cell."""


def tcl_for(name: str, row=None) -> str:
    mod = cells.get(name)
    rc = mod.layout(row or template.load())
    return draw.to_tcl(rc.canvas, mod.__name__, mod.PORTS)


def build_all(names: Iterable[str], out_root: Path = ROOT / "build") -> list[dict]:
    """Draw and build every named cell, each in out_root/magic/<cell>/, then install all of their Tcl,
    GDS and LEF under out_root/tcl, gds and lef; any failure (an unknown cell, the row template, a
    generator, Magic) installs nothing. Raises KeyError, TemplateError, GeneratorError or MagicError."""
    names = list(dict.fromkeys(names))
    for name in names:
        cells.get(name)
    row = template.load()

    def drawn():
        for name in names:
            try:
                text = tcl_for(name, row)
            except ValueError as err:
                raise GeneratorError(f"{name}: {err}") from err
            yield name, text

    return magic.run_all(drawn(), out_root=out_root)


def build(name: str, out_root: Path = ROOT / "build") -> dict:
    return build_all([name], out_root)[0]
