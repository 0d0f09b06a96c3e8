"""kuriv.draw: contacts fill diffusion by the kit's rules; columns that can't be drawn are refused."""
import pytest

from kuriv import draw, template
from kuriv.cells import cla1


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


# pin labels on their own metal (a random fault draw moved NB1 of kuriv_cla1_4 one column, and Magic
# trimmed the label to a sliver off any metal)

def _cla1_canvas():
    rc = cla1.layout(template.load(), cla1.OPTIONS[cla1.STAGE])
    return rc, rc.x(1) - rc.x(0)


@pytest.mark.parametrize("columns", [1, -1])
def test_a_label_moved_one_column_off_its_metal_fails(columns):
    rc, pitch = _cla1_canvas()
    p = next(p for p in rc.canvas.pins if p.name == "NB1")
    p.shape = draw.Shape(p.shape.layer, p.shape.x1 + columns * pitch, p.shape.y1,
                         p.shape.x2 + columns * pitch, p.shape.y2)
    with pytest.raises(ValueError, match="kuriv_cla1_4: the label of pin NB1 does not lie inside its m1"):
        draw.to_tcl(rc.canvas, "test", cla1.PORTS)


def test_a_label_on_another_pins_metal_fails():
    rc, _ = _cla1_canvas()
    c1 = next(p for p in rc.canvas.pins if p.name == "C1")
    nb1 = next(p for p in rc.canvas.pins if p.name == "NB1")
    nb1.shape = draw.Shape(c1.shape.layer, c1.shape.x1, c1.shape.y1, c1.shape.x2, c1.shape.y2)
    with pytest.raises(ValueError, match="kuriv_cla1_4: the label of pin (NB1|C1) lies on the m1 of pin (C1|NB1)"):
        draw.check_pins(rc.canvas)


def test_a_label_just_inside_its_metal_passes_and_just_past_fails():
    rc, _ = _cla1_canvas()
    p = next(p for p in rc.canvas.pins if p.name == "NB1")
    metal = [s for s in rc.canvas.shapes if s.layer == "m1" and s.x1 <= p.shape.x1 and p.shape.x2 <= s.x2
             and s.y1 <= p.shape.y1 <= s.y2]
    top = max(s.y2 for s in metal)
    p.shape = draw.Shape("m1", p.shape.x1, p.shape.y1, p.shape.x2, top)
    draw.check_pins(rc.canvas)
    p.shape = draw.Shape("m1", p.shape.x1, p.shape.y1, p.shape.x2, top + 0.005)
    with pytest.raises(ValueError, match="NB1 does not lie inside"):
        draw.check_pins(rc.canvas)
