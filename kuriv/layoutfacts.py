"""Read the row template's numbers back from a built GDS with KLayout, and compare them.

Each fact is measured from the layout alone (kit layers: Activ 1/0, Cont 6/0, Metal1 8/0 with pins
on 8/2, pSD 14/0, NWell 31/0, prBoundary 189/4) and compared with tech/row.toml; any difference is
a finding. A layout that cannot be read, or lacks a layer that a fact needs, fails.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from kuriv import template

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}
TOL_UM = 0.001        # numbers are on the 5 nm grid; anything 5 nm off is a finding
SUPPLIES = ("VDD", "VSS")


class LayoutError(RuntimeError):
    """The layout can't be read or lacks what a fact needs."""


@dataclass
class Facts:
    cell: str
    findings: list[str]
    measured: dict

    @property
    def ok(self) -> bool:
        return not self.findings


def _region(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    idx = layout.find_layer(*LAYERS[name])
    if idx is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(idx)).merged()


def _um(v: int, dbu: float) -> float:
    return round(v * dbu, 4)


def _covered_interval(region: kdb.Region, x1: int, x2: int, y_from: int, y_to: int, step: int):
    """The y interval around the band [y_from, y_to] where region covers [x1, x2] fully."""
    ys = [y for y in range(y_from, y_to + 1, step)
          if (kdb.Region(kdb.Box(x1, y, x2, y + step)) - region).is_empty()]
    if not ys:
        return None
    return ys[0], ys[-1] + step


def read(gds: Path | str, row: template.Row | None = None, cell_name: str | None = None) -> Facts:
    gds = Path(gds)
    row = row or template.load()
    if not gds.is_file():
        raise LayoutError(f"{gds}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise LayoutError(f"{gds}: KLayout cannot read it: {err}") from err
    tops = [c for c in layout.top_cells()]
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{gds}: no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise LayoutError(f"{gds}: {len(tops)} top cells; name one")
    dbu = layout.dbu
    to_db = lambda um: int(round(um / dbu))
    findings: list[str] = []
    measured: dict = {}

    def differs(what: str, got: float, want: float) -> None:
        measured[what] = got
        if abs(got - want) > TOL_UM:
            findings.append(f"{what} is {got:.3f} um, the template says {want:.3f} um")

    # Boundary: height and a whole number of sites
    boundary = _region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise LayoutError(f"{gds}: no prBoundary (189/4)")
    bb = boundary.bbox()
    if bb.left != 0 or bb.bottom != 0:
        findings.append(f"boundary starts at ({_um(bb.left, dbu)}, {_um(bb.bottom, dbu)}), not at the origin")
    w_um, h_um = _um(bb.width(), dbu), _um(bb.height(), dbu)
    differs("height", h_um, row.height_um)
    sites = w_um / row.site_width_um
    measured["width"] = w_um
    if abs(sites - round(sites)) * row.site_width_um > TOL_UM or round(sites) < 1:
        findings.append(f"width {w_um:.3f} um is not a whole number of {row.site_width_um} um sites")
    W, H = bb.width(), to_db(row.height_um)
    step = to_db(0.005)

    # Rails: Metal1 across the whole width, centred on y = 0 and y = height
    m1 = _region(layout, cell, "Metal1")
    if m1.is_empty():
        raise LayoutError(f"{gds}: no Metal1")
    for name, yc in (("VSS rail", 0), ("VDD rail", H)):
        span = _covered_interval(m1, 0, W, yc - to_db(0.6), yc + to_db(0.6), step)
        if span is None:
            findings.append(f"{name}: no Metal1 across the whole width")
            continue
        lo, hi = _um(span[0] - yc, dbu), _um(span[1] - yc, dbu)
        differs(f"{name} bottom edge", lo, -row.rail_width_um / 2)
        differs(f"{name} top edge", hi, row.rail_width_um / 2)

    # Tap strips: Activ across the whole width under each rail, single cuts on the grid
    activ = _region(layout, cell, "Activ")
    cont = _region(layout, cell, "Cont")
    for name, yc in (("VSS tap strip", 0), ("VDD tap strip", H)):
        span = _covered_interval(activ, 0, W, yc - to_db(0.4), yc + to_db(0.4), step)
        if span is None:
            findings.append(f"{name}: no Activ across the whole width")
            continue
        differs(f"{name} bottom edge", _um(span[0] - yc, dbu), -row.tap_activ_height_um / 2)
        differs(f"{name} top edge", _um(span[1] - yc, dbu), row.tap_activ_height_um / 2)
        band = kdb.Region(kdb.Box(-to_db(1), yc - to_db(row.tap_activ_height_um / 2),
                                  W + to_db(1), yc + to_db(row.tap_activ_height_um / 2)))
        cuts = sorted(((p.bbox() for p in (cont & band).each())), key=lambda b: b.left)
        centres = []
        for b in cuts:
            cx, cy = _um(b.center().x, dbu), _um(b.center().y - yc, dbu)
            if abs(_um(b.width(), dbu) - row.tap_cut_um) > TOL_UM or abs(_um(b.height(), dbu) - row.tap_cut_um) > TOL_UM:
                findings.append(f"{name}: cut at x {cx:.3f} is {_um(b.width(), dbu):.3f} x "
                                f"{_um(b.height(), dbu):.3f} um, not a single {row.tap_cut_um} um cut")
            if abs(cy) > TOL_UM:
                findings.append(f"{name}: cut at x {cx:.3f} is {cy:+.3f} um off the rail centre")
            k = (cx - row.tap_cut_x0_um) / row.tap_cut_pitch_um
            if abs(k - round(k)) * row.tap_cut_pitch_um > TOL_UM:
                findings.append(f"{name}: cut centre x {cx:.3f} is off the grid "
                                f"{row.tap_cut_x0_um} + {row.tap_cut_pitch_um} k")
            centres.append(cx)
        want = []
        x = row.tap_cut_x0_um
        while x + row.tap_cut_um / 2 <= w_um + TOL_UM:
            want.append(round(x, 3))
            x += row.tap_cut_pitch_um
        missing = [x for x in want if not any(abs(x - c) <= TOL_UM for c in centres)]
        if missing:
            findings.append(f"{name}: no cut at x {', '.join(f'{x:.2f}' for x in missing)}")
        measured[f"{name} cuts"] = len(cuts)

    # NWell: one rectangle over the PMOS row, overhanging both sides
    nwell = _region(layout, cell, "NWell")
    if nwell.is_empty():
        findings.append("NWell: none")
    else:
        nb = nwell.bbox()
        if nwell.count() != 1 or nwell.area() != nb.area():
            findings.append(f"NWell: {nwell.count()} pieces, not one rectangle")
        differs("NWell bottom", _um(nb.bottom, dbu), row.nwell_y_lo_um)
        differs("NWell top", _um(nb.top, dbu), row.nwell_y_hi_um)
        differs("NWell left overhang", -_um(nb.left, dbu), row.nwell_overhang_um)
        differs("NWell right overhang", _um(nb.right - W, dbu), row.nwell_overhang_um)

    # pSD: exactly the template's two full-width bands
    psd = _region(layout, cell, "pSD")
    bands = sorted((p.bbox() for p in psd.each()), key=lambda b: b.bottom)
    if len(bands) != 2 or any(kdb.Region(b).area() != kdb.Region(p).area()
                              for b, p in zip(bands, sorted(psd.each(), key=lambda p: p.bbox().bottom))):
        findings.append(f"pSD: {len(bands)} pieces, not the template's two full-width bands")
    for b, (name, (lo, hi)) in zip(bands, (("pSD VSS band", row.psd_band_lo_um),
                                           ("pSD PMOS band", row.psd_band_hi_um))):
        differs(f"{name} bottom", _um(b.bottom, dbu), lo)
        differs(f"{name} top", _um(b.top, dbu), hi)
        differs(f"{name} left overhang", -_um(b.left, dbu), row.psd_overhang_um)
        differs(f"{name} right overhang", _um(b.right - W, dbu), row.psd_overhang_um)

    # Pins: each signal pin a Metal1 pin shape centred on x = k * pitch over >= pin_min_tracks tracks
    pin_idx = layout.find_layer(*LAYERS["Metal1.pin"])
    txt_idx = layout.find_layer(*LAYERS["Metal1.text"])
    labels = {}
    for idx in (pin_idx, txt_idx):
        if idx is None:
            continue
        for sh in cell.shapes(idx).each():
            if sh.is_text():
                labels.setdefault(sh.text.string, kdb.Point(sh.text.x, sh.text.y))
    pin_shapes = [sh.box for sh in cell.shapes(pin_idx).each() if sh.is_box()] if pin_idx is not None else []
    signal = {n: p for n, p in labels.items() if n not in SUPPLIES}
    if not signal:
        findings.append("pins: no signal pin labels on Metal1")
    for name, pt in sorted(signal.items()):
        boxes = [b for b in pin_shapes if b.contains(pt)]
        if not boxes:
            findings.append(f"pin {name}: label on no Metal1 pin shape")
            continue
        b = max(boxes, key=lambda b: b.height())
        cx = _um(b.center().x, dbu)
        k = cx / row.pin_track_x_pitch_um
        if abs(k - round(k)) * row.pin_track_x_pitch_um > TOL_UM:
            findings.append(f"pin {name}: centre x {cx:.3f} is off the pin tracks k * {row.pin_track_x_pitch_um}")
        y1, y2 = _um(b.bottom, dbu), _um(b.top, dbu)
        p = row.track_y_pitch_um
        tracks = [j for j in range(0, int(row.height_um / p) + 2) if y1 - TOL_UM <= j * p <= y2 + TOL_UM]
        measured[f"pin {name} tracks"] = len(tracks)
        if len(tracks) < row.pin_min_tracks:
            findings.append(f"pin {name}: spans {len(tracks)} horizontal tracks (y {y1:.3f}..{y2:.3f}), "
                            f"fewer than {row.pin_min_tracks}")
    return Facts(cell.name, findings, measured)


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: python -m kuriv.layoutfacts GDS ...", file=sys.stderr)
        return 2
    bad = 0
    for path in argv:
        try:
            facts = read(path)
        except (LayoutError, template.TemplateError) as err:
            print(f"{path}: ERROR {err}")
            bad += 1
            continue
        print(f"{facts.cell}: {'ok' if facts.ok else 'FAIL'}")
        for f in facts.findings:
            print(f"  {f}")
        bad += not facts.ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
