import pytest

from kuriv import draw, template


def test_row_has_the_kit_numbers():
    r = template.load()
    assert (r.height_um, r.site_width_um, r.rail_width_um) == (3.78, 0.48, 0.44)
    assert (r.tap_cut_x0_um, r.tap_cut_pitch_um, r.tap_cut_um) == (0.24, 0.48, 0.16)
    assert (r.nwell_y_lo_um, r.nwell_y_hi_um, r.nwell_overhang_um) == (1.75, 4.17, 0.24)
    assert r.psd_band_lo_um == (-0.18, 0.18) and r.psd_band_hi_um == (1.76, 3.60)
    assert (r.pin_track_x_pitch_um, r.track_y_pitch_um, r.pin_min_tracks) == (0.48, 0.42, 2)
    assert (r.pin_width_um, r.pin_min_whole_vias) == (0.26, 1)


def test_usable_tracks_leave_out_those_next_to_the_rails():
    # a Via1 pad on 0.42 or 3.36 would lie 0.095 um from a rail
    assert template.load().usable_tracks() == [0.84, 1.26, 1.68, 2.1, 2.52, 2.94]


def test_device_rows_of_the_drawing_follow_the_tap_strips():
    r = template.load()
    half_tap = r.tap_activ_height_um / 2
    assert draw.N_LO_UM == pytest.approx(half_tap + template.FET_TO_TAP_UM)
    assert draw.P_HI_UM == pytest.approx(r.height_um - half_tap - template.FET_TO_TAP_UM)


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


# each relation just past its limit: (replacements, the message that must come)
PAST = [
    ([("tap_activ_height_um = 0.30", "tap_activ_height_um = 0.295")], "tap cut inside the tap strip"),
    ([("tap_activ_height_um = 0.30", "tap_activ_height_um = 0.45"), ("tap_cut_um = 0.16", "tap_cut_um = 0.305"),
      ("[-0.18, 0.18]", "[-0.23, 0.23]"), ("[1.76, 3.60]", "[1.76, 3.55]"),
      ("nwell_y_hi_um = 4.17", "nwell_y_hi_um = 4.25")], "keep Cnt.b"),
    ([("tap_cut_x0_um = 0.24", "tap_cut_x0_um = 0.075")], "tap cuts on every site"),
    ([("tap_cut_pitch_um = 0.48", "tap_cut_pitch_um = 0.96")], "tap cuts on every site"),
    ([("[-0.18, 0.18]", "[-0.18, 0.145]")], "pSD band over the VSS tap strip"),
    ([("rail_width_um = 0.44", "rail_width_um = 0.645")], "rail clear of the NMOS contacts"),
    ([("rail_width_um = 0.44", "rail_width_um = 1.60")], "rail clear of the NMOS contacts"),
    ([("pin_min_tracks = 2", "pin_min_tracks = 7")], "has 6"),
    ([("nwell_y_lo_um = 1.75", "nwell_y_lo_um = 0.385")], "NW.f"),
    ([("nwell_y_lo_um = 1.75", "nwell_y_lo_um = 1.765")], "in order"),
    ([("[1.76, 3.60]", "[1.76, 3.635]")], "below the VDD tap strip"),
    ([("nwell_y_hi_um = 4.17", "nwell_y_hi_um = 4.165")], "NW.e"),
    ([("pin_track_x_pitch_um = 0.48", "pin_track_x_pitch_um = 0.32")], "on the site grid"),
    ([("pin_min_whole_vias = 1", "pin_min_whole_vias = 3")], "pin_min_whole_vias <= pin_min_tracks"),
    ([("pin_width_um = 0.26", "pin_width_um = 0.205")], "a Via1 across a pin"),
    ([("pin_width_um = 0.26", "pin_width_um = 0.305")], "pins on neighbouring tracks"),
]


@pytest.mark.parametrize("edits,message", PAST, ids=[f"{k}-{p[1]}" for k, p in enumerate(PAST)])
def test_relation_just_past_its_limit_fails(tmp_path, edits, message):
    text = template.ROW_TOML.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    bad = tmp_path / "row.toml"
    bad.write_text(text)
    with pytest.raises(template.TemplateError, match=message):
        template.load(bad)


@pytest.mark.parametrize("edits", [
    [("pin_width_um = 0.26", "pin_width_um = 0.21")],
    [("pin_width_um = 0.26", "pin_width_um = 0.30")],
    [("rail_width_um = 0.44", "rail_width_um = 0.64")],
], ids=["pin 0.21", "pin 0.30", "rail 0.64"])
def test_relation_at_its_limit_holds(tmp_path, edits):
    text = template.ROW_TOML.read_text()
    for old, new in edits:
        text = text.replace(old, new)
    good = tmp_path / "row.toml"
    good.write_text(text)
    template.load(good)
