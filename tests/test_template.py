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


# (text replaced, its replacement, the message that must come)
GARBLED = [
    ("height_um = 3.78", "height_um = 3.78 um", "not valid TOML"),
    ("rail_width_um = 0.44", "", "no rail_width_um"),
    ("tap_cut_um = 0.16", 'tap_cut_um = "0.16"', "must be a number"),
    ("nwell_overhang_um = 0.24", "nwell_overhang_um = -0.24", "must be positive"),
    ("[1.76, 3.60]", "[3.60, 1.76]", "must rise"),
    ("pin_min_tracks = 2", "pin_min_tracks = 1.5", "whole number"),
    ("[pins]", "[pins]\nrail_wdith_um = 0.44", "unknown keys"),
    ("nwell_y_lo_um = 1.75", "nwell_y_lo_um = 4.20", "must lie below"),
]


@pytest.mark.parametrize("old,new,message", GARBLED, ids=[g[2] for g in GARBLED])
def test_garbled_file_fails(tmp_path, old, new, message):
    text = template.ROW_TOML.read_text()
    assert old in text
    bad = tmp_path / "row.toml"
    bad.write_text(text.replace(old, new))
    with pytest.raises(template.TemplateError, match=message):
        template.load(bad)
