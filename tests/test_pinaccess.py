import pytest

from kuriv import ROOT, pinaccess

CASES = ROOT / "tests" / "cases" / "pinaccess"


def read_case():
    masters, vias = pinaccess.read_lef((CASES / "cell.lef").read_text(), "cell.lef")
    return masters, vias, (CASES / "block.def").read_text()


def test_landings_by_hand():
    # YY pad 0.21 wide on a 0.16 pin: 0.05 x 0.29; XY pad on the flipped pin's top: 0.0609 - 0.16 x 0.185;
    # the 0.26 pin holds its pad whole; the via at (12, 12) lies on no pin
    masters, vias, def_text = read_case()
    found = pinaccess.landings(def_text, "block.def", masters, vias, ["t_cell"])
    got = {(f.instance, f.pin): f.beyond_um2 for f in found}
    assert got == {("u_n", "A"): pytest.approx(0.0145), ("u_fs", "A"): pytest.approx(0.0313),
                   ("u_n", "Y"): 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_area_beyond_two_shapes_in_either_order(order):
    shapes = [(0.0, 0.0, 0.1, 1.0), (0.1, 0.0, 0.15, 0.5)][::order]
    assert pinaccess.area_beyond((0.0, 0.0, 0.2, 1.0), shapes) == pytest.approx(0.2 - 0.1 * 1.0 - 0.05 * 0.5)


def test_report_counts_landings_beyond_the_pin():
    masters, vias, def_text = read_case()
    found = pinaccess.landings(def_text, "block.def", masters, vias, ["t_cell"])
    stats = {"t_cell": {"unique instances": 2, "stdCellValidViaAp": 10, "stdCellPinNoAp": 0}}
    assert pinaccess.report(stats, found, masters)[1] == "t_cell 2 2 2.50 0 3 2 0.0458"


@pytest.mark.parametrize("old,new,message", [
    ("FS ;", "R90 ;", "orientation R90"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
    ("END NETS", "END NET", "no NETS section"),
    ("NEW Metal1 ( 12000 12000 ) Via1_YY", "NEW Metal1 ( 12000 12000 ) ( 12000 13000 )", "Metal1 wires"),
    ("NEW Metal1 ( 12000 12000 ) Via1_YY", "NEW Metal1 ( 12000 12000 ) Via1_ZZ", "Via1_ZZ is in no LEF"),
])
def test_garbled_def_fails(old, new, message):
    masters, vias, def_text = read_case()
    assert old in def_text
    with pytest.raises(pinaccess.PinAccessError, match=message):
        pinaccess.landings(def_text.replace(old, new), "block.def", masters, vias, ["t_cell"])


def test_master_in_no_lef_fails():
    masters, vias, def_text = read_case()
    with pytest.raises(pinaccess.PinAccessError, match="nokit_cell"):
        pinaccess.landings(def_text, "block.def", masters, vias, ["nokit_cell"])


def test_garbled_lef_fails():
    text = (CASES / "cell.lef").read_text()
    with pytest.raises(pinaccess.PinAccessError, match="RECT not read"):
        pinaccess.read_lef(text.replace("RECT 0.880 0.760", "RECT 0.880 x"), "cell.lef")
    with pytest.raises(pinaccess.PinAccessError, match="has no END"):
        pinaccess.read_lef(text.replace("END t_cell", ""), "cell.lef")


STATS_LOG = """[INFO DRT-0165] Start pin access.
#scanned instances     = 8
#unique  instances     = 2
#stdCellGenAp          = 80
#stdCellValidPlanarAp  = 0
#stdCellValidViaAp     = 68
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 56
"""


def test_stats_read_and_a_missing_line_fails():
    assert pinaccess.parse_stats(STATS_LOG, "log")["stdCellValidViaAp"] == 68
    with pytest.raises(pinaccess.PinAccessError, match="stdCellPinNoAp"):
        pinaccess.parse_stats(STATS_LOG.replace("#stdCellPinNoAp        = 0\n", ""), "log")
    with pytest.raises(pinaccess.PinAccessError, match="stdCellValidViaAp"):
        pinaccess.parse_stats(STATS_LOG.replace("= 68", "= many"), "log")
