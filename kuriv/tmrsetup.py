"""tmr_setup: clock-to-Q of kuriv_tmrdfrtp_1, and of each copy to its own output, with the data at the
limits of the corner's Liberty over the same with early data.

python -m kuriv.tmrsetup [--dir DIR] [--corner NAME] [--liberty LIB]   signoff's command: writes tmr_setup.sp
    in DIR, runs ngspice on signoff's header and netlist, prints figures

Setup of D rising and falling, hold of D rising and falling and recovery of RESET_B, at the first and
the last diagonal point of the constraint tables. Each case runs twice: with the pin at its limit, and
with it on the safe side past both ramps and EARLY_NS more.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kuriv import ROOT, liberty
from kuriv.char import library
from kuriv.delays import DelayError, crossings, read_waves

CELL = "kuriv_tmrdfrtp_1"
PORTS = ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]
COPIES = ("e1", "e2", "e3")
EARLY_NS = 2.0               # past both ramps, as the characteriser's bracket ends
LOAD_FF = 1
CLOCK_NS = 14.0              # the measured clock edge
STOP_NS = 22.0
TIMEOUT_S = 1800


@dataclass(frozen=True)
class Case:
    name: str
    pin: str                 # D or RESET_B
    timing_type: str
    edge: str                # of the pin: rise or fall
    stored: int              # IQ before the clock edge
    before: int              # the pin's level before its edge
    stores: int              # IQ after the clock edge

    @property
    def after_clock(self) -> bool:
        return self.timing_type == "hold_rising"


CASES = [Case("setup_rise", "D", "setup_rising", "rise", 0, 0, 1),
         Case("setup_fall", "D", "setup_rising", "fall", 1, 1, 0),
         Case("hold_rise", "D", "hold_rising", "rise", 1, 0, 0),
         Case("hold_fall", "D", "hold_rising", "fall", 0, 1, 1),
         Case("recovery", "RESET_B", "recovery_rising", "rise", 0, 0, 1)]


def liberty_path(corner: str) -> Path:
    if corner not in library.CORNERS:
        raise DelayError(f"no corner {corner!r}; corners: {', '.join(library.CORNERS)}")
    return ROOT / "lib" / f"{library.library_name(library.CORNERS[corner])}.lib"


def limits(lib: Path) -> dict[tuple[str, int], tuple[float, float, float]]:
    """(case, point) to (limit, constrained slew, related slew), ns, at the first and the last diagonal
    point of each table."""
    try:
        cell = liberty.read_cell(lib, CELL)
    except (OSError, liberty.LibertyError) as err:
        raise DelayError(f"{lib}: {err}") from None
    pins = {liberty.name_of(p): p for p in cell.get_groups("pin")}
    out = {}
    for case in CASES:
        if case.pin not in pins:
            raise DelayError(f"{lib}: {CELL} has no pin {case.pin}")
        found = [t for t in pins[case.pin].get_groups("timing") if str(t["timing_type"]) == case.timing_type
                 and str(t["related_pin"]).strip('"') == "CLK"]
        tables = found[0].get_groups(f"{case.edge}_constraint") if found else []
        if not tables:
            raise DelayError(f"{lib}: {CELL} {case.pin} has no {case.timing_type} {case.edge}_constraint")
        t = tables[0]
        index_1 = [float(v) for v in t.get_array("index_1")[0]]
        index_2 = [float(v) for v in t.get_array("index_2")[0]]
        values = [[float(v) for v in row] for row in t.get_array("values")]
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise DelayError(f"{lib}: {CELL} {case.pin} {case.timing_type} {case.edge}: "
                             "a table not the shape of its indices")
        for point, (i, j) in enumerate([(0, 0), (len(index_1) - 1, len(index_2) - 1)]):
            out[(case.name, point)] = (values[i][j], index_1[i], index_2[j])
    return out


PREPARE_SLEW_NS = 0.0186


def events(case: Case, gap_ns: float, slew_ns: float, clock_slew_ns: float) -> dict[str, list[tuple]]:
    """Each pin's edges (50% time ns, level after, slew ns) from 0 at the start: a reset to 1 ns, IQ
    brought to case.stored by a clock pulse at 3 ns, the case's pin at its level before from 6 ns, then
    the measured clock edge at CLOCK_NS and the pin's edge gap_ns before it (after it for a hold)."""
    quick = PREPARE_SLEW_NS
    clock = [(3.0, 1, quick), (5.0, 0, quick), (CLOCK_NS, 1, clock_slew_ns)]
    data = [(2.0, case.stored, quick)]
    reset = [(1.0, 1, quick)]
    edge_ns = CLOCK_NS + gap_ns if case.after_clock else CLOCK_NS - gap_ns
    if case.pin == "D":
        data += [(6.0, case.before, quick), (edge_ns, 1 - case.before, slew_ns)]
    else:
        data.append((6.0, 1, quick))
        reset += [(6.0, 0, quick), (edge_ns, 1, slew_ns)]
    return {"CLK": clock, "D": data, "RESET_B": reset}


def pwl(edges: list[tuple[float, int, float]], vdd: float) -> str:
    """Straight ramps of slew / 0.6 centred on each edge, from 0 V; an edge that keeps the level adds
    nothing, and one that starts before the last has ended fails."""
    level, points = 0, [(0.0, 0)]
    for t, v, slew in edges:
        if v == level:
            continue
        half = slew / 0.6 / 2
        if t - half <= points[-1][0]:
            raise DelayError(f"an edge at {t:g} ns starts before the one before it has ended")
        points += [(t - half, level), (t + half, v)]
        level = v
    return " ".join(f"{t * 1e-9:.6g} {vdd if v else 0:g}" for t, v in points)


def early_ns(slew_ns: float, clock_slew_ns: float) -> float:
    return (slew_ns + clock_slew_ns) / 0.6 / 2 + EARLY_NS


def runs(lims: dict, vdd: float) -> list[tuple[str, Case, dict[str, str]]]:
    """(name, case, pwl per pin) of every run: each case at each point at its limit, and early."""
    out = []
    for case in CASES:
        for point in (0, 1):
            limit, s_pin, s_clk = lims[(case.name, point)]
            for early in (False, True):
                ev = events(case, early_ns(s_pin, s_clk) if early else limit, s_pin, s_clk)
                out.append((f"{case.name}_{point}_{'early' if early else 'limit'}", case,
                            {p: pwl(e, vdd) for p, e in ev.items()}))
    return out


def deck(header: Path, netlist: Path, vdd: float, plan: list) -> str:
    probes = "v(clk) v(q) " + " ".join(f"v(xdut.{n})" for n in COPIES)
    lines = ["* tmr_setup: kuriv_tmrdfrtp_1 with its pins at the Liberty limits and early",
             f'.include "{header}"', f'.include "{netlist}"', "vss vss 0 0", f"vvdd vdd 0 {vdd:g}"]
    lines += [f"v{p.lower()} {p.lower()} 0 pwl({plan[0][2][p]})" for p in ("CLK", "D", "RESET_B")]
    lines += [f"xdut clk d reset_b q vdd vss {CELL}", f"cq q 0 {LOAD_FF}f", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", f"save {probes}"]
    for name, _, w in plan:
        lines += [f"alter @v{p.lower()}[pwl] = [ {w[p]} ]" for p in ("CLK", "D", "RESET_B")]
        lines += [f"tran 1p {STOP_NS:g}n 0 5p", f"wrdata {name}.txt {probes}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def clock_to(waves: dict, node: str, level: int, vdd: float) -> float:
    """From the measured clock edge's 50% crossing to the node's last 50% crossing toward level (s). The
    node must end at level."""
    t = waves["time"]
    key = f"v({node})"
    if key not in waves:
        raise DelayError(f"no waveform {key}")
    v = waves[key]
    end = v[-1] / vdd
    if (level and end < 0.9) or (not level and end > 0.1):
        raise DelayError(f"{node} ends at {v[-1]:.3f} V, not at {level}")
    t_clk = [tc for tc, s in crossings(t, waves["v(clk)"], vdd / 2) if s == 1 and tc > (CLOCK_NS - 1) * 1e-9]
    if not t_clk:
        raise DelayError("the clock does not rise at the measured edge")
    toward = [tc for tc, s in crossings(t, v, vdd / 2) if tc > t_clk[0] and s == (1 if level else -1)]
    if not toward:
        raise DelayError(f"{node} does not move after the clock")
    return toward[-1] - t_clk[0]


def figures(results: dict[str, dict], vdd: float) -> tuple[dict[str, float], list[str]]:
    """Per case and point the ratio of Q's delay, and of the slowest copy's, at the limit over early; and
    the greatest of all."""
    out, notes = {}, []
    worst, where = 0.0, ""
    for case in CASES:
        for point in (0, 1):
            got = {}
            for early in (False, True):
                w = results[f"{case.name}_{point}_{'early' if early else 'limit'}"]
                got[early] = {n: clock_to(w, n, case.stores, vdd) for n in ("q",) + tuple(f"xdut.{c}" for c in COPIES)}
            ratios = {n: got[False][n] / got[True][n] for n in got[False]}
            copy = max((n for n in ratios if n != "q"), key=ratios.get)
            out[f"{case.name}_{point}_early_q_ps"] = got[True]["q"] * 1e12
            out[f"{case.name}_{point}_q_ratio"] = ratios["q"]
            out[f"{case.name}_{point}_copy_ratio"] = ratios[copy]
            for n, r in ratios.items():
                if r > worst:
                    worst, where = r, f"{case.name} at point {point}, {n}"
    out["clkq_at_limit_vs_early"] = worst
    notes.append(f"greatest ratio: {where}")
    return out, notes


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuriv.tmrsetup")
    ap.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--liberty", type=Path, default=None, help="default: the corner's committed Liberty")
    args = ap.parse_args(argv)
    try:
        header, netlist, vdd = (os.environ.get(f"SIGNOFF_{k}") for k in ("HEADER", "NETLIST", "VDD"))
        if not (args.dir and args.corner and header and netlist and vdd):
            raise DelayError("needs SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD")
        plan = runs(limits(args.liberty or liberty_path(args.corner)), float(vdd))
        args.dir.mkdir(parents=True, exist_ok=True)
        (args.dir / "tmr_setup.sp").write_text(deck(Path(header), Path(netlist), float(vdd), plan))
        done = subprocess.run(["ngspice", "-b", "tmr_setup.sp"], cwd=args.dir, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
        (args.dir / "tmr_setup.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise DelayError(f"ngspice exited {done.returncode}; see {args.dir / 'tmr_setup.log'}")
        results = {name: read_waves(args.dir / f"{name}.txt") for name, *_ in plan}
        values, notes = figures(results, float(vdd))
        for line in notes:
            print(f"* {line}")
        for name, value in values.items():
            print(f"{name} = {value:.4g}")
    except (DelayError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"kuriv.tmrsetup: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
