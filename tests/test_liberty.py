import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kuriv import ROOT, cells, liberty, verilog

CORNER = liberty.Corner("tiny_typ_1p20V_27C", "tt", 1.2, 27)
SHORT = ([0.02, 0.2, 1.0], [0.001, 0.004, 0.05])        # ends at the greater slew
LONG = ([0.02, 0.1, 0.5], [0.001, 0.01, 0.1])           # ends at the greater load


def table(index, base):
    slews, loads = index
    return liberty.Table(list(slews), list(loads), [[base + s + 2 * l for l in loads] for s in slews])


def timing(related, index, base):
    return liberty.Timing(related, "negative_unate", None, table(index, base), table(index, base / 2),
                          table(index, base * 1.1), table(index, base / 2))


def small_cell(name="tiny_nand2", first=SHORT, second=LONG):
    pins = [liberty.Pin("A", "input", 0.002, 0.0021, 0.0019, max_transition_ns=1.0),
            liberty.Pin("B", "input", 0.002, 0.0021, 0.0019, max_transition_ns=1.0),
            liberty.Pin("Y", "output", function="!(A&B)", max_capacitance_pf=0.1,
                        timings=[timing("A", first, 0.05), timing("B", second, 0.07)],
                        energies=[liberty.Energy("A", None, table(first, 0.001), table(first, 0.002))])]
    return liberty.Cell(name, 3.6, [("!A&!B", 5.0), ("A&B", 9.0)], pins)


def write(tmp_path, cells=None, name="tiny.lib") -> Path:
    path = tmp_path / name
    path.write_text(liberty.text(CORNER, cells or [small_cell()], "tests/test_liberty.py"))
    return path


# header against the tables

@pytest.mark.parametrize("order", ["short first", "long first"])
def test_defaults_are_the_greatest_indices(tmp_path, order):
    first, second = (SHORT, LONG) if order == "short first" else (LONG, SHORT)
    lib = liberty.read(write(tmp_path, [small_cell(first=first, second=second)]))
    slews, loads = [], []
    for group in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"):
        for pin in lib.get_groups("cell")[0].get_groups("pin"):
            for t in pin.get_groups("timing") + pin.get_groups("internal_power"):
                for tab in t.get_groups(group):
                    slews += [float(v) for v in tab.get_array("index_1")[0]]
                    loads += [float(v) for v in tab.get_array("index_2")[0]]
    assert max(slews) == 1.0 and max(loads) == 0.1
    assert lib["default_max_transition"] == max(slews)
    assert lib["default_max_capacitance"] == max(loads)
    assert lib["default_max_fanout"] == 8


def test_every_pg_pin_has_its_voltage_map(tmp_path):
    lib = liberty.read(write(tmp_path))
    maps = {str(name): float(volts) for name, volts in lib.get_attributes("voltage_map")}
    assert maps == {"VDD": CORNER.vdd, "VSS": 0.0}
    names = [str(g["voltage_name"]).strip('"') for c in lib.get_groups("cell") for g in c.get_groups("pg_pin")]
    assert sorted(names) == ["VDD", "VSS"]
    assert all(n in maps for n in names)


def test_a_library_without_a_table_fails():
    cell = liberty.Cell("tiny_tie", 1.0, [], [liberty.Pin("Y", "output", function="1")])
    with pytest.raises(ValueError, match="no table"):
        liberty.text(CORNER, [cell], "tests/test_liberty.py")


# tools that read it

def test_opensta_reads_it_without_a_warning(tmp_path):
    path = write(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"lib_cells = [llength [get_lib_cells */*]]\"\n")
    if shutil.which("sta"):
        cmd = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    else:
        assert shutil.which("openroad"), "neither sta nor openroad is on PATH"
        cmd = ["openroad", "-no_init", "-no_splash", "-exit", str(script)]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert "lib_cells = 1" in out, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out


def test_yosys_reads_it_without_a_warning(tmp_path):
    path = write(tmp_path)
    assert shutil.which("yosys"), "yosys is not on PATH"
    proc = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert "Imported 1 cell types" in out, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out


def test_openroad_reads_the_committed_libraries_beside_the_kit_s_without_a_warning(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    files = [kit / "sg13g2_stdcell_typ_1p20V_25C.lib"] + sorted((ROOT / "lib").glob("kuriv_*.lib"))
    assert len(files) == 3 and all(f.is_file() for f in files), files
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {f}\n" for f in files)
                      + "puts \"kuriv_cells = [llength [get_lib_cells */kuriv_*]]\"\n")
    assert shutil.which("openroad"), "openroad is not on PATH"
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=120, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0 and f"kuriv_cells = {2 * len(cells.CELLS)}" in out, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out


# missing, truncated and garbled

def test_a_truncated_copy_fails_with_its_name(tmp_path):
    good = write(tmp_path).read_text()
    cut = tmp_path / "truncated.lib"
    cut.write_text(good[:good.index("cell_fall")])
    with pytest.raises(liberty.LibertyError, match=r"truncated\.lib: line \d+: unexpected end of file"):
        liberty.read_cell(cut, "tiny_nand2")


def test_a_garbled_copy_fails_with_its_name_and_line(tmp_path):
    lines = write(tmp_path).read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if "index_2" in ln)
    lines[k] = lines[k].replace("index_2 (", "index_2 ((")
    bad = tmp_path / "garbled.lib"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(liberty.LibertyError, match=rf"garbled\.lib: line {k + 1}: expected"):
        liberty.read(bad)
    with pytest.raises(liberty.LibertyError, match=r"garbled\.lib"):
        liberty.find_cell(bad.read_text(), "tiny_nand2", bad)


def test_a_missing_file_fails_with_its_name(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"absent\.lib: cannot be read"):
        liberty.read_cell(tmp_path / "absent.lib", "tiny_nand2")


def test_a_missing_cell_fails_with_the_file_s_name(tmp_path):
    path = write(tmp_path)
    with pytest.raises(liberty.LibertyError, match=r"tiny\.lib: no cell tiny_nor2"):
        liberty.read_cell(path, "tiny_nor2")


def test_text_that_is_not_a_library_fails():
    with pytest.raises(liberty.LibertyError, match="not library"):
        liberty.parse("cell (x) { area : 1; }\n", "a cell alone")


# the Verilog model's delays

def pgn_cell(middle_slew_ns=0.2, middle_load_pf=0.004):
    index = ([0.02, middle_slew_ns, 1.0], [0.001, middle_load_pf, 0.05])
    pins = [liberty.Pin("A", "input", 0.002, 0.002, 0.002), liberty.Pin("B", "input", 0.002, 0.002, 0.002),
            liberty.Pin("G", "output", function="(A&B)", timings=[
                liberty.Timing("A", "positive_unate", "B", table(index, 0.05), table(index, 0.02),
                               table(index, 0.06), table(index, 0.02))])]
    return liberty.Cell("kuriv_pgn_1", 39.9, [], pins)


def test_verilog_names_the_middle_point_of_the_tables(tmp_path):
    text = verilog.text("kuriv_pgn_1", write(tmp_path, [pgn_cell()], "tiny_typ_1p20V_27C.lib"))
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by kuriv.verilog")
    assert lines[1] == ("// Specify delays: cell_rise and cell_fall of tiny_typ_1p20V_27C at its middle table "
                        "point, slew 200 ps and load 4 fF.")
    rise, fall = 0.05 + 0.2 + 2 * 0.004, 0.06 + 0.2 + 2 * 0.004
    assert f"    if (B == 1'b1) (A => G) = ({rise:.3f}, {fall:.3f});" in lines


def test_verilog_conditions_are_the_liberty_s_sdf_cond(tmp_path):
    cell = pgn_cell()
    first = cell.pins[2].timings[0]
    first.when = "(B&!A)|(!B&A)"
    path = write(tmp_path, [cell])
    group = liberty.read_cell(path, "kuriv_pgn_1").get_groups("pin")[2].get_groups("timing")[0]
    assert str(group["sdf_cond"]).strip('"') == "(B == 1'b1 && A == 1'b0) || (B == 1'b0 && A == 1'b1)"
    assert "    if ((B == 1'b1 && A == 1'b0) || (B == 1'b0 && A == 1'b1)) (A => G)" in verilog.text(
        "kuriv_pgn_1", path)


def test_verilog_of_a_when_without_sdf_cond_fails(tmp_path):
    path = write(tmp_path, [pgn_cell()])
    path.write_text("\n".join(ln for ln in path.read_text().splitlines() if "sdf_cond" not in ln) + "\n")
    with pytest.raises(liberty.LibertyError, match="no sdf_cond"):
        verilog.text("kuriv_pgn_1", path)


def test_verilog_of_tables_with_other_middle_points_fails(tmp_path):
    cell = pgn_cell()
    other = pgn_cell(0.3, 0.004).pins[2].timings[0]
    cell.pins[2].timings.append(liberty.Timing("B", other.sense, "A", other.cell_rise, other.rise_transition,
                                               other.cell_fall, other.fall_transition))
    with pytest.raises(liberty.LibertyError, match="middle points"):
        verilog.text("kuriv_pgn_1", write(tmp_path, [cell]))


def test_verilog_from_a_truncated_liberty_fails_with_its_name(tmp_path):
    good = write(tmp_path, [pgn_cell()]).read_text()
    cut = tmp_path / "cut_typ.lib"
    cut.write_text(good[:len(good) // 2])
    with pytest.raises(liberty.LibertyError, match=r"cut_typ\.lib: line \d+"):
        verilog.text("kuriv_pgn_1", cut)


def test_verilog_from_a_missing_liberty_fails_with_its_name(tmp_path):
    with pytest.raises(liberty.LibertyError, match=r"absent_typ\.lib: no such file"):
        verilog.text("kuriv_pgn_1", tmp_path / "absent_typ.lib")


def test_python_m_kuriv_verilog_prints_one_line_for_a_truncated_liberty(tmp_path, monkeypatch, capsys):
    from kuriv.__main__ import main
    good = write(tmp_path, [pgn_cell()]).read_text()
    cut = tmp_path / "cut_typ.lib"
    cut.write_text(good[:len(good) // 2])
    monkeypatch.setattr(verilog, "TYPICAL_LIB", cut)
    assert main(["verilog", "--out", str(tmp_path / "build"), "kuriv_pgn_1"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and f"{cut}: line " in err[0], err
    assert not (tmp_path / "build" / "verilog" / "kuriv_pgn_1.v").exists()
