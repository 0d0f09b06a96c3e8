"""step_ns against measured settling: the least hold, the configuration's step, and the bench paths."""
import os
import re
import subprocess
import tomllib

import pytest

from kuriv import ROOT, cells
from kuriv.char import fragment, library, run, sim

HOLDS = [1, 2, 4, 8, 16]


# the least hold from which every delay stays near its delay from the operating point

def test_settles_at_the_first_hold_that_stays_near():
    assert run.settled_hold(HOLDS, {"Y": [1.30, 1.10, 1.005, 1.002, 1.0]}, {"Y": 1.0}) == 4


def test_a_delay_that_leaves_again_counts_from_after_it():
    assert run.settled_hold(HOLDS, {"Y": [1.0, 1.0, 1.2, 1.0, 1.0]}, {"Y": 1.0}) == 8


@pytest.mark.parametrize("order", [("Y", "Z"), ("Z", "Y")])
def test_the_slower_output_to_settle_decides_in_both_orders(order):
    delays = {"Y": [1.1, 1.0, 1.0, 1.0, 1.0], "Z": [2.4, 2.3, 2.2, 2.0, 2.0]}
    assert run.settled_hold(HOLDS, {o: delays[o] for o in order}, {"Y": 1.0, "Z": 2.0}) == 8


def test_one_percent_or_half_a_picosecond():
    assert run.settled_hold(HOLDS, {"Y": [1.0109, 1.0109, 1.0, 1.0, 1.0]}, {"Y": 1.0}) == 4     # 1.09 %
    assert run.settled_hold(HOLDS, {"Y": [1.0099, 1.0099, 1.0, 1.0, 1.0]}, {"Y": 1.0}) == 1
    assert run.settled_hold(HOLDS, {"Y": [0.0204, 0.02, 0.02, 0.02, 0.02]}, {"Y": 0.02}) == 1    # 0.4 ps
    assert run.settled_hold(HOLDS, {"Y": [0.0206, 0.02, 0.02, 0.02, 0.02]}, {"Y": 0.02}) == 2    # 0.6 ps


def test_never_settling_is_none():
    assert run.settled_hold(HOLDS, {"Y": [1.3, 1.2, 1.1, 1.05, 1.02]}, {"Y": 1.0}) is None


def test_a_hold_with_no_delay_is_not_settled():
    assert run.settled_hold(HOLDS, {"Y": [None, None, 1.0, 1.0, 1.0]}, {"Y": 1.0}) == 4


# the configuration's step against the committed fragments

def fake(hold, window):
    return {"cell": "x", "corner": {"name": "typ"},
            "settling": {"holds_ns": HOLDS, "hold_ns": hold, "window_ns": window, "cases": []}}


def test_settling_is_the_longer_of_hold_and_window_in_both_orders():
    assert fragment.settling_ns(fake(10, 18.0)) == 18.0
    assert fragment.settling_ns(fake(18, 10.0)) == 18


def test_an_unsettled_or_missing_settling_fails():
    with pytest.raises(fragment.FragmentError, match="not settled"):
        fragment.settling_ns(fake(None, 1.0))
    with pytest.raises(fragment.FragmentError, match="no settling"):
        fragment.settling_ns({"cell": "x", "corner": {"name": "typ"}})


def step_of(config: dict, cell: str) -> float:
    for entry in config.get("cell", []):
        if entry["name"] == cell and "step_ns" in entry:
            return float(entry["step_ns"])
    return library.DEFAULT_STEP_NS


def below_settling(config: dict, fragments: dict) -> list[str]:
    out = []
    for (cell, corner), data in fragments.items():
        need = fragment.settling_ns(data)
        if step_of(config, cell) < need:
            out.append(f"{cell}: step_ns {step_of(config, cell):g} below the settling {need:.2f} ns at {corner}")
    return out


def test_a_step_just_below_the_settling_fails():
    config = {"cell": [{"name": "x", "step_ns": 17.9}]}
    assert below_settling(config, {("x", "slow"): fake(10, 17.97)})
    assert not below_settling({"cell": [{"name": "x", "step_ns": 18}]}, {("x", "slow"): fake(10, 17.97)})


# kuriv_maj3_1's stack nodes (p2, n2) hold a weak level through one device of the wrong kind and creep for
# microseconds: at slow its A to Y fall from A=1 B=1 C=0 is 2.4 % faster after a 4 ns hold than from the
# operating point, and still 1.8 % after 30 ns (pending row project:cell:kuriv_maj3_1-stack-creep)
CREEPS = {"kuriv_maj3_1"}


def configured_cells():
    out = []
    for name, corners in (("kuriv", library.CORNERS), ("kitref", {"kit": library.KIT_CORNER})):
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        for cell in config["library"]["cells"]:
            marks = [pytest.mark.xfail(strict=True, raises=fragment.FragmentError,
                                       reason="listed miss: stack nodes creep past every hold")] \
                if cell in CREEPS else []
            out.append(pytest.param(config, cell, corners, id=f"{name}-{cell}", marks=marks))
    return out


@pytest.mark.parametrize("config,cell,corners", configured_cells())
def test_each_configurations_step_covers_the_recorded_settling(config, cell, corners):
    frags = {(cell, k): fragment.load(fragment.path(k, cell), cell, corner) for k, corner in corners.items()}
    assert below_settling(config, frags) == []


# the delay_vectors edges at a CLA cell's pins

def test_bench_paths_of_both_chains_move_every_bit_to_propagate_then_c0():
    for name in ("kuriv_cla1_4", "kuriv_cla2f_4"):
        mod = cells.get(name)
        paths = library.bench_paths(mod)
        kill, prop_c1, prop_c0, again = paths["tp_c1"]["states"]
        v = lambda s: dict(zip(mod.INPUTS, s))
        assert v(kill)["C0"] == 1 and v(prop_c1)["C0"] == 1 and v(prop_c0)["C0"] == 0 and again == prop_c1
        assert all(v(prop_c1)[f"P{k}"] == 1 and v(kill)[f"P{k}"] == 0 for k in range(1, 5))
        assert paths["tp_c0"]["states"] == [kill, prop_c1, prop_c0]
    assert library.bench_paths(cells.get("kuriv_pgn_1")) == {}


# one settled hold against a second simulation, measured by ngspice's own meas

def second_delay(tmp_path, name, hold_ns):
    """delay_vectors' tp_C1 edge of kuriv_cla1_4 at slow with 30 ps ramps and 10 fF: every bit moves from
    kill to propagate with C0 high, C0 falls hold_ns later and rises hold_ns after that; without a hold,
    C0 rises from the operating point of every bit propagating with C0 low. The delay from C0's rising
    50 % to C4's."""
    corner, vdd = library.CORNERS["slow"], 1.08
    mod = cells.get("kuriv_cla1_4")
    ramp = library.BENCH_SLEW_NS / 0.6
    if hold_ns:
        t_prop, t_fall, t_edge = 0.5, 0.5 + hold_ns, 0.5 + 2 * hold_ns
    else:
        t_edge = 0.5
    lines = ["* second simulation"] + sim.header(corner) + [
        f'.include "{ROOT / "build" / "extracted" / "kuriv_cla1_4.spice"}"',
        "xdut " + " ".join(p.lower() for p in mod.PORTS) + " kuriv_cla1_4", f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for p in mod.INPUTS:
        q = p.lower()
        if p == "C0":
            rise = f"{t_edge}n 0 {t_edge + ramp:.6g}n {vdd})"
            if hold_ns:
                lines.append(f"v{q} {q} 0 pwl(0 {vdd} {t_fall}n {vdd} {t_fall + ramp:.6g}n 0 " + rise)
            else:
                lines.append(f"v{q} {q} 0 pwl(0 0 " + rise)
        elif p.startswith(("P", "NB")):
            lines.append(f"v{q} {q} 0 pwl(0 0 {t_prop}n 0 {t_prop + ramp:.6g}n {vdd})" if hold_ns
                         else f"v{q} {q} 0 {vdd}")
        else:
            lines.append(f"v{q} {q} 0 0")
    lines += [f"c{o.lower()} {o.lower()} 0 {library.BENCH_LOAD_PF * 1e3:g}f" for o in mod.FUNCTIONS]
    lines += [sim.OPTIONS, f".tran 5p {t_edge + 10:.6g}n",
              f".meas tran t_c4 when v(c4)={vdd / 2} rise=1 td={t_edge}n", ".end"]
    folder = tmp_path / name
    folder.mkdir()
    (folder / "d.sp").write_text("\n".join(lines) + "\n")
    sim.spiceinit(folder)
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env={**os.environ, "PDK": sim.KIT}).stdout
    m = re.search(r"^t_c4\s*=\s*(\S+)", out, re.M)
    return float(m.group(1)) * 1e9 - (t_edge + ramp / 2) if m else None


def test_the_settled_hold_of_one_path_against_a_second_simulation(tmp_path):
    frag = fragment.load(fragment.path("slow", "kuriv_cla1_4"), "kuriv_cla1_4", library.CORNERS["slow"])
    case = next(c for c in frag["settling"]["cases"] if c["case"] == "bench tp_c1")
    assert case["settled_ns"] == 10 == frag["settling"]["hold_ns"]
    op = second_delay(tmp_path, "op", None)
    at10, at8 = second_delay(tmp_path, "h10", 10), second_delay(tmp_path, "h8", 8)
    assert op == pytest.approx(case["op_delay_ns"]["C4"], rel=0.01)
    assert at10 == pytest.approx(op, rel=0.01)
    assert at8 is None or abs(at8 - op) > 0.01 * op, (at8, op)
