"""Arcs cut by whens where the side state moves a delay, tables that hold the slowest state at every grid
point, and energy from the median state: on made-up cells whose runs are a formula, not ngspice."""
import itertools
from pathlib import Path

import pytest

from kuriv.char import logic, run, sim

TYP = sim.Corner("typ", "tt", 1.20, 27)
SLEWS, LOADS = [0.02, 0.1, 0.3, 0.6, 1.2], [0.001, 0.006, 0.015, 0.03, 0.06]


# sums of products over side states

def _check_cover(names, on, off):
    expr = logic.parse(logic.cover(names, on, off))
    for key in on:
        assert logic.evaluate(expr, dict(zip(names, key))) == 1
    for key in off:
        assert logic.evaluate(expr, dict(zip(names, key))) == 0


def test_cover_is_true_of_on_and_false_of_off():
    names = ["A", "B", "C", "D"]
    keys = list(itertools.product((0, 1), repeat=4))
    for cut in range(1, len(keys), 3):
        on, off = keys[:cut], keys[cut:cut + 7]
        _check_cover(names, on, off)


def test_cover_leaves_keys_of_neither_free():
    # one-hot P, G, N of a bit: the key (P, GB, N); !GB alone says G when the other keys never occur
    names = ["P", "GB", "N"]
    assert logic.cover(names, [(0, 0, 0)], [(1, 1, 0), (0, 1, 1)]) == "!GB"


@pytest.mark.parametrize("on, off, match", [([], [(0,)], "no key"), ([(1,)], [(1,)], "both on and off")])
def test_cover_of_nothing_or_of_a_key_both_ways_fails(on, off, match):
    with pytest.raises(ValueError, match=match):
        logic.cover(["A"], on, off)


# the split

AND_OR = logic.Cell("ao", ["A", "B", "C"], {"Y": "A&(B|C)"}, None)


def _split(delays: dict[tuple, float]):
    """A's arcs to Y split on made-up delays of each (B, C), in ns."""
    def vector(t, o):
        b, c = t.move.before[1], t.move.before[2]
        return {("d", t.outputs[o]): delays[(b, c)]}

    def lead(t, o):
        return delays[(t.move.before[1], t.move.before[2])]

    arcs = [a for a in logic.arcs(AND_OR) if a.related == "A"]
    return {a.when: sorted({(t.move.before[1], t.move.before[2]) for t in a.transitions})
            for a in logic.split(AND_OR, arcs, vector, lead, run.close)}


def test_a_delay_just_past_four_percent_cuts_the_arc():
    parts = _split({(1, 0): 0.1, (0, 1): 0.1, (1, 1): 0.1042})
    assert sorted(parts.values()) == [[(0, 1), (1, 0)], [(1, 1)]]
    for when, states in parts.items():
        for b, c in [(1, 0), (0, 1), (1, 1)]:
            assert logic.evaluate(logic.parse(when), {"B": b, "C": c}) == int((b, c) in states)


def test_a_delay_just_inside_four_percent_keeps_one_arc():
    assert _split({(1, 0): 0.1, (0, 1): 0.1, (1, 1): 0.1039}) == {None: [(0, 1), (1, 0), (1, 1)]}


def test_below_forty_ps_the_limit_is_one_point_six_ps():
    assert len(_split({(1, 0): 0.010, (0, 1): 0.010, (1, 1): 0.0115})) == 1
    assert len(_split({(1, 0): 0.010, (0, 1): 0.010, (1, 1): 0.0117})) == 2


@pytest.mark.parametrize("slow", [(1, 0), (0, 1)])
def test_the_slow_state_gets_its_own_when_in_either_order(slow):
    delays = {(1, 0): 0.1, (0, 1): 0.1, (1, 1): 0.1}
    delays[slow] = 0.2
    parts = _split(delays)
    assert sorted(parts.values()) == sorted([[slow], sorted(set(delays) - {slow})])


def test_a_pin_that_drives_both_ways_from_one_side_state_fails():
    xor = logic.Cell("x", ["A", "B"], {"Y": "A^B"}, None)
    arcs = logic.arcs(xor)
    bad = [logic.Arc(a.output, a.related, s, None, a.transitions)
           for a, s in zip(arcs, ["positive_unate", "negative_unate"] * len(arcs))]
    bad[1] = logic.Arc(bad[1].output, bad[1].related, "positive_unate", None, bad[1].transitions)
    with pytest.raises(ValueError, match="both ways"):
        logic.split(xor, [bad[0], logic.Arc("Y", "A", "negative_unate", None, bad[0].transitions)],
                    lambda t, o: {"d": 1.0}, lambda t, o: 1.0, run.close)


# the median

@pytest.mark.parametrize("values, want", [([1, 5, 9], 5), ([9, 5, 1], 5), ([4, 1, 3, 2], 2), ([7], 7)])
def test_median_in_either_order_and_the_lower_of_an_even_count(values, want):
    assert run.median(values, lambda v: v) == want


def test_median_of_nothing_fails():
    with pytest.raises(ValueError):
        run.median([], lambda v: v)


# tables on a made-up simulator

class Fake(run.Characteriser):
    """Runs are a formula of the side state (B, C), slew and load: no ngspice, no leakage."""

    def __init__(self, formula, energy=None):
        spec = run.CellSpec("ao", ["A", "B", "C", "Y", "VDD", "VSS"], ["A", "B", "C"], {"Y": "A&(B|C)"},
                            None, 2.0, SLEWS, LOADS, Path("/nonexistent.spice"), 1.0, split=True)
        self.spec, self.corner, self.work, self.jobs = spec, TYP, Path("/nonexistent"), 1
        self.cell = AND_OR
        self.outputs = ["Y"]
        self.log = run.Log()
        self.deck_count = 0
        self.formula, self.energy = formula, energy or (lambda bc: 0.01)

    def simulate(self, jobs, step, failed_ok=False):
        out = []
        for path, first, slew, load, *more in jobs:
            move = path[-1]
            bc = (move.before[1], move.before[2])
            changed = {o: e for o, e in (self.cell.output(move.after).items())
                       if self.cell.output(move.before)[o] != e}
            outs = {o: run.Measure(self.formula(bc, slew, load), 0.5 * self.formula(bc, slew, load),
                                   self.energy(bc), 0.1) for o in changed}
            out.append(run.Result(outs, {p: 0.002 for p in move.pins}))
            self.log.runs += 1
        return out

    def leakage(self):
        return []


def _tables(ch):
    result = ch.characterise(logic.arcs(ch.cell), ch.probe())
    return [a for a in result["arcs"] if a["related"] == "A"]


def test_a_state_slowest_only_at_a_corner_of_the_grid_sets_that_point():
    # (1, 1) is slowest at the middle point and at three corners of the grid; (0, 1), within the
    # split's 4 %, is 3 % slower at the greatest slew and load only
    def formula(bc, slew, load):
        base = 0.1 + slew * 0.2 + load * 5
        if bc == (1, 1):
            return base * 1.02
        if bc == (0, 1) and (slew, load) == (SLEWS[-1], LOADS[-1]):
            return base * 1.05
        return base

    (arc,) = _tables(Fake(formula))
    for e in ("rise", "fall"):
        table = arc[e]["delay_ns"]
        assert table[-1][-1] == pytest.approx(formula((0, 1), SLEWS[-1], LOADS[-1]))
        assert table[2][2] == pytest.approx(formula((1, 1), SLEWS[2], LOADS[2]))
        assert table[0][-1] == pytest.approx(formula((1, 1), SLEWS[0], LOADS[-1]))
        assert arc[e]["slew_ns"][-1][-1] == pytest.approx(0.5 * formula((0, 1), SLEWS[-1], LOADS[-1]))


@pytest.mark.xfail(strict=True, reason="listed miss: a state that agrees with another within 0.5 % at "
                   "the five probe points is simulated as that one, so a difference between the probe "
                   "points alone is not seen (Characterisation chapter, Side states)")
def test_a_twin_slower_only_between_the_probe_points_is_found():
    def formula(bc, slew, load):
        base = 0.1 + slew * 0.2 + load * 5
        if bc == (1, 0) and (slew, load) == (SLEWS[1], LOADS[3]):
            return base * 1.03
        return base

    # (0, 1) comes first among the transitions, so it stands in for (1, 0)
    (arc,) = _tables(Fake(formula))
    assert arc["rise"]["delay_ns"][1][3] == pytest.approx(formula((1, 0), SLEWS[1], LOADS[3]))


def test_energy_is_the_median_states_not_the_slowest_ones():
    def formula(bc, slew, load):
        return {(1, 0): 0.10, (0, 1): 0.101, (1, 1): 0.102}.get(bc, 0.1) + load

    energy = {(1, 0): 0.005, (0, 1): 0.001, (1, 1): 0.009, (0, 0): 0.0}
    (arc,) = _tables(Fake(formula, lambda bc: energy[bc]))
    (group,) = arc["power"]
    for e in ("rise", "fall"):
        assert group[e]["energy_pj"][0][0] == pytest.approx(0.005)
        assert group[e]["from"] == "A=%d B=1 C=0" % (0 if e == "rise" else 1)
        assert arc[e]["from"].endswith("B=1 C=1")


# every table names a state of its own part as its slowest

@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", ["kuriv_cla1_4", "kuriv_cla2f_4"])
def test_each_tables_from_state_lies_in_its_when(cell, corner):
    from kuriv.char import fragment, library
    frag = fragment.load(fragment.path(corner, cell), cell, library.CORNERS[corner])
    for arc in frag["arcs"]:
        when = logic.parse(arc["when"]) if arc["when"] else None
        for e in ("rise", "fall"):
            if e not in arc:
                continue
            state = {k: int(v) for k, v in (kv.split("=") for kv in arc[e]["from"].split())}
            assert when is None or logic.evaluate(when, state), (arc["output"], arc["related"], arc["when"], e)
            assert arc[e].get("stand_in", None) != arc[e]["from"]


# power parts: energies that differ within one timing part get power groups of their own

def test_energies_apart_within_one_timing_part_get_their_own_power_groups():
    def formula(bc, slew, load):
        return 0.1 + load                         # every side state as fast as the others

    energy = {(1, 0): 0.010, (0, 1): 0.0102, (1, 1): 0.020, (0, 0): 0.0}
    ch = Fake(formula, lambda bc: energy[bc])
    probed = ch.probe()
    arcs = logic.arcs(ch.cell)
    transitions = ch.cell.transitions()
    index = {id(t): k for k, t in enumerate(transitions)}
    mid = ch.points()[0]

    def energies(t, o):
        return {("typ", t.outputs[o]): probed[(index[id(t)], mid)].outputs[o].energy_pj}

    power = logic.power_parts(ch.cell, arcs, energies, lambda t, o: 0.0, run.close_energy)
    result = ch.characterise(arcs, probed, power)
    (arc,) = [a for a in result["arcs"] if a["related"] == "A"]
    assert arc["when"] is None
    groups = {g["when"]: g for g in arc["power"]}
    assert len(groups) == 2
    both = [g for w, g in groups.items() if w == "B&C"]
    assert both and both[0]["rise"]["energy_pj"][0][0] == pytest.approx(0.020)
    other = [g for w, g in groups.items() if w != "B&C"][0]
    assert other["rise"]["energy_pj"][0][0] == pytest.approx(0.010, abs=0.0003)


@pytest.mark.parametrize("a,b,near", [(0.0200, 0.0210, True), (0.0200, 0.0211, False), (0.0211, 0.0200, False),
                                      (0.0001, 0.0010, True), (0.0001, 0.00111, False)])
def test_energies_within_five_percent_or_one_femtojoule_share_a_group(a, b, near):
    assert run.close_energy(a, b) is near
