"""kuriv_cla1_4: Ruiz's CLA-I (Fig. 3), four bits.

A chain that carries not C: node X0 = not C0 (input inverter), and per stage k a PMOS pull-up
gated by NBk, an NMOS pull-down gated by Gk and an NMOS pass transistor gated by Pk from X(k-1)
to Xk. Xk reaches only one threshold below VDD through the pass devices, so each stage ends in a
restoring stage (STAGE below; the choice and its figures are in the restoring-stage report).
"""
from kuriv.draw import C, G, GAP, LEVEL_Y_UM, build_row_cell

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
STEP_NS = 20   # settling at slow 18.0 ns (C4 falling at 60 fF), with a tenth more

# restoring stages (widths and lengths in um); kind inv: one inverter Xk -> Ck that also drives the
# pin; kind driver: a restoring inverter Xk -> Yk, then Yk -> Zk -> Ck; r_p/r_pl: a PMOS level
# restorer from VDD to Xk gated by the restoring inverter's output (none when r_p is 0)
OPTIONS = {
    "inv": dict(kind="inv", in_n=0.42, in_p=0.64, pass_n=0.66, down_n=0.66, up_p=0.90,
                o_n=0.66, o_p=0.30, o_pl=0.13, r_p=0.0, r_pl=0.13),
    "lowvm": dict(kind="inv", in_n=0.42, in_p=0.64, pass_n=0.66, down_n=0.66, up_p=0.90,
                  o_n=0.66, o_p=0.15, o_pl=0.50, r_p=0.0, r_pl=0.13),
    "restorer": dict(kind="inv", in_n=0.66, in_p=0.90, pass_n=0.66, down_n=0.30, up_p=0.30,
                     o_n=0.66, o_p=0.30, o_pl=0.13, r_p=0.15, r_pl=0.50),
    "restorer_p45": dict(kind="inv", in_n=0.66, in_p=0.90, pass_n=0.66, down_n=0.30, up_p=0.30,
                         o_n=0.66, o_p=0.45, o_pl=0.13, r_p=0.15, r_pl=0.50),
    "restorer_p60": dict(kind="inv", in_n=0.66, in_p=0.90, pass_n=0.66, down_n=0.30, up_p=0.30,
                         o_n=0.66, o_p=0.60, o_pl=0.13, r_p=0.15, r_pl=0.50),
    "driver": dict(kind="driver", in_n=0.66, in_p=0.90, pass_n=0.66, down_n=0.30, up_p=0.30,
                   i1_n=0.66, i1_p=0.30, i1_pl=0.13, r_p=0.15, r_pl=0.50,
                   i2_n=0.42, i2_p=0.64, d_n=0.66, d_p=0.90),
    "driver_lowvm": dict(kind="driver", in_n=0.66, in_p=0.90, pass_n=0.66, down_n=0.30, up_p=0.30,
                         i1_n=0.66, i1_p=0.15, i1_pl=0.30, r_p=0.15, r_pl=0.50,
                         i2_n=0.42, i2_p=0.64, d_n=0.66, d_p=0.90),
}
STAGE = "restorer"


def stage_width(stage: dict) -> int:
    return 8 if stage["kind"] == "inv" else 16


def stage_base(k: int, stage: dict) -> int:
    return 2 + stage_width(stage) * (k - 1)


def _inv_stage(k: int, s: dict) -> list:
    restorer = f"C{k}" if s["r_p"] else None
    return [
        C(f"X{k - 1}", "VDD"),                                          # 0
        G(f"P{k}", f"NB{k}", s["pass_n"], s["up_p"]),                   # 1 pass (N), pull-up (P)
        C(f"X{k}", f"X{k}"),                                            # 2
        G(f"G{k}", restorer, s["down_n"], s["r_p"], lp=s["r_pl"]),      # 3 pull-down, restorer
        C("VSS", "VDD"),                                                # 4
        G(f"X{k}", f"X{k}", s["o_n"], s["o_p"], lp=s["o_pl"]),          # 5 restoring inverter
        C(f"C{k}", f"C{k}"),                                            # 6
    ]


def _driver_stage(k: int, s: dict) -> list:
    return [
        C(f"X{k - 1}", "VDD"),                                          # 0
        G(f"P{k}", f"NB{k}", s["pass_n"], s["up_p"]),                   # 1 pass (N), pull-up (P)
        C(f"X{k}", f"X{k}"),                                            # 2
        G(f"G{k}", f"Y{k}" if s["r_p"] else None, s["down_n"], s["r_p"], lp=s["r_pl"]),  # 3
        C("VSS", "VDD"),                                                # 4
        G(f"X{k}", f"X{k}", s["i1_n"], s["i1_p"], lp=s["i1_pl"]),       # 5 restoring inverter
        C(f"Y{k}", f"Y{k}"),                                            # 6 poly-joined
        GAP,                                                            # 7
        C("VSS", "VDD"),                                                # 8
        G(f"Y{k}", f"Y{k}", s["i2_n"], s["i2_p"]),                      # 9
        C(f"Z{k}", f"Z{k}"),                                            # 10 poly-joined
        GAP,                                                            # 11
        C("VSS", "VDD"),                                                # 12
        G(f"Z{k}", f"Z{k}", s["d_n"], s["d_p"]),                        # 13 pin driver
        C(f"C{k}", f"C{k}"),                                            # 14 poly-joined
    ]


def columns(stage: dict | None = None):
    s = stage or OPTIONS[STAGE]
    cols = [C("VSS", "X0"),                                  # input inverter C0 -> X0
            G("C0", "C0", s["in_n"], s["in_p"])]
    for k in range(1, BITS + 1):
        cols += _inv_stage(k, s) if s["kind"] == "inv" else _driver_stage(k, s)
        if k < BITS:
            cols.append(GAP)
    return cols


def layout(row, stage: dict | None = None):
    s = stage or OPTIONS[STAGE]
    rc = build_row_cell(NAME, columns(s), row)
    rc.gate_pin("C0", 1, "lo")
    # X0: input inverter drain (column 0, PMOS row) to the chain's first contact (column 2, NMOS row)
    rc.p_down(0)
    rc.channel(0, 2)
    rc.n_up(2)
    for k in range(1, BITS + 1):
        b = stage_base(k, s)
        nxt = b + stage_width(s)
        rc.gate_pin(f"P{k}", b + 1, "lo")
        rc.gate_pin(f"NB{k}", b + 1, "hi")
        rc.gate_pin(f"G{k}", b + 3, "lo")
        rc.join(b + 2)
        if s["kind"] == "inv":
            # Xk: a poly channel at mid to the inverter's gate and on to the next pass transistor
            rc.pc(b + 2, "mid")
            if k < BITS:
                rc.poly_channel(b + 2, nxt)
                rc.pc(nxt, "mid")
                rc.n_up(nxt)
            else:
                rc.poly_channel(b + 2, b + 5)
            rc.join(b + 6)
            rc.out_pin(f"C{k}", b + 6)
        else:
            # Xk: Metal1 at mid to the restoring inverter and on to the next pass transistor,
            # over poly-joined drains; Yk and Zk run as poly at mid under it
            rc.pc(b + 5, "mid")
            rc.channel(b + 2, nxt if k < BITS else b + 5)
            if k < BITS:
                rc.n_up(nxt)
            rc.poly_join(b + 6)
            rc.poly_channel(b + 6, b + 9)
            rc.poly_join(b + 10)
            rc.poly_channel(b + 10, b + 13)
            rc.poly_join(b + 14)
            rc.n_out_pin(f"C{k}", b + 14)
        # restorer gate: the restoring inverter's output (column b + 6) at hi
        if s["r_p"]:
            rc.pc(b + 3, "hi")
            rc.m1_h(b + 3, b + 6, LEVEL_Y_UM["hi"])
    return rc


def schematic(stage: dict, name: str = NAME) -> str:
    """The schematic of a study option, written from its sizes (the library cell's own schematic
    is written by hand in cells/kuriv_cla1_4/)."""
    s = stage

    def m(tag, d, g, src, kind, w, l=0.13):
        bulk = "VSS" if kind == "n" else "VDD"
        return f"X{tag} {d} {g} {src} {bulk} sg13_lv_{kind}mos w={w:.2f}u l={l:.2f}u ng=1 m=1"

    lines = [f".subckt {name} " + " ".join(PORTS),
             m("NI", "X0", "C0", "VSS", "n", s["in_n"]), m("PI", "X0", "C0", "VDD", "p", s["in_p"])]
    for k in range(1, BITS + 1):
        x = f"X{k}"
        lines += [m(f"NP{k}", f"X{k - 1}", f"P{k}", x, "n", s["pass_n"]),
                  m(f"ND{k}", x, f"G{k}", "VSS", "n", s["down_n"]),
                  m(f"PU{k}", x, f"NB{k}", "VDD", "p", s["up_p"])]
        if s["kind"] == "inv":
            lines += [m(f"NO{k}", f"C{k}", x, "VSS", "n", s["o_n"]),
                      m(f"PO{k}", f"C{k}", x, "VDD", "p", s["o_p"], s["o_pl"])]
            if s["r_p"]:
                lines.append(m(f"PR{k}", x, f"C{k}", "VDD", "p", s["r_p"], s["r_pl"]))
        else:
            lines += [m(f"N1{k}", f"Y{k}", x, "VSS", "n", s["i1_n"]),
                      m(f"P1{k}", f"Y{k}", x, "VDD", "p", s["i1_p"], s["i1_pl"]),
                      m(f"N2{k}", f"Z{k}", f"Y{k}", "VSS", "n", s["i2_n"]),
                      m(f"P2{k}", f"Z{k}", f"Y{k}", "VDD", "p", s["i2_p"]),
                      m(f"N3{k}", f"C{k}", f"Z{k}", "VSS", "n", s["d_n"]),
                      m(f"P3{k}", f"C{k}", f"Z{k}", "VDD", "p", s["d_p"])]
            if s["r_p"]:
                lines.append(m(f"PR{k}", x, f"Y{k}", "VDD", "p", s["r_p"], s["r_pl"]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
