"""kuriv.study: its options draw, its decks hold what the report reads, and a run that prints no
figures fails."""
import subprocess
import types

import pytest

from kuriv import ROOT, draw, study, template
from kuriv.cells import cla1


@pytest.mark.parametrize("option", list(cla1.OPTIONS))
def test_every_option_draws_and_writes_its_schematic(option):
    stage = cla1.OPTIONS[option]
    rc = cla1.layout(template.load(), stage)
    tcl = draw.to_tcl(rc.canvas, "test", cla1.PORTS)
    assert "paint poly" in tcl
    devices = [ln for ln in cla1.schematic(stage).splitlines() if ln.startswith("X")]
    per_stage = 5 + (1 if stage["r_p"] else 0) if stage["kind"] == "inv" else 9 + (1 if stage["r_p"] else 0)
    assert len(devices) == 2 + 4 * per_stage


def test_chosen_stage_is_the_hand_schematic():
    hand = (ROOT / "cells" / cla1.NAME / f"{cla1.NAME}.spice").read_text()
    sizes = sorted(ln.split()[5:8] for ln in hand.splitlines() if ln.startswith("X"))
    own = sorted(ln.split()[5:8] for ln in cla1.schematic(cla1.OPTIONS[cla1.STAGE]).splitlines()
                 if ln.startswith("X"))
    assert sizes == own


def test_paths_deck_reads_the_restoring_inverter_of_each_kind():
    inv = study.paths_deck(cla1.OPTIONS["restorer"])
    assert "xvmp vm vm vddm vddm sg13_lv_pmos w=0.3u l=0.13u" in inv
    low = study.paths_deck(cla1.OPTIONS["driver_lowvm"])
    assert "xvmp vm vm vddm vddm sg13_lv_pmos w=0.15u l=0.3u" in low
    for name in ("margin_3ns_mv", "tp_c1_c0_ps", "tp_c1_bit4_ps", "i_before_bit4_na", "settle_c0_ns"):
        assert f'echo "{name} = $&v"' in inv


def test_release_deck_counts_every_pull_down():
    deck = study.release_deck()
    assert deck.count("meas tran c4_") == 3
    assert deck.count("let held = held + 1") == 3


def test_config_is_valid_for_signoff(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(study.config("restorer"))
    proc = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr


@pytest.mark.parametrize("stdout", ["", "paths typ: tp_c0=zz\n", "paths slow: tp_c0=1e-9\n"])
def test_a_run_without_figures_fails(monkeypatch, tmp_path, stdout):
    monkeypatch.setattr(study, "OUT", tmp_path)
    (tmp_path / "restorer").mkdir()
    (tmp_path / "restorer" / "study.toml").write_text("")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study.subprocess, "run",
                        lambda *a, **k: types.SimpleNamespace(stdout=stdout, stderr="", returncode=0))
    with pytest.raises(study.StudyError, match="no figures"):
        study.simulate("restorer", "paths", "typ")


def test_a_run_with_figures_gives_them(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "OUT", tmp_path)
    (tmp_path / "restorer").mkdir()
    monkeypatch.setattr(study, "ROOT", tmp_path)
    out = "paths typ: tp_c0=1.5e-09, margin_3ns_mv=-25.06\nNot a sign-off.\n"
    monkeypatch.setattr(study.subprocess, "run",
                        lambda *a, **k: types.SimpleNamespace(stdout=out, stderr="", returncode=1))
    assert study.simulate("restorer", "paths", "typ") == {"tp_c0": 1.5e-09, "margin_3ns_mv": -25.06}
