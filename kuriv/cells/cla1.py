"""kuriv_cla1_4: Ruiz's CLA-I (Fig. 3), four bits.

A chain that carries not C: node X0 = not C0 (input inverter), and per stage k a PMOS pull-up
gated by NBk, an NMOS pull-down gated by Gk and an NMOS pass transistor gated by Pk from X(k-1)
to Xk. Ck = not Xk through an output inverter sized as a restoring stage (narrow PMOS, wide NMOS:
a low switching point), since Xk reaches only one threshold below VDD through the pass devices.
"""
from kuriv.draw import C, G, GAP, build_row_cell

NAME = "kuriv_cla1_4"
BITS = 4
PORTS = (["C0"] + [f"{s}{k}" for k in range(1, BITS + 1) for s in ("P", "G", "NB")]
         + [f"C{k}" for k in range(1, BITS + 1)] + ["VDD", "VSS"])
INPUTS = [p for p in PORTS if p not in ("VDD", "VSS") and not (p.startswith("C") and p != "C0")]


def _carry(k: int) -> str:
    return "C0" if k == 0 else f"(G{k}|(P{k}&{_carry(k - 1)}))"


# Liberty syntax. In every legal state NBk = Pk | Gk, so NBk & (...) is the carry itself;
# writing NBk keeps its sense (positive) in the function.
FUNCTIONS = {f"C{k}": f"(NB{k}&{_carry(k)})" for k in range(1, BITS + 1)}
# per bit exactly one of P, G and N (= not NB) is high (Ruiz eqns. 7 and 8)
LEGAL = " & ".join(f"((P{k}&!G{k}&NB{k})|(!P{k}&G{k}&NB{k})|(!P{k}&!G{k}&!NB{k}))"
                   for k in range(1, BITS + 1))
STEP_NS = 20   # every vector is held this long: a weak high creeps up for microseconds

# widths (um)
W = dict(in_n=0.42, in_p=0.64,        # input inverter on C0
         pass_n=0.66, down_n=0.66,    # chain: pass transistor (P), pull-down (G)
         up_p=0.90,                   # chain: pull-up (NB)
         out_n=0.66, out_p=0.30)      # restoring output inverter


def columns():
    w = W
    cols = [C("VSS", "X0"),                                  # 0 input inverter C0 -> X0
            G("C0", "C0", w["in_n"], w["in_p"])]             # 1
    for k in range(1, BITS + 1):
        cols += [
            C(f"X{k - 1}", "VDD"),                           # b+0
            G(f"P{k}", f"NB{k}", w["pass_n"], w["up_p"]),    # b+1 pass (N) and pull-up (P)
            C(f"X{k}", f"X{k}"),                             # b+2
            G(f"G{k}", None, w["down_n"], 0.0),              # b+3 pull-down
            C("VSS", "VDD"),                                 # b+4
            G(f"X{k}", f"X{k}", w["out_n"], w["out_p"]),     # b+5 output inverter
            C(f"C{k}", f"C{k}"),                             # b+6
        ]
        if k < BITS:
            cols.append(GAP)                                 # b+7
    return cols


def stage_base(k: int) -> int:
    return 2 + 8 * (k - 1)


def layout(row):
    rc = build_row_cell(NAME, columns(), row)
    rc.gate_pin("C0", 1, "lo")
    # X0: input inverter drain (column 0, PMOS row) to the chain's first contact (column 2, NMOS row)
    rc.p_down(0)
    rc.channel(0, 2)
    rc.n_up(2)
    for k in range(1, BITS + 1):
        b = stage_base(k)
        rc.gate_pin(f"P{k}", b + 1, "lo")
        rc.gate_pin(f"NB{k}", b + 1, "hi")
        rc.gate_pin(f"G{k}", b + 3, "lo")
        # Xk: drains joined, then a poly channel to the output inverter's gate and on to the
        # next stage's pass transistor
        rc.join(b + 2)
        rc.pc(b + 2, "mid")
        if k < BITS:
            rc.poly_channel(b + 2, b + 8)
            rc.pc(b + 8, "mid")
            rc.n_up(b + 8)
        else:
            rc.poly_channel(b + 2, b + 5)
        rc.join(b + 6)
        rc.out_pin(f"C{k}", b + 6)
    return rc
