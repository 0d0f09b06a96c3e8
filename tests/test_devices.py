"""Every drawn device's W and L are the hand schematic's, exactly on the 5 nm grid."""
import tomllib

import klayout.db as kdb
import pytest

from kuriv import ROOT, cells, layoutfacts, template
from kuriv.draw import ENDCAP_UM, N_LO_UM, P_HI_UM

CASES = tomllib.loads((ROOT / "tests" / "cases" / "devices.toml").read_text())
SCHEMATIC = CASES["schematic"]
GATES = {g["name"]: g for g in CASES["gate"]}


@pytest.fixture(scope="module")
def row():
    return template.load()


def write_gates(path, gates, row, extra=()):
    """Each gate as its own Activ and a GatPoly line on x = 0.48 * (column + 1); NWell over the PMOS row.
    extra: (layer, x1, y1, x2, y2) boxes in um."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("dev")
    activ, poly, nwell = ly.layer(1, 0), ly.layer(5, 0), ly.layer(31, 0)
    width = 0.48 * 5
    top.shapes(ly.layer(189, 4)).insert(kdb.DBox(0, 0, width, row.height_um))
    top.shapes(nwell).insert(kdb.DBox(-0.24, row.nwell_y_lo_um, width + 0.24, row.nwell_y_hi_um))
    for g in gates:
        x = 0.48 * (g["column"] + 1) + g.get("dx_um", 0.0)
        y1, y2 = (N_LO_UM, N_LO_UM + g["w_um"]) if g["kind"] == "nmos" else (P_HI_UM - g["w_um"], P_HI_UM)
        top.shapes(activ).insert(kdb.DBox(x - 0.24, y1, x + 0.24, y2))
        top.shapes(poly).insert(kdb.DBox(x - g["l_um"] / 2, y1 - ENDCAP_UM, x + g["l_um"] / 2, y2 + ENDCAP_UM))
    for layer, *box in extra:
        top.shapes(ly.layer(*layoutfacts.LAYERS[layer])).insert(kdb.DBox(*box))
    ly.write(str(path))
    return path


def write_schematic(path, text=SCHEMATIC):
    path.write_text(text)
    return path


def changed(case):
    """The gate list with the case's change: w and l move the top or right edge."""
    gates = [dict(g) for g in GATES.values()]
    g = next(g for g in gates if g["name"] == case["gate"])
    op, d = case["op"], case["delta_um"]
    if op == "w":
        g["w_um"] += d      # the top edge of an NMOS gate, the bottom of a PMOS one
    elif op == "l":
        g["dx_um"], g["l_um"] = d / 2, g["l_um"] + d
    elif op == "kind":
        g["kind"], g["column"] = ("pmos" if g["kind"] == "nmos" else "nmos"), 3
    elif op == "delete":
        gates.remove(g)
    elif op == "copy":
        gates.append(dict(g, column=3))
    else:
        raise ValueError(f"unknown op {op}")
    return gates


def test_drawn_as_the_schematic_passes(tmp_path, row):
    """Exactly the schematic's sizes, a long-channel PMOS among them, with two devices on each column."""
    gds = write_gates(tmp_path / "d.gds", GATES.values(), row)
    spice = write_schematic(tmp_path / "d.spice")
    assert layoutfacts.check_devices(gds, spice, "dev", row) == []
    drawn = layoutfacts.drawn_devices(gds, row)
    assert sorted(d.size for d in drawn) == sorted(
        (g["kind"], round(g["w_um"] * 1000), round(g["l_um"] * 1000)) for g in GATES.values())


@pytest.mark.parametrize("case", CASES["case"], ids=[c["name"] for c in CASES["case"]])
def test_drawn_past_limit_fails(tmp_path, row, case):
    gds = write_gates(tmp_path / "d.gds", changed(case), row)
    findings = layoutfacts.check_devices(gds, write_schematic(tmp_path / "d.spice"), "dev", row)
    for want in case["expect"]:
        assert any(f.startswith(want) for f in findings), findings
    assert len(findings) == len(case["expect"]), findings


@pytest.mark.parametrize("cell", list(cells.CELLS))
def test_built_cell_devices_are_the_schematic(cell, row):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    spice = ROOT / "cells" / cell / f"{cell}.spice"
    assert layoutfacts.check_devices(gds, spice, cell, row) == []     # a missing file raises


@pytest.mark.parametrize("case", CASES["bad_line"], ids=[c["name"] for c in CASES["bad_line"]])
def test_unreadable_schematic_line_fails(tmp_path, case):
    good = next(ln for ln in SCHEMATIC.splitlines() if ln.startswith("XN1 "))
    spice = write_schematic(tmp_path / "d.spice", SCHEMATIC.replace(good, case["line"]))
    with pytest.raises(layoutfacts.SchematicError, match=case["expect"].replace("(", r"\(")):
        layoutfacts.schematic_devices(spice, "dev")


def test_schematic_without_devices_fails(tmp_path):
    text = "\n".join(ln for ln in SCHEMATIC.splitlines() if not ln.startswith(("X", "+")))
    with pytest.raises(layoutfacts.SchematicError, match="has no devices"):
        layoutfacts.schematic_devices(write_schematic(tmp_path / "d.spice", text), "dev")


@pytest.mark.parametrize("text", [SCHEMATIC.replace(".ends dev", ""),
                                  SCHEMATIC.replace(".subckt dev", ".subckt nodev")], ids=["no_ends", "no_subckt"])
def test_schematic_without_the_cell_fails(tmp_path, text):
    with pytest.raises(layoutfacts.SchematicError, match="no .subckt dev"):
        layoutfacts.schematic_devices(write_schematic(tmp_path / "d.spice", text), "dev")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(layoutfacts.SchematicError, match="cannot read"):
        layoutfacts.schematic_devices(tmp_path / "absent.spice", "dev")


def test_fingers_and_multipliers_are_gates(tmp_path):
    """ng fingers of w/ng each, m copies: one gate each."""
    text = SCHEMATIC.replace("w=0.42u l=0.13u ng=1 m=1", "w=0.84u l=0.13u ng=2 m=3")
    devices = layoutfacts.schematic_devices(write_schematic(tmp_path / "d.spice", text), "dev")
    assert [d.size for d in devices if d.where == "XN1"] == [("nmos", 420, 130)] * 6
    assert len(devices) == 9


def test_units_and_continuations_read_alike(tmp_path):
    devices = layoutfacts.schematic_devices(write_schematic(tmp_path / "d.spice"), "dev")
    assert [d.size for d in devices] == [("nmos", 420, 130), ("pmos", 640, 130), ("nmos", 660, 130),
                                         ("pmos", 300, 350)]


def test_gds_without_gates_fails(tmp_path, row):
    gds = write_gates(tmp_path / "d.gds", [], row, extra=[("Activ", 0.33, 0.48, 1.11, 0.90)])
    with pytest.raises(layoutfacts.LayoutError, match="no gates"):
        layoutfacts.drawn_devices(gds, row)


def test_gate_partly_in_nwell_fails(tmp_path, row):
    gds = write_gates(tmp_path / "d.gds", [], row, extra=[("Activ", 1.2, 1.60, 1.7, 1.90),
                                                          ("GatPoly", 1.375, 1.42, 1.505, 2.08)])
    with pytest.raises(layoutfacts.LayoutError, match="partly in NWell"):
        layoutfacts.drawn_devices(gds, row)


def test_stepped_gate_fails(tmp_path, row):
    """A diffusion jog under the poly leaves no single W."""
    gds = write_gates(tmp_path / "d.gds", [GATES["XN1"]], row, extra=[("Activ", 0.48, 0.48, 0.72, 0.95)])
    with pytest.raises(layoutfacts.LayoutError, match="not a rectangle"):
        layoutfacts.drawn_devices(gds, row)


def test_missing_gds_fails(tmp_path, row):
    with pytest.raises(layoutfacts.LayoutError, match="no such GDS"):
        layoutfacts.check_devices(tmp_path / "absent.gds", write_schematic(tmp_path / "d.spice"), "dev", row)
