"""Figures that signoff compares only within a factor of 1.35 (pin capacitance, leakage, internal energy),
each against a second simulation: a deck written here, measured by ngspice's own meas and op."""
import os
import subprocess

import pytest

from kuriv import ROOT
from kuriv.char import fragment, sim

VDD = 1.2
CORNER = sim.Corner("typ", "tt", VDD, 27)
NET = ROOT / "build" / "extracted" / "kuriv_pgn_1.spice"
RESULT = fragment.path("typ", "kuriv_pgn_1")


def ngspice(tmp_path, body: list[str], net=NET, instance="xdut a b p g gb n nb vdd vss kuriv_pgn_1") -> dict[str, float]:
    """The k_ values that a deck of the cell's netlist and body prints."""
    deck = tmp_path / "second.sp"
    deck.write_text("\n".join(["* second simulation"] + sim.header(CORNER) + [
        f'.include "{net}"', instance, f"vvdd vdd 0 {VDD}", "vvss vss 0 0"] + body + [".end"]) + "\n")
    sim.spiceinit(tmp_path)
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": sim.KIT}, timeout=300)
    values = {}
    for ln in out.stdout.splitlines():
        parts = ln.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].startswith("k_"):
            values[parts[0]] = float(parts[2])
    assert out.returncode == 0 and values, out.stdout[-2000:] + out.stderr[-2000:]
    return values


@pytest.fixture(scope="module")
def result():
    assert NET.is_file(), "run make extract first"
    return fragment.load(RESULT, "kuriv_pgn_1", CORNER)


def test_rise_capacitance_of_a(result, tmp_path):
    # A rises at 1 ns in 0.1 ns with B low, then again with B high; charge from A's source over the swing
    loads = [f"c{o} {o} 0 15f" for o in ("p", "g", "gb", "n", "nb")]
    charges = []
    for b in (0, VDD):
        v = ngspice(tmp_path, loads + [
            "va a 0 pwl(0 0 1n 0 1.1n 1.2)", f"vb b 0 {b}",
            ".tran 2p 6n",
            ".meas tran k_q integ i(va) from=0.9n to=6n"])
        charges.append(abs(v["k_q"]) / VDD * 1e12)
    second = sum(charges) / 2
    assert result["capacitance"]["A"]["rise_pf"] == pytest.approx(second, rel=0.03)


def test_leakage_with_both_inputs_high(result, tmp_path):
    v = ngspice(tmp_path, [f"va a 0 {VDD}", f"vb b 0 {VDD}",
                           ".control", "op", f"let kp = -({VDD}*i(vvdd) + {VDD}*i(va) + {VDD}*i(vb))",
                           "echo k_p = $&kp", ".endc"])
    table = dict(map(tuple, result["leakage_pw"]))["A&B"]
    assert table == pytest.approx(v["k_p"] * 1e12, rel=0.01)


def test_energy_of_g_rising_from_a(result, tmp_path):
    # A rises with B high: G rises, P and GB fall. Every output carries the table's load; the supply
    # also charges G's load, so C VDD^2 of one output comes off, and the three outputs that switch
    # share the rest.
    (group,) = [a for a in result["arcs"] if (a["output"], a["related"]) == ("G", "A")][0]["power"]
    arc = group["rise"]
    assert arc["from"] == "A=0 B=1"
    slew, load = arc["slews_ns"][0], arc["loads_pf"][0]
    ramp = slew / 0.6
    window = result["step_ns"]
    loads = [f"c{o} {o} 0 {load}p" for o in ("p", "g", "gb", "n", "nb")]
    v = ngspice(tmp_path, loads + [
        f"va a 0 pwl(0 0 0.5n 0 {0.5 + ramp}n 1.2)", f"vb b 0 {VDD}",
        f".tran 1p {0.5 + ramp + window}n",
        f".meas tran k_q integ i(vvdd) from=0.5n to={0.5 + ramp + window}n",
        f".meas tran k_i find i(vvdd) at={0.5 + ramp + window}n"])
    energy_pj = ((-v["k_q"] + v["k_i"] * (ramp + window) * 1e-9) * VDD * 1e12 - load * VDD * VDD) / 3
    assert arc["energy_pj"][0][0] == pytest.approx(energy_pj, rel=0.05, abs=2e-5)



def test_energy_of_a_carry_from_its_median_state(tmp_path):
    # kuriv_cla1_4 at typ: the first part of C1 from NB1 that rises, at the first slew and load, from
    # the state that the fragment names; every carry carries the load, each that rises takes its
    # C VDD^2 off, and the carries that switch share the rest
    from kuriv.cells import cla1
    from kuriv.char import logic
    frag = fragment.load(fragment.path("typ", cla1.NAME), cla1.NAME, CORNER)
    group = [g for a in frag["arcs"] if (a["output"], a["related"]) == ("C1", "NB1") and "rise" in a
             for g in a["power"] if "rise" in g][0]
    arc = group["rise"]
    state = {k: int(v) for k, v in (kv.split("=") for kv in arc["from"].split())}
    moving = arc["pins"].split()
    after = {p: (1 - v if p in moving else v) for p, v in state.items()}
    cell = logic.Cell(cla1.NAME, cla1.INPUTS, cla1.FUNCTIONS, cla1.LEGAL)
    out0 = cell.output(tuple(state[p] for p in cla1.INPUTS))
    out1 = cell.output(tuple(after[p] for p in cla1.INPUTS))
    assert (out0["C1"], out1["C1"]) == (0, 1)
    rising = [o for o in cla1.FUNCTIONS if (out0[o], out1[o]) == (0, 1)]
    switching = [o for o in cla1.FUNCTIONS if out0[o] != out1[o]]
    slew, load = arc["slews_ns"][0], arc["loads_pf"][0]
    ramp, window = slew / 0.6, frag["step_ns"]
    end = 0.5 + ramp + window
    lines = [f"v{p.lower()} {p.lower()} 0 pwl(0 {VDD * state[p]} 0.5n {VDD * state[p]} "
             f"{0.5 + ramp}n {VDD * after[p]})" for p in cla1.INPUTS]
    lines += [f"c{o.lower()} {o.lower()} 0 {load}p" for o in cla1.FUNCTIONS]
    lines += [f".tran 1p {end}n", f".meas tran k_q integ i(vvdd) from=0.5n to={end}n",
              f".meas tran k_i find i(vvdd) at={end}n", f".meas tran k_c1 find v(c1) at={end}n"]
    v = ngspice(tmp_path, lines, ROOT / "build" / "extracted" / f"{cla1.NAME}.spice",
                "xdut " + " ".join(p.lower() for p in cla1.PORTS) + f" {cla1.NAME}")
    assert v["k_c1"] > 0.9 * VDD
    energy_pj = ((-v["k_q"] + v["k_i"] * (ramp + window) * 1e-9) * VDD * 1e12
                 - len(rising) * load * VDD * VDD) / len(switching)
    assert arc["energy_pj"][0][0] == pytest.approx(energy_pj, rel=0.05, abs=2e-5)
