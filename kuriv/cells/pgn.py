"""kuriv_pgn_1: per bit P = A xor B, G = A and B, GB = not G, N = nor, NB = not N (Ruiz eqns. 2, 3, 6).

Gates: NAND2(A, B) -> GB, INV -> G; NOR2(A, B) -> N, INV -> NB; NOR2(G, N) -> P, which is A xor B
because exactly one of P, G, N is high (Ruiz eqn. 8).
"""
from kuriv.draw import C, FIVE_TRACK_Y_UM, G, GAP, build_row_cell

NAME = "kuriv_pgn_1"
PORTS = ["A", "B", "P", "G", "GB", "N", "NB", "VDD", "VSS"]   # order of the hand schematic
INPUTS = ["A", "B"]
# Liberty syntax; kuriv.verilog turns these into Verilog
FUNCTIONS = {"P": "(A^B)", "G": "(A&B)", "GB": "!(A&B)", "N": "!(A|B)", "NB": "(A|B)"}
LEGAL = None
STEP_NS = 7     # settling at slow 6 ns (A to N after B), with a tenth more

# widths (um): NAND2 and NOR2 stacks, the two inverters, NOR2(G, N); a PMOS stays at 0.80 or less,
# so that its diffusion clears the hi poly contacts of the five-track band
W = dict(nand_n=0.64, nand_p=0.50, nor_n=0.42, nor_p=0.80, inv_n=0.42, inv_p=0.64)


def columns():
    w = W
    return [
        C("G", "G"),                                                 # 0  INV GB -> G
        G("GB", "GB", w["inv_n"], w["inv_p"]),                       # 1
        C("VSS", "VDD"),                                             # 2
        GAP,                                                         # 3
        C("GB", "VDD"),                                              # 4  NAND2(B, A) -> GB
        G("B", "B", w["nand_n"], w["nand_p"], split=True),           # 5
        C("~", "GB"),                                                # 6
        G("A", "A", w["nand_n"], w["nand_p"]),                       # 7
        C("VSS", "VDD"),                                             # 8  NOR2(A, B) -> N
        G("A", "A", w["nor_n"], w["nor_p"]),                         # 9
        C("N", "~"),                                                 # 10
        G("B", "B", w["nor_n"], w["nor_p"], split=True),             # 11
        C("VSS", "N"),                                               # 12
        GAP,                                                         # 13
        C("NB", "NB"),                                               # 14 INV N -> NB
        G("N", "N", w["inv_n"], w["inv_p"], split=True),             # 15
        C("VSS", "VDD"),                                             # 16 NOR2(N, G) -> P
        G("N", "N", w["nor_n"], w["nor_p"], split=True),             # 17
        C("P", "~"),                                                 # 18
        G("G", "G", w["nor_n"], w["nor_p"]),                         # 19
        C("VSS", "P"),                                               # 20
    ]


def layout(row):
    rc = build_row_cell(NAME, columns(), row, FIVE_TRACK_Y_UM)

    # G: the inverter's drains, Metal1 at mid to the gap, then poly at mid under everything to the
    # NOR2(N, G) gate; over the A gates it rises to Metal1 again
    rc.join(0)
    rc.out_pin("G", 0)
    rc.channel(0, 3)
    rc.pc(3, "mid")
    rc.poly_channel(3, 6)
    rc.pc(6, "mid")
    rc.channel(6, 10)
    rc.pc(10, "mid")
    rc.poly_channel(10, 19)

    # GB: NAND2 drains (4 below, 6 above) over t4, and on at hi to the inverter's gate
    rc.n_up(4, "t4")
    rc.channel(4, 6, "t4")
    rc.p_down(6, "t4")
    rc.channel(1, 4, "hi")
    rc.pc(1, "hi")
    rc.pin_strip("GB", 4, rc.n_cuts[4][0] - 0.13, FIVE_TRACK_Y_UM["t4"] + 0.08, "output")

    # B: split gates on 5 and 11, each linked lo to hi, joined at hi
    for i in (5, 11):
        rc.pc(i, "lo")
        rc.pc(i, "hi")
        rc.link(i)
    rc.channel(5, 11, "hi")
    rc.pin_strip("B", 5, FIVE_TRACK_Y_UM["lo"] - 0.13, FIVE_TRACK_Y_UM["hi"] + 0.13, "input")

    # A: poly at lo between the gates on 7 and 9
    rc.poly_channel(7, 9, "lo")
    rc.gate_pin("A", 7, "lo")

    # N: NOR2 drains (10 below, 12 above) over t0; poly at hi under the NB join to the split gates
    # on 15 and 17, whose halves are joined by poly at lo and hi and linked on 16
    rc.n_up(10, "t0")
    rc.channel(10, 12, "t0")
    rc.p_down(12, "t0")
    rc.channel(12, 13, "hi")
    rc.pc(13, "hi")
    rc.poly_channel(13, 17, "hi")
    rc.poly_channel(15, 17, "lo")
    rc.pc(16, "lo")
    rc.pc(16, "hi")
    rc.link(16)
    rc.pin_strip("N", 16, FIVE_TRACK_Y_UM["lo"] - 0.13, FIVE_TRACK_Y_UM["hi"] + 0.13, "output")

    # NB = INV(N)
    rc.join(14)
    rc.out_pin("NB", 14)

    # P: drains 18 below and 20 above, over t4
    rc.n_up(18, "t4")
    rc.channel(18, 20, "t4")
    rc.p_down(20, "t4")
    rc.pin_strip("P", 18, rc.n_cuts[18][0] - 0.13, FIVE_TRACK_Y_UM["t4"] + 0.08, "output")
    return rc
