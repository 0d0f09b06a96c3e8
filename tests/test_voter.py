"""kuriv.voter: the walk of arcs, its measures and their failures, and one arc against ngspice's own."""
import numpy as np
import pytest

from kuriv import voter
from kuriv.delays import DelayError, read_waves
from test_delays import VDD, _spice_run

HOLD = 4.0
STEP_PS = 1.0


def majority(s):
    return int(sum(s) >= 2)


def test_walk_has_twelve_arcs_that_each_move_y_one_input_at_a_time():
    states, arcs = voter.walk(HOLD)
    assert len(arcs) == 12
    assert sorted({(a.pin, a.side) for a in arcs}) == sorted(
        {(p, s) for p in "ABC" for s in "ABC" if s != p})
    for before, after in zip(states, states[1:]):
        assert sum(x != y for x, y in zip(before, after)) == 1
    for arc in arcs:
        j = round(arc.t_ns / HOLD)
        before, after = states[j - 1], states[j]
        k = "ABC".index(arc.pin)
        assert before[k] != after[k]
        assert majority(after) == (arc.edge == "rise") and majority(before) != majority(after)
        assert after["ABC".index(arc.side)] == 1


def synthetic(delays_ps: dict[str, dict[str, float]], charge_fc: dict[str, float]) -> dict:
    """Waves of the walk: the deck's input ramps, each Y a step delays_ps after its input's 50% point,
    and a square pulse of supply current carrying charge_fc at each arc."""
    states, arcs = voter.walk(HOLD)
    t = np.arange(0, len(states) * HOLD * 1000 + STEP_PS, STEP_PS) * 1e-12
    waves = {"time": t}
    ramp = voter.RAMP_PS * 1e-12
    for k, pin in enumerate("ABC"):
        times, levels = [0.0], [states[0][k]]
        for j in range(1, len(states)):
            if states[j][k] != states[j - 1][k]:
                times += [j * HOLD * 1e-9, j * HOLD * 1e-9 + ramp]
                levels += [states[j - 1][k], states[j][k]]
        waves[f"v({pin.lower()})"] = VDD * np.interp(t, times, levels)
    for tag, per_arc in delays_ps.items():
        y = np.zeros_like(t)
        current = np.zeros_like(t)
        for arc in arcs:
            t50 = arc.t_ns * 1e-9 + ramp / 2
            y = np.where(t >= t50 + per_arc[arc.name] * 1e-12, VDD if arc.edge == "rise" else 0.0, y)
            pulse = (t >= arc.t_ns * 1e-9 + 0.1e-9) & (t < arc.t_ns * 1e-9 + 0.2e-9)
            current[pulse] = -charge_fc[tag] * 1e-15 / 0.1e-9
        waves[f"v({tag}_y)"] = y
        waves[f"i(vdd_{tag})"] = current
    return waves


def flat(value):
    return {arc.name: value for arc in voter.walk(HOLD)[1]}


@pytest.fixture(autouse=True)
def hold(monkeypatch):
    monkeypatch.setattr(voter, "hold_ns", lambda: HOLD)


@pytest.mark.parametrize("slow_tag", ["kit", "maj3_1"])
def test_slowest_arc_and_its_ratio_in_both_orders(slow_tag):
    per = {"kit": flat(80.0), "maj3_1": flat(60.0)}
    per[slow_tag]["b_fall_c"] = 150.0
    values, notes = voter.figures(synthetic(per, {"kit": 20.0, "maj3_1": 10.0}))
    assert values[f"{slow_tag}_tp_max_ps"] == pytest.approx(150.0, abs=1.5)
    other = "kit" if slow_tag == "maj3_1" else "maj3_1"
    assert values[f"{other}_tp_max_ps"] == pytest.approx(80.0 if other == "kit" else 60.0, abs=1.5)
    assert values["maj3_1_tp_max_vs_kit"] == pytest.approx(values["maj3_1_tp_max_ps"] / values["kit_tp_max_ps"])
    assert any(f"{slow_tag}: slowest arc b_fall_c" in n for n in notes)


def test_energy_per_toggle_is_vdd_times_the_charge_of_each_arc():
    values, _ = voter.figures(synthetic({"kit": flat(80.0), "maj3_1": flat(60.0)}, {"kit": 20.0, "maj3_1": 10.0}))
    assert values["kit_e_toggle_fj"] == pytest.approx(VDD * 20.0, rel=0.01)
    assert values["maj3_1_e_toggle_fj"] == pytest.approx(VDD * 10.0, rel=0.01)
    assert values["maj3_1_e_toggle_vs_kit"] == pytest.approx(0.5, rel=0.01)


def test_an_arc_one_step_past_the_hold_fails_and_one_inside_counts():
    per = {"kit": flat(80.0), "maj3_1": flat(60.0)}
    per["maj3_1"]["a_rise_b"] = HOLD * 1000 - 30.0
    values, _ = voter.figures(synthetic(per, {"kit": 1.0, "maj3_1": 1.0}))
    assert values["maj3_1_a_rise_b_ps"] == pytest.approx(HOLD * 1000 - 30.0, abs=1.5)
    per["maj3_1"]["a_rise_b"] = HOLD * 1000
    with pytest.raises(DelayError, match="a_rise_b: Y does not rise"):
        voter.figures(synthetic(per, {"kit": 1.0, "maj3_1": 1.0}))


def test_y_that_moves_the_wrong_way_fails():
    w = synthetic({"kit": flat(80.0), "maj3_1": flat(60.0)}, {"kit": 1.0, "maj3_1": 1.0})
    w["v(maj3_1_y)"] = VDD - w["v(maj3_1_y)"]
    with pytest.raises(DelayError, match="maj3_1 a_rise_b: Y does not rise"):
        voter.figures(w)


@pytest.mark.parametrize("key", ["v(kit_y)", "i(vdd_maj3_1)"])
def test_a_missing_waveform_fails(key):
    w = synthetic({"kit": flat(80.0), "maj3_1": flat(60.0)}, {"kit": 1.0, "maj3_1": 1.0})
    del w[key]
    with pytest.raises(DelayError, match="no waveform"):
        voter.figures(w)


def test_post_of_a_garbled_file_exits_nonzero(tmp_path):
    (tmp_path / voter.WAVE_FILE).write_text("time v(a)\n0 0\n1e-9 x\n")
    assert voter.main(["post", "--dir", str(tmp_path)]) == 1
    assert voter.main(["post", "--dir", str(tmp_path / "none")]) == 1


def test_deck_loads_both_outputs_and_supplies_each_alone():
    text = voter.deck()
    for tag in ("kit", "maj3_1"):
        assert f"cl_{tag} {tag}_y 0 {voter.LOAD_FF}f" in text
        assert f"vdd_{tag} {tag}_vdd 0 {{vdd}}" in text
    assert ".subckt kit_maj3 A B C Y VDD VSS" in text


# every arc of kuriv_maj3_1 once more, measured by ngspice itself on the same deck, and the energy
# against its floor: half the load's C V^2 per toggle

def _models(deck: str) -> str:
    from kuriv import ROOT
    from kuriv.char import sim
    from kuriv.kitnet import kit_spice
    net = ROOT / "build" / "extracted" / "kuriv_maj3_1.spice"
    assert net.is_file(), "run make extract first"
    lines = deck.splitlines()
    typ = sim.Corner("typ", "tt", VDD, 27)
    return "\n".join(lines[:1] + sim.header(typ) + [f'.include "{net}"', f'.include "{kit_spice()}"']
                     + lines[1:]) + "\n"


def test_every_arc_and_the_energy_against_ngspice_meas(tmp_path, monkeypatch):
    monkeypatch.undo()
    hold = voter.hold_ns()
    _, arcs = voter.walk(hold)
    meas = []
    for n, arc in enumerate(arcs):
        td = f"{arc.t_ns - 0.01:g}n"
        meas += [f"meas tran tp{n} trig v({arc.pin.lower()}) val=0.6 {arc.edge}=1 td={td} "
                 f"targ v(maj3_1_y) val=0.6 {arc.edge}=1 td={td}",
                 f"meas tran q{n} integ i(vdd_maj3_1) from={arc.t_ns:g}n to={arc.t_ns + hold:g}n",
                 f'echo "k_tp{n} = $&tp{n}"', f'echo "k_q{n} = $&q{n}"']
    deck = voter.deck().replace("\n.endc", "\n" + "\n".join(meas) + "\n.endc")
    out = _spice_run(tmp_path, _models(deck))
    values, _ = voter.figures(read_waves(tmp_path / voter.WAVE_FILE))
    number = {k: float(out.split(f"{k} = ")[1].split()[0]) for k in
              [f"k_tp{n}" for n in range(len(arcs))] + [f"k_q{n}" for n in range(len(arcs))]}
    for n, arc in enumerate(arcs):
        assert values[f"maj3_1_{arc.name}_ps"] == pytest.approx(number[f"k_tp{n}"] * 1e12, rel=0.01), arc.name
    spice_e = -VDD * sum(number[f"k_q{n}"] for n in range(len(arcs))) / len(arcs) * 1e15
    assert values["maj3_1_e_toggle_fj"] == pytest.approx(spice_e, rel=0.01)
    floor_fj = 0.5 * voter.LOAD_FF * VDD ** 2
    assert floor_fj < values["maj3_1_e_toggle_fj"] < 3 * floor_fj


@pytest.mark.parametrize("text,match", [(None, "cannot read"), ("* nothing\n", "no .subckt kit_maj3"),
                                        (".subckt kit_maj3x A B C Y VDD VSS\n.ends\n", "no .subckt kit_maj3"),
                                        (".subckt kit_maj3 A B C Y VDD VSS\nX1 a b\n", "no .subckt kit_maj3")])
def test_a_missing_or_garbled_kit_mapping_fails(tmp_path, text, match):
    from kuriv import decks
    path = tmp_path / "kit_maj3.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=match):
        decks.kit_subckt(path, "kit_maj3")
