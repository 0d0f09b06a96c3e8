"""kuriv.compare: the adders' areas against a hand sum, the table's ratios, and refused inputs."""
import pytest

from kuriv import compare, decks

NAMES = ["kit", "cla1_4", "cla2f_4"]


def test_kuriv_adder_areas_against_the_cell_widths():
    # 3.78 um rows; kuriv_pgn_1 10.56 um, kuriv_cla1_4 16.32 um, kuriv_cla2f_4 48.96 um wide (README,
    # Cells built), the kit's sg13g2_xor2_1 3.84 um: four pgn, the CLA cell and four xor2
    area = compare.areas(decks.cla_cells())
    assert area["cla1_4"] == pytest.approx(3.78 * (4 * 10.56 + 16.32 + 4 * 3.84), abs=0.01)
    assert area["cla2f_4"] == pytest.approx(3.78 * (4 * 10.56 + 48.96 + 4 * 3.84), abs=0.01)


def test_kit_adder_area_is_the_sum_of_its_cells():
    cells = compare.kit_cells(decks.KIT_NETLIST)
    assert sum(cells.values()) == 20
    assert compare.areas(decks.cla_cells())["kit"] == pytest.approx(206.84, abs=0.01)


def test_a_netlist_without_instances_fails(tmp_path):
    (tmp_path / "n.spice").write_text(".subckt kit_adder4 a b\n.ends\n")
    with pytest.raises(compare.CompareError, match="no instances"):
        compare.kit_cells(tmp_path / "n.spice")
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.kit_cells(tmp_path / "none.spice")


def figures(kit_tp=400.0, own_tp=600.0):
    values = {}
    for i, t in enumerate(NAMES):
        tp = kit_tp if t == "kit" else own_tp + i
        for key in ("tp_wc_ps", "tp_wc_c0_ps", "tp_c1_ps", "tp_c0_ps"):
            values[f"{t}_{key}"] = tp
        values |= {f"{t}_e_c0_fall_fj": 100.0 + i, f"{t}_e_c0_rise_fj": 50.0, f"{t}_e_in_fall_fj": -4.0,
                   f"{t}_e_in_rise_fj": 6.0, f"{t}_leak_max_na": 2.0, f"{t}_leak_mean_na": 1.5}
    return values


def row(text, label):
    return next(ln for ln in text.splitlines() if ln.startswith(label)).split("  ")


@pytest.mark.parametrize("kit_tp,own_tp", [(400.0, 600.0), (600.0, 400.0)])
def test_ratios_are_over_the_kit_in_both_orders(kit_tp, own_tp):
    text = compare.table(figures(kit_tp, own_tp), {t: 100.0 for t in NAMES}, NAMES)
    cells = [c.strip() for c in row(text, "tp_C1 (ps)") if c.strip()]
    assert cells[4] == f"{(own_tp + 1) / kit_tp:.2f}"
    assert cells[5] == f"{(own_tp + 2) / kit_tp:.2f}"


def test_energy_row_adds_fall_and_rise():
    text = compare.table(figures(), {t: 100.0 for t in NAMES}, NAMES)
    cells = [c.strip() for c in row(text, "energy, C0 fall and rise") if c.strip()]
    assert cells[1:4] == ["150.0", "151.0", "152.0"]


def test_a_missing_figure_fails():
    values = figures()
    del values["cla2f_4_leak_mean_na"]
    with pytest.raises(compare.CompareError, match="no figure cla2f_4_leak_mean_na"):
        compare.table(values, {t: 100.0 for t in NAMES}, NAMES)


def write_run(tmp_path, lines=("kit_tp_wc_ps = 523.2",)):
    for bench in ("delay_vectors", "adder512"):
        folder = tmp_path / bench / "typ"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_figures_are_read_from_both_benches(tmp_path):
    assert compare.read_figures([write_run(tmp_path)], "typ") == {"kit_tp_wc_ps": 523.2}


@pytest.mark.parametrize("lines,match", [
    (("kit_tp_wc_ps = x",), "is no number"),
    (("kit_tp_wc_ps 523.2",), "not `NAME = VALUE`"),
])
def test_a_garbled_post_log_fails(tmp_path, lines, match):
    with pytest.raises(compare.CompareError, match=match):
        compare.read_figures([write_run(tmp_path, lines)], "typ")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.read_figures([tmp_path], "slow")
