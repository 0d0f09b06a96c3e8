"""kuriv.char.seq: brackets, the side pick, waves, and the constraint search on a behavioural flip-flop."""
import sys
from pathlib import Path

import pytest

from kuriv.char import run, seq, sim

CASES = Path(__file__).parent / "cases"
TYP = sim.Corner("typ", "tt", 1.20, 27)
MASTER_RC_NS = 0.05          # latch_b.spice: 5 kohm into 10 fF


# the lockstep search

def _search(edges, brackets):
    def batch(pairs):
        return [x for _, x in pairs]

    def judge(k, r, ref):
        return r >= edges[k]

    return seq.search(batch, judge, brackets, 14, [f"search {k}" for k in range(len(brackets))])


def test_search_finds_each_edge():
    got = _search([0.3, -0.1], [(0.0, 1.0), (-1.0, 1.0)])
    assert got == [pytest.approx(0.3, abs=1e-4), pytest.approx(-0.1, abs=2e-4)]
    assert got[0] >= 0.3 and got[1] >= -0.1        # the value returned works


def test_low_end_that_already_works_fails_the_run():
    with pytest.raises(sim.SimError, match="search 1: the cell already works at the low end"):
        _search([0.3, -2.0], [(0.0, 1.0), (-1.0, 1.0)])


def test_high_end_that_still_fails_fails_the_run():
    with pytest.raises(sim.SimError, match="search 0: the cell still fails at the high end"):
        _search([1.5, 0.0], [(0.0, 1.0), (-1.0, 1.0)])


# side states

@pytest.mark.parametrize("options", [[("reset", 0.162), ("clocked", 0.171)], [("clocked", 0.171), ("reset", 0.162)]])
def test_slowest_side_from_unequal_values_in_both_orders(options):
    assert seq.slowest_side(options, lambda o: o[1])[0] == "clocked"


# waves

def test_pulse_shorter_than_its_ramps_is_a_low_triangle():
    w = seq.pin_wave(0, [(1.0, 0.6), (1.5, 0.6)], 1.2)      # 1 ns ramps, 50% points 0.5 ns apart
    assert max(v for _, v in w) == pytest.approx(0.6)
    assert w[-1][1] == pytest.approx(0.0)


def test_edge_before_the_run_fails():
    with pytest.raises(ValueError):
        seq.pin_wave(0, [(0.1, 0.6)], 1.2)


# the behavioural flip-flop

def _latch(name: str) -> seq.Clocked:
    spec = run.CellSpec(name=name, ports=["Q", "Q_N", "CLK", "D", "VDD", "VSS"], inputs=["CLK", "D"],
                        functions={"Q": "IQ", "Q_N": "IQN"}, legal=None, step_ns=2.0, slews_ns=[0.1],
                        loads_pf=[0.001], netlist=CASES / f"{name}.spice", area_um2=1.0, engine="kuriv.char.seq")
    flop = seq.Flop("CLK", "D", None, "Q", "Q_N", ["s"], [0.1, 1.0], [0.1])
    work = Path(__file__).parents[1] / "build" / "test" / "char_seq" / name
    return seq.Clocked(spec, TYP, work, 2, flop)


def test_setup_and_hold_of_the_latch_are_its_master_s_delay():
    # a 1 ns data slew (1.67 ns ramp) against a 50 ps master: the master lags the data by its RC at
    # the 50% point, so it holds the new level at the clock's 50% from a setup of RC on, and keeps
    # the old one for a hold down to -RC
    c = _latch("latch_b")
    cases = {(k["type"], k["edge"]): k for k in c.constraint_cases()}
    items = [(cases[(t, e)], cases[(t, e)]["sides"][0], 1.0, 0.1)
             for t in ("setup_rising", "hold_rising") for e in (1, 0)]
    setup_rise, setup_fall, hold_rise, hold_fall = c.edges(items, 0.001, "test")
    for got in (setup_rise, setup_fall):
        assert got == pytest.approx(MASTER_RC_NS, abs=0.004)
    for got in (hold_rise, hold_fall):
        assert got == pytest.approx(-MASTER_RC_NS, abs=0.004)


def _copies(storage: list[str]) -> seq.Clocked:
    spec = run.CellSpec(name="tmr_b", ports=["Q", "Q_N", "CLK", "D", "VDD", "VSS"], inputs=["CLK", "D"],
                        functions={"Q": "IQ", "Q_N": "IQN"}, legal=None, step_ns=2.0, slews_ns=[0.1],
                        loads_pf=[0.001], netlist=CASES / "tmr_b.spice", area_um2=1.0, engine="kuriv.char.seq")
    flop = seq.Flop("CLK", "D", None, "Q", "Q_N", storage, [0.1, 1.0], [0.1])
    work = Path(__file__).parents[1] / "build" / "test" / "char_seq" / ("tmr_b_" + "_".join(storage))
    return seq.Clocked(spec, TYP, work, 2, flop)


@pytest.mark.parametrize("storage", [["s1", "s2", "s3"], ["s3", "s2", "s1"]])
def test_setup_of_three_copies_is_the_slowest_copy_s(storage):
    # masters of 50, 50 and 150 ps: Q, the majority, captures with the two fast copies, but the setup
    # holds until the slow copy's node has captured too
    c = _copies(storage)
    case = [k for k in c.constraint_cases() if (k["type"], k["edge"]) == ("setup_rising", 1)][0]
    assert c.edges([(case, case["sides"][0], 1.0, 0.1)], 0.001, "test")[0] == pytest.approx(0.150, abs=0.006)


def test_setup_judged_at_q_alone_is_the_fast_copies():
    c = _copies(["s1"])
    case = [k for k in c.constraint_cases() if (k["type"], k["edge"]) == ("setup_rising", 1)][0]
    assert c.edges([(case, case["sides"][0], 1.0, 0.1)], 0.001, "test")[0] == pytest.approx(0.050, abs=0.006)


def _judged(node_delays_ns: list[float | None], stored=(1, 1, 1)) -> bool:
    c = object.__new__(seq.Clocked)
    c.flop = seq.Flop("CLK", "D", None, "Q", None, ["s1", "s2", "s3"], [0.1], [0.1])
    nodes = ["s1", "s2", "s3"]
    ref = seq.Outcome({"Q": 1}, {"Q": 0.2}, {"Q": 0.05}, {"Q": 1.0}, dict.fromkeys(nodes, 1), 0.0,
                      node_delay_ns=dict.fromkeys(nodes, 0.1))
    r = seq.Outcome({"Q": 1}, {"Q": 0.2}, {"Q": 0.05}, {"Q": 1.0}, dict(zip(nodes, stored)), 0.0,
                    node_delay_ns=dict(zip(nodes, node_delays_ns)))
    case = {"stores": 1}
    return c.works(case, ((0, 0, 1, 0), "clocked"), r, ref)


def test_a_copy_pushed_out_just_past_the_limit_fails():
    limit = 0.1 * (1 + seq.PUSH_PCT / 100)
    assert _judged([0.1, 0.1, limit * 0.999])
    assert not _judged([0.1, limit * 1.001, 0.1])
    assert not _judged([limit * 1.001, 0.1, 0.1])


def test_a_copy_that_missed_fails_though_q_is_right():
    assert not _judged([0.1, 0.1, None], stored=(1, 1, 0))
    assert not _judged([0.1, 0.1, None], stored=(1, 1, None))


def test_a_clock_that_never_reaches_q_fails():
    c = _latch("latch_dead")
    with pytest.raises(sim.SimError, match="never reaches Q"):
        c.delays()


def test_storage_node_missing_from_the_netlist_fails():
    spec = run.CellSpec(name="latch_b", ports=["Q", "Q_N", "CLK", "D", "VDD", "VSS"], inputs=["CLK", "D"],
                        functions={"Q": "IQ", "Q_N": "IQN"}, legal=None, step_ns=2.0, slews_ns=[0.1],
                        loads_pf=[0.001], netlist=CASES / "latch_b.spice", area_um2=1.0)
    with pytest.raises(sim.SimError, match="no node net5"):
        seq.Clocked(spec, TYP, Path("/nonexistent"), 1, seq.Flop("CLK", "D", None, "Q", "Q_N", ["net5"], [0.1], [0.1]))


def test_combinational_characterisation_does_not_import_seq():
    import subprocess
    code = ("import sys; import kuriv.char.__main__, kuriv.char.run, kuriv.char.fragment, kuriv.char.join; "
            "print('kuriv.char.seq' in sys.modules)")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    assert out.strip() == "False"


# the committed fragment of the kit flip-flop and its Liberty

KIT = sim.Corner("typ", "tt", 1.20, 25)


def test_kit_flip_flop_fragment_joins_into_the_kit_s_shape():
    from kuriv import liberty
    from kuriv.char import fragment, join
    data = fragment.load(fragment.path("kit", "sg13g2_dfrbp_1"), "sg13g2_dfrbp_1", KIT)
    cell = liberty.find_cell(join.text(KIT, [data], "kitref_typ_1p20V_25C"), "sg13g2_dfrbp_1")
    ff = cell.get_groups("ff")[0]
    assert (str(ff["clocked_on"]).strip('"'), str(ff["next_state"]).strip('"'), str(ff["clear"]).strip('"')) == \
        ("CLK", "D", "!RESET_B")
    pins = {liberty.name_of(p): p for p in cell.get_groups("pin")}
    assert str(pins["Q"]["function"]).strip('"') == "IQ" and str(pins["Q_N"]["function"]).strip('"') == "IQN"

    def kinds(pin):
        return sorted((str(t["related_pin"]).strip('"'), str(t["timing_type"])) for t in pins[pin].get_groups("timing"))

    assert kinds("Q") == [("CLK", "rising_edge"), ("RESET_B", "clear")]
    assert kinds("Q_N") == [("CLK", "rising_edge"), ("RESET_B", "preset")]
    assert kinds("D") == [("CLK", "hold_rising"), ("CLK", "setup_rising")]
    assert kinds("RESET_B") == [("CLK", "recovery_rising"), ("CLK", "removal_rising"), ("RESET_B", "min_pulse_width")]
    assert kinds("CLK") == [("CLK", "min_pulse_width")]
    setup = [t for t in pins["D"].get_groups("timing") if str(t["timing_type"]) == "setup_rising"][0]
    index = [float(v) for v in setup.get_groups("rise_constraint")[0].get_array("index_1")[0]]
    assert index == [0.0186, 0.51636, 1.263, 2.5074]


def test_clocked_fragment_without_a_hold_fails(tmp_path):
    from kuriv.char import fragment
    data = fragment.load(fragment.path("kit", "sg13g2_dfrbp_1"), "sg13g2_dfrbp_1", KIT)
    data["constraints"] = [c for c in data["constraints"]
                           if (c["timing_type"], c["edge"]) != ("hold_rising", "fall")]
    body = {k: v for k, v in data.items() if k not in ("generated", "digest")}
    p = fragment.path("kit", "sg13g2_dfrbp_1", tmp_path)
    fragment.write(body, p)
    with pytest.raises(fragment.FragmentError, match="no D hold_rising fall"):
        fragment.load(p, "sg13g2_dfrbp_1", KIT)


def test_only_the_clocked_kit_cell_s_key_holds_seq():
    import json
    from kuriv.char import fragment
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_xor2_1", "sg13g2_a21oi_1", "sg13g2_dfrbp_1"):
        key = json.loads(fragment.path("kit", cell).read_text())["key"]["inputs"]
        assert ("module kuriv/char/seq.py" in key) == (cell == "sg13g2_dfrbp_1"), cell


def test_kit_flip_flop_inputs_carry_their_own_energy():
    from kuriv import liberty
    from kuriv.char import fragment, join
    data = fragment.load(fragment.path("kit", "sg13g2_dfrbp_1"), "sg13g2_dfrbp_1", KIT)
    cell = liberty.find_cell(join.text(KIT, [data], "kitref_typ_1p20V_25C"), "sg13g2_dfrbp_1")
    pins = {liberty.name_of(p): p for p in cell.get_groups("pin")}
    whens = {p: sorted(str(g["when"]).strip('"') if g["when"] else "" for g in pins[p].get_groups("internal_power"))
             for p in ("CLK", "D", "RESET_B")}
    assert whens == {"CLK": [""], "D": ["!CLK", "CLK"], "RESET_B": [""]}
    clk = pins["CLK"].get_groups("internal_power")[0]
    rise = [float(v) for v in clk.get_groups("rise_power")[0].get_array("values")[0]]
    assert len(rise) == 7 and all(v > 0 for v in rise)
