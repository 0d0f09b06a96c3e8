"""kuriv.tmrsetup: the edges it places, the Liberty limits it reads and the ratios it picks."""
import numpy as np
import pytest

from kuriv import tmrsetup
from kuriv.delays import DelayError

VDD = 1.2


def _case(name):
    return next(c for c in tmrsetup.CASES if c.name == name)


def test_setup_edge_comes_its_limit_before_the_clock_and_hold_after():
    setup = tmrsetup.events(_case("setup_rise"), 0.15, 0.0186, 0.0186)
    hold = tmrsetup.events(_case("hold_rise"), -0.05, 0.0186, 0.0186)
    assert setup["D"][-1][:2] == (pytest.approx(tmrsetup.CLOCK_NS - 0.15), 1)
    assert hold["D"][-1][:2] == (pytest.approx(tmrsetup.CLOCK_NS - 0.05), 1)
    assert tmrsetup.events(_case("recovery"), 0.2, 0.0186, 0.0186)["RESET_B"][-1][:2] == \
        (pytest.approx(tmrsetup.CLOCK_NS - 0.2), 1)


def test_an_edge_that_starts_before_the_last_has_ended_fails():
    with pytest.raises(DelayError, match="starts before"):
        tmrsetup.pwl([(1.0, 1, 0.6), (1.9, 0, 0.6)], VDD)      # 1 ns ramps, 0.9 ns apart
    assert tmrsetup.pwl([(1.0, 1, 0.6), (2.01, 0, 0.6)], VDD)


LIB = """library (t) {
  cell (kuriv_tmrdfrtp_1) {
    pin (D) {
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (c) { index_1 ("0.0186, 1.263"); index_2 ("0.0186, 1.263"); values ("0.1, 0.2", "0.3, 0.4"); }
        fall_constraint (c) { index_1 ("0.0186, 1.263"); index_2 ("0.0186, 1.263"); values ("0.1, 0.2", "0.3, 0.4"); } }
      timing () { related_pin : "CLK"; timing_type : hold_rising;
        rise_constraint (c) { index_1 ("0.0186, 1.263"); index_2 ("0.0186, 1.263"); values ("-0.1, 0.2", "0.3, 0.4"); }
        fall_constraint (c) { index_1 ("0.0186, 1.263"); index_2 ("0.0186, 1.263"); values ("-0.1, 0.2", "0.3, 0.5"); } }
    }
    pin (RESET_B) {
      timing () { related_pin : "CLK"; timing_type : recovery_rising;
        rise_constraint (c) { index_1 ("0.0186, 1.263"); index_2 ("0.0186, 1.263"); values ("0.1, 0.2", "0.3, 0.6"); } }
    }
  }
}
"""


def test_limits_are_the_first_and_last_diagonal_points(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(LIB)
    lims = tmrsetup.limits(p)
    assert lims[("hold_rise", 0)] == (-0.1, 0.0186, 0.0186)
    assert lims[("hold_fall", 1)] == (0.5, 1.263, 1.263)
    assert lims[("recovery", 1)] == (0.6, 1.263, 1.263)


def test_a_missing_recovery_fails(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(LIB.replace("recovery_rising", "removal_rising"))
    with pytest.raises(DelayError, match="RESET_B has no recovery_rising"):
        tmrsetup.limits(p)


def test_a_garbled_liberty_fails(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(LIB[: len(LIB) // 2])
    with pytest.raises(DelayError):
        tmrsetup.limits(p)


def _wave(delays_ps: dict[str, float | None], level: int = 1) -> dict:
    """A clock rising through half at CLOCK_NS and each node moving to level after its delay."""
    t = np.linspace(0, tmrsetup.STOP_NS * 1e-9, int(tmrsetup.STOP_NS * 1000) + 1)     # 1 ps
    t_clk = tmrsetup.CLOCK_NS * 1e-9
    w = {"time": t, "v(clk)": np.where(t < t_clk, 0.0, VDD)}
    w["v(clk)"][np.searchsorted(t, t_clk)] = VDD / 2
    for node, d in delays_ps.items():
        start = (1 - level) * VDD
        w[f"v({node})"] = np.full_like(t, start) if d is None else \
            np.where(t < t_clk + d * 1e-12, start, level * VDD)
    return w


def _results(limit_ps: dict[str, float], early_ps: float = 100.0) -> dict:
    out = {}
    for case in tmrsetup.CASES:
        for point in (0, 1):
            for early in (False, True):
                d = {n: (early_ps if early else limit_ps.get(n, early_ps)) for n in ("q", "xdut.e1", "xdut.e2", "xdut.e3")}
                out[f"{case.name}_{point}_{'early' if early else 'limit'}"] = _wave(d, case.stores)
    return out


@pytest.mark.parametrize("slow", ["xdut.e1", "xdut.e3"])
def test_the_slowest_copy_is_picked_in_either_place(slow):
    values, _ = tmrsetup.figures(_results({slow: 112.0, "q": 104.0}), VDD)
    assert values["clkq_at_limit_vs_early"] == pytest.approx(1.12, abs=0.002)
    assert values["setup_rise_0_q_ratio"] == pytest.approx(1.04, abs=0.002)
    assert values["setup_rise_0_copy_ratio"] == pytest.approx(1.12, abs=0.002)


def test_a_copy_that_never_moves_fails():
    with pytest.raises(DelayError, match="xdut.e2 ends at"):
        tmrsetup.figures(_results({"xdut.e2": None}), VDD)


def test_a_missing_waveform_fails():
    r = _results({})
    del r["hold_fall_1_limit"]["v(xdut.e3)"]
    with pytest.raises(DelayError, match=r"no waveform v\(xdut.e3\)"):
        tmrsetup.figures(r, VDD)
