"""Read the row template's numbers and the drawn devices back from a built GDS with KLayout.

Each fact is measured from the layout alone (kit layers: Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1
8/0 with pins on 8/2, pSD 14/0, NWell 31/0, prBoundary 189/4) and compared with tech/row.toml, or,
for device sizes, with the hand schematic; any difference is a finding. A layout or schematic that
cannot be read, or lacks what a fact needs, fails.
"""
from __future__ import annotations

import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from kuriv import template

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}
TOL_UM = 0.001        # numbers are on the 5 nm grid; anything 5 nm off is a finding
SUPPLIES = ("VDD", "VSS")


class LayoutError(RuntimeError):
    """The layout can't be read or lacks what a fact needs."""


class SchematicError(ValueError):
    """The hand schematic can't be read, or a line of it can't be sized."""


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


def _open(gds: Path, cell_name: str | None) -> tuple[kdb.Layout, kdb.Cell]:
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
    return layout, cell


def _device_rows(layout: kdb.Layout, cell: kdb.Cell, row: template.Row) -> kdb.Region:
    """Activ of the device rows: everything between the two tap strips."""
    dbu, bb = layout.dbu, cell.bbox()
    y_lo = int(round(row.tap_activ_height_um / 2 / dbu))
    y_hi = int(round((row.height_um - row.tap_activ_height_um / 2) / dbu))
    return _region(layout, cell, "Activ") & kdb.Region(kdb.Box(bb.left, y_lo, bb.right, y_hi))


def _side(y_um: float, row: template.Row) -> str:
    return "PMOS" if y_um > row.nwell_y_lo_um else "NMOS"


def read(gds: Path | str, row: template.Row | None = None, cell_name: str | None = None) -> Facts:
    gds = Path(gds)
    row = row or template.load()
    layout, cell = _open(gds, cell_name)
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

    # Columns: gates and diffusion contacts of the device rows centred on x = pitch * (i + 1)
    pitch = row.pin_track_x_pitch_um
    last_column = round(w_um / pitch) - 1
    rows_activ = _device_rows(layout, cell, row)
    gates = (_region(layout, cell, "GatPoly") & rows_activ).merged()
    cuts = _region(layout, cell, "Cont").overlapping(rows_activ)
    for what, shapes in (("gate", gates), ("contact", cuts)):
        columns = {(_side(_um(b.center().y, dbu), row), (b.left + b.right) / 2 * dbu)
                   for b in (p.bbox() for p in shapes.each())}
        for side, cx in sorted(columns, key=lambda c: (c[1], c[0])):
            k = cx / pitch
            if abs(k - round(k)) * pitch > TOL_UM or not 1 <= round(k) <= last_column:
                findings.append(f"{side} {what} column at x {cx:.3f} is off the column grid "
                                f"{pitch} * (i + 1), i = 0 .. {last_column - 1}")
        measured[f"{what} columns"] = len(columns)

    # pins on the tracks, as wide as the template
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
        width = _um(b.width(), dbu)
        measured[f"pin {name} width"] = width
        if width < row.pin_width_um - TOL_UM:
            findings.append(f"pin {name}: {width:.3f} um wide, narrower than {row.pin_width_um}")
        y1, y2 = _um(b.bottom, dbu), _um(b.top, dbu)
        tracks = [y for y in row.usable_tracks() if y1 - TOL_UM <= y <= y2 + TOL_UM]
        measured[f"pin {name} tracks"] = len(tracks)
        if len(tracks) < row.pin_min_tracks:
            findings.append(f"pin {name}: spans {len(tracks)} tracks where a Via1 can land "
                            f"(y {y1:.3f}..{y2:.3f}), fewer than {row.pin_min_tracks}")
        half = template.VIA1_PAD_ALONG_UM / 2
        whole = [y for y in tracks if y1 - TOL_UM <= y - half and y + half <= y2 + TOL_UM]
        measured[f"pin {name} whole vias"] = len(whole)
        if len(whole) < row.pin_min_whole_vias:
            findings.append(f"pin {name}: holds a Via1 pad whole on {len(whole)} tracks "
                            f"(y {y1:.3f}..{y2:.3f}), fewer than {row.pin_min_whole_vias}")
    return Facts(cell.name, findings, measured)


# device sizes
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
# instance parameters of the kit's sg13_lv_nmos and sg13_lv_pmos; only w, l, ng and m set drawn sizes
MODEL_PARAMETERS = {"w", "l", "ng", "m", "mm_ok", "as", "ad", "pd", "ps", "trise", "z1", "z2", "wmin",
                    "rfmode", "pre_layout"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


@dataclass(frozen=True)
class Device:
    kind: str       # nmos, pmos
    w_nm: int       # along the poly line
    l_nm: int       # across it
    where: str      # schematic instance, or the gate's place in the layout

    @property
    def size(self) -> tuple[str, int, int]:
        return self.kind, self.w_nm, self.l_nm


def _spice_value(text: str) -> float:
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def _whole(value: float, what: str) -> int:
    n = round(value)
    if abs(value - n) > 1e-6 or n < 1:
        raise ValueError(f"{what} {value:g}")
    return n


def schematic_devices(spice: Path | str, cell: str) -> list[Device]:
    """Devices of one .subckt of a hand schematic, one per drawn gate (m copies of ng fingers)."""
    spice = Path(spice)
    try:
        text = spice.read_text()
    except OSError as err:
        raise SchematicError(f"{spice}: cannot read it: {err.strerror}") from err

    # continuation lines join the line above
    lines: list[tuple[int, str]] = []
    for n, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((n, line))

    devices: list[Device] = []
    inside = False
    for n, line in lines:
        words = re.sub(r"\s*=\s*", "=", line.strip()).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if not inside:
            inside = head == ".subckt" and len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            break
        where = f"{spice}:{n}"
        if head[0] not in "xm" or len(words) < 6 or any("=" in w for w in words[:6]):
            raise SchematicError(f"{where}: not a device line: {line.strip()}")
        name, model = words[0], words[5].lower()
        if model not in MODELS:
            raise SchematicError(f"{where}: {name} is a {words[5]}, not one of {', '.join(MODELS)}")
        params = {}
        for word in words[6:]:
            key, eq, value = word.partition("=")
            if not eq or key.lower() not in MODEL_PARAMETERS:
                raise SchematicError(f"{where}: {name}: cannot read {word!r}")
            try:
                params[key.lower()] = _spice_value(value)
            except ValueError:
                raise SchematicError(f"{where}: {name}: cannot read {word!r}") from None
        if "w" not in params or "l" not in params:
            raise SchematicError(f"{where}: {name} has no {'w' if 'w' not in params else 'l'}")
        try:
            ng, m = _whole(params.get("ng", 1), "ng"), _whole(params.get("m", 1), "m")
            w_nm = _whole(params["w"] * 1e9 / ng, "finger width (nm)")
            l_nm = _whole(params["l"] * 1e9, "length (nm)")
        except ValueError as err:
            raise SchematicError(f"{where}: {name}: {err} is not a whole number") from None
        devices += [Device(MODELS[model], w_nm, l_nm, name)] * (ng * m)
    else:
        raise SchematicError(f"{spice}: no .subckt {cell} ... .ends")
    if not devices:
        raise SchematicError(f"{spice}: .subckt {cell} has no devices")
    return devices


def drawn_devices(gds: Path | str, row: template.Row | None = None,
                  cell_name: str | None = None) -> list[Device]:
    """One device per gate (GatPoly over Activ of the device rows); PMOS inside NWell."""
    gds = Path(gds)
    row = row or template.load()
    layout, cell = _open(gds, cell_name)
    dbu = layout.dbu
    gates = (_region(layout, cell, "GatPoly") & _device_rows(layout, cell, row)).merged()
    if gates.is_empty():
        raise LayoutError(f"{gds}: no gates (GatPoly over Activ in the device rows)")
    nwell = _region(layout, cell, "NWell")
    nm = lambda v: int(round(v * dbu * 1000))
    devices = []
    for gate in sorted(gates.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        b = gate.bbox()
        where = f"gate at x {(b.left + b.right) / 2 * dbu:.3f}, y {(b.bottom + b.top) / 2 * dbu:.3f}"
        if not gate.is_box():
            raise LayoutError(f"{gds}: {where} is not a rectangle; its W and L can't be read")
        inside = kdb.Region(gate) & nwell
        if inside.is_empty():
            kind = "nmos"
        elif inside.area() == gate.area():
            kind = "pmos"
        else:
            raise LayoutError(f"{gds}: {where} lies partly in NWell")
        devices.append(Device(kind, nm(b.height()), nm(b.width()), where))
    return devices


def compare_devices(drawn: list[Device], wanted: list[Device]) -> list[str]:
    """One finding for each size (kind, W, L) drawn a different number of times than the schematic has it."""
    have, want = Counter(d.size for d in drawn), Counter(d.size for d in wanted)
    findings = []
    for size in sorted(set(have) | set(want)):
        if have[size] == want[size]:
            continue
        kind, w_nm, l_nm = size
        names = sorted({d.where for d in wanted if d.size == size})
        places = [d.where for d in drawn if d.size == size]
        findings.append(f"{kind} W {w_nm / 1000:.3f} um L {l_nm / 1000:.3f} um: {have[size]} drawn, "
                        f"{want[size]} in the schematic"
                        + (f" ({', '.join(names)})" if names else "")
                        + (f"; drawn as {'; '.join(places)}" if places else ""))
    return findings


def check_devices(gds: Path | str, spice: Path | str, cell: str,
                  row: template.Row | None = None) -> list[str]:
    return compare_devices(drawn_devices(gds, row, cell), schematic_devices(spice, cell))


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
