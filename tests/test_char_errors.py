import os
import subprocess
import sys
from pathlib import Path

import pytest

from kuriv import ROOT, liberty
from kuriv.char import library, run, sim

CASES = Path(__file__).parent / "cases"
TYP = library.CORNERS["typ"]
PORTS = ["A", "Y", "VDD", "VSS"]


def tinv(netlist: Path) -> run.CellSpec:
    return run.CellSpec("tinv", PORTS, ["A"], {"Y": "!A"}, None, 2.0, [0.05], [0.002], netlist, 1.0)


def one_line(proc) -> str:
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 1 and len(lines) == 1, (proc.returncode, proc.stderr)
    assert "Traceback" not in proc.stderr
    return lines[0]


def kuriv_char(args, env=None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "kuriv.char"] + args, cwd=ROOT, capture_output=True, text=True,
                          timeout=300, env=env, stdin=subprocess.DEVNULL)


# the .subckt line

def test_continuation_lines_are_joined():
    assert sim.subckt_pins(CASES / "tinv_pins.spice", "TINV") == PORTS
    sim.check_pins(CASES / "tinv_pins.spice", "tinv", PORTS)


def test_a_parameter_ends_the_pin_list():
    assert sim.subckt_pins(CASES / "tinv_long.spice", "tinv") == PORTS + ["VNW"]


@pytest.mark.parametrize("case, cause", [
    ("tinv_order.spice", r"in the order Y A VDD VSS, not A Y VDD VSS"),
    ("tinv_short.spice", r"missing VSS$"),
    ("tinv_long.spice", r"not in the description VNW$"),
    ("tinv_other.spice", r"no \.subckt tinv \(it holds tbuf\)"),
])
def test_a_pin_list_that_differs_fails_naming_the_netlist(case, cause):
    with pytest.raises(sim.SimError, match=rf"^{CASES / case}: .*{cause}"):
        sim.check_pins(CASES / case, "tinv", PORTS)


def test_a_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(sim.SimError, match=rf"no netlist {tmp_path / 'absent.spice'}"):
        sim.check_pins(tmp_path / "absent.spice", "tinv", PORTS)


def test_the_characteriser_stops_before_any_simulation(tmp_path):
    with pytest.raises(sim.SimError, match="tinv_order.spice: .subckt tinv pins differ"):
        run.Characteriser(tinv(CASES / "tinv_order.spice"), TYP, tmp_path / "work", 1).characterise()
    assert not (tmp_path / "work").exists()


def test_the_joined_pin_list_is_ngspice_s(tmp_path):
    # one short characterisation: a pin list ngspice read otherwise would not give an inverter
    result = run.Characteriser(tinv(CASES / "tinv_pins.spice"), TYP, tmp_path / "work", 1).characterise()
    (arc,) = result["arcs"]
    assert arc["sense"] == "negative_unate"
    assert 0 < arc["rise"]["delay_ns"][0][0] < 0.5 and 0 < arc["fall"]["delay_ns"][0][0] < 0.5


# the command line

def test_kuriv_char_cell_prints_one_line_for_a_pin_list_that_differs(tmp_path):
    assert (ROOT / "build" / "lef" / "kuriv_pgn_1.lef").is_file(), "run make layout first"
    netlist = CASES / "pgn_order.spice"
    proc = kuriv_char(["cell", "kuriv_pgn_1", "--netlist", str(netlist), "--folder", str(tmp_path), "-j", "1"])
    line = one_line(proc)
    assert f"{netlist}: .subckt kuriv_pgn_1 pins differ" in line
    assert "in the order B A P G" in line
    assert not list(tmp_path.rglob("*.json"))


def test_kuriv_char_kit_cell_without_a_liberty_pin_prints_one_line(tmp_path):
    netlist = CASES / "kit_inv_no_a.spice"
    proc = kuriv_char(["cell", "sg13g2_inv_1", "--kit", "--netlist", str(netlist), "--folder", str(tmp_path),
                       "-j", "1"])
    assert f"{netlist}: .subckt sg13g2_inv_1 lacks the kit Liberty's pins A" in one_line(proc)


def test_kuriv_char_prints_one_line_for_a_truncated_kit_liberty(tmp_path):
    good = (sim.kit_root() / library.KIT_LIBERTY).read_text()
    cut = tmp_path / "nokitroot" / sim.KIT / library.KIT_LIBERTY
    cut.parent.mkdir(parents=True)
    cut.write_text(good[:good.index("cell (sg13g2_inv_1)") + 2000])
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokitroot"))
    proc = kuriv_char(["key", "sg13g2_inv_1", "--kit", "--netlist", str(CASES / "kit_inv.spice")], env)
    line = one_line(proc)
    assert f"{cut}: line " in line and "unexpected end of file" in line
    with pytest.raises(liberty.LibertyError, match=str(cut)):
        library.kit_spec("sg13g2_inv_1", CASES / "kit_inv.spice", cut)


def test_kuriv_char_prints_one_line_for_a_missing_kit_liberty(tmp_path):
    root = tmp_path / "nokitroot"
    (root / sim.KIT).mkdir(parents=True)
    proc = kuriv_char(["key", "sg13g2_inv_1", "--kit", "--netlist", str(CASES / "kit_inv.spice")],
                      dict(os.environ, PDK_ROOT=str(root)))
    assert f"{root / sim.KIT / library.KIT_LIBERTY}: cannot be read" in one_line(proc)
