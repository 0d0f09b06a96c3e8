# Cases for the device sizes of kuriv.layoutfacts. tests/test_devices.py draws each gate below
# (GatPoly over Activ on its column, PMOS in NWell) and reads the drawing back against the schematic.
# Each case changes one drawn gate and names the findings it must raise.
# op: w, l (move the gate's W edge away from the row edge, or its right edge, by delta_um),
# kind (draw it as the other kind on column 3), delete, copy (a second one on column 3).

schematic = """
* two inverters on two shared gate columns, the second with a long-channel PMOS
.subckt dev A Y Z VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XN2 Z Y VSS VSS sg13_lv_nmos w=660n l=130n ng=1 m=1
XP2 Z Y VDD VDD sg13_lv_pmos w=0.30u
+ l=0.35u ng=1 m=1
.ends dev
"""

[[gate]]
name = "XN1"
kind = "nmos"
column = 0
w_um = 0.42
l_um = 0.13

[[gate]]
name = "XP1"
kind = "pmos"
column = 0
w_um = 0.64
l_um = 0.13

[[gate]]
name = "XN2"
kind = "nmos"
column = 1
w_um = 0.66
l_um = 0.13

[[gate]]
name = "XP2"
kind = "pmos"
column = 1
w_um = 0.30
l_um = 0.35

[[case]]
name = "pmos_narrow"
gate = "XP1"
op = "w"
delta_um = -0.005
expect = ["pmos W 0.635 um L 0.130 um: 1 drawn, 0 in the schematic",
          "pmos W 0.640 um L 0.130 um: 0 drawn, 1 in the schematic (XP1)"]

[[case]]
name = "nmos_wide"
gate = "XN2"
op = "w"
delta_um = 0.005
expect = ["nmos W 0.665 um L 0.130 um: 1 drawn, 0 in the schematic",
          "nmos W 0.660 um L 0.130 um: 0 drawn, 1 in the schematic (XN2)"]

[[case]]
name = "nmos_long"
gate = "XN1"
op = "l"
delta_um = 0.005
expect = ["nmos W 0.420 um L 0.135 um: 1 drawn, 0 in the schematic",
          "nmos W 0.420 um L 0.130 um: 0 drawn, 1 in the schematic (XN1)"]

[[case]]
name = "long_channel_short"
gate = "XP2"
op = "l"
delta_um = -0.005
expect = ["pmos W 0.300 um L 0.345 um: 1 drawn, 0 in the schematic",
          "pmos W 0.300 um L 0.350 um: 0 drawn, 1 in the schematic (XP2)"]

[[case]]
name = "nmos_drawn_in_nwell"
gate = "XN1"
op = "kind"
delta_um = 0.0
expect = ["pmos W 0.420 um L 0.130 um: 1 drawn, 0 in the schematic",
          "nmos W 0.420 um L 0.130 um: 0 drawn, 1 in the schematic (XN1)"]

[[case]]
name = "device_missing"
gate = "XN2"
op = "delete"
delta_um = 0.0
expect = ["nmos W 0.660 um L 0.130 um: 0 drawn, 1 in the schematic (XN2)"]

[[case]]
name = "device_extra"
gate = "XP1"
op = "copy"
delta_um = 0.0
expect = ["pmos W 0.640 um L 0.130 um: 2 drawn, 1 in the schematic (XP1)"]

# Lines that replace XN1's line of the schematic; each must be refused.
[[bad_line]]
name = "no_length"
line = "XN1 Y A VSS VSS sg13_lv_nmos w=0.42u ng=1 m=1"
expect = "has no l"

[[bad_line]]
name = "garbled_width"
line = "XN1 Y A VSS VSS sg13_lv_nmos w=0.42x l=0.13u"
expect = "cannot read 'w=0.42x'"

[[bad_line]]
name = "unknown_parameter"
line = "XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u nf=2"
expect = "cannot read 'nf=2'"

[[bad_line]]
name = "not_a_kit_lv_device"
line = "XN1 Y A VSS VSS nch w=0.42u l=0.13u"
expect = "is a nch"

[[bad_line]]
name = "too_few_nodes"
line = "XN1 Y A VSS sg13_lv_nmos w=0.42u l=0.13u"
expect = "not a device line"

[[bad_line]]
name = "not_a_device"
line = "C1 Y VSS 1f"
expect = "not a device line"

[[bad_line]]
name = "fingers_not_whole_nm"
line = "XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=3"
expect = "finger width"
