"""kuriv_pgn_1: per bit P = A xor B, G = A and B, GB = not G, N = nor, NB = not N (Ruiz eqns. 2, 3, 6).

Gates: NAND2(A, B) -> GB, INV -> G; NOR2(A, B) -> N, INV -> NB; NOR2(G, N) -> P, which is A xor B
because exactly one of P, G, N is high (Ruiz eqn. 8).
"""
from kuriv.draw import C, G, GAP, build_row_cell

NAME = "kuriv_pgn_1"
PORTS = ["A", "B", "P", "G", "GB", "N", "NB", "VDD", "VSS"]   # order of the hand schematic
INPUTS = ["A", "B"]
# Liberty syntax; kuriv.verilog turns these into Verilog
FUNCTIONS = {"P": "(A^B)", "G": "(A&B)", "GB": "!(A&B)", "N": "!(A|B)", "NB": "(A|B)"}
LEGAL = None
STEP_NS = None

# widths (um): NAND2 and NOR2 stacks, the two inverters, NOR2(G, N)
W = dict(nand_n=0.64, nand_p=0.50, nor_n=0.42, nor_p=0.84, inv_n=0.42, inv_p=0.64)


def columns():
    w = W
    return [
        C("NB", "NB"),                                   # 0  INV N -> NB
        G("N", "N", w["inv_n"], w["inv_p"]),             # 1
        C("VSS", "VDD"),                                 # 2  NOR2(A, B) -> N
        G("A", "A", w["nor_n"], w["nor_p"]),             # 3
        C("N", "~"),                                     # 4
        G("B", "B", w["nor_n"], w["nor_p"]),             # 5
        C("VSS", "N"),                                   # 6
        GAP,                                             # 7
        C("GB", "VDD"),                                  # 8  NAND2(B, A) -> GB
        G("B", "B", w["nand_n"], w["nand_p"]),           # 9
        C("~", "GB"),                                    # 10
        G("A", "A", w["nand_n"], w["nand_p"]),           # 11
        C("VSS", "VDD"),                                 # 12 INV GB -> G
        G("GB", "GB", w["inv_n"], w["inv_p"]),           # 13
        C("G", "G"),                                     # 14
        GAP,                                             # 15
        C("VSS", "VDD"),                                 # 16 NOR2(G, N) -> P
        G("G", "G", w["nor_n"], w["nor_p"]),             # 17
        C("P", "~"),                                     # 18
        G("N", "N", w["nor_n"], w["nor_p"]),             # 19
        C("VSS", "P"),                                   # 20
    ]


BRIDGE_A_Y_UM = 2.74      # Metal2 bridges over the PMOS row, so every pin is reached from below
BRIDGE_N_Y_UM = 3.155


def layout(row):
    rc = build_row_cell(NAME, columns(), row)
    # NB = INV(N)
    rc.join(0)
    rc.out_pin("NB", 0)
    # N: NOR2 drains (4 below, 6 above) on the channel to the NB inverter's gate
    rc.pc(1, "mid")
    rc.n_up(4)
    rc.p_down(6)
    rc.channel(1, 6)
    rc.pin_strip("N", 4, rc.n_cuts[4][0] - 0.13, 1.85, "output")
    # A: pins on column 3, bridged to the NAND's A gate on column 11
    rc.gate_pin("A", 3, "hi")
    rc.pc(11, "hi")
    rc.m1_v(3, 2.05, BRIDGE_A_Y_UM + 0.10)
    rc.m1_v(11, 2.05, BRIDGE_A_Y_UM + 0.10)
    rc.m2_bridge(3, 11, BRIDGE_A_Y_UM)
    # B: pin on column 5, poly channel to the NAND's B gate on column 9
    rc.gate_pin("B", 5, "lo")
    rc.poly_channel(5, 9)
    # GB: NAND drains (8 below, 10 above) on the channel to the G inverter's gate
    rc.n_up(8)
    rc.p_down(10)
    rc.channel(8, 13)
    rc.pc(13, "mid")
    rc.pin_strip("GB", 8, rc.n_cuts[8][0] - 0.13, 1.85, "output")
    # G = INV(GB), to the NOR2(G, N) gate on column 17
    rc.join(14)
    rc.out_pin("G", 14)
    rc.channel(14, 17)
    rc.pc(17, "mid")
    # N reaches NOR2(G, N) on column 19 by a Metal2 bridge from the NOR2 drain strip (column 6)
    rc.pc(19, "hi")
    rc.m1_v(19, 2.05, BRIDGE_N_Y_UM + 0.10)
    rc.m2_bridge(6, 19, BRIDGE_N_Y_UM)
    # P: drains 18 below and 20 above
    rc.n_up(18)
    rc.p_down(20)
    rc.channel(18, 20)
    rc.pin_strip("P", 18, rc.n_cuts[18][0] - 0.13, 1.85, "output")
    return rc
