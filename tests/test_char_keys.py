"""Keyed characterisation: each kind of input changes the key, a bad fragment fails with its path, the
reproduction holds to 1 %, and a stale fragment is found without characterising."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kuriv import ROOT
from kuriv.char import fragment, key, library, sim

TYP = library.CORNERS["typ"]
NETLIST = ROOT / "build" / "extracted" / "kuriv_pgn_1.spice"


def pgn_description(**changes):
    d = {"ports": ["A", "B", "P", "G", "GB", "N", "NB", "VDD", "VSS"], "inputs": ["A", "B"],
         "functions": {"P": "(A^B)"}, "legal": None, "step_ns": 6.0}
    return d | changes


def inputs(netlist=NETLIST, description=None):
    return key.inputs(description or pgn_description(), [TYP], [netlist])


@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), "run make extract first"
    return NETLIST


# each kind of input changes the key, and the change is named

def test_a_netlist_byte(netlist, tmp_path):
    copy = tmp_path / netlist.name
    copy.write_bytes(netlist.read_bytes().replace(b"w=0.5u", b"w=0.6u", 1))
    assert key.changes(key.make(inputs(netlist)), key.make(inputs(copy))) == ["netlist kuriv_pgn_1"]


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The kit's ngspice tree, copied, with PDK_ROOT on the copy."""
    src = sim.kit_root() / "libs.tech" / "ngspice"
    dst = tmp_path / "nokitroot" / sim.KIT / "libs.tech" / "ngspice"
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("*.va", "*.pdf", "*.html", "__pycache__"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokitroot"))
    return dst


def test_a_file_deep_in_the_include_chain_of_a_copied_model_tree(netlist, kit_copy):
    before = key.make(inputs(netlist))
    deep = kit_copy / "models" / "sg13g2_moslv_parm.lib"       # cornerMOSlv.lib -> _mod.lib -> _parm.lib
    deep.write_text(deep.read_text() + "\n* refitted\n")
    assert key.changes(before, key.make(inputs(netlist))) == [
        "model $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"]


def test_an_osdi(netlist, kit_copy):
    before = key.make(inputs(netlist))
    osdi = kit_copy / "osdi" / "psp103.osdi"
    osdi.write_bytes(osdi.read_bytes() + b"\0")
    assert key.changes(before, key.make(inputs(netlist))) == [
        "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"]


def test_a_file_that_the_chain_names_but_is_missing_fails(netlist, kit_copy):
    (kit_copy / "models" / "sg13g2_moslv_parm.lib").unlink()
    with pytest.raises(sim.SimError, match="sg13g2_moslv_parm.lib, which does not exist"):
        inputs(netlist)


def test_a_kuriv_module(tmp_path, netlist):
    proj = tmp_path / "proj"
    shutil.copytree(ROOT / "kuriv", proj / "kuriv", ignore=shutil.ignore_patterns("__pycache__"))
    (proj / "build").symlink_to(ROOT / "build")

    def today():
        out = subprocess.run([sys.executable, "-m", "kuriv.char", "key", "kuriv_pgn_1", "--netlist", str(netlist)],
                             cwd=proj, capture_output=True, text=True, timeout=300,
                             env={**os.environ, "PYTHONPATH": str(proj)})
        assert out.returncode == 0, out.stderr
        return json.loads(out.stdout)["typ"]

    before = today()
    run_py = proj / "kuriv" / "char" / "run.py"
    run_py.write_text(run_py.read_text() + "\n")
    assert key.changes(before, today()) == ["module kuriv/char/run.py"]


def test_a_package_version(netlist, monkeypatch):
    before = key.make(inputs(netlist))
    assert "package numpy" in before["inputs"]
    real = key.importlib.metadata.version
    monkeypatch.setattr(key.importlib.metadata, "version", lambda d: "0.0" if d == "numpy" else real(d))
    assert key.changes(before, key.make(inputs(netlist))) == ["package numpy"]


def test_the_ngspice_version(netlist, tmp_path, monkeypatch):
    before = key.make(inputs(netlist))
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho '** ngspice-46 : Circuit level simulation program'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    assert key.changes(before, key.make(inputs(netlist))) == ["ngspice"]


def test_step_ns(netlist):
    before = key.make(inputs(netlist))
    after = key.make(inputs(netlist, pgn_description(step_ns=8.0)))
    assert key.changes(before, after) == ["description"]


def test_an_input_read_by_only_one_side_is_named():
    a = key.make({"x": "1", "y": "2"})
    b = key.make({"x": "1", "z": "3"})
    assert key.changes(a, b) == ["y (no longer read)", "z (new)"]


# fragments that are missing, garbled or foreign fail with their path

def good_fragment(cell="kuriv_pgn_1", corner=TYP):
    """A whole fragment of a made-up inverter that carries a cell's name."""
    table = {"slews_ns": [0.1], "loads_pf": [0.01], "delay_ns": [[0.05]], "slew_ns": [[0.04]],
             "energy_pj": [[0.001]]}
    return {"cell": cell, "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                                     "temp": corner.temp},
            "key": key.make({"x": "1", "description": json.dumps({"legal": None})}),
            "inputs": ["A"], "functions": {"Y": "!A"}, "slews_ns": [0.1], "loads_pf": [0.01],
            "arcs": [{"output": "Y", "related": "A", "sense": "negative_unate", "when": None,
                      "rise": table, "fall": table, "power": [{"when": None, "rise": table, "fall": table}]}],
            "capacitance": {"A": {"rise_pf": 0.002, "fall_pf": 0.002}}, "leakage_pw": [["!A", 1.0], ["A", 2.0]]}


def test_a_good_fragment_loads(tmp_path):
    p = fragment.path("typ", "kuriv_pgn_1", tmp_path)
    fragment.write(good_fragment(), p)
    assert fragment.load(p, "kuriv_pgn_1", TYP)["cell"] == "kuriv_pgn_1"


@pytest.mark.parametrize("damage,match", [
    (None, "no characterisation fragment"),
    (lambda t: t[: len(t) // 2], "garbled"),
    (lambda t: t.replace('"key"', '"kee"'), "does not match its digest"),
    (lambda t: t.replace('"digest"', '"digset"'), "no digest"),
    (lambda t: t.replace('"generated"', '"made"'), "not a fragment"),
    (lambda t: t.replace('"kuriv_pgn_1"', '"kuriv_cla1_4"'), "foreign fragment, of cell kuriv_cla1_4"),
    (lambda t: t.replace('"tt"', '"ss"'), "foreign fragment, characterised at"),
])
def test_a_bad_fragment_fails_with_its_path(tmp_path, damage, match):
    p = fragment.path("typ", "kuriv_pgn_1", tmp_path)
    if damage:
        fragment.write(good_fragment(), p)
        p.write_text(damage(p.read_text()))
        if "digest" not in match and "garbled" not in match:    # digest made again, so that the
            data = json.loads(p.read_text())                       # check after it acts
            data["digest"] = fragment.body_digest(data)
            p.write_text(json.dumps(data))
    with pytest.raises(fragment.FragmentError, match=match) as err:
        fragment.load(p, "kuriv_pgn_1", TYP)
    assert str(p) in str(err.value)


def test_check_fails_on_a_garbled_fragment_and_names_it(tmp_path):
    folder = tmp_path / "char"
    for corner in library.CORNERS:
        dst = fragment.path(corner, "kuriv_pgn_1", folder)
        dst.parent.mkdir(parents=True)
        shutil.copy(fragment.path(corner, "kuriv_pgn_1"), dst)
    ok = subprocess.run([sys.executable, "-m", "kuriv.char", "check", "kuriv_pgn_1", "--folder", str(folder)],
                        cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    bad = fragment.path("slow", "kuriv_pgn_1", folder)
    bad.write_text(bad.read_text()[:100])
    out = subprocess.run([sys.executable, "-m", "kuriv.char", "check", "kuriv_pgn_1", "--folder", str(folder)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert out.returncode == 1 and f"{bad}: garbled" in out.stdout


# one netlist changed: that cell's fragments alone are stale

def test_touching_one_netlist_makes_that_cell_alone_stale(tmp_path):
    nets = tmp_path / "extracted"
    nets.mkdir()
    for cell in ("kuriv_pgn_1", "kuriv_cla1_4"):
        shutil.copy(ROOT / "build" / "extracted" / f"{cell}.spice", nets)
    touched = nets / "kuriv_pgn_1.spice"
    touched.write_text(touched.read_text() + "* one more line\n")
    out = subprocess.run([sys.executable, "-m", "kuriv.char", "update", "kuriv_pgn_1", "kuriv_cla1_4",
                          "--netlists", str(nets), "--dry-run"], cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    assert out.returncode == 0, out.stderr
    stale = [ln for ln in out.stdout.splitlines() if "stale" in ln]
    assert len(stale) == 2 and all("kuriv_pgn_1 at" in ln and "netlist kuriv_pgn_1" in ln for ln in stale), out.stdout


# the reproduced cell within 1 %

def arc_fragment(delay_ns, cap_pf=0.002, leak_pw=100.0):
    table = {"slews_ns": [0.1], "loads_pf": [0.01], "delay_ns": [[delay_ns]], "slew_ns": [[0.05]],
             "energy_pj": [[0.001]]}
    return {"arcs": [{"output": "Y", "related": "A", "sense": "negative_unate", "when": None, "rise": table,
                      "power": [{"when": None, "rise": table}]}],
            "capacitance": {"A": {"rise_pf": cap_pf, "fall_pf": cap_pf}}, "leakage_pw": [["!A", leak_pw]]}


@pytest.mark.parametrize("fresh,committed", [(0.1011, 0.1), (0.1, 0.1011), (0.0989, 0.1)])
def test_a_delay_just_past_one_percent_fails_either_way(fresh, committed):
    assert fragment.differences(arc_fragment(fresh), arc_fragment(committed))


@pytest.mark.parametrize("fresh,committed", [(0.1009, 0.1), (0.1, 0.1009), (0.0991, 0.1)])
def test_a_delay_within_one_percent_passes(fresh, committed):
    assert not fragment.differences(arc_fragment(fresh), arc_fragment(committed))


def test_capacitance_and_leakage_past_one_percent_fail():
    assert fragment.differences(arc_fragment(0.1, cap_pf=0.00203), arc_fragment(0.1))
    assert fragment.differences(arc_fragment(0.1, leak_pw=101.5), arc_fragment(0.1))


@pytest.mark.parametrize("fresh,committed", [(0.001011, 0.001), (0.001, 0.001011)])
def test_an_energy_just_past_one_percent_fails_either_way(fresh, committed):
    a, b = arc_fragment(0.1), arc_fragment(0.1)
    a["arcs"][0]["power"][0]["rise"] = a["arcs"][0]["power"][0]["rise"] | {"energy_pj": [[fresh]]}
    b["arcs"][0]["power"][0]["rise"] = b["arcs"][0]["power"][0]["rise"] | {"energy_pj": [[committed]]}
    assert [d for d in fragment.differences(a, b) if "power when None rise energy_pj[0][0]" in d]
    a["arcs"][0]["power"][0]["rise"]["energy_pj"] = [[0.0010009]]
    b["arcs"][0]["power"][0]["rise"]["energy_pj"] = [[0.001]]
    assert not fragment.differences(a, b)


def test_a_missing_power_group_is_a_difference():
    a = arc_fragment(0.1)
    b = arc_fragment(0.1)
    b["arcs"][0]["power"] = [{"when": "A", "rise": b["arcs"][0]["rise"]}]
    assert any("power group when None is in only one" in d for d in fragment.differences(a, b))


def test_a_missing_arc_is_a_difference():
    a = arc_fragment(0.1)
    b = arc_fragment(0.1) | {"arcs": []}
    assert fragment.differences(a, b) and fragment.differences(b, a)


def test_the_fragment_writer_keeps_six_digits_and_reads_back(tmp_path):
    p = tmp_path / "f.json"
    f = good_fragment() | {"arcs": [{"x": [[1.23456789, 2.0], [3.0, 4.0]]}]}
    fragment.write(f, p)
    assert json.loads(p.read_text())["arcs"][0]["x"][0] == [1.23457, 2.0]


# a kit laid out through links, as kit installers lay out versions

CELLS = ["kuriv_pgn_1", "kuriv_cla1_4", "kuriv_cla2f_4"]
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_xor2_1", "sg13g2_a21oi_1"]


def check(cells, kit_cells, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", "kuriv.char", "check", *cells, "--kit", *kit_cells],
                          cwd=cwd, capture_output=True, text=True, timeout=600, env={**os.environ, **(env or {})})


def test_a_kit_reached_through_a_link_keeps_every_fragment_current(tmp_path):
    real = sim.kit_root()
    version = tmp_path / "versions" / "v1" / sim.KIT
    shutil.copytree(real / "libs.tech" / "ngspice", version / "libs.tech" / "ngspice",
                    ignore=shutil.ignore_patterns("*.va", "*.pdf", "*.html", "__pycache__"))
    (version / "libs.ref").symlink_to(real / "libs.ref")
    (tmp_path / sim.KIT).symlink_to(version)
    out = check(CELLS, ["sg13g2_inv_1"], env={"PDK_ROOT": str(tmp_path)})
    assert out.returncode == 0 and "7 of 7 fragments carry today's key" in out.stdout, out.stdout + out.stderr

    deep = version / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    deep.write_bytes(deep.read_bytes() + b"*")
    out = check(CELLS, ["sg13g2_inv_1"], env={"PDK_ROOT": str(tmp_path)})
    assert out.returncode == 1 and "0 of 7 fragments" in out.stdout, out.stdout + out.stderr
    assert out.stdout.count("model $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib") == 7


# the key holds what reaches the numbers: a new cell and the drawing do not, the characteriser does

@pytest.fixture
def project_copy(tmp_path):
    proj = tmp_path / "proj"
    shutil.copytree(ROOT / "kuriv", proj / "kuriv", ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("build", "lib"):
        (proj / folder).symlink_to(ROOT / folder)
    return proj


def register_madeup(proj, extra=""):
    """Registers a made-up inverter kuriv_madeup_1 in a copy of the project; extra adds to its module."""
    cells_py = proj / "kuriv" / "cells" / "__init__.py"
    cells_py.write_text(cells_py.read_text().replace(
        '"kuriv_cla2f_4": "kuriv.cells.cla2f",', '"kuriv_cla2f_4": "kuriv.cells.cla2f",\n    "kuriv_madeup_1": "kuriv.cells.madeup",'))
    (proj / "kuriv" / "cells" / "madeup.py").write_text(
        'NAME = "kuriv_madeup_1"\nPORTS = ["A", "Y", "VDD", "VSS"]\nINPUTS = ["A"]\nFUNCTIONS = {"Y": "!A"}\n'
        'LEGAL = None\nSTEP_NS = None\n' + extra)
    assert "kuriv_madeup_1" in cells_py.read_text()


def test_a_new_cell_and_a_drawing_change_leave_every_fragment_current(project_copy):
    register_madeup(project_copy)
    draw = project_copy / "kuriv" / "draw.py"
    draw.write_text(draw.read_text() + "\n# a drawing primitive changed\n")
    out = check(CELLS, KIT_CELLS, cwd=project_copy, env={"PYTHONPATH": str(project_copy)})
    assert out.returncode == 0 and "11 of 11 fragments carry today's key" in out.stdout, out.stdout + out.stderr


def test_a_characteriser_change_stales_every_fragment(project_copy):
    run_py = project_copy / "kuriv" / "char" / "run.py"
    run_py.write_text(run_py.read_text() + "\n")
    out = check(CELLS, KIT_CELLS, cwd=project_copy, env={"PYTHONPATH": str(project_copy)})
    assert out.returncode == 1 and "0 of 11 fragments" in out.stdout, out.stdout + out.stderr
    assert out.stdout.count("module kuriv/char/run.py") == 11


# fragments checked whole: damaged copies of kuriv_pgn_1's typical fragment (tests/cases/fragments,
# written by its damage.py); each names its file and cause

DAMAGED = ROOT / "tests" / "cases" / "fragments"


@pytest.mark.parametrize("case,match", [
    ("no_p_arcs_old_digest", "its body does not match its digest"),
    ("no_p_arcs", "no rise arc from A to P, which P reads"),
    ("one_leakage_state", "1 leakage figures for 4 legal states"),
    ("no_leakage", "0 leakage figures for 4 legal states"),
    ("one_by_one_table", r"arc 0 \(A to P when B\) rise delay_ns is not 5 x 5, the shape of its indices"),
    ("nan_in_a_table", r"arc 0 \(A to P when B\) fall slew_ns holds a value that is not a finite number"),
    ("no_power_groups", r"arc 0 \(A to P when B\) has no power groups"),
    ("no_capacitance", "input A has no capacitance"),
    ("no_capacitance_of_b", "input B has no capacitance"),
])
def test_a_damaged_fragment_fails_naming_its_file_and_cause(case, match):
    p = DAMAGED / f"{case}.json"
    with pytest.raises(fragment.FragmentError, match=match) as err:
        fragment.load(p, "kuriv_pgn_1", TYP)
    assert str(err.value).startswith(f"{p}: ")


def test_check_names_a_damaged_fragment(tmp_path):
    folder = tmp_path / "char"
    for corner in library.CORNERS:
        fragment.path(corner, "kuriv_pgn_1", folder).parent.mkdir(parents=True)
        shutil.copy(fragment.path(corner, "kuriv_pgn_1"), fragment.path(corner, "kuriv_pgn_1", folder))
    shutil.copy(DAMAGED / "no_p_arcs.json", fragment.path("typ", "kuriv_pgn_1", folder))
    out = subprocess.run([sys.executable, "-m", "kuriv.char", "check", "kuriv_pgn_1", "--folder", str(folder)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert out.returncode == 1, out.stdout
    assert f"{fragment.path('typ', 'kuriv_pgn_1', folder)}: no rise arc from A to P" in out.stdout
    assert "1 of 2 fragments carry today's key" in out.stdout


def test_check_with_no_cells_fails():
    out = subprocess.run([sys.executable, "-m", "kuriv.char", "check"], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    assert out.returncode == 1 and "check names no cell" in out.stderr


def test_a_cell_that_names_its_own_characteriser_has_it_in_its_key_and_no_other_cell_has(tmp_path):
    proj = tmp_path / "proj"
    shutil.copytree(ROOT / "kuriv", proj / "kuriv", ignore=shutil.ignore_patterns("__pycache__"))
    (proj / "lib").symlink_to(ROOT / "lib")
    (proj / "build" / "lef").mkdir(parents=True)
    (proj / "build" / "extracted").symlink_to(ROOT / "build" / "extracted")
    for lef in (ROOT / "build" / "lef").glob("*.lef"):
        (proj / "build" / "lef" / lef.name).symlink_to(lef)
    pgn_lef = (ROOT / "build" / "lef" / "kuriv_pgn_1.lef").read_text()
    (proj / "build" / "lef" / "kuriv_madeup_1.lef").write_text(pgn_lef.replace("kuriv_pgn_1", "kuriv_madeup_1"))
    register_madeup(proj, 'ENGINE = "kuriv.char.madeup_engine"\n')
    (proj / "kuriv" / "char" / "madeup_engine.py").write_text("def characterise_corners(*args):\n    raise NotImplementedError\n")

    def modules(cell):
        out = subprocess.run([sys.executable, "-m", "kuriv.char", "key", cell, "--netlist", str(NETLIST)],
                             cwd=proj, capture_output=True, text=True, timeout=300,
                             env={**os.environ, "PYTHONPATH": str(proj)})
        assert out.returncode == 0, out.stderr
        return [k for k in json.loads(out.stdout)["typ"]["inputs"] if k.startswith("module ")]

    assert "module kuriv/char/madeup_engine.py" in modules("kuriv_madeup_1")
    assert "module kuriv/char/madeup_engine.py" not in modules("kuriv_pgn_1")
