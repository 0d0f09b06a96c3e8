"""kuriv.draw: contacts fill diffusion by the kit's rules; columns that can't be drawn are refused."""
import pytest

from kuriv import draw, template


@pytest.mark.parametrize("w_um,cuts", [(0.30, 1), (0.63, 1), (0.64, 2), (0.98, 3)])
def test_cut_count_fits_cnt_b_and_cnt_c(w_um, cuts):
    # n cuts need n * 0.16 + (n - 1) * 0.18 + 2 * 0.07 um of diffusion
    centres = draw._cut_centres(1.0, 1.0 + w_um)
    assert len(centres) == cuts
    assert centres[0] - 0.08 >= 1.0 + 0.07 - 1e-9 and centres[-1] + 0.08 <= 1.0 + w_um - 0.07 + 1e-9
    assert all(b - a >= 0.34 - 1e-9 for a, b in zip(centres, centres[1:]))


def test_diffusion_too_narrow_for_a_contact_fails():
    with pytest.raises(ValueError, match="too narrow"):
        draw._cut_centres(1.0, 1.295)


def test_run_must_end_at_a_contact():
    with pytest.raises(ValueError, match="must start and end at contacts"):
        draw.build_row_cell("t", [draw.C("VSS", "VDD"), draw.G("A", "A", 0.5, 0.5)], template.load())


def test_device_wider_than_the_row_fails():
    row = template.load()
    ok = draw.N_HI_MAX_UM - draw.N_LO_UM
    draw.build_row_cell("t", [draw.C("VSS"), draw.G("A", None, ok), draw.C("Y")], row)
    with pytest.raises(ValueError, match="exceeds the row"):
        draw.build_row_cell("t", [draw.C("VSS"), draw.G("A", None, ok + 0.005), draw.C("Y")], row)


def test_ports_must_match_pins():
    rc = draw.build_row_cell("t", [draw.C("VSS", "VDD"), draw.G("A", "A", 0.5, 0.5), draw.C("Y", "Y")],
                             template.load())
    rc.gate_pin("A", 1, "lo")
    rc.join(2)
    rc.out_pin("Y", 2)
    assert "port make 1" in draw.to_tcl(rc.canvas, "test", ["A", "Y", "VDD", "VSS"])
    with pytest.raises(ValueError, match="differ from ports"):
        draw.to_tcl(rc.canvas, "test", ["A", "Z", "VDD", "VSS"])
