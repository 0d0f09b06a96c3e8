"""tech/row.toml: read with every number; a garbled or incomplete file fails with a clear message."""
import pytest

from kuriv import template


def test_row_has_the_kit_numbers():
    r = template.load()
    assert (r.height_um, r.site_width_um, r.rail_width_um) == (3.78, 0.48, 0.44)
    assert (r.tap_cut_x0_um, r.tap_cut_pitch_um, r.tap_cut_um) == (0.24, 0.48, 0.16)
    assert (r.nwell_y_lo_um, r.nwell_y_hi_um, r.nwell_overhang_um) == (1.75, 4.17, 0.24)
    assert r.psd_band_lo_um == (-0.18, 0.18) and r.psd_band_hi_um == (1.76, 3.60)
    assert (r.pin_track_x_pitch_um, r.track_y_pitch_um, r.pin_min_tracks) == (0.48, 0.42, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.load(tmp_path / "row.toml")


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "row.toml"
    bad.write_text(template.ROW_TOML.read_text().replace("height_um = 3.78", "height_um = 3.78 um"))
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(bad)


def test_missing_number_fails(tmp_path):
    bad = tmp_path / "row.toml"
    bad.write_text(template.ROW_TOML.read_text().replace("rail_width_um = 0.44", ""))
    with pytest.raises(template.TemplateError, match="no rail_width_um"):
        template.load(bad)


def test_text_for_number_fails(tmp_path):
    bad = tmp_path / "row.toml"
    bad.write_text(template.ROW_TOML.read_text().replace("tap_cut_um = 0.16", 'tap_cut_um = "0.16"'))
    with pytest.raises(template.TemplateError, match="must be a number"):
        template.load(bad)


def test_unknown_key_fails(tmp_path):
    bad = tmp_path / "row.toml"
    bad.write_text(template.ROW_TOML.read_text() + "\n[extra]\nrail_wdith_um = 0.44\n")
    with pytest.raises(template.TemplateError, match="unknown keys"):
        template.load(bad)


def test_band_that_falls_fails(tmp_path):
    bad = tmp_path / "row.toml"
    bad.write_text(template.ROW_TOML.read_text().replace("[1.76, 3.60]", "[3.60, 1.76]"))
    with pytest.raises(template.TemplateError, match="must rise"):
        template.load(bad)
