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


@pytest.mark.parametrize("length_um,ok", [(0.13, True), (0.125, False), (0.50, True), (0.505, False)])
def test_gate_length_limits(length_um, ok):
    if ok:
        draw.G("A", "A", 0.5, 0.5, lp=length_um)
    else:
        with pytest.raises(ValueError, match="gate length"):
            draw.G("A", "A", 0.5, 0.5, lp=length_um)


def test_long_gate_keeps_its_width_step_off_the_poly():
    # a 0.15 um PMOS of L 0.50 between 0.30 um contact columns: the narrow diffusion reaches past the
    # poly edge by Cnt.c, so that no step of Activ lies under the gate
    rc = draw.build_row_cell("t", [draw.C("VSS", "VDD"), draw.G("A", "A", 0.3, 0.15, lp=0.50),
                                   draw.C("Y", "Y")], template.load())
    x = rc.x(1)
    wide = [s for s in rc.canvas.shapes if s.layer == "pdiff" and s.y2 - s.y1 > 0.2]
    assert all(s.x2 <= x - 0.25 - 0.07 + 1e-9 or s.x1 >= x + 0.25 + 0.07 - 1e-9 for s in wide)


def test_abutting_contact_columns_are_refused():
    cols = [draw.C("VSS", "VDD"), draw.G("A", "A", 0.5, 0.5), draw.C("Y", "Y"), draw.C("Z", "VDD")]
    with pytest.raises(ValueError, match="would join Y and Z"):
        draw.build_row_cell("t", cols, template.load())


@pytest.mark.parametrize("outer,n_cuts", [(False, 2), (True, 1)])
def test_outer_cuts_leave_one_cut_at_the_row_edge(outer, n_cuts):
    cols = [draw.C("VSS", "VDD"), draw.G("A", "A", 0.66, 0.66), draw.C("Y", "Y")]
    rc = draw.build_row_cell("t", cols, template.load(), outer_cuts=outer)
    assert len(rc.n_cuts[2]) == n_cuts and len(rc.p_cuts[2]) == n_cuts
    if outer:
        assert rc.n_cuts[2][0] == pytest.approx(draw.N_LO_UM + 0.15)
        assert rc.p_cuts[2][-1] == pytest.approx(draw.P_HI_UM - 0.15)
