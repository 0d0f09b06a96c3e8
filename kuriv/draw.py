"""Drawing primitives for kuriv row cells, emitted as Magic Tcl.

A row cell is a line of columns on the 0.48 um pin grid (x = 0.48 * (i + 1)): contact columns,
gate columns and gaps (a diffusion break). Between the device rows lie the levels of poly contacts
and horizontal routes (lo, mid, hi; t0 and t4 too in a five-track cell). Cells route on Metal1 and
GatPoly only. Numbers are um; rule names are the kit's.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from kuriv.template import CUT_ENC_ACTIV_UM, CUT_SPACE_UM, M1_END_UM, M1_W_UM, Row

GRID_UM = 0.005

# device rows, between the tap strips
N_LO_UM = 0.48           # NMOS diffusion bottom (pSD.j + pSD.c1: nFET 0.33 from the tap Activ)
N_HI_MAX_UM = 1.14       # Cnt.e: lo poly-contact cut 0.14 above
P_HI_UM = 3.30           # PMOS diffusion top (pSD.i + pSD.d1: pFET 0.33 from the tap Activ)
P_LO_MIN_UM = 2.40       # Cnt.e: hi poly-contact cut 0.14 below
GATE_L_UM = 0.13         # Gat.a
GATE_L_MAX_UM = 0.50     # Cnt.f 0.11 to the next contact column at the 0.48 um pitch
ENDCAP_UM = 0.18         # Gat.c
CUT_UM = 0.16            # Cnt.a
CUT_ENC_POLY_UM = 0.07   # Cnt.d
DIFF_END_UM = CUT_UM / 2 + CUT_ENC_ACTIV_UM   # diffusion past a contact column's centre
CONTACT_ACTIV_MIN_UM = 0.30   # Cnt.a and Cnt.c

LEVEL_Y_UM = {"lo": 1.36, "mid": 1.77, "hi": 2.18}   # cut centres of poly contacts
# five tracks for a cell that needs Metal1 over the device rows too (t0 and t4 carry Metal1 only):
# the lo and hi pads keep M1.b to t0 and t4, and Gat.b to a poly channel at mid
FIVE_TRACK_Y_UM = {"t0": 1.08, "lo": 1.47, "mid": 1.87, "hi": 2.27, "t4": 2.66}
CHANNEL_POLY_W_UM = 0.14                          # poly channel: Gat.b 0.18 to lo and hi pads

# pin strips of gate columns: lo pins hold a Via1_YY pad whole on the tracks at 0.84 and 1.26,
# hi pins on 2.52 and 2.94
PIN_LO_BOTTOM_UM = 0.695
PIN_HI_TOP_UM = 3.085


def snap(v: float) -> float:
    return round(round(v / GRID_UM) * GRID_UM, 3)


@dataclass
class Shape:
    layer: str          # Magic type: ndiff pdiff poly ndc pdc pc psd psc nsd nsc nwell m1
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        self.x1, self.x2 = sorted((snap(self.x1), snap(self.x2)))
        self.y1, self.y2 = sorted((snap(self.y1), snap(self.y2)))


@dataclass
class Pin:
    name: str
    shape: Shape
    direction: str      # input, output, inout
    use: str            # signal, power, ground


@dataclass
class Canvas:
    name: str
    width_um: float
    row: Row
    shapes: list[Shape] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)

    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> Shape:
        s = Shape(layer, x1, y1, x2, y2)
        self.shapes.append(s)
        return s

    def cut(self, layer: str, xc: float, yc: float) -> None:
        h = CUT_UM / 2
        self.rect(layer, xc - h, yc - h, xc + h, yc + h)

    def pin(self, name: str, layer: str, x1, y1, x2, y2, direction: str, use: str = "signal"):
        self.pins.append(Pin(name, Shape(layer, x1, y1, x2, y2), direction, use))


# the row frame

def draw_frame(c: Canvas) -> None:
    """Rails, tap strips with single cuts on the kit's grid, NWell; pSD comes as mask hints."""
    r, w, h = c.row, c.width_um, c.row.height_um
    half_rail, half_tap = r.rail_width_um / 2, r.tap_activ_height_um / 2
    c.rect("psd", 0, -half_tap, w, half_tap)
    c.rect("nsd", 0, h - half_tap, w, h + half_tap)
    x = r.tap_cut_x0_um
    while x + r.tap_cut_um / 2 <= w + 1e-9:
        c.cut("psc", x, 0.0)
        c.cut("nsc", x, h)
        x += r.tap_cut_pitch_um
    c.rect("m1", 0, -half_rail, w, half_rail)
    c.rect("m1", 0, h - half_rail, w, h + half_rail)
    c.rect("nwell", -r.nwell_overhang_um, r.nwell_y_lo_um, w + r.nwell_overhang_um, r.nwell_y_hi_um)
    c.pin("VSS", "m1", 0, -half_rail, w, half_rail, "inout", "ground")
    c.pin("VDD", "m1", 0, h - half_rail, w, h + half_rail, "inout", "power")


def psd_hints(c: Canvas) -> list[tuple[float, float, float, float]]:
    r, o = c.row, c.row.psd_overhang_um
    return [(-o, r.psd_band_lo_um[0], c.width_um + o, r.psd_band_lo_um[1]),
            (-o, r.psd_band_hi_um[0], c.width_um + o, r.psd_band_hi_um[1])]


# columns

@dataclass
class Col:
    """One column. kind 'c': contacts n/p (net, '~' for uncontacted diffusion, None for none).
    kind 'g': gate n/p (net or None) with widths wn/wp and lengths ln/lp; split draws the NMOS and PMOS
    gates of one net as two poly pieces, so that a poly channel at mid passes between them; a lone N
    or P piece ends at the poly contact level n_pc or p_pc (lo and hi unless given).
    kind 'gap': nothing."""
    kind: str
    n: str | None = None
    p: str | None = None
    wn: float = 0.0
    wp: float = 0.0
    ln: float = GATE_L_UM
    lp: float = GATE_L_UM
    split: bool = False
    n_pc: str = "lo"
    p_pc: str = "hi"


def C(n=None, p=None) -> Col:
    return Col("c", n, p)


def G(n=None, p=None, wn=0.0, wp=0.0, ln=GATE_L_UM, lp=GATE_L_UM, split=False,
      n_pc="lo", p_pc="hi") -> Col:
    for length in (ln, lp):
        if not GATE_L_UM - 1e-9 <= length <= GATE_L_MAX_UM + 1e-9:
            raise ValueError(f"gate length {length} um outside {GATE_L_UM} to {GATE_L_MAX_UM} um")
    return Col("g", n, p, wn, wp, ln, lp, split, n_pc, p_pc)


GAP = Col("gap")


@dataclass
class RowCell:
    """A Canvas with its columns; helpers place routes by column index and level."""
    canvas: Canvas
    cols: list[Col]
    n_cuts: dict[int, list[float]] = field(default_factory=dict)   # column -> cut centres (NMOS row)
    p_cuts: dict[int, list[float]] = field(default_factory=dict)
    levels: dict[str, float] = field(default_factory=lambda: dict(LEVEL_Y_UM))
    outer_cuts: bool = False

    def x(self, i: int) -> float:
        return snap(0.48 * (i + 1))

    # metal1
    def m1_v(self, i: int, y1: float, y2: float, w: float = M1_W_UM) -> None:
        x = self.x(i)
        self.canvas.rect("m1", x - w / 2, y1, x + w / 2, y2)

    def m1_h(self, i1: int, i2: int, y: float, w: float = M1_W_UM) -> None:
        a, b = sorted((self.x(i1), self.x(i2)))
        self.canvas.rect("m1", a - M1_W_UM / 2, y - w / 2, b + M1_W_UM / 2, y + w / 2)

    def channel(self, i1: int, i2: int, level: str = "mid") -> None:
        """Metal1 channel at a level between two columns."""
        self.m1_h(i1, i2, self.levels[level])

    def n_up(self, i: int, level: str = "mid") -> None:
        """Drain strip of an NMOS contact up to a level."""
        self.m1_v(i, self.n_cuts[i][0] - CUT_UM / 2 - M1_END_UM, self.levels[level] + M1_W_UM / 2)

    def p_down(self, i: int, level: str = "mid") -> None:
        self.m1_v(i, self.levels[level] - M1_W_UM / 2, self.p_cuts[i][-1] + CUT_UM / 2 + M1_END_UM)

    def link(self, i: int, lo: str = "lo", hi: str = "hi") -> None:
        """Metal1 from the pad at one level up to the pad at another in column i."""
        h = CUT_UM / 2 + M1_END_UM
        self.m1_v(i, self.levels[lo] - h, self.levels[hi] + h)

    def join(self, i: int) -> None:
        """NMOS and PMOS contacts of one column joined through the middle band."""
        self.m1_v(i, self.n_cuts[i][0] - CUT_UM / 2 - M1_END_UM,
                  self.p_cuts[i][-1] + CUT_UM / 2 + M1_END_UM)

    # poly
    def pc(self, i: int, level: str, flat: bool = False) -> None:
        """A poly contact on column i at a level, with its poly and Metal1 pads; a flat Metal1 pad
        lies along a horizontal track, no taller than the track."""
        x, y = self.x(i), self.levels[level]
        e = CUT_UM / 2 + CUT_ENC_POLY_UM
        self.canvas.rect("poly", x - e, y - e, x + e, y + e)
        self.canvas.cut("pc", x, y)
        if flat:
            h = CUT_UM / 2 + M1_END_UM
            self.canvas.rect("m1", x - h, y - M1_W_UM / 2, x + h, y + M1_W_UM / 2)
        else:
            self.m1_v(i, y - CUT_UM / 2 - M1_END_UM, y + CUT_UM / 2 + M1_END_UM)

    def poly_v(self, i: int, lo: str, hi: str) -> None:
        """Poly from the pad at one level to the pad at another in column i."""
        x, hw = self.x(i), CHANNEL_POLY_W_UM / 2 + 0.01
        self.canvas.rect("poly", x - hw, self.levels[lo], x + hw, self.levels[hi])

    def riser(self, i: int, lo: str, hi: str) -> None:
        """Flat poly contacts at two levels of column i, joined by poly, so that Metal1 tracks
        between them cross."""
        self.pc(i, lo, flat=True)
        self.pc(i, hi, flat=True)
        self.poly_v(i, lo, hi)

    def poly_join(self, i: int) -> None:
        """NMOS and PMOS contacts of one column joined through poly (lo and hi poly contacts), so that
        Metal1 can cross the middle band at mid."""
        self.pc(i, "lo")
        self.pc(i, "hi")
        self.poly_v(i, "lo", "hi")
        self.m1_v(i, self.n_cuts[i][0] - CUT_UM / 2 - M1_END_UM, self.levels["lo"])
        self.m1_v(i, self.levels["hi"], self.p_cuts[i][-1] + CUT_UM / 2 + M1_END_UM)

    def poly_channel(self, i1: int, i2: int, level: str = "mid") -> None:
        a, b = sorted((self.x(i1), self.x(i2)))
        y, hw = self.levels[level], CHANNEL_POLY_W_UM / 2
        self.canvas.rect("poly", a, y - hw, b, y + hw)

    # pins
    def pin_strip(self, name: str, i: int, y1: float, y2: float, direction: str) -> None:
        x, w = self.x(i), self.canvas.row.pin_width_um
        self.m1_v(i, y1, y2, w)
        self.canvas.pin(name, "m1", x - w / 2, y1, x + w / 2, y2, direction)

    def gate_pin(self, name: str, i: int, level: str) -> None:
        """An input pin on gate column i: poly contact at lo (strip over the NMOS row,
        tracks 0.84 and 1.26) or hi (strip over the PMOS row, tracks 2.52 and 2.94)."""
        self.pc(i, level)
        if level == "lo":
            self.pin_strip(name, i, PIN_LO_BOTTOM_UM, self.levels["lo"] + CUT_UM / 2 + M1_END_UM, "input")
        elif level == "hi":
            self.pin_strip(name, i, self.levels["hi"] - CUT_UM / 2 - M1_END_UM, PIN_HI_TOP_UM, "input")
        else:
            raise ValueError(f"gate pin {name}: level must be lo or hi, not {level}")

    def n_out_pin(self, name: str, i: int) -> None:
        """An output pin on the NMOS drain strip of a poly-joined column (tracks 0.84 and 1.26)."""
        y1 = min(self.n_cuts[i][0] - CUT_UM / 2 - M1_END_UM, PIN_LO_BOTTOM_UM)
        self.pin_strip(name, i, y1, self.levels["lo"] + CUT_UM / 2 + M1_END_UM, "output")

    def out_pin(self, name: str, i: int) -> None:
        """An output pin on the joined drain strip of contact column i (tracks 1.26 and 1.68 at least)."""
        y1 = min(self.n_cuts[i][0] - CUT_UM / 2 - M1_END_UM, 1.18)
        y2 = max(self.p_cuts[i][-1] + CUT_UM / 2 + M1_END_UM, 1.76) if i in self.p_cuts else 1.85
        self.pin_strip(name, i, y1, y2, "output")


def _cut_centres(lo: float, hi: float) -> list[float]:
    """Cut centres that fit in a diffusion span [lo, hi] with Cnt.c enclosure, centred."""
    span = hi - lo - 2 * CUT_ENC_ACTIV_UM
    n = max(1, int((span + CUT_SPACE_UM + 1e-9) // (CUT_UM + CUT_SPACE_UM)))
    if span < CUT_UM - 1e-9:
        raise ValueError(f"diffusion {hi - lo:.3f} um too narrow for a contact")
    used = n * CUT_UM + (n - 1) * CUT_SPACE_UM
    first = lo + CUT_ENC_ACTIV_UM + (span - used) / 2 + CUT_UM / 2
    return [snap(first + k * (CUT_UM + CUT_SPACE_UM)) for k in range(n)]


def _runs(cols: list[Col], side: str) -> list[tuple[int, int]]:
    """Maximal runs of columns that have diffusion on one side ('n' or 'p')."""
    runs, start = [], None
    for i, col in enumerate(cols + [GAP]):
        has = col.kind != "gap" and getattr(col, side) is not None
        if has and start is None:
            start = i
        if not has and start is not None:
            runs.append((start, i - 1))
            start = None
    return runs


def build_row_cell(name: str, cols: list[Col], row: Row, levels: dict | None = None,
                   outer_cuts: bool = False) -> RowCell:
    """outer_cuts: one contact cut per diffusion contact, at the row's outer edge, so that Metal1
    tracks pass over the device rows' inner edges."""
    width = snap(0.48 * (len(cols) + 1))
    canvas = Canvas(name, width, row)
    draw_frame(canvas)
    rc = RowCell(canvas, cols, levels=dict(levels or LEVEL_Y_UM), outer_cuts=outer_cuts)
    for side in ("n", "p"):
        for a, b in _runs(cols, side):
            if cols[a].kind != "c" or cols[b].kind != "c":
                raise ValueError(f"{name}: {side} diffusion run {a}..{b} must start and end at contacts")
            for i in range(a, b):
                if cols[i].kind == "c" and cols[i + 1].kind == "c":
                    raise ValueError(f"{name}: {side} diffusion of columns {i} and {i + 1} would join "
                                     f"{getattr(cols[i], side)} and {getattr(cols[i + 1], side)}")
            _draw_run(rc, side, a, b)
    for i, col in enumerate(cols):
        if col.kind == "g":
            _draw_gate(rc, i, col)
    return rc


def _width(col: Col, side: str) -> float:
    return col.wn if side == "n" else col.wp


def _gate_reach(col: Col, side: str) -> float:
    length = col.ln if side == "n" else col.lp
    return max(0.24, length / 2 + CUT_ENC_ACTIV_UM)


def _draw_run(rc: RowCell, side: str, a: int, b: int) -> None:
    cols, layer = rc.cols, ("ndiff" if side == "n" else "pdiff")
    for i in range(a, b + 1):
        col = cols[i]
        if col.kind == "g":
            w = _width(col, side)
            if w <= 0:
                raise ValueError(f"{rc.canvas.name}: gate column {i} has no {side} width")
        else:
            neighbours = [cols[j] for j in (i - 1, i + 1) if a <= j <= b and cols[j].kind == "g"]
            w = max([_width(g, side) for g in neighbours] + [CONTACT_ACTIV_MIN_UM])
        lo, hi = (N_LO_UM, N_LO_UM + w) if side == "n" else (P_HI_UM - w, P_HI_UM)
        if hi > N_HI_MAX_UM + 1e-9 and side == "n" or lo < P_LO_MIN_UM - 1e-9 and side == "p":
            raise ValueError(f"{rc.canvas.name}: column {i} {side} width {w} exceeds the row")
        x = rc.x(i)
        reach = _gate_reach(col, side) if col.kind == "g" else 0.24
        left = x - DIFF_END_UM if i == a else x - reach
        right = x + DIFF_END_UM if i == b else x + reach
        if col.kind != "g":
            # a long gate's own diffusion reaches into its contact neighbours, so that no width step
            # lies under its poly
            if i > a and cols[i - 1].kind == "g":
                left = x - 0.48 + _gate_reach(cols[i - 1], side)
            if i < b and cols[i + 1].kind == "g":
                right = x + 0.48 - _gate_reach(cols[i + 1], side)
        rc.canvas.rect(layer, left, lo, right, hi)
        net = getattr(col, side)
        if col.kind == "c" and net != "~":
            cut = "ndc" if side == "n" else "pdc"
            centres = _cut_centres(lo, hi)
            if rc.outer_cuts:
                edge = CUT_ENC_ACTIV_UM + CUT_UM / 2
                centres = [snap(lo + edge)] if side == "n" else [snap(hi - edge)]
            for y in centres:
                rc.canvas.cut(cut, x, y)
            (rc.n_cuts if side == "n" else rc.p_cuts)[i] = centres
            y1 = centres[0] - CUT_UM / 2 - M1_END_UM
            y2 = centres[-1] + CUT_UM / 2 + M1_END_UM
            if net == "VSS":
                y1 = 0.0
            if net == "VDD":
                y2 = rc.canvas.row.height_um
            rc.m1_v(i, y1, y2)


def _draw_gate(rc: RowCell, i: int, col: Col) -> None:
    x, hn, hp = rc.x(i), col.ln / 2, col.lp / 2
    bottom, top, mid = N_LO_UM - ENDCAP_UM, P_HI_UM + ENDCAP_UM, rc.levels["mid"]
    pad = CUT_UM / 2 + CUT_ENC_POLY_UM
    if col.n is not None and col.p is not None and col.n == col.p and not col.split:
        if hn == hp:
            rc.canvas.rect("poly", x - hn, bottom, x + hn, top)
        else:
            rc.canvas.rect("poly", x - hn, bottom, x + hn, mid)
            rc.canvas.rect("poly", x - hp, mid, x + hp, top)
        return
    if col.n is not None:   # N poly up to its pad (lo unless the column names another level)
        _gate_poly(rc, x, hn, bottom, rc.levels[col.n_pc] + pad, N_LO_UM + col.wn + ENDCAP_UM, None)
    if col.p is not None:
        _gate_poly(rc, x, hp, rc.levels[col.p_pc] - pad, top, None, P_HI_UM - col.wp - ENDCAP_UM)


def _gate_poly(rc, x, half, y1, y2, wide_top, wide_bottom) -> None:
    """A gate's poly; a long gate is full length only over its diffusion and endcap and narrows to
    Gat.a towards its poly contact, which keeps Gat.b to the neighbours' contact pads."""
    h = GATE_L_UM / 2
    if half <= h + 1e-9:
        rc.canvas.rect("poly", x - half, y1, x + half, y2)
    elif wide_top is not None:
        rc.canvas.rect("poly", x - half, y1, x + half, wide_top)
        rc.canvas.rect("poly", x - h, wide_top, x + h, y2)
    else:
        rc.canvas.rect("poly", x - h, y1, x + h, wide_bottom)
        rc.canvas.rect("poly", x - half, wide_bottom, x + half, y2)


# Magic Tcl

def _covered(r: Shape, shapes: list[Shape]) -> bool:
    """Whether the union of shapes covers r."""
    xs = sorted({r.x1, r.x2} | {v for s in shapes for v in (s.x1, s.x2) if r.x1 < v < r.x2})
    ys = sorted({r.y1, r.y2} | {v for s in shapes for v in (s.y1, s.y2) if r.y1 < v < r.y2})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            xm, ym = (xa + xb) / 2, (ya + yb) / 2
            if not any(s.x1 <= xm <= s.x2 and s.y1 <= ym <= s.y2 for s in shapes):
                return False
    return True


def _touch(a: Shape, b: Shape) -> bool:
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


def check_pins(c: Canvas) -> None:
    """Every pin label lies inside metal of its layer, and no piece of metal carries two pins' labels."""
    for p in c.pins:
        same = [s for s in c.shapes if s.layer == p.shape.layer]
        if not _covered(p.shape, same):
            raise ValueError(f"{c.name}: the label of pin {p.name} does not lie inside its {p.shape.layer}")
    for layer in {p.shape.layer for p in c.pins}:
        same = [s for s in c.shapes if s.layer == layer]
        group = list(range(len(same)))

        def root(i):
            while group[i] != i:
                group[i] = group[group[i]]
                i = group[i]
            return i

        for i, a in enumerate(same):
            for j in range(i):
                if _touch(a, same[j]):
                    group[root(i)] = root(j)
        owner: dict[int, str] = {}
        for p in c.pins:
            if p.shape.layer != layer:
                continue
            for k in {root(i) for i, s in enumerate(same) if _touch(s, p.shape)}:
                if owner.setdefault(k, p.name) != p.name:
                    raise ValueError(f"{c.name}: the label of pin {p.name} lies on the {layer} of pin "
                                     f"{owner[k]}")


def to_tcl(c: Canvas, generator: str, port_order: list[str]) -> str:
    """Magic Tcl that draws the cell; kuriv.magic adds the DRC, GDS and LEF steps.
    Ports are numbered in port_order, the order of the hand schematic's .subckt line."""
    names = [p.name for p in c.pins]
    if sorted(set(names)) != sorted(port_order) or len(port_order) != len(set(port_order)):
        raise ValueError(f"{c.name}: pins {sorted(set(names))} differ from ports {port_order}")
    check_pins(c)
    lines = [
        f"# Generated by {generator} (kuriv); do not edit: change the generator and run `make views`.",
        f"# cell {c.name}: {c.width_um:.2f} x {c.row.height_um:.2f} um",
        "drc off",
        "snap internal",
        f"load {c.name} -silent",
    ]
    order = ["nwell", "psd", "nsd", "ndiff", "pdiff", "poly", "psc", "nsc", "ndc", "pdc", "pc", "m1"]
    for layer in order:
        for s in c.shapes:
            if s.layer == layer:
                lines.append(f"box {s.x1:.3f}um {s.y1:.3f}um {s.x2:.3f}um {s.y2:.3f}um; paint {layer}")
    unknown = {s.layer for s in c.shapes} - set(order)
    if unknown:
        raise ValueError(f"{c.name}: unknown layers {sorted(unknown)}")
    for p in c.pins:
        k = port_order.index(p.name) + 1
        s = p.shape
        lines.append(f"box {s.x1:.3f}um {s.y1:.3f}um {s.x2:.3f}um {s.y2:.3f}um")
        lines.append(f"label {p.name} c {s.layer}")
        lines.append(f"port make {k}")
        lines.append(f"port class {p.direction}")
        lines.append(f"port use {p.use}")
    hints = " ".join(f"{v:.3f}" for rect in psd_hints(c) for v in rect)
    lines += [
        f"box 0um 0um {c.width_um:.3f}um {c.row.height_um:.3f}um",
        "property FIXED_BBOX [box values]",
        f'property MASKHINTS_PSD "{hints}"',
        "property LEFclass CORE",
        "property LEFsite CoreSite",
        'property LEFsymmetry "X Y"',
    ]
    return "\n".join(lines) + "\n"
