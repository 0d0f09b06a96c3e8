"""kuriv.delays: the delay vectors' measurement, its failures, and one figure against ngspice and a
hand estimate."""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kuriv import ROOT, delays

VDD = 1.2


def ramp(t, t0_ns, rising, ramp_ps=50):
    x = np.clip((t - t0_ns * 1e-9) / (ramp_ps * 1e-12), 0, 1)
    return VDD * (x if rising else 1 - x)


def waves(out_edges: dict[str, list[tuple[float, bool]]]):
    """a rises at 20 ns; c0 falls at 40 ns and rises at 60 ns; each output moves at the given times."""
    t = np.linspace(0, 80e-9, 80001)
    w = {"time": t, "v(a)": ramp(t, 20, True),
         "v(c0)": np.where(t < 50e-9, ramp(t, 40, False), ramp(t, 60, True))}
    for name, moves in out_edges.items():
        v = np.zeros_like(t) if moves and moves[0][1] else np.full_like(t, VDD)
        for t_ns, rising in moves:
            v = np.where(t >= t_ns * 1e-9 - 1e-12, ramp(t, t_ns, rising), v)
        w[f"v({name})"] = v
    return w


def test_crossings_interpolate_and_give_the_sense():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert delays.crossings(t, v, 0.25) == [(0.25, 1), (2.75, -1)]


EDGE = delays.Edge("tp_wc", "a", 20, ("s1", "c4"))


@pytest.mark.parametrize("s1_ns,c4_ns", [(20.3, 20.7), (20.7, 20.3)])
def test_last_output_ends_the_delay_in_both_orders(s1_ns, c4_ns):
    w = waves({"x_s1": [(s1_ns, True)], "x_c4": [(c4_ns, True)]})
    got = delays.delay(w, EDGE, "x", 20, VDD)
    assert got == pytest.approx(20.725e-9 - 20.025e-9, abs=2e-12)


def test_an_output_that_does_not_move_is_left_out():
    w = waves({"x_s1": [], "x_c4": [(20.5, True)]})
    assert delays.delay(w, EDGE, "x", 20, VDD) == pytest.approx(0.5e-9, abs=2e-12)


def test_no_output_crossing_fails():
    w = waves({"x_s1": [], "x_c4": []})
    with pytest.raises(delays.DelayError, match="no output"):
        delays.delay(w, EDGE, "x", 20, VDD)


def test_window_edge_counts_and_one_step_past_does_not():
    w = waves({"x_s1": [], "x_c4": [(30.0, True)]})
    ramp_mid = 20.025e-9
    window = (30.025e-9 - 20e-9) * 1e9
    assert delays.delay(w, EDGE, "x", window + 1e-3, VDD) == pytest.approx(30.025e-9 - ramp_mid, abs=2e-12)
    with pytest.raises(delays.DelayError):
        delays.delay(w, EDGE, "x", window - 1e-3, VDD)


def test_input_that_never_moves_fails():
    w = waves({"x_s1": [(20.5, True)], "x_c4": [(20.5, True)]})
    w["v(a)"] = np.zeros_like(w["time"])
    with pytest.raises(delays.DelayError, match="does not cross"):
        delays.delay(w, EDGE, "x", 20, VDD)


def pulse(t, t0_ns, amps, width_ns=1.0):
    return np.where((t >= t0_ns * 1e-9) & (t < (t0_ns + width_ns) * 1e-9), amps, 0.0)


def figure_waves():
    # kit: 0.5 ns to each edge; cla1_4: tp_wc 0.25 ns, tp_c0 (c0 falling) 1.0 ns, tp_c1 (rising) 0.2 ns
    # cla1_4's C3: 0.8 ns after c0 falls, 0.15 ns after it rises; cla1_4's S2 rises 0.6 ns after c0 rises
    moves = {"kit": [(20.5, True), (40.5, False), (60.5, True)],
             "cla1_4": [(20.25, True), (41.0, False), (60.2, True)]}
    w = waves({f"{who}_{out}": ms if out == "c4" else [] for who, ms in moves.items()
               for out in ("s1", "s3", "s4", "c4")} | {"cla1_4_c3": [(40.8, False), (60.15, True)]}
              | {"kit_s2": [], "cla1_4_s2": [(40.9, False), (60.6, True)]})
    # supplies: 1 uA for 1 ns after c0 falls, 2 uA for 1 ns after it rises (kit), 3 and 5 uA (cla1_4);
    # the carry in gives 0.5 uA for 1 ns after each edge, at 0 V after the fall and 1.2 V after the rise
    t = w["time"]
    for who, fall_a, rise_a in (("kit", 1e-6, 2e-6), ("cla1_4", 3e-6, 5e-6)):
        w[f"i(vdd_{who})"] = -(pulse(t, 40.1, fall_a) + pulse(t, 60.1, rise_a))
        w[f"i(vin_{who})"] = pulse(t, 40.1, 0.5e-6) + pulse(t, 60.1, 0.5e-6)
    return w


def test_figures_take_ratio_over_the_kit_and_the_right_edges():
    f = delays.figures(figure_waves(), ["kuriv_cla1_4"])
    assert f["cla1_4_tp_c0_c3_ps"] == pytest.approx(800, abs=2)
    assert f["cla1_4_tp_c1_c3_ps"] == pytest.approx(150, abs=2)
    assert f["cla1_4_c4_over_c3_rise"] == pytest.approx(200 / 150, abs=0.02)    # not 150/200, not 1000/800
    assert f["kit_tp_wc_ps"] == pytest.approx(500, abs=2)
    assert f["cla1_4_tp_wc_vs_kit"] == pytest.approx(0.5, abs=0.01)
    assert f["cla1_4_tp_c0_vs_kit"] == pytest.approx(2.0, abs=0.01)
    assert f["cla1_4_tp_c1_vs_kit"] == pytest.approx(0.4, abs=0.01)


def test_tp_wc_of_the_c0_edge_is_the_last_output_after_c0_rises():
    f = delays.figures(figure_waves(), ["kuriv_cla1_4"])
    assert f["kit_tp_wc_c0_ps"] == pytest.approx(500, abs=2)
    assert f["cla1_4_tp_wc_c0_ps"] == pytest.approx(600, abs=2)       # S2, after C4 at 200 ps
    assert f["cla1_4_tp_wc_c0_vs_kit"] == pytest.approx(1.2, abs=0.01)


def test_energy_of_each_edge_from_the_supply_and_the_carry_in():
    f = delays.figures(figure_waves(), ["kuriv_cla1_4"])
    # 1.2 V x 1 uA x 1 ns = 1.2 fJ
    assert f["kit_e_c0_fall_fj"] == pytest.approx(1.2, rel=0.01)
    assert f["kit_e_c0_rise_fj"] == pytest.approx(2.4, rel=0.01)
    assert f["cla1_4_e_c0_fall_fj"] == pytest.approx(3.6, rel=0.01)
    assert f["cla1_4_e_c0_rise_fj"] == pytest.approx(6.0, rel=0.01)
    assert f["cla1_4_e_in_fall_fj"] == pytest.approx(0.0, abs=0.01)
    assert f["cla1_4_e_in_rise_fj"] == pytest.approx(0.6, rel=0.01)


def test_energy_window_interpolates_its_ends_and_must_lie_in_the_run():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    p = np.array([0.0, 1.0, 1.0, 0.0])
    assert delays.energy(t, p, 0.5, 2.5) == pytest.approx(1.75e-9)
    assert delays.energy(t, p, 0.0, 3.0 + 0.0009) == pytest.approx(2e-9)   # within 1 ps of the end
    with pytest.raises(delays.DelayError, match="not within the run"):
        delays.energy(t, p, 0.0, 3.0 + 0.0011)


def test_a_missing_supply_current_fails():
    w = figure_waves()
    del w["i(vin_kit)"]
    with pytest.raises(delays.DelayError, match=r"no waveform i\(vin_kit\)"):
        delays.figures(w, ["kuriv_cla1_4"])


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="cannot read"):
        delays.read_waves(tmp_path / "none.txt")


@pytest.mark.parametrize("text,match", [
    ("time v(a)\n0 0\n1e-9 zz\n", "no list of numbers"),
    ("t v(a)\n0 0\n1e-9 1\n", "header"),
    ("time v(a)\n0 0\n1e-9 1 2\n", "columns"),
    ("time v(a)\n2e-9 0\n1e-9 1\n", "backwards"),
    ("time v(a)\n", "no waveform rows"),
])
def test_garbled_wave_file_fails(tmp_path, text, match):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(delays.DelayError, match=match):
        delays.read_waves(path)


def test_post_without_a_run_folder_exits_nonzero(tmp_path):
    assert delays.main(["post", "--dir", str(tmp_path)]) == 1


def test_deck_holds_each_vector_for_step_ns_and_loads_every_output():
    text = delays.deck(["kuriv_cla1_4"])
    assert "generated by kuriv.delays" in text.splitlines()[1]
    assert "vc0 c0 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})" in text
    for who in ("cla1_4", "kit"):
        for out in ("s1", "s2", "s3", "s4", "c4"):
            assert f"cl_{who}_{out} {who}_{out} 0 10f" in text
        assert f"vdd_{who} {who}_vdd 0 {{vdd}}" in text and f"vin_{who} c0 {who}_c0 0" in text


# tp_C1 of kuriv_cla1_4 once more: ngspice's own measure on the same waveform, and a hand estimate

def _spice_run(tmp_path: Path, body: str) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    shutil.copy(Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    (tmp_path / "run.sp").write_text(body)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=env, timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return proc.stdout


def test_tp_c1_matches_ngspice_measure_and_an_elmore_estimate(tmp_path):
    schematic = (ROOT / "cells" / "kuriv_cla1_4" / "kuriv_cla1_4.spice").read_text()
    body = f"""* tp_c1 of kuriv_cla1_4 (hand schematic), tt 1.2 V 27 C
.lib cornerMOSlv.lib mos_tt
{schematic}
vdd vdd 0 1.2
vhi hi 0 1.2
vc0 c0 0 pwl(0 1.2 40n 1.2 40.05n 0 60n 0 60.05n 1.2)
va a 0 0
xdut c0 hi 0 hi hi 0 hi hi 0 hi hi 0 hi c1 c2 c3 c4 vdd 0 kuriv_cla1_4
cl c4 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 80n 0 10p
meas tran tp trig v(c0) val=0.6 rise=1 targ v(c4) val=0.6 rise=1
echo "ngspice_tp_c1 = $&tp"
wrdata waves.txt v(a) v(c0) v(c4)
.endc
.end
"""
    out = _spice_run(tmp_path, body)
    spice_tp = float(out.split("ngspice_tp_c1 = ")[1].split()[0])
    w = delays.read_waves(tmp_path / "waves.txt")
    w["v(x_c4)"] = w.pop("v(c4)")
    edge = delays.Edge("tp_c1", "c0", 60, ("c4",))
    ours = delays.delay(w, edge, "x", 20, 1.2)
    assert ours == pytest.approx(spice_tp, rel=0.01)
    assert ours == pytest.approx(elmore_tp_c1_s(), rel=0.4)


def elmore_tp_c1_s() -> float:
    """C0 rises: the input inverter's NMOS pulls X0 low and X1..X4 follow through the pass devices,
    an Elmore sum of each resistance times the capacitance behind it; the restoring inverter then
    turns C4 around, half the chain's 10-90% ramp (2.2 tau) after X4's 50% point plus its own step
    delay into 10 fF. Resistances are the kit's sg13g2_inv_1 typical table slopes over ln 2 (NMOS
    2.4 kohm um, PMOS 4.5 kohm um); gate 1.0 fF/um and drain 0.8 fF/um are round figures."""
    from kuriv.cells import cla1
    s = cla1.OPTIONS[cla1.STAGE]
    assert s["kind"] == "inv", "the estimate covers a stage of one restoring inverter"
    r_n, r_p, c_g, c_d, ln2 = 2.4e3, 4.5e3, 1.0e-15, 0.8e-15, 0.69
    node = c_d * (2 * s["pass_n"] + s["down_n"] + s["up_p"] + s["r_p"]) + c_g * (s["o_n"] + s["o_p"])
    x0 = c_d * (s["in_n"] + s["in_p"] + s["pass_n"])
    tau = r_n / s["in_n"] * (x0 + 4 * node)
    for k in range(4):
        tau += r_n / s["pass_n"] * (4 - k) * node
    out = r_p / s["o_p"] * (10e-15 + c_d * (s["o_n"] + s["o_p"]) + c_g * s["r_p"])
    return ln2 * tau + 0.5 * 2.2 * tau + ln2 * out


# the energy figures against a second simulation: one kuriv_cla1_4 adder on its own, its supply's
# charge measured by ngspice's meas, at typ

def _netlists() -> list[str]:
    from kuriv.kitnet import kit_spice
    nets = [ROOT / "build" / "extracted" / f"{c}.spice" for c in ("kuriv_pgn_1", "kuriv_cla1_4")]
    for net in nets:
        assert net.is_file(), "run make extract first"
    return [f'.include "{n}"' for n in nets + [kit_spice()]]


def _with_models(deck: str) -> str:
    from kuriv.char import sim
    lines = deck.splitlines()
    typ = sim.Corner("typ", "tt", VDD, 27)
    return "\n".join(lines[:1] + sim.header(typ) + _netlists() + lines[1:]) + "\n"


def test_energy_of_the_cla1_adder_against_ngspice_meas(tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    _spice_run(bench, _with_models(delays.deck(["kuriv_cla1_4"])))
    ours = delays.figures(delays.read_waves(bench / delays.WAVE_FILE), ["kuriv_cla1_4"])

    pgn = [f"xp{k} a 0 p{k} g{k} gb{k} n{k} nb{k} vdd 0 kuriv_pgn_1" for k in range(1, 5)]
    cla = "xc c0 " + " ".join(f"p{k} g{k} nb{k}" for k in range(1, 5)) + " c1 c2 c3 c4 vdd 0 kuriv_cla1_4"
    sums = [f"xs{k} s{k} p{k} {'c0' if k == 1 else f'c{k - 1}'} vdd 0 sg13g2_xor2_1" for k in range(1, 5)]
    loads = [f"cl{o} {o} 0 10f" for o in ("s1", "s2", "s3", "s4", "c4")]
    body = "\n".join(["* one kuriv_cla1_4 adder, A = 0xF, B = 0, C0 falling at 40 ns and rising at 60 ns",
                      *pgn, cla, *sums, *loads, "vdd vdd 0 1.2", "va a 0 pwl(0 0 20n 0 20.05n 1.2)",
                      "vc0 c0 0 pwl(0 1.2 40n 1.2 40.05n 0 60n 0 60.05n 1.2)",
                      ".control", "set num_threads=1", "tran 1p 80n 0 10p",
                      "meas tran q_fall integ i(vdd) from=40n to=60n",
                      "meas tran q_rise integ i(vdd) from=60n to=80n",
                      'echo "k_fall = $&q_fall"', 'echo "k_rise = $&q_rise"', ".endc", ".end"])
    out = _spice_run(tmp_path, _with_models(body))
    q = {k: float(out.split(f"{k} = ")[1].split()[0]) for k in ("k_fall", "k_rise")}
    assert ours["cla1_4_e_c0_fall_fj"] == pytest.approx(-VDD * q["k_fall"] * 1e15, rel=0.05)
    assert ours["cla1_4_e_c0_rise_fj"] == pytest.approx(-VDD * q["k_rise"] * 1e15, rel=0.05)
