"""Characterisation of clocked cells: clock-to-Q, clear, setup, hold, recovery, removal and pulse widths."""
from __future__ import annotations

import math
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from kuriv import liberty
from kuriv.char import library, run, sim

PUSH_PCT = 10.0              # a constraint holds while Q and each storage node keep within this of their delays
GLITCH = 0.1                 # share of the swing that an output which should stand may stray
SEARCH_STEPS = 12
BRACKET_NS = 2.0             # beyond both ramps at the end of a bracket that must pass
ENTRY_SLEW_NS = run.ENTRY_SLEW_NS
START_NS = 0.5
RUNS_PER_DECK = 32
DECK_TIMEOUT_S = 3600
# nodes inside a stack charge through leakage alone, so a state is held this long before its leakage
LEAK_HOLD_NS = 100e3
# the node that holds IQ in the kit's own flip-flops, by the names of their extracted netlists: the slave
# latch's node, which Q and Q_N buffer
KIT_STORAGE = {"sg13g2_dfrbp_1": ["net5"]}


@dataclass
class Flop:
    clock: str                       # stores on its rising edge
    data: str
    clear: str | None                # active low
    q: str                           # IQ
    qn: str | None                   # IQN
    storage: list[str]               # netlist nodes that hold IQ, one per copy
    constraint_slews_ns: list[float]
    pulse_slews_ns: list[float]


@dataclass
class Trial:
    """One transient: inputs from their first levels, each edge (pin, 50% time ns, slew ns) toggling its pin."""
    start: dict[str, int]
    edges: list[tuple[str, float, float]]
    load_pf: float
    t_ref_ns: float                  # the edge that delays are measured from
    t_stop_ns: float
    t_save_ns: float
    max_step_ps: float = 10.0        # keeps a constraint's bisection from riding on the time grid


@dataclass
class Outcome:
    """What one trial shows: per output its final level, 50% delay from the reference edge (last crossing
    toward that level, None if none), 20-80% slew, greatest stray from its first level; per storage
    node its final level and its 50% delay toward it (None where it does not move); the energy from
    the supply after the reference edge; each input's charge; the time after the reference edge until
    every output stays near its rail."""
    final: dict[str, int | None]
    delay_ns: dict[str, float | None]
    slew_ns: dict[str, float | None]
    stray: dict[str, float]
    stored: dict[str, int | None]
    energy_pj: float
    charge_pf: dict[str, float] = field(default_factory=dict)
    settle_ns: float = math.inf      # until every output stays within 10% of the rail that it ends at
    node_delay_ns: dict[str, float | None] = field(default_factory=dict)


# descriptions

def flop_of(spec: run.CellSpec) -> Flop:
    """A kuriv cell states its flip-flop in its CHAR; a kit cell's comes from the kit's Liberty."""
    if spec.char.get("clocked_on"):
        c = spec.char
        return Flop(c["clocked_on"], c["next_state"], c.get("clear"), c["q"], c.get("qn"), list(c["storage"]),
                    list(c["constraint_slews_ns"]), list(c["pulse_slews_ns"]))
    return kit_flop(spec, sim.kit_root() / library.KIT_LIBERTY)


def _active_low(expr: str | None, what: str) -> str | None:
    if expr is None:
        return None
    pin = expr.strip().strip('"').strip()
    if not pin.startswith("!") or not pin[1:].isidentifier():
        raise liberty.LibertyError(f"{what}: clear {expr!r} is not an active-low pin")
    return pin[1:]


def kit_flop(spec: run.CellSpec, kit_lib: Path) -> Flop:
    cell = liberty.read_cell(kit_lib, spec.name)
    ffs = cell.get_groups("ff")
    if len(ffs) != 1:
        raise liberty.LibertyError(f"{kit_lib}: {spec.name} has {len(ffs)} ff groups, not one")
    ff = ffs[0]
    iq, iqn = (str(a).strip('"') for a in ff.args)
    clock, data = (str(ff[k]).strip('"') for k in ("clocked_on", "next_state"))
    if not clock.isidentifier() or not data.isidentifier():
        raise liberty.LibertyError(f"{kit_lib}: {spec.name}: clocked_on {clock!r} or next_state {data!r} is no pin")
    clear = _active_low(str(ff["clear"]) if ff["clear"] is not None else None, f"{kit_lib}: {spec.name}")
    q = [o for o, f in spec.functions.items() if f == iq]
    qn = [o for o, f in spec.functions.items() if f == iqn]
    if len(q) != 1 or len(qn) > 1:
        raise liberty.LibertyError(f"{kit_lib}: {spec.name}: no one output follows {iq}")
    if spec.name not in KIT_STORAGE:
        raise sim.SimError(f"{spec.name}: no storage node is named for this kit flip-flop")
    pins = {liberty.name_of(p): p for p in cell.get_groups("pin")}
    setup = [t for t in pins[data].get_groups("timing") if str(t["timing_type"]) == "setup_rising"]
    pulse = [t for t in pins[clock].get_groups("timing") if str(t["timing_type"]) == "min_pulse_width"]
    if not setup or not pulse:
        raise liberty.LibertyError(f"{kit_lib}: {spec.name} has no setup_rising on {data} or no pulse width on {clock}")
    constraint = setup[0].get_groups("rise_constraint")[0]
    slews = [float(v) for v in constraint.get_array("index_1")[0]]
    if [float(v) for v in constraint.get_array("index_2")[0]] != slews:
        raise liberty.LibertyError(f"{kit_lib}: {spec.name}: setup indices differ between the pins")
    pulse_slews = [float(v) for v in pulse[0].get_groups("rise_constraint")[0].get_array("index_1")[0]]
    return Flop(clock, data, clear, q[0], qn[0] if qn else None, list(KIT_STORAGE[spec.name]), slews, pulse_slews)


def check_storage(netlist: Path, cell: str, node: str) -> None:
    """Fail unless the cell's subcircuit in the netlist has a device on the storage node."""
    inside, found = False, False
    for ln in netlist.read_text(errors="replace").splitlines():
        words = ln.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and node.lower() in (w.lower() for w in words[1:]):
            found = True
    if not found:
        raise sim.SimError(f"{netlist}: .subckt {cell} has no node {node}, its storage node")


# waves and decks

def pin_wave(level: int, edges: list[tuple[float, float]], vdd: float) -> list[tuple[float, float]]:
    """PWL of one input (s, V) from its first level: each edge (50% time, slew, ns) toggles it by a
    straight ramp of slew / 0.6. Edges that overlap add, as they do in a pulse shorter than its ramps,
    within the rails."""
    ramps, sign = [], -1 if level else 1
    for t50, slew in sorted(edges):
        half = slew / 0.6 / 2
        if t50 - half <= 0:
            raise ValueError(f"an edge at {t50:g} ns starts before the run")
        ramps.append((t50 - half, t50 + half, sign))
        sign = -sign
    times = sorted({0.0} | {a for a, _, _ in ramps} | {b for _, b, _ in ramps})

    def at(t):
        return min(1.0, max(0.0, level + sum(s * min(1.0, max(0.0, (t - a) / (b - a))) for a, b, s in ramps)))

    return [(t * 1e-9, vdd * at(t)) for t in times] + [(1e-3, vdd * at(times[-1]))]


def _pwl(points) -> str:
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def deck(title: str, spec: run.CellSpec, flop: Flop, corner: sim.Corner, trials: list[Trial], prefix: str) -> str:
    vdd = corner.vdd
    lines = sim.frame(title, spec.netlist, spec.name, spec.ports, corner)
    waves = [{p: pin_wave(t.start[p], [(at, s) for q, at, s in t.edges if q == p], vdd) for p in spec.inputs}
             for t in trials]
    for p in spec.inputs:
        lines.append(f"v{p.lower()} {p.lower()} 0 pwl({_pwl(waves[0][p])})")
    outputs = list(spec.functions)
    for o in outputs:
        lines.append(f"cload_{o.lower()} {o.lower()} 0 {trials[0].load_pf:g}p")
    lines += [sim.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "set num_threads=1"]
    vecs = ([f"v({p.lower()})" for p in spec.inputs + outputs] + [f"v(xdut.{n.lower()})" for n in flop.storage]
            + [f"i(v{p.lower()})" for p in spec.inputs] + ["i(vvdd)"])
    lines.append("save " + " ".join(vecs))
    for k, (t, w) in enumerate(zip(trials, waves)):
        for p in spec.inputs:
            lines.append(f"alter @v{p.lower()}[pwl] = [ {_pwl(w[p])} ]")
        for o in outputs:
            lines.append(f"alter cload_{o.lower()} = {t.load_pf * 1e-12:.6g}")
        lines.append(f"tran 1p {t.t_stop_ns:.6g}n {t.t_save_ns:.6g}n {t.max_step_ps:g}p")
        lines.append(f"wrdata {prefix}.{k}.txt " + " ".join(vecs))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_of(v: float, vdd: float) -> int | None:
    return 0 if v <= 0.1 * vdd else 1 if v >= 0.9 * vdd else None


def outcome(spec: run.CellSpec, flop: Flop, vdd: float, w: sim.Wave, trial: Trial) -> Outcome:
    t_ref = trial.t_ref_ns * 1e-9
    final, delay, slew, stray = {}, {}, {}, {}
    after = w.time >= t_ref
    settle = 0.0
    for o in spec.functions:
        v = w.v[o.upper()]
        final[o] = level_of(v[-1], vdd)
        away = np.nonzero(after & (np.abs(v - vdd * (final[o] or 0)) > 0.1 * vdd))[0]
        if final[o] is None:
            settle = math.inf
        elif len(away):
            settle = max(settle, w.time[min(away[-1] + 1, len(w.time) - 1)] - t_ref)
        first = level_of(v[np.argmax(after)], vdd)
        stray[o] = float(np.max(np.abs(v[after] - vdd * first))) / vdd if first is not None else 1.0
        if final[o] is None or final[o] == first:
            delay[o] = slew[o] = None
            continue
        up = final[o] == 1
        t50 = last_crossing(w.time, v, 0.5 * vdd, up, t_ref)
        t20 = last_crossing(w.time, v, (0.2 if up else 0.8) * vdd, up, t_ref)
        t80 = last_crossing(w.time, v, (0.8 if up else 0.2) * vdd, up, t_ref)
        delay[o] = None if t50 is None else (t50 - t_ref) * 1e9
        slew[o] = None if t20 is None or t80 is None else (t80 - t20) * 1e9
    stored, node_delay = {}, {}
    for n in flop.storage:
        v = w.v[f"XDUT.{n.upper()}"]
        stored[n] = level_of(v[-1], vdd)
        moved = stored[n] is not None and stored[n] != level_of(v[np.argmax(after)], vdd)
        t50 = last_crossing(w.time, v, 0.5 * vdd, stored[n] == 1, t_ref) if moved else None
        node_delay[n] = None if t50 is None else (t50 - t_ref) * 1e9
    t_end = w.time[-1]
    idd = -w.i["VDD"]
    energy = vdd * (sim.integral(w.time, idd, t_ref, t_end) - idd[-1] * (t_end - t_ref)) * 1e12
    charge = {p: abs(sim.integral(w.time, w.i[p.upper()], w.time[0], t_end)) / vdd * 1e12 for p in spec.inputs}
    return Outcome(final, delay, slew, stray, stored, energy, charge, settle * 1e9, node_delay)


def last_crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float | None:
    """The last time after `after` that v crosses level in the given direction."""
    s = v - level
    m = t >= after
    idx = np.nonzero(m[1:] & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if not len(idx):
        return None
    k = idx[-1] + 1
    a, b = s[k - 1], s[k]
    return float(t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)) if b != a else float(t[k])


def _deck_job(args):
    folder, name, text, nruns = args
    waves, _ = sim.run(Path(folder), name, text, nruns, DECK_TIMEOUT_S)
    return waves


class Clocked:
    def __init__(self, spec: run.CellSpec, corner: sim.Corner, work: Path, jobs: int, flop: Flop | None = None):
        self.spec, self.corner, self.work, self.jobs = spec, corner, work, max(1, jobs)
        sim.check_pins(spec.netlist, spec.name, spec.ports)
        self.flop = flop or flop_of(spec)
        for n in self.flop.storage:
            check_storage(spec.netlist, spec.name, n)
        self.log = run.Log()
        self.deck_count = 0

    def simulate(self, trials: list[Trial], step: str) -> list[Outcome]:
        spec, vdd = self.spec, self.corner.vdd
        count = min(len(trials), self.jobs * math.ceil(len(trials) / (self.jobs * RUNS_PER_DECK)))
        batches = [trials[k::count] for k in range(count)]
        args = []
        for b in batches:
            self.deck_count += 1
            name = f"d{self.deck_count:04d}"
            text = deck(f"{spec.name} {step} at {self.corner.name}", spec, self.flop, self.corner, b, name)
            args.append((str(self.work / f"w{self.deck_count % self.jobs}"), name, text, len(b)))
        t0 = time.monotonic()
        out = [None] * len(trials)
        with ProcessPoolExecutor(max_workers=self.jobs) as pool:
            for k, waves in enumerate(pool.map(_deck_job, args)):
                out[k::count] = [outcome(spec, self.flop, vdd, w, t) for t, w in zip(batches[k], waves)]
        self.log.runs += len(trials)
        self.log.decks += len(batches)
        self.log.seconds += time.monotonic() - t0
        self.log.steps[step] = self.log.steps.get(step, 0) + len(trials)
        return out

    # sequences

    def entry(self, clock: int, data: int, clear: int, stored: int, side: str,
              hold_ns: float | None = None) -> tuple[dict, list, float]:
        """Inputs and edges that bring the cell to a state, and the time from which the next edge may
        come. side "reset": stored 0 by the clear, released at the state's clock and data; side
        "clocked": stored by a rising clock edge, then clock and data set, each move held step_ns or
        hold_ns."""
        f, h = self.flop, hold_ns or self.spec.step_ns
        start = {p: 0 for p in self.spec.inputs}
        edges, t = [], START_NS
        if side == "reset":
            if stored or f.clear is None:
                raise ValueError("only a clear stores 0 on the reset side")
            start |= {f.clock: clock, f.data: data, f.clear: 0}
            if clear:
                edges.append((f.clear, t, ENTRY_SLEW_NS))
            return start, edges, t + h
        if not clear:
            raise ValueError("a held clear stores by itself, not by a clock edge")
        start[f.data] = stored
        if f.clear is not None:
            edges.append((f.clear, t, ENTRY_SLEW_NS))
            t += h
        edges.append((f.clock, t, ENTRY_SLEW_NS))
        t += h
        if not clock:
            edges.append((f.clock, t, ENTRY_SLEW_NS))
            t += h
        if data != stored:
            edges.append((f.data, t, ENTRY_SLEW_NS))
            t += h
        return start, edges, t

    def trial(self, state: tuple, side: str, events: list[tuple[str, float, float]], load_pf: float,
              ref: int = 0, hold_ns: float | None = None) -> Trial:
        """The entry into state (clock, data, clear, stored), then events (pin, ns from the first, slew),
        delays measured from events[ref]."""
        start, edges, t = self.entry(*state, side, hold_ns)
        lead = max(0.0, -min(at for _, at, _ in events)) + max(s for _, _, s in events) / 0.6
        base = t + lead
        measured = [(p, base + at, s) for p, at, s in events]
        last = max(at + s / 0.6 for _, at, s in measured)
        return Trial(start, edges + measured, load_pf, measured[ref][1], last + self.spec.step_ns,
                     min(at for _, at, _ in measured) - max(s for _, _, s in events) / 0.6)

    def sides(self, stored: int) -> list[str]:
        return ["reset", "clocked"] if stored == 0 and self.flop.clear else ["clocked"]

    # delay tables

    def delay_cases(self) -> dict[tuple, list[tuple]]:
        """(output group, edge) -> side cases: (state, side, moving pin)."""
        f, cases = self.flop, {}
        for e in (1, 0):
            cases[("clock", e)] = [((0, e, 1, 1 - e), side, f.clock) for side in self.sides(1 - e)]
        if f.clear:
            cases[("clear", 0)] = [((c, d, 1, 1), "clocked", f.clear) for c in (0, 1) for d in (0, 1)]
        return cases

    def delays(self) -> tuple[list[dict], dict]:
        spec, f = self.spec, self.flop
        slews, loads = spec.slews_ns, spec.loads_pf
        s_mid, l_mid = slews[len(slews) // 2], loads[len(loads) // 2]
        cases = self.delay_cases()
        probe = [(key, c) for key, cs in cases.items() for c in cs]
        got = self.simulate([self.trial(st, side, [(pin, 0.0, s_mid)], l_mid) for _, (st, side, pin) in probe], "side")
        picked = {}
        for key in cases:
            options = [(c, r) for (k, c), r in zip(probe, got) if k == key]
            for c, r in options:
                if r.delay_ns[f.q] is None:
                    raise sim.SimError(f"{spec.name}: {c[2]} never reaches {f.q} from {self._state_text(c[0])} "
                                       f"({c[1]}) at slew {s_mid} ns, load {l_mid} pF")
            picked[key] = slowest_side(options, lambda o: o[1].delay_ns[f.q])[0]
        jobs = [(key, s, l) for key in cases for s in slews for l in loads]
        got = self.simulate([self.trial(picked[k][0], picked[k][1], [(picked[k][2], 0.0, s)], l) for k, s, l in jobs],
                            "tables")
        at = dict(zip(jobs, got))
        arcs = []
        outs = [f.q] + ([f.qn] if f.qn else [])
        for o in outs:
            inverted = o == f.qn
            arc = {"output": o, "related": f.clock, "timing_type": "rising_edge", "sense": "non_unate", "when": None}
            for e in (1, 0):
                key = ("clock", e)
                arc["rise" if (e == 1) != inverted else "fall"] = self._table(at, key, o, picked[key])
            arc["power"] = [self._power(at, [("clock", 1), ("clock", 0)], o, outs)]
            arcs.append(arc)
            if f.clear:
                key = ("clear", 0)
                arc = {"output": o, "related": f.clear, "timing_type": "preset" if inverted else "clear",
                       "sense": "negative_unate" if inverted else "positive_unate", "when": None,
                       "rise" if inverted else "fall": self._table(at, key, o, picked[key])}
                arc["power"] = [self._power(at, [key], o, outs)]
                arcs.append(arc)
        sides = {f"{k[0]} {'rise' if k[1] else 'fall'}": {"from": self._state_text(p[0]), "entry": p[1]}
                 for k, p in picked.items()}
        settling = self.settling(picked, s_mid, l_mid)
        settling["window_ns"] = max(r.settle_ns for r in at.values())
        return arcs, sides, settling

    def settling(self, picked: dict, s_mid: float, l_mid: float) -> dict:
        """The least hold of each move before the edge after which each picked case's delays lie within
        run.SETTLE_PCT or SETTLE_PS of their delays after the longest hold, for every hold from there up."""
        holds = run.SETTLE_HOLDS_NS
        jobs = [(key, h) for key in picked for h in holds]
        got = self.simulate([self.trial(picked[k][0], picked[k][1], [(picked[k][2], 0.0, s_mid)], l_mid, hold_ns=h)
                             for k, h in jobs], "settling")
        at = dict(zip(jobs, got))
        outs = list(self.spec.functions)
        rows, worst = [], 0.0
        for key, (state, side, pin) in picked.items():
            delays = {o: [at[(key, h)].delay_ns[o] for h in holds] for o in outs}
            if any(delays[o][-1] is None for o in outs):
                raise sim.SimError(f"{self.spec.name}: an output does not move after {pin} from "
                                   f"{self._state_text(state)} after a hold of {holds[-1]} ns")
            settled = run.settled_hold(holds, delays, {o: delays[o][-1] for o in outs})
            rows.append({"case": f"{pin} from {self._state_text(state)} ({side})", "delay_ns": delays,
                         "settled_ns": settled})
            worst = None if worst is None or settled is None else max(worst, settled)
        return {"holds_ns": holds, "within": f"{run.SETTLE_PCT:g}% or {run.SETTLE_PS:g} ps of the longest hold",
                "hold_ns": worst, "cases": rows}

    def _table(self, at, key, o, picked) -> dict:
        slews, loads = self.spec.slews_ns, self.spec.loads_pf
        delay, slew = [], []
        for s in slews:
            for name, rows in (("delay", delay), ("slew", slew)):
                row = []
                for l in loads:
                    r = at[(key, s, l)]
                    v = r.delay_ns[o] if name == "delay" else r.slew_ns[o]
                    if v is None:
                        raise sim.SimError(f"{self.spec.name}: {o} does not cross its thresholds after {picked[2]} "
                                           f"from {self._state_text(picked[0])} at slew {s} ns, load {l} pF")
                    row.append(v)
                rows.append(row)
        return {"slews_ns": slews, "loads_pf": loads, "delay_ns": delay, "slew_ns": slew,
                "from": self._state_text(picked[0]), "entry": picked[1], "pins": picked[2]}

    def _power(self, at, keys, o, outs) -> dict:
        """The event's energy less its loads' CV^2, shared among the outputs that switch in it."""
        slews, loads, vdd = self.spec.slews_ns, self.spec.loads_pf, self.corner.vdd
        group = {"when": None}
        for key in keys:
            r0 = at[(key, slews[0], loads[0])]
            if r0.delay_ns[o] is None:
                continue
            e = "rise" if r0.final[o] == 1 else "fall"
            rising = [p for p in outs if r0.final[p] == 1]
            table = [[(at[(key, s, l)].energy_pj - len(rising) * l * vdd * vdd) / len(outs) for l in loads]
                     for s in slews]
            group[e] = {"slews_ns": slews, "loads_pf": loads, "energy_pj": table}
        return group

    def _state_text(self, state) -> str:
        f = self.flop
        names = [f.clock, f.data] + ([f.clear] if f.clear else []) + ["IQ"]
        values = list(state[:2]) + ([state[2]] if f.clear else []) + [state[3]]
        return " ".join(f"{n}={v}" for n, v in zip(names, values))

    # constraints

    def constraint_cases(self) -> list[dict]:
        """Each constraint: its pin, related pin, type, edge and side cases; a case is the state, entry,
        the events (pin, slew key) in order with the gap between them searched, which edge delays are
        measured from, and the level that must be stored."""
        f, out = self.flop, []
        for e in (1, 0):
            out.append({"pin": f.data, "related": f.clock, "type": "setup_rising", "edge": e,
                        "sides": [((0, 1 - e, 1, 1 - e), side) for side in self.sides(1 - e)],
                        "order": (f.data, f.clock), "ref": 1, "stores": e})
            out.append({"pin": f.data, "related": f.clock, "type": "hold_rising", "edge": e,
                        "sides": [((0, 1 - e, 1, e), side) for side in self.sides(e)],
                        "order": (f.clock, f.data), "ref": 0, "stores": 1 - e})
        if f.clear:
            out.append({"pin": f.clear, "related": f.clock, "type": "recovery_rising", "edge": 1,
                        "sides": [((0, 1, 0, 0), "reset")], "order": (f.clear, f.clock), "ref": 1, "stores": 1})
            out.append({"pin": f.clear, "related": f.clock, "type": "removal_rising", "edge": 1,
                        "sides": [((0, 1, 0, 0), "reset")], "order": (f.clock, f.clear), "ref": 0, "stores": 0})
        return out

    def pulse_cases(self) -> list[dict]:
        f, out = self.flop, []
        high = [((0, d, 1, 1 - d), side) for d in (1, 0) for side in self.sides(1 - d)]
        low = [((1, d, 1, 1 - d), side) for d in (1, 0) for side in self.sides(1 - d)]
        out.append({"pin": f.clock, "related": f.clock, "type": "min_pulse_width", "edge": 1, "sides": high,
                    "order": (f.clock, f.clock), "ref": 0, "stores": None})
        out.append({"pin": f.clock, "related": f.clock, "type": "min_pulse_width", "edge": 0, "sides": low,
                    "order": (f.clock, f.clock), "ref": 1, "stores": None})
        if f.clear:
            out.append({"pin": f.clear, "related": f.clear, "type": "min_pulse_width", "edge": 0,
                        "sides": [((c, d, 1, 1), "clocked") for c in (0, 1) for d in (0, 1)],
                        "order": (f.clear, f.clear), "ref": 0, "stores": 0})
        return out

    def stores(self, case, side) -> int:
        """The level that a case must leave in the storage node: a clock pulse stores the data."""
        return case["stores"] if case["stores"] is not None else side[0][1]

    def bracket(self, case, s_pin: float, s_rel: float) -> tuple[float, float]:
        """Gaps (ns, 50% to 50%) at which the cell must fail and must work. A pulse of no width is none;
        any other low end moves the second event past both ramps the wrong way."""
        ramps = (s_pin + s_rel) / 0.6 / 2
        if case["type"] == "min_pulse_width":
            return 0.0, s_pin / 0.6 + BRACKET_NS
        if case["type"] in ("setup_rising", "recovery_rising"):
            return -(ramps + 0.2), ramps + BRACKET_NS
        return -(ramps + BRACKET_NS), ramps + BRACKET_NS

    def case_trial(self, case, side, s_pin: float, s_rel: float, gap: float, load_pf: float) -> Trial:
        first, second = case["order"]
        slew = {case["pin"]: s_pin, case["related"]: s_rel}
        return self.trial(side[0], side[1], [(first, 0.0, slew[first]), (second, gap, slew[second])], load_pf,
                          case["ref"])

    def works(self, case, side, r: Outcome, ref: Outcome) -> bool:
        """Stored at every storage node and at Q, and Q and each node within PUSH_PCT of their undisturbed
        delays; where Q should stand (removal), stored and Q never strays GLITCH of the swing."""
        f, level = self.flop, self.stores(case, side)
        if any(r.stored[n] != level for n in f.storage) or r.final[f.q] != level:
            return False
        if level == side[0][3]:
            return r.stray[f.q] < GLITCH
        pairs = [(f.q, r.delay_ns[f.q], ref.delay_ns[f.q])]
        pairs += [(n, r.node_delay_ns[n], ref.node_delay_ns[n]) for n in f.storage]
        for what, d, d_ref in pairs:
            if d_ref is None:
                raise sim.SimError(f"{self.spec.name} {case['type']}: {what} never moves at the working end of the "
                                   f"bracket, from {self._state_text(side[0])}")
            if d is None or d > d_ref * (1 + PUSH_PCT / 100):
                return False
        return True

    def edges(self, items: list[tuple], load_pf: float, step: str) -> list[float]:
        """Each item (case, side, slew of the pin, slew of the related pin) to its edge, all searched in
        lockstep."""
        spec = self.spec
        brackets = [self.bracket(c, sp, sr) for c, _, sp, sr in items]
        names = [f"{spec.name} {c['pin']} {c['type']} {'rise' if c['edge'] else 'fall'} from "
                 f"{self._state_text(sd[0])} ({sd[1]}), slews {sp} and {sr} ns" for c, sd, sp, sr in items]

        def batch(pairs):
            return self.simulate([self.case_trial(*items[k], x, load_pf) for k, x in pairs], step)

        def judge(k, r, ref):
            return self.works(items[k][0], items[k][1], r, ref)

        return search(batch, judge, brackets, SEARCH_STEPS, names)

    def constraints(self) -> tuple[list[dict], dict]:
        """Every constraint and pulse width: the slowest side state at the middle of its grid, by a search
        of each, then its table by a search at every grid point from that state."""
        spec, f = self.spec, self.flop
        load = spec.loads_pf[0]
        cases = self.constraint_cases() + self.pulse_cases()

        def grid(case):
            if case["type"] == "min_pulse_width":
                return [(s, s) for s in f.pulse_slews_ns]
            return [(a, b) for a in f.constraint_slews_ns for b in f.constraint_slews_ns]

        def mid(case):
            g = f.pulse_slews_ns if case["type"] == "min_pulse_width" else f.constraint_slews_ns
            s = g[len(g) // 2]
            return s, s

        probe = [(c, sd, *mid(c)) for c in cases for sd in c["sides"]]
        found = self.edges(probe, load, "side")
        picked = {}
        for n, c in enumerate(cases):
            options = [(item, v) for item, v in zip(probe, found) if item[0] is c]
            picked[n] = slowest_side(options, lambda o: o[1])[0][1]
        items = [(c, picked[n], sp, sr) for n, c in enumerate(cases) for sp, sr in grid(c)]
        values = dict(zip([(n, sp, sr) for n, c in enumerate(cases) for sp, sr in grid(c)], self.edges(items, load, "constraints")))
        out = []
        for n, c in enumerate(cases):
            e = "rise" if c["edge"] else "fall"
            item = {"pin": c["pin"], "related": c["related"], "timing_type": c["type"], "edge": e,
                    "from": self._state_text(picked[n][0]), "entry": picked[n][1], "sides": len(c["sides"])}
            if c["type"] == "min_pulse_width":
                # a pulse shorter than its own ramps never reaches the rail, so the width stated is at
                # least the ramp; the edge found is kept beside it
                edges = [values[(n, s, s)] for s in f.pulse_slews_ns]
                item |= {"slews_ns": f.pulse_slews_ns, "edges_ns": edges,
                         "values_ns": [max(v, s / 0.6) for v, s in zip(edges, f.pulse_slews_ns)]}
            else:
                g = f.constraint_slews_ns
                item |= {"constrained_slews_ns": g, "related_slews_ns": g,
                         "values_ns": [[values[(n, a, b)] for b in g] for a in g]}
            out.append(item)
        return out, {"push_pct": PUSH_PCT, "glitch": GLITCH, "steps": SEARCH_STEPS, "load_pf": load,
                     "storage": f.storage}

    # pins and states

    def pin_power(self) -> list[dict]:
        """Each input's own energy from the supply, rising and falling, where no output moves, at every
        slew of the grid: the data with the clock high and low, the clock with the data at the stored
        level, the clear with 0 stored."""
        f, l = self.flop, self.spec.loads_pf[0]
        groups = [(f.data, "CLK", {"rise": ((1, 0, 1, 0), "clocked"), "fall": ((1, 1, 1, 0), "clocked")}),
                  (f.data, "!CLK", {"rise": ((0, 0, 1, 0), "clocked"), "fall": ((0, 1, 1, 0), "clocked")}),
                  (f.clock, None, {"rise": ((0, 0, 1, 0), "clocked"), "fall": ((1, 0, 1, 0), "clocked")})]
        if f.clear:
            groups.append((f.clear, None, {"rise": ((0, 0, 0, 0), "reset"), "fall": ((0, 0, 1, 0), "clocked")}))
        groups = [(p, when.replace("CLK", f.clock) if when else None, moves) for p, when, moves in groups]
        jobs = [(g, e, s) for g, (_, _, moves) in enumerate(groups) for e in moves for s in self.spec.slews_ns]
        got = self.simulate([self.trial(*groups[g][2][e], [(groups[g][0], 0.0, s)], l) for g, e, s in jobs], "pin power")
        at = dict(zip(jobs, got))
        out = []
        for g, (p, when, moves) in enumerate(groups):
            item = {"pin": p, "when": when, "slews_ns": self.spec.slews_ns}
            for e, (state, _) in moves.items():
                for s in self.spec.slews_ns:
                    r = at[(g, e, s)]
                    if any(r.final[o] is None or r.stray[o] >= GLITCH for o in self.spec.functions):
                        raise sim.SimError(f"{self.spec.name}: an output moves as {p} moves from {self._state_text(state)}")
                item[f"{e}_pj"] = [at[(g, e, s)].energy_pj for s in self.spec.slews_ns]
            out.append(item)
        return out

    def capacitance(self) -> dict:
        """Charge over swing of each input moving both ways in a state where no output moves."""
        f, s = self.flop, self.spec.slews_ns[0]
        l = self.spec.loads_pf[0]
        moves = {f.data: [((1, 0, 1, 0), "clocked"), ((1, 1, 1, 0), "clocked")],
                 f.clock: [((0, 0, 1, 0), "clocked"), ((1, 0, 1, 0), "clocked")]}
        if f.clear:
            moves[f.clear] = [((0, 0, 0, 0), "reset"), ((0, 0, 1, 0), "clocked")]
        keys = [(p, k) for p in moves for k in range(2)]
        got = self.simulate([self.trial(moves[p][k][0], moves[p][k][1], [(p, 0.0, s)], l) for p, k in keys], "capacitance")
        caps = {}
        for p in self.spec.inputs:
            if p not in moves:
                raise sim.SimError(f"{self.spec.name}: input {p} is neither clock, data nor clear")
            caps[p] = {}
            for (q, k), r in zip(keys, got):
                state = moves[q][k][0]
                if q != p:
                    continue
                if any(r.final[o] is None or r.stray[o] >= GLITCH for o in self.spec.functions):
                    raise sim.SimError(f"{self.spec.name}: an output moves as {p} moves from {self._state_text(state)}")
                level = state[[f.clock, f.data, f.clear].index(p)]
                caps[p]["fall_pf" if level else "rise_pf"] = r.charge_pf[p]
        return caps

    def leakage(self) -> list[tuple[str, float]]:
        """Power from the supply and the inputs at the end of a hold in every state that the cell can be in."""
        f, vdd = self.flop, self.corner.vdd
        states = [(c, d, r, q) for r in ((0, 1) if f.clear else (1,)) for c in (0, 1) for d in (0, 1)
                  for q in ((0,) if r == 0 else (0, 1))]
        trials = []
        for st in states:
            start, edges, t = self.entry(*st, "reset" if st[2] == 0 else "clocked")
            trials.append(Trial(start, edges, self.spec.loads_pf[0], t, t + LEAK_HOLD_NS, t + LEAK_HOLD_NS / 2,
                                LEAK_HOLD_NS * 1e3 / 100))
        got = self._leak_runs(trials)
        out = []
        outs = [f.q] + ([f.qn] if f.qn else [])
        for st, (power, stored) in zip(states, got):
            if any(s != st[3] for s in stored):
                raise sim.SimError(f"{self.spec.name}: the leakage state {self._state_text(st)} holds {stored}")
            lits = [(f.clock, st[0]), (f.data, st[1])] + ([(f.clear, st[2])] if f.clear else []) + \
                   [(o, st[3] if o == f.q else 1 - st[3]) for o in outs]
            out.append(("&".join(p if v else "!" + p for p, v in lits), power))
        return out

    def _leak_runs(self, trials) -> list[tuple[float, list[int | None]]]:
        spec, vdd = self.spec, self.corner.vdd
        batches = [trials[k:k + RUNS_PER_DECK] for k in range(0, len(trials), RUNS_PER_DECK)]
        out = []
        for b in batches:
            self.deck_count += 1
            name = f"d{self.deck_count:04d}"
            text = deck(f"{spec.name} leakage at {self.corner.name}", spec, self.flop, self.corner, b, name)
            for w, t in zip(_deck_job((str(self.work / "leakage"), name, text, len(b))), b):
                levels = {p: w.v[p.upper()][-1] for p in spec.inputs}
                power = vdd * -w.i["VDD"][-1] - sum(levels[p] * w.i[p.upper()][-1] for p in spec.inputs)
                out.append((power * 1e12, [level_of(w.v[f"XDUT.{n.upper()}"][-1], vdd) for n in self.flop.storage]))
        self.log.runs += len(trials)
        return out

    def characterise(self) -> dict:
        spec, f = self.spec, self.flop
        arcs, sides, settling = self.delays()
        constraints, criterion = self.constraints()
        return {"cell": spec.name, "corner": asdict(self.corner), "area_um2": spec.area_um2,
                "inputs": spec.inputs, "functions": spec.functions,
                "ff": {"clocked_on": f.clock, "next_state": f.data, "clear": f"!{f.clear}" if f.clear else None,
                       "q": f.q, "qn": f.qn},
                "slews_ns": spec.slews_ns, "loads_pf": spec.loads_pf, "step_ns": spec.step_ns,
                "criterion": criterion, "delay_sides": sides, "settling": settling, "arcs": arcs, "constraints": constraints,
                "pin_power": self.pin_power(), "capacitance": self.capacitance(), "leakage_pw": self.leakage(),
                "log": {"runs": self.log.runs, "decks": self.log.decks, "seconds": round(self.log.seconds, 1),
                        "steps": self.log.steps, "jobs": self.jobs}}


def slowest_side(options: list, value) -> object:
    """The side state of the greatest delay or constraint; the first of equals."""
    return run.slowest(options, value)


def search(batch, judge, brackets: list[tuple[float, float]], steps: int, names: list[str]) -> list[float]:
    """For each bracket (low, high), the least value at which the cell works, by bisection in lockstep
    with a fixed count of steps. batch((k, value) pairs) gives their outcomes; judge(k, outcome, ref)
    says whether search k works, ref being its outcome at the high end. The low end must fail and the
    high end work, else the search fails naming the bracket."""
    n = len(brackets)
    ends = batch([(k, lo) for k, (lo, _) in enumerate(brackets)] + [(k, hi) for k, (_, hi) in enumerate(brackets)])
    refs = ends[n:]
    for k, (lo, hi) in enumerate(brackets):
        if not judge(k, refs[k], refs[k]):
            raise sim.SimError(f"{names[k]}: the cell still fails at the high end of the bracket, {hi:g} ns")
        if judge(k, ends[k], refs[k]):
            raise sim.SimError(f"{names[k]}: the cell already works at the low end of the bracket, {lo:g} ns")
    lows, highs = [lo for lo, _ in brackets], [hi for _, hi in brackets]
    for _ in range(steps):
        mids = [(lo + hi) / 2 for lo, hi in zip(lows, highs)]
        got = batch(list(enumerate(mids)))
        for k, r in enumerate(got):
            if judge(k, r, refs[k]):
                highs[k] = mids[k]
            else:
                lows[k] = mids[k]
    return highs


def characterise_corners(spec: run.CellSpec, corners: dict[str, sim.Corner], work: Path, jobs: int) -> dict[str, dict]:
    return {name: Clocked(spec, c, work / name, jobs).characterise() for name, c in corners.items()}


# fragments

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def whole(data: dict, p: Path) -> None:
    """A clocked fragment: its flip-flop's pins, every delay table the shape of its indices, a rising and
    a falling clock-to-output arc for every output, a clear arc where there is a clear, setup and hold
    both ways, recovery and removal, the pulse widths, a capacitance for every input and a leakage
    figure for every state."""
    from kuriv.char import fragment

    def bad(what):
        raise fragment.FragmentError(f"{p}: {what}")

    ff, inputs, functions = data["ff"], data["inputs"], data["functions"]
    if not isinstance(ff, dict) or not {"clocked_on", "next_state", "q"} <= set(ff):
        bad("garbled fragment: its ff names no clock, data or output")
    clear = (ff.get("clear") or "").lstrip("!") or None
    if any(x not in inputs for x in (ff["clocked_on"], ff["next_state"]) + ((clear,) if clear else ())):
        bad("its ff names a pin that is not an input")
    outs = [ff["q"]] + ([ff["qn"]] if ff.get("qn") else [])
    if any(o not in functions for o in outs):
        bad("its ff names an output that the cell has not")
    seen = set()
    for n, arc in enumerate(data["arcs"]):
        name = f"arc {n} ({arc.get('related')} to {arc.get('output')}, {arc.get('timing_type')})"
        if arc.get("output") not in functions or arc.get("related") not in inputs:
            bad(f"{name} is not from an input to an output of the cell")
        tables = [e for e in ("rise", "fall") if e in arc]
        if not tables:
            bad(f"{name} has neither a rise nor a fall table")
        for e in tables:
            fragment._tables(arc[e], ("delay_ns", "slew_ns"), f"{name} {e}", p)
            seen.add((arc["output"], arc["related"], arc.get("timing_type"), e))
        for g, group in enumerate(arc.get("power") or []):
            for e in ("rise", "fall"):
                if e in group:
                    fragment._tables(group[e], ("energy_pj",), f"{name} power group {g} {e}", p)
    for o in outs:
        for e in ("rise", "fall"):
            if (o, ff["clocked_on"], "rising_edge", e) not in seen:
                bad(f"no {e} rising_edge arc from {ff['clocked_on']} to {o}")
        if clear and not any(s[:2] == (o, clear) for s in seen):
            bad(f"no arc from the clear {clear} to {o}")
    want = {(ff["next_state"], t, e) for t in ("setup_rising", "hold_rising") for e in ("rise", "fall")}
    want |= {(ff["clocked_on"], "min_pulse_width", e) for e in ("rise", "fall")}
    if clear:
        want |= {(clear, t, "rise") for t in ("recovery_rising", "removal_rising")} | {(clear, "min_pulse_width", "fall")}
    got = set()
    for c in data.get("constraints") or []:
        name = f"{c.get('pin')} {c.get('timing_type')} {c.get('edge')}"
        values = c.get("values_ns")
        if c.get("timing_type") == "min_pulse_width":
            slews = c.get("slews_ns")
            if not isinstance(slews, list) or not isinstance(values, list) or len(values) != len(slews) or not slews:
                bad(f"{name} is not the shape of its index")
            flat = values
        else:
            rows, cols = c.get("constrained_slews_ns"), c.get("related_slews_ns")
            if (not isinstance(rows, list) or not isinstance(cols, list) or not isinstance(values, list)
                    or len(values) != len(rows) or any(not isinstance(r, list) or len(r) != len(cols) for r in values)):
                bad(f"{name} is not the shape of its indices")
            flat = [x for r in values for x in r]
        if not all(_finite(x) for x in flat):
            bad(f"{name} holds a value that is not a finite number")
        got.add((c.get("pin"), c.get("timing_type"), c.get("edge")))
    if want - got:
        bad("no " + ", ".join(" ".join(w) for w in sorted(want - got)))
    caps = data["capacitance"]
    for pin in inputs:
        c = caps.get(pin) if isinstance(caps, dict) else None
        if not isinstance(c, dict) or not all(_finite(c.get(k)) and c[k] > 0 for k in ("rise_pf", "fall_pf")):
            bad(f"input {pin} has no capacitance")
    states = 4 + 8 if clear else 8
    leak = data["leakage_pw"]
    if not isinstance(leak, list) or len(leak) != states:
        bad(f"{len(leak) if isinstance(leak, list) else 'no'} leakage figures for {states} states")
    for item in leak:
        if not (isinstance(item, list) and len(item) == 2 and isinstance(item[0], str) and _finite(item[1])):
            bad(f"a leakage figure that is not [when, finite number]: {item!r}")
    for item in data.get("pin_power") or []:
        slews = item.get("slews_ns")
        if item.get("pin") not in inputs or not isinstance(slews, list) or not slews:
            bad(f"pin power {item.get('pin')} when {item.get('when')} is not of an input, or has no index")
        for e in ("rise_pj", "fall_pj"):
            v = item.get(e)
            if not isinstance(v, list) or len(v) != len(slews) or not all(_finite(x) for x in v):
                bad(f"pin power {item['pin']} when {item.get('when')} {e} is not {len(slews)} finite numbers")
