"""kuriv.magic: a clean cell builds; a DRC error, a Magic error, a Tcl error or no kit each fail."""
import pytest

from kuriv import magic

HEAD = "drc off\nsnap internal\nload {cell} -silent\n"
CLEAN = HEAD + "box 0um 0um 0.32um 0.32um; paint m1\n"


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
