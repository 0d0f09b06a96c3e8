"""kuriv_cla2f_4: Ruiz's CLA-II (Fig. 4) with the fast carry-propagate circuit (Fig. 5), four bits.

The chain carries C: X0 is C0 through an inverter pair, and per stage k an NMOS pass transistor gated
by Pk passes X(k-1) to Xk, a PMOS pull-up gated by GBk and an NMOS pull-down gated by Nk drive Xk, and
Xk is restored by an inverter (Yk), a weak PMOS keeper gated by Yk and a driver to Ck. The bypass
NMOS passes X0B to X4 when PA = P1 & P2 & P3 & P4 is high; X0B is C0 through a second inverter pair,
beside the bypass, which shares the first inverter with X0. PA comes from an AND chain beside the
carry chain: E1 = P1 and Ek = E(k-1) & Pk, a NAND and an inverter in each of stages 2 to 4, so that
the bypass turns off within a few gate delays of any P falling.

Layout: one row, Metal1 and GatPoly only. Three Metal1 tracks run the length of the cell: T1 carries
the chain node from stage to stage, T2 the AND chain, T3 C0B to the bypass buffer. Every connection
across them is poly, and each stage's own hops run at d and u, the levels of the poly contacts just
inside the device rows; hence the narrow devices and the single outer contact cuts.
"""
from kuriv.draw import C, G, GAP, build_row_cell

NAME = "kuriv_cla2f_4"
BITS = 4
PORTS = (["C0"] + [f"{s}{k}" for k in range(1, BITS + 1) for s in ("P", "GB", "N")]
         + [f"C{k}" for k in range(1, BITS + 1)] + ["VDD", "VSS"])
INPUTS = [p for p in PORTS if p not in ("VDD", "VSS") and not (p.startswith("C") and p != "C0")]


def _carry(k: int) -> str:
    return "C0" if k == 0 else f"(!GB{k}|(P{k}&{_carry(k - 1)}))"


# Liberty syntax. In every legal state Nk implies GBk and not Pk, so !Nk & (...) is the carry itself;
# writing Nk keeps its arcs in the function.
FUNCTIONS = {f"C{k}": f"(!N{k}&{_carry(k)})" for k in range(1, BITS + 1)}
# per bit exactly one of P, G (= !GB) and N is high (Ruiz eqns. 7 and 8)
LEGAL = " & ".join(f"((P{k}&GB{k}&!N{k})|(!P{k}&!GB{k}&!N{k})|(!P{k}&GB{k}&N{k}))"
                   for k in range(1, BITS + 1))
STEP_NS = 10   # settling at slow 8.9 ns (an output within 10% of its rail at 60 fF), with a tenth more

# widths and lengths (um), as in the hand schematic
W = dict(buf1_n=0.52, buf1_p=0.80, buf2_n=0.66, buf2_p=0.50,
         and_n=0.42, and_p=0.30, pass_n=0.66, down_n=0.30, up_p=0.30,
         keep_p=0.15, keep_l=0.50, inv_n=0.66, inv_p=0.30, inv_pl=0.13, drv_n=0.52, drv_p=0.50,
         bypass_n=0.66)

# d and u: poly contacts just inside the device rows (an N gate with one there is at most 0.52 wide,
# a P gate 0.50); T1..T3: the through tracks
LEVELS = {"d": 1.22, "T1": 1.56, "T2": 1.90, "T3": 2.24, "u": 2.58,
          "lo": 1.22, "mid": 1.90, "hi": 2.58}
# pins over the NMOS row cover the tracks at 0.84 and 1.26 and hold a Via1 pad whole at 0.84, since
# T1 passes 0.18 above; over the PMOS row they cover 2.52 and 2.94 and hold one at 2.94, under T3
PIN_LOW_UM = (0.40, 1.30)
PIN_HIGH_UM = (2.50, 3.10)
PIN_C0_TOP_UM = 1.405        # no T1 over C0: a pad whole at 1.26 too


def _and(k: int) -> str:
    """the AND chain's net after stage k: E1 is P1 itself, E4 the bypass gate"""
    return {1: "P1", BITS: "PA"}.get(k, f"E{k}")


class _Cols:
    def __init__(self):
        self.cols, self.at = [], {}

    def add(self, tag, col):
        self.at[tag] = len(self.cols)
        self.cols.append(col)


def columns():
    w, c = W, _Cols()
    # C0 buffer: C0 -> C0B -> X0
    c.add("b0", C("VSS", "VDD"))
    c.add("b1", G("C0", "C0", w["buf1_n"], w["buf1_p"]))
    c.add("b2", C("C0B", "C0B"))
    c.add("b3", GAP)
    c.add("b4", C("VSS", "VDD"))
    c.add("b5", G("C0B", "C0B", w["buf2_n"], w["buf2_p"]))
    c.add("b6", C("X0", "X0"))
    c.add("b7", GAP)
    for k in range(1, BITS + 1):
        s = f"{k}."
        # the pass transistor; its gate reaches u, where Pk's pin is
        c.add(s + "q4", C(f"X{k - 1}", None))
        c.add(s + "q5", G(f"P{k}", None, w["pass_n"], n_pc="u"))
        c.add(s + "q6", C(f"X{k}", None))
        c.add(s + "q7", GAP)
        if k > 1:   # Ek = E(k-1) & Pk: NAND to EkB, inverter
            c.add(s + "s0", C(f"E{k}B", "VDD"))
            c.add(s + "s1", G(f"P{k}", f"P{k}", w["and_n"], w["and_p"]))
            c.add(s + "s2", C("~", f"E{k}B"))
            c.add(s + "s3", G(_and(k - 1), _and(k - 1), w["and_n"], w["and_p"]))
            c.add(s + "s4", C("VSS", "VDD"))
            c.add(s + "s5", G(f"E{k}B", f"E{k}B", w["and_n"], w["and_p"]))
            c.add(s + "s6", C(_and(k), _and(k)))
            c.add(s + "s7", GAP)
        # pull-down, pull-up, keeper, restoring inverter, driver
        c.add(s + "r0", C("VSS", "VDD"))
        c.add(s + "r1", G(f"N{k}", f"GB{k}", w["down_n"], w["up_p"], split=True, n_pc="d", p_pc="u"))
        c.add(s + "r2", C(f"X{k}", f"X{k}"))
        c.add(s + "r3", G(None, f"Y{k}", wp=w["keep_p"], lp=w["keep_l"], p_pc="u"))
        c.add(s + "r4", C("VSS", "VDD"))
        c.add(s + "r5", G(f"X{k}", f"X{k}", w["inv_n"], w["inv_p"], lp=w["inv_pl"]))
        c.add(s + "r6", C(f"Y{k}", f"Y{k}"))
        c.add(s + "r7", GAP)
        c.add(s + "r8", C("VSS", "VDD"))
        c.add(s + "r9", G(f"Y{k}", f"Y{k}", w["drv_n"], w["drv_p"]))
        c.add(s + "r10", C(f"C{k}", f"C{k}"))
        c.add(s + "r11", GAP)
    # the bypass X0B -> X4 and its buffer C0B -> X0B
    c.add("f6", C("X4", None))
    c.add("f7", G("PA", None, w["bypass_n"], n_pc="T2"))
    c.add("f8", C("X0B", "X0B"))
    c.add("f9", G("C0B", "C0B", w["buf2_n"], w["buf2_p"]))
    c.add("f10", C("VSS", "VDD"))
    return c


def layout(row):
    c = columns()
    rc = build_row_cell(NAME, c.cols, row, LEVELS, outer_cuts=True)
    at = c.at

    def pin_low(name, i):
        rc.pin_strip(name, i, PIN_LOW_UM[0], PIN_LOW_UM[1], "input")

    def pin_high(name, i):
        rc.pin_strip(name, i, PIN_HIGH_UM[0], PIN_HIGH_UM[1], "input")

    # buffer: C0 pin on its gate at d; C0B on T3 to both second inverters; X0 out on T1, its drains
    # joined through poly so that T3 passes
    rc.pc(at["b1"], "d", flat=True)
    rc.pin_strip("C0", at["b1"], PIN_LOW_UM[0], PIN_C0_TOP_UM, "input")
    rc.join(at["b2"])
    rc.channel(at["b2"], at["f9"], "T3")
    rc.pc(at["b5"], "T3", flat=True)
    rc.n_up(at["b6"], "T1")
    rc.p_down(at["b6"], "u")
    rc.riser(at["b6"], "T1", "u")
    rc.channel(at["b6"], at["1.q4"], "T1")

    for k in range(1, BITS + 1):
        q = {t: at[f"{k}.{t}"] for t in ("q4", "q5", "q6")}
        r = {j: at[f"{k}.r{j}"] for j in range(12)}
        # Pk: the pass gate reaches u, with the pin over the PMOS row
        rc.pc(q["q5"], "u", flat=True)
        pin_high(f"P{k}", q["q5"])
        nxt_and = at[f"{k + 1}.s3"] if k < BITS else at["f7"]
        if k == 1:   # E1 is P1: on to stage 2 at T2
            rc.pc(q["q5"], "T2", flat=True)
            rc.channel(q["q5"], nxt_and, "T2")
        else:
            e = {t: at[f"{k}.{t}"] for t in ("s0", "s1", "s2", "s3", "s5", "s6")}
            rc.pc(e["s1"], "u", flat=True)
            rc.channel(q["q5"], e["s1"], "u")
            rc.pc(e["s3"], "T2", flat=True)                  # E(k-1) in
            rc.n_up(e["s0"], "d")                            # EkB: NAND drains to the inverter's gate
            rc.channel(e["s0"], e["s5"], "d")
            rc.p_down(e["s2"], "u")
            rc.channel(e["s2"], e["s5"], "u")
            rc.pc(e["s5"], "d", flat=True)
            rc.pc(e["s5"], "u", flat=True)
            rc.n_up(e["s6"], "d")                            # Ek out at T2
            rc.p_down(e["s6"], "u")
            rc.riser(e["s6"], "d", "u")
            rc.pc(e["s6"], "T2", flat=True)
            rc.channel(e["s6"], nxt_and, "T2")
        # X(k-1) in on T1; Xk out on T1 to the restoring stage and the next pass transistor
        rc.n_up(q["q4"], "T1")
        rc.n_up(q["q6"], "T1")
        nxt_x = at[f"{k + 1}.q4"] if k < BITS else at["f6"]
        rc.channel(q["q6"], nxt_x, "T1")
        # Nk and GBk pins on their split gate
        rc.pc(r[1], "d", flat=True)
        pin_low(f"N{k}", r[1])
        rc.pc(r[1], "u", flat=True)
        pin_high(f"GB{k}", r[1])
        # Xk: pull-up and pull-down drains, restoring inverter's gate
        rc.n_up(r[2], "T1")
        rc.p_down(r[2], "u")
        rc.riser(r[2], "T1", "u")
        rc.pc(r[5], "T1", flat=True)
        # Yk: inverter drains to the driver's gate at d and u, and at u to the keeper's gate
        rc.n_up(r[6], "d")
        rc.p_down(r[6], "u")
        rc.pc(r[9], "d", flat=True)
        rc.pc(r[9], "u", flat=True)
        rc.pc(r[3], "u", flat=True)
        rc.channel(r[6], r[9], "d")
        rc.channel(r[3], r[9], "u")
        # Ck: driver drains joined through poly; the pin on the PMOS drain strip
        rc.n_up(r[10], "d")
        rc.riser(r[10], "d", "u")
        rc.pin_strip(f"C{k}", r[10], LEVELS["u"] - 0.08, rc.p_cuts[r[10]][-1] + 0.13, "output")

    # PA, the last of the AND chain, to the bypass gate
    rc.pc(at["f7"], "T2", flat=True)
    # bypass: X4 from T1; X0B, the drains of the second inverter beside it, joined through poly
    rc.n_up(at["f6"], "T1")
    rc.n_up(at["f8"], "T1")
    rc.p_down(at["f8"], "u")
    rc.riser(at["f8"], "T1", "u")
    rc.pc(at["f9"], "T3", flat=True)
    return rc
