# Cases for kuriv.layoutfacts: each moves one shape of a clean row frame (tests/test_layoutfacts.py
# draws it from tech/row.toml, with one gate column and two contact columns) 5 nm past the template's
# number or the column grid, and names the finding it must raise.
# op: top, bottom, left, right (move that edge by delta_um), move_x, move_y, delete.

[[case]]
name = "height"
shape = "boundary"
op = "top"
delta_um = 0.005
expect = "height"

[[case]]
name = "width_not_sites"
shape = "boundary"
op = "right"
delta_um = 0.005
expect = "whole number"

[[case]]
name = "vss_rail_wide"
shape = "vss_rail"
op = "top"
delta_um = 0.005
expect = "VSS rail top edge"

[[case]]
name = "vdd_rail_narrow"
shape = "vdd_rail"
op = "bottom"
delta_um = 0.005
expect = "VDD rail bottom edge"

[[case]]
name = "vss_tap_tall"
shape = "vss_tap"
op = "top"
delta_um = 0.005
expect = "VSS tap strip top edge"

[[case]]
name = "vdd_tap_short"
shape = "vdd_tap"
op = "bottom"
delta_um = 0.005
expect = "VDD tap strip bottom edge"

[[case]]
name = "tap_cut_off_grid"
shape = "vss_cut1"
op = "move_x"
delta_um = 0.005
expect = "off the grid"

[[case]]
name = "tap_cut_off_centre"
shape = "vdd_cut2"
op = "move_y"
delta_um = -0.005
expect = "off the rail centre"

[[case]]
name = "tap_cut_large"
shape = "vdd_cut0"
op = "right"
delta_um = 0.005
expect = "not a single"

[[case]]
name = "tap_cut_missing"
shape = "vss_cut2"
op = "delete"
delta_um = 0.0
expect = "no cut at x 1.20"

[[case]]
name = "nwell_low"
shape = "nwell"
op = "bottom"
delta_um = -0.005
expect = "NWell bottom"

[[case]]
name = "nwell_top"
shape = "nwell"
op = "top"
delta_um = 0.005
expect = "NWell top"

[[case]]
name = "nwell_overhang"
shape = "nwell"
op = "left"
delta_um = 0.005
expect = "NWell left overhang"

[[case]]
name = "psd_band_high"
shape = "psd_hi"
op = "top"
delta_um = 0.005
expect = "pSD PMOS band top"

[[case]]
name = "psd_band_low_edge"
shape = "psd_hi"
op = "bottom"
delta_um = -0.005
expect = "pSD PMOS band bottom"

[[case]]
name = "psd_vss_band"
shape = "psd_lo"
op = "top"
delta_um = -0.005
expect = "pSD VSS band top"

[[case]]
name = "psd_overhang"
shape = "psd_lo"
op = "right"
delta_um = 0.005
expect = "pSD VSS band right overhang"

[[case]]
name = "pin_off_track"
shape = "pin_A"
op = "move_x"
delta_um = 0.005
expect = "off the pin tracks"

[[case]]
name = "pin_one_track"
shape = "pin_A"
op = "top"
delta_um = -0.15
expect = "fewer than 2"

[[case]]
name = "pin_on_the_rail_track"
shape = "pin_A"
op = "move_y"
delta_um = -0.42
expect = "fewer than 2"

[[case]]
name = "pin_narrow"
shape = "pin_A"
op = "right"
delta_um = -0.005
expect = "narrower than 0.26"

[[case]]
name = "gate_column_right"
shape = "gate"
op = "move_x"
delta_um = 0.005
expect = "NMOS gate column at x 0.965"

[[case]]
name = "gate_column_left"
shape = "gate"
op = "move_x"
delta_um = -0.005
expect = "PMOS gate column at x 0.955"

[[case]]
name = "gate_long_off_centre"
shape = "gate"
op = "right"
delta_um = 0.005
expect = "NMOS gate column at x 0.96"

[[case]]
name = "contact_column_right"
shape = "n_cont0"
op = "move_x"
delta_um = 0.005
expect = "NMOS contact column at x 0.485"

[[case]]
name = "contact_column_left"
shape = "p_cont1"
op = "move_x"
delta_um = -0.005
expect = "PMOS contact column at x 1.435"
