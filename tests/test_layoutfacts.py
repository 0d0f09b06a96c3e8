import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from kuriv import ROOT, cells, layoutfacts, template

CASES = tomllib.loads((ROOT / "tests" / "cases" / "layoutfacts.toml").read_text())["case"]
LAYER = {"boundary": (189, 4), "Metal1": (8, 0), "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
         "NWell": (31, 0), "pSD": (14, 0)}


def frame_shapes(row):
    """A clean 1.92 um row frame with one pin and an inverter's two devices on columns 0 to 2,
    drawn from the template's numbers (um)."""
    w, h = 4 * row.site_width_um, row.height_um
    rw, th, c = row.rail_width_um / 2, row.tap_activ_height_um / 2, row.tap_cut_um / 2
    o, no = row.psd_overhang_um, row.nwell_overhang_um
    s = {
        "boundary": ("boundary", 0, 0, w, h),
        "vss_rail": ("Metal1", 0, -rw, w, rw),
        "vdd_rail": ("Metal1", 0, h - rw, w, h + rw),
        "vss_tap": ("Activ", 0, -th, w, th),
        "vdd_tap": ("Activ", 0, h - th, w, h + th),
        "nwell": ("NWell", -no, row.nwell_y_lo_um, w + no, row.nwell_y_hi_um),
        "psd_lo": ("pSD", -o, *row.psd_band_lo_um[:1], w + o, row.psd_band_lo_um[1]),
        "psd_hi": ("pSD", -o, *row.psd_band_hi_um[:1], w + o, row.psd_band_hi_um[1]),
        # a pin at x = 1 pitch that holds a Via1_YY pad exactly on two tracks
        "pin_A": ("Metal1", row.pin_track_x_pitch_um - row.pin_width_um / 2, 2 * row.track_y_pitch_um - 0.145,
                  row.pin_track_x_pitch_um + row.pin_width_um / 2, 3 * row.track_y_pitch_um + 0.145),
    }
    for k in range(4):
        x = row.tap_cut_x0_um + k * row.tap_cut_pitch_um
        s[f"vss_cut{k}"] = ("Cont", x - c, -c, x + c, c)
        s[f"vdd_cut{k}"] = ("Cont", x - c, h - c, x + c, h + c)

    # devices: contact columns at x 0.48 and 1.44, one gate line at x 0.96 over both rows
    s["n_activ"] = ("Activ", 0.33, 0.48, 1.59, 0.90)
    s["p_activ"] = ("Activ", 0.33, 2.66, 1.59, 3.30)
    s["gate"] = ("GatPoly", 0.895, 0.30, 1.025, 3.48)
    for k, x in enumerate((0.48, 1.44)):
        s[f"n_cont{k}"] = ("Cont", x - 0.08, 0.61, x + 0.08, 0.77)
        s[f"p_cont{k}"] = ("Cont", x - 0.08, 2.90, x + 0.08, 3.06)
    return s


def write_frame(path: Path, shapes: dict, labels: dict | None = None) -> Path:
    """Shapes named pin_NAME go on Metal1 and its pin layer; NAME's label sits at the shape's centre
    unless labels gives its place."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("frame")
    labels = dict(labels or {})
    for name, (layer, x1, y1, x2, y2) in shapes.items():
        box = kdb.DBox(x1, y1, x2, y2)
        top.shapes(ly.layer(*LAYER[layer])).insert(box)
        if name.startswith("pin_"):
            top.shapes(ly.layer(8, 2)).insert(box)
            pin = name[4:].split(".")[0]
            labels.setdefault(pin, (box.center().x, box.center().y))
    for pin, (x, y) in labels.items():
        top.shapes(ly.layer(8, 25)).insert(kdb.DText(pin, x, y))
    ly.write(str(path))
    return path


def apply(shape, op, d):
    layer, x1, y1, x2, y2 = shape
    moves = {"top": (0, 0, 0, d), "bottom": (0, d, 0, 0), "left": (d, 0, 0, 0), "right": (0, 0, d, 0),
             "move_x": (d, 0, d, 0), "move_y": (0, d, 0, d)}
    dx1, dy1, dx2, dy2 = moves[op]
    return (layer, x1 + dx1, y1 + dy1, x2 + dx2, y2 + dy2)


@pytest.fixture(scope="module")
def row():
    return template.load()


def test_clean_frame_passes(tmp_path, row):
    facts = layoutfacts.read(write_frame(tmp_path / "f.gds", frame_shapes(row)), row)
    assert facts.findings == []


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_frame_past_limit_fails(tmp_path, row, case):
    shapes = frame_shapes(row)
    if case["op"] == "delete":
        del shapes[case["shape"]]
    else:
        shapes[case["shape"]] = apply(shapes[case["shape"]], case["op"], case["delta_um"])
    facts = layoutfacts.read(write_frame(tmp_path / "f.gds", shapes), row)
    assert any(case["expect"] in f for f in facts.findings), facts.findings


@pytest.mark.parametrize("cell", list(cells.CELLS))
def test_built_cell_keeps_template(cell, row):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    facts = layoutfacts.read(gds, row, cell)      # a missing GDS raises, and fails the test
    assert facts.findings == [], facts.findings
    want = {p for p in cells.get(cell).PORTS if p not in ("VDD", "VSS")}
    assert {k.split()[1] for k in facts.measured if k.startswith("pin ")} == want


def test_clean_frame_counts_its_columns(tmp_path, row):
    facts = layoutfacts.read(write_frame(tmp_path / "f.gds", frame_shapes(row)), row)
    assert facts.measured["gate columns"] == 2 and facts.measured["contact columns"] == 4


def test_long_gate_centred_on_its_column_passes(tmp_path, row):
    """A long-channel gate (L 0.35 um) whose edges are both 110 nm out is still on its column."""
    shapes = frame_shapes(row)
    shapes["gate"] = apply(apply(shapes["gate"], "left", -0.11), "right", 0.11)
    facts = layoutfacts.read(write_frame(tmp_path / "f.gds", shapes), row)
    assert facts.findings == []


@pytest.mark.parametrize("x_um, column", [(0.0, "first"), (1.92, "last")])
def test_contact_column_past_the_row_fails(tmp_path, row, x_um, column):
    """On the 0.48 um pitch, but one column before the first or after the last."""
    shapes = frame_shapes(row)
    shapes["edge_activ"] = ("Activ", x_um - 0.15, 0.48, x_um + 0.15, 0.90)
    shapes["edge_cut"] = ("Cont", x_um - 0.08, 0.61, x_um + 0.08, 0.77)
    facts = layoutfacts.read(write_frame(tmp_path / "f.gds", shapes), row)
    assert [f for f in facts.findings if "column" in f] == [
        f"NMOS contact column at x {x_um:.3f} is off the column grid 0.48 * (i + 1), i = 0 .. 2"]


def test_tap_cuts_are_not_contact_columns(tmp_path, row):
    """Tap cuts sit on x = 0.24 + 0.48 k, between columns; they belong to the tap strips."""
    facts = layoutfacts.read(write_frame(tmp_path / "f.gds", frame_shapes(row)), row)
    assert facts.measured["VSS tap strip cuts"] == 4 and facts.measured["contact columns"] == 4


def test_missing_gds_fails(tmp_path, row):
    with pytest.raises(layoutfacts.LayoutError, match="no such GDS"):
        layoutfacts.read(tmp_path / "absent.gds", row)


def test_garbled_gds_fails(tmp_path, row):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a stream file at all")
    with pytest.raises(layoutfacts.LayoutError):
        layoutfacts.read(bad, row)


def test_command_line_fails_on_a_bad_cell(tmp_path, row, capsys):
    shapes = frame_shapes(row)
    shapes["nwell"] = apply(shapes["nwell"], "top", 0.005)
    path = write_frame(tmp_path / "f.gds", shapes)
    assert layoutfacts.main([str(path)]) == 1
    assert "NWell top" in capsys.readouterr().out
    assert layoutfacts.main([str(tmp_path / "absent.gds")]) == 1


@pytest.mark.parametrize("order", ["short_first", "tall_first"])
def test_pin_with_two_shapes_is_judged_by_its_tallest(tmp_path, row, order):
    """A pin made of a one-track shape and a two-track shape spans two tracks, in either order."""
    shapes = frame_shapes(row)
    tall = shapes.pop("pin_A")
    layer, x1, y1, x2, y2 = tall
    short = (layer, x1, y1 - 0.08, x2, y1 + 0.10)     # covers the track at y1 only
    first, second = (short, tall) if order == "short_first" else (tall, short)
    shapes.update({"pin_A.1": first, "pin_A.2": second})
    path = write_frame(tmp_path / "two.gds", shapes, labels={"A": (x1 + 0.08, y1 + 0.05)})  # in both
    facts = layoutfacts.read(path, row)
    assert facts.findings == [] and facts.measured["pin A tracks"] == 2


def test_pin_that_holds_no_via_pad_whole_fails(tmp_path, row):
    """Over both tracks, 5 nm short of the pad at each end."""
    shapes = frame_shapes(row)
    shapes["pin_A"] = apply(apply(shapes["pin_A"], "bottom", 0.005), "top", -0.005)
    facts = layoutfacts.read(write_frame(tmp_path / "f.gds", shapes), row)
    assert facts.measured["pin A tracks"] == 2 and facts.measured["pin A whole vias"] == 0
    assert [f for f in facts.findings if "whole" in f] == [
        "pin A: holds a Via1 pad whole on 0 tracks (y 0.700..1.400), fewer than 1"]
