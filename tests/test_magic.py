import os
import subprocess
import sys
from pathlib import Path

import pytest

from kuriv import ROOT, layout, magic

HEAD = "drc off\nsnap internal\nload {cell} -silent\n"
# a 1.92 x 3.78 um cell of the two supply rails, each a pin (the LEF step wants VDD and VSS)
RAILS = ("box 0um -0.22um 1.92um 0.22um; paint m1; label VSS c m1; port make 1; port class inout; port use ground\n"
         "box 0um 3.56um 1.92um 4.0um; paint m1; label VDD c m1; port make 2; port class inout; port use power\n")
CLEAN = HEAD + RAILS
DRC_ERROR = CLEAN + "box 0.8um 1.6um 1.0um 1.8um; paint m1\n"     # Metal1 0.2 x 0.2 um: under M1.d's 0.09 um2


def run(tmp_path, cell, body):
    return magic.run(cell, body.format(cell=cell), out_root=tmp_path)


def test_clean_cell_builds(tmp_path):
    out = run(tmp_path, "t_clean", CLEAN)
    assert out["drc_count"] == 0 and out["gds"].stat().st_size > 0 and out["lef"].is_file()


def test_drc_error_fails(tmp_path):
    # Metal1 0.2 x 0.2 um: under M1.d's 0.09 um2
    with pytest.raises(magic.MagicError, match="Magic DRC"):
        run(tmp_path, "t_drc", HEAD + "box 0um 0um 0.2um 0.2um; paint m1\n")
    assert not (tmp_path / "gds" / "t_drc.gds").exists()


def test_cell_without_supply_pins_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="t_nopin: .*no PIN VDD"):
        run(tmp_path, "t_nopin", HEAD + "box 0um 0um 0.32um 0.32um; paint m1\n")
    assert not (tmp_path / "lef").exists()


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="errors"):
        run(tmp_path, "t_layer", CLEAN + "box 0um 0um 0.32um 0.32um; paint metal9x\n")


def test_tcl_error_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="magic failed"):
        run(tmp_path, "t_tcl", CLEAN + "no_such_command 1 2\n")


def test_no_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        run(tmp_path, "t_kit", CLEAN)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="no Magic technology"):
        run(tmp_path, "t_kit", CLEAN)


PORTS = """  PIN A
    PORT
      LAYER GatPoly ;
        RECT 0.1 0.1 0.2 0.2 ;
      LAYER Metal1 ;
        RECT 0.0 0.0 0.3 0.3 ;
    END
  END A
  OBS
      LAYER GatPoly ;
        RECT 0.5 0.5 0.6 0.6 ;
      LAYER Metal1 ;
        RECT 0.4 0.4 0.7 0.7 ;
  END
"""


def test_lef_keeps_metal_only():
    out = magic.metal_only(PORTS)
    assert "GatPoly" not in out and "0.1 0.1" not in out and "0.5 0.5" not in out
    assert out.count("LAYER Metal1") == 2 and "RECT 0.0 0.0 0.3 0.3" in out


def test_lef_port_of_poly_alone_fails():
    with pytest.raises(magic.MagicError, match="no shape"):
        magic.metal_only(PORTS.replace("      LAYER Metal1 ;\n        RECT 0.0 0.0 0.3 0.3 ;\n", ""))


def test_built_lefs_carry_metal1_only():
    from kuriv import ROOT
    for lef in (ROOT / "lef").glob("*.lef"):
        layers = {ln.split()[1] for ln in lef.read_text().splitlines() if ln.strip().startswith("LAYER")}
        assert layers == {"Metal1"}, (lef.name, layers)


def built_files(root):
    return {p.relative_to(root): p.read_bytes()
            for d in ("tcl", "gds", "lef") for p in sorted((root / d).rglob("*")) if p.is_file()}


def test_failed_run_changes_no_built_file(tmp_path):
    cell = lambda name, body: (name, body.format(cell=name))
    magic.run_all([cell("t_a", CLEAN), cell("t_b", CLEAN)], out_root=tmp_path)
    before = built_files(tmp_path)
    assert len(before) == 6
    wider = CLEAN + "box 0.4um 1.0um 0.72um 1.32um; paint m1\n"
    with pytest.raises(magic.MagicError, match="t_b: 1 Magic DRC"):
        magic.run_all([cell("t_a", wider), cell("t_b", DRC_ERROR), cell("t_c", CLEAN)], out_root=tmp_path)
    assert built_files(tmp_path) == before
    # t_a was built anew, in its own folder, and left there; t_c was never begun
    assert "0.72um" in (tmp_path / "magic" / "t_a" / "out" / "t_a.tcl").read_text()
    assert not (tmp_path / "magic" / "t_c").exists()
    magic.run_all([cell("t_a", wider), cell("t_b", CLEAN)], out_root=tmp_path)
    after = built_files(tmp_path)
    assert after.keys() == before.keys() and after[Path("tcl/t_a/t_a.tcl")] != before[Path("tcl/t_a/t_a.tcl")]
    assert not any(list((tmp_path / "magic" / c / "out").iterdir()) for c in ("t_a", "t_b"))


def test_failed_generator_installs_no_cell(tmp_path, monkeypatch):
    from kuriv import cells

    def broken(row, *args, **kwargs):
        raise ValueError("gate 3 off the grid")
    monkeypatch.setattr(cells.get("kuriv_cla1_4"), "layout", broken)
    with pytest.raises(layout.GeneratorError, match="kuriv_cla1_4: gate 3 off the grid"):
        layout.build_all(["kuriv_pgn_1", "kuriv_cla1_4"], out_root=tmp_path)
    assert built_files(tmp_path) == {} and (tmp_path / "magic" / "kuriv_pgn_1" / "out").is_dir()


# python -m kuriv in a subprocess; PATCH runs first, in the same interpreter, to make a failure happen
def kuriv(*args, patch="", env=None):
    code = ("import runpy, sys\n" + patch +
            "\nsys.argv = ['kuriv'] + sys.argv[1:]\nrunpy.run_module('kuriv', run_name='__main__', alter_sys=True)\n")
    return subprocess.run([sys.executable, "-c", code, *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, env=env, timeout=300)


def assert_one_line_failure(proc, *words):
    lines = proc.stderr.splitlines()
    assert proc.returncode == 1 and len(lines) == 1 and "Traceback" not in proc.stderr, proc.stderr
    for word in words:
        assert word in lines[0], (word, lines[0])


def test_cli_builds(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "kuriv", "layout", "--out", str(tmp_path), "kuriv_pgn_1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0 and proc.stderr == "", proc.stderr
    assert proc.stdout.startswith("kuriv_pgn_1: ") and (tmp_path / "lef" / "kuriv_pgn_1.lef").is_file()


@pytest.mark.parametrize("cmd", ["layout", "verilog"])
def test_cli_unknown_cell(tmp_path, cmd):
    proc = subprocess.run([sys.executable, "-m", "kuriv", cmd, "--out", str(tmp_path), "kuriv_pgn_1", "nokit_cell"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert_one_line_failure(proc, f"kuriv {cmd}: ", "no kuriv cell 'nokit_cell'")
    assert list(tmp_path.iterdir()) == []


def test_cli_unknown_cell_alone():
    """As a user types it: nothing is built before the name is known."""
    proc = subprocess.run([sys.executable, "-m", "kuriv", "layout", "nokit_cell"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert_one_line_failure(proc, "kuriv layout: no kuriv cell 'nokit_cell'; cells: ")
    assert proc.stdout == ""


def test_cli_no_kit(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    proc = kuriv("layout", "--out", tmp_path, "kuriv_pgn_1", env=env)
    assert_one_line_failure(proc, "kuriv_pgn_1: PDK_ROOT is not set")
    assert built_files(tmp_path) == {}


def test_cli_drc_error(tmp_path):
    patch = ("from kuriv import layout\n"
             f"layout.tcl_for = lambda name, row=None: {DRC_ERROR!r}.format(cell=name)\n")
    proc = kuriv("layout", "--out", tmp_path, "kuriv_pgn_1", "kuriv_cla1_4", patch=patch)
    assert_one_line_failure(proc, "kuriv_pgn_1: 1 Magic DRC errors")
    assert built_files(tmp_path) == {}


def test_cli_row_template_error(tmp_path):
    bad = tmp_path / "row.toml"
    bad.write_text("[row]\nheight_um = = 3.78\n")
    patch = f"from kuriv import template\nload = template.load\ntemplate.load = lambda path={str(bad)!r}: load(path)\n"
    proc = kuriv("layout", "--out", tmp_path, "kuriv_pgn_1", patch=patch)
    assert_one_line_failure(proc, "row.toml", str(bad), "not valid TOML")
    assert built_files(tmp_path) == {}


def test_cli_generator_error(tmp_path):
    patch = ("from kuriv import cells\n"
             "def broken(row, *a, **k):\n    raise ValueError('gate 3 off the grid')\n"
             "cells.get('kuriv_cla1_4').layout = broken\n")
    proc = kuriv("layout", "--out", tmp_path, "kuriv_pgn_1", "kuriv_cla1_4", patch=patch)
    assert_one_line_failure(proc, "kuriv_cla1_4: gate 3 off the grid")
    assert built_files(tmp_path) == {}


def test_cli_verilog_error(tmp_path):
    patch = ("from kuriv import verilog\n"
             "def broken(*args, **kwargs):\n    raise ValueError(\"unsupported characters in function 'A$B'\")\n"
             "verilog.text = broken\n")
    proc = kuriv("verilog", "--out", tmp_path, "kuriv_pgn_1", patch=patch)
    assert_one_line_failure(proc, "kuriv verilog: kuriv_pgn_1: unsupported characters")
    assert list(tmp_path.rglob("*.v")) == []
