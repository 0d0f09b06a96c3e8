"""kuriv_maj3_1: Y = A B + B C + C A, the voter of kuriv_tmrdfrtp_1 and of the read-out chain.

A mirror majority gate gives YB, the complement of the majority, and an inverter gives Y. The pull-down
is (A and B) in parallel with C in series with (A or B); the pull-up is the same network of PMOS. One
diffusion run in the Euler order A B C A B, so that the stack between the B gates (n2, p2) lies left of
YB and the inverter shares the last supply column.

Layout: one row, Metal1 and GatPoly only, five tracks. n2 and p2 run on t0 and t4 over the device rows
to the left of YB; YB runs on t0 and t4 from its contacts to the inverter, whose gate poly joins the two.
A crosses at mid, B at hi; column 5, the C gate, is the one column where t0 and t4 are free, and holds
the C pin below and the B pin above.
"""
from kuriv.draw import C, FIVE_TRACK_Y_UM, PIN_HI_TOP_UM, G, build_row_cell

NAME = "kuriv_maj3_1"
PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]   # order of the hand schematic
INPUTS = ["A", "B", "C"]
# Liberty syntax; kuriv.verilog turns these into Verilog
FUNCTIONS = {"Y": "((A&B)|(B&C)|(C&A))"}
LEGAL = None
STEP_NS = 4     # Y within 10% of its rail at slow and 60 fF in 1.5 ns; the stack nodes never settle

# widths (um): the mirror gate's stacks of two, and the output inverter; a PMOS stays at 0.80 or less,
# so that its diffusion clears the hi poly contacts of the five-track band
W = dict(maj_n=0.50, maj_p=0.80, inv_n=0.66, inv_p=0.80)

# A pin: the middle band of column 1 between t0 and t4, both tracks 1.68 and 2.10 with a pad whole
A_PIN_UM = (1.35, 2.39)


def columns():
    w = W
    return [
        C("n2", "p2"),                                   # 0
        G("A", "A", w["maj_n"], w["maj_p"]),             # 1
        C("VSS", "VDD"),                                 # 2
        G("B", "B", w["maj_n"], w["maj_p"]),             # 3
        C("n2", "p2"),                                   # 4
        G("C", "C", w["maj_n"], w["maj_p"]),             # 5
        C("YB", "YB"),                                   # 6
        G("A", "A", w["maj_n"], w["maj_p"]),             # 7
        C("~", "~"),                                     # 8  n1, p1
        G("B", "B", w["maj_n"], w["maj_p"]),             # 9
        C("VSS", "VDD"),                                 # 10
        G("YB", "YB", w["inv_n"], w["inv_p"]),           # 11 INV YB -> Y
        C("Y", "Y"),                                     # 12
    ]


def layout(row):
    rc = build_row_cell(NAME, columns(), row, FIVE_TRACK_Y_UM, outer_cuts=True)
    lv = FIVE_TRACK_Y_UM

    # n2 and p2 between columns 0 and 4
    for i in (0, 4):
        rc.n_up(i, "t0")
        rc.p_down(i, "t4")
    rc.channel(0, 4, "t0")
    rc.channel(0, 4, "t4")

    # YB: NMOS drain on t0, PMOS drain on t4, each to a poly contact on the inverter's gate
    rc.n_up(6, "t0")
    rc.p_down(6, "t4")
    rc.channel(6, 11, "t0")
    rc.channel(6, 11, "t4")
    rc.pc(11, "lo")
    rc.pc(11, "hi")
    rc.m1_v(11, lv["t0"], lv["lo"])
    rc.m1_v(11, lv["hi"], lv["t4"])

    # A at mid, its pin the middle band of column 1
    rc.pc(1, "mid")
    rc.pc(7, "mid")
    rc.channel(1, 7, "mid")
    rc.pin_strip("A", 1, *A_PIN_UM, "input")

    # B at hi, its pin up from hi on column 5
    rc.pc(3, "hi")
    rc.pc(9, "hi")
    rc.channel(3, 9, "hi")
    rc.pin_strip("B", 5, lv["hi"] - 0.08, PIN_HI_TOP_UM, "input")

    # C: a lo pin on its own gate
    rc.gate_pin("C", 5, "lo")

    rc.join(12)
    rc.out_pin("Y", 12)
    return rc
