"""Characterisation of a cell at its corners: probe, split, entry paths, tables that hold every state, leakage."""
from __future__ import annotations

import json
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from kuriv.char import logic, sim

ENTRY_SLEW_NS = 0.1          # the move that enters a side state
EDGE_AT_NS = 0.5             # first edge after the operating point
DELAY_AT = 0.5               # delay threshold, share of the swing
SETTLE_HOLDS_NS = [1, 2, 4, 6, 8, 10, 12, 15, 20, 30]
SETTLE_PCT, SETTLE_PS = 1.0, 0.5
RUNS_PER_DECK = 24
DECK_TIMEOUT_S = 3600
REFINE_ROUNDS = 2
REFINE_PCT, REFINE_PS = 4.0, 1.6     # four fifths of the re-simulation's 5% and 2 ps
SPLIT_PCT, SPLIT_PS = 4.0, 1.6       # the spread of delays and slews that one when may hold
TWIN_PCT, TWIN_PS = 0.5, 0.5         # states this close at every probe point are simulated once
ENERGY_PCT, ENERGY_FJ = 5.0, 1.0     # the spread of energies that one power group's when may hold


@dataclass
class CellSpec:
    """What the characteriser needs of a cell; kuriv cells and kit cells alike."""
    name: str
    ports: list[str]                 # subcircuit order, supplies included
    inputs: list[str]
    functions: dict[str, str]
    legal: str | None
    step_ns: float                   # hold before an edge, and the window after it
    slews_ns: list[float]
    loads_pf: list[float]
    netlist: Path
    area_um2: float
    refine: bool = False             # probe the middle of every grid cell and add index points there
    split: bool = False              # cut arcs by whens where the side state moves a delay (logic.split)
    bench_paths: dict = field(default_factory=dict)   # delay_vectors edges: name -> states, slew, load
    engine: str = "kuriv.char.run"   # the module whose characterise_corners makes its fragments
    char: dict = field(default_factory=dict)          # the cell's own settings for that module


@dataclass
class Measure:
    delay_ns: float
    slew_ns: float
    energy_pj: float
    settle_ns: float = 0.0           # from the input's 50% until the output stays within 10% of its rail


@dataclass
class Result:
    """Measures of one transition: per output that moves, and the charge of each moving pin."""
    outputs: dict[str, Measure]
    charge_pf: dict[str, float]


@dataclass
class Log:
    runs: int = 0
    decks: int = 0
    seconds: float = 0.0
    steps: dict[str, int] = field(default_factory=dict)


def _waves(cell: logic.Cell, vdd: float, path: list[logic.Move], slew_ns: float, step_ns: float,
           first_state, entry_slew_ns: float = ENTRY_SLEW_NS) -> tuple[dict, float]:
    """PWL of every input for a path of moves: the first at EDGE_AT_NS, each next step_ns later with
    entry_slew_ns ramps, and the last (the edge measured) with the table's slew. Returns the waves
    and the time at which the measured edge starts."""
    waves = {p: [(0.0, vdd * v)] for p, v in zip(cell.inputs, first_state)}
    t = EDGE_AT_NS * 1e-9
    for k, m in enumerate(path):
        ramp = (slew_ns if k == len(path) - 1 else entry_slew_ns) / 0.6 * 1e-9
        for p in m.pins:
            i = cell.inputs.index(p)
            waves[p] += [(t, vdd * m.before[i]), (t + ramp, vdd * m.after[i])]
        if k < len(path) - 1:
            t += step_ns * 1e-9
    edge_t = t
    for p in waves:
        waves[p].append((1e-3, waves[p][-1][1]))
    return waves, edge_t


def measure(cell: logic.Cell, vdd: float, w: sim.Wave, t_edge: float, slew_ns: float, move: logic.Move,
            load_pf: float, t_end: float) -> Result:
    ramp = slew_ns / 0.6 * 1e-9
    t_in50 = t_edge + ramp / 2
    before, after = cell.output(move.before), cell.output(move.after)
    outs = {}
    rising_loads = 0.0
    for o in before:
        v = w.v[o.upper()]
        if before[o] == after[o]:
            if abs(v[-1] - vdd * after[o]) > 0.1 * vdd:
                raise sim.SimError(f"{o} should rest at {after[o]} but ends at {v[-1]:.3f} V")
            continue
        up = bool(after[o])
        t50 = sim.crossing(w.time, v, DELAY_AT * vdd, up, t_edge)
        lo_level, hi_level = (0.2, 0.8) if up else (0.8, 0.2)
        t_a = sim.crossing(w.time, v, lo_level * vdd, up, t_edge)
        t_b = sim.crossing(w.time, v, hi_level * vdd, up, t_edge)
        if t50 is None or t_a is None or t_b is None:
            raise sim.SimError(f"{o} does not cross its thresholds within the window")
        if abs(v[-1] - vdd * after[o]) > 0.1 * vdd:
            raise sim.SimError(f"{o} has not settled within 10% of the rail at the end of the window")
        if up:
            rising_loads += load_pf
        away = np.nonzero((w.time >= t_edge) & (np.abs(v - vdd * after[o]) > 0.1 * vdd))[0]
        t_in = w.time[min(away[-1] + 1, len(w.time) - 1)] if len(away) else t_edge
        outs[o] = Measure((t50 - t_in50) * 1e9, (t_b - t_a) * 1e9, 0.0, (t_in - t_in50) * 1e9)
    t0 = t_edge
    idd = -w.i["VDD"]
    e_supply = vdd * sim.integral(w.time, idd, t0, t_end)
    e_leak = vdd * idd[-1] * (t_end - t0)
    energy_pj = (e_supply - e_leak) * 1e12 - rising_loads * vdd * vdd
    for m in outs.values():     # a power tool adds the energy of every output that switches
        m.energy_pj = energy_pj / len(outs)
    charges = {p: abs(sim.integral(w.time, w.i[p.upper()], t0, t_end)) / vdd * 1e12 for p in move.pins}
    return Result(outs, charges)


def slowest(candidates: list, delay_ns) -> object:
    """The candidate of the greatest delay; the first of equals."""
    if not candidates:
        raise ValueError("no candidate")
    best = candidates[0]
    for c in candidates[1:]:
        if delay_ns(c) > delay_ns(best):
            best = c
    return best


def median(candidates: list, value) -> object:
    """The candidate of the median value; of an even count, the lower of the two middle ones; of
    equals, the first."""
    if not candidates:
        raise ValueError("no candidate")
    ranked = sorted(range(len(candidates)), key=lambda i: (value(candidates[i]), i))
    return candidates[ranked[(len(ranked) - 1) // 2]]


def settled_hold(holds: list[float], delays: dict[str, list[float]], op: dict[str, float]) -> float | None:
    """The least hold from which on every output's delay lies within SETTLE_PCT or SETTLE_PS of its
    delay from the operating point; None if the longest hold is still outside."""
    def near(d, ref):
        return d is not None and abs(d - ref) <= max(SETTLE_PCT / 100 * abs(ref), SETTLE_PS * 1e-3)

    settled = None
    for i in reversed(range(len(holds))):
        if not all(near(delays[o][i], op[o]) for o in delays):
            break
        settled = holds[i]
    return settled


def bracket_search(passes, low: float, high: float, steps: int) -> float:
    """Bisection with a fixed count of steps for the least value that fails, after checking that the
    low end passes and the high end fails; either check failing fails the search."""
    if not passes(low):
        raise ValueError(f"the low end of the bracket, {low:g}, does not pass")
    if passes(high):
        raise ValueError(f"the high end of the bracket, {high:g}, does not fail")
    for _ in range(steps):
        mid = (low + high) / 2
        if passes(mid):
            low = mid
        else:
            high = mid
    return high


def _deck_job(args):
    folder, name, text, nruns = args
    waves, seconds = sim.run(Path(folder), name, text, nruns, DECK_TIMEOUT_S)
    return waves, seconds


class Characteriser:
    def __init__(self, spec: CellSpec, corner: sim.Corner, work: Path, jobs: int):
        self.spec, self.corner, self.work, self.jobs = spec, corner, work, max(1, jobs)
        # ngspice reports pins of another count only as an empty netlist, and runs pins of another
        # order on the wrong nodes
        sim.check_pins(spec.netlist, spec.name, spec.ports)
        self.cell = logic.Cell(spec.name, spec.inputs, spec.functions, spec.legal)
        self.outputs = list(spec.functions)
        self.log = Log()
        self.deck_count = 0

    # runs
    def simulate(self, jobs: list[tuple], step: str, failed_ok: bool = False) -> list[Result | None]:
        """Each job: a path of moves (the last measured), the first state, slew (ns), load (pF), and
        optionally the hold between moves (ns, default step_ns) and the slew of the moves before. A
        measure that fails fails the cell, or with failed_ok gives None."""
        vdd, spec = self.corner.vdd, self.spec
        runs, meta = [], []
        for path, first, slew, load, *more in jobs:
            hold = more[0] if more else spec.step_ns
            entry_slew = more[1] if len(more) > 1 else ENTRY_SLEW_NS
            waves, t_edge = _waves(self.cell, vdd, path, slew, hold, first, entry_slew)
            t_stop = t_edge + slew / 0.6 * 1e-9 + spec.step_ns * 1e-9
            runs.append(sim.Run(waves, load, t_stop, max(0.0, t_edge - 0.2e-9)))
            meta.append((path[-1], t_edge, slew, load, t_stop))
        batches = [list(range(k, min(k + RUNS_PER_DECK, len(runs)))) for k in range(0, len(runs), RUNS_PER_DECK)]
        args = []
        for b in batches:
            self.deck_count += 1
            name = f"d{self.deck_count:04d}"
            folder = self.work / f"w{self.deck_count % self.jobs}"
            text = sim.deck(f"{spec.name} {step} at {self.corner.name}", spec.netlist, spec.name, spec.ports,
                            spec.inputs, self.outputs, self.corner, [runs[k] for k in b], name)
            args.append((str(folder), name, text, len(b)))
        results: list[Result] = [None] * len(runs)
        t0 = time.monotonic()
        with ProcessPoolExecutor(max_workers=self.jobs) as pool:
            for b, (waves, _) in zip(batches, pool.map(_deck_job, args)):
                for k, w in zip(b, waves):
                    move, t_edge, slew, load, t_stop = meta[k]
                    try:
                        results[k] = measure(self.cell, vdd, w, t_edge, slew, move, load, t_stop)
                    except sim.SimError as err:
                        if failed_ok:
                            continue
                        raise sim.SimError(f"{spec.name} {self.corner.name} {step}: move {move.pins} from "
                                           f"{self._state_text(move.before)}, slew {slew} ns, load {load} pF: "
                                           f"{err}") from err
        self.log.runs += len(runs)
        self.log.decks += len(batches)
        self.log.seconds += time.monotonic() - t0
        self.log.steps[step] = self.log.steps.get(step, 0) + len(runs)
        return results

    def _state_text(self, state) -> str:
        return " ".join(f"{p}={v}" for p, v in zip(self.cell.inputs, state))

    # steps
    def points(self) -> list[tuple[float, float]]:
        """The probe points: the middle of the grid first, then its four corners."""
        s, l = self.spec.slews_ns, self.spec.loads_pf
        pts = [(s[len(s) // 2], l[len(l) // 2]), (s[0], l[0]), (s[0], l[-1]), (s[-1], l[0]), (s[-1], l[-1])]
        return list(dict.fromkeys(pts))

    def probe(self) -> dict[tuple[int, tuple[float, float]], Result]:
        """Every transition from its operating point at every probe point."""
        transitions, points = self.cell.transitions(), self.points()
        jobs = [(k, pt) for k in range(len(transitions)) for pt in points]
        got = self.simulate([([transitions[k].move], transitions[k].move.before, s, l) for k, (s, l) in jobs], "probe")
        return dict(zip(jobs, got))

    def twins(self, probed: dict) -> list[int]:
        """Each transition's stand-in: the first transition of the same move whose delays and slews
        agree with its own within TWIN_PCT or TWIN_PS at every probe point."""
        transitions, points = self.cell.transitions(), self.points()
        reps: dict[tuple, list[int]] = {}
        out = []

        def values(k):
            return [getattr(m, q) for pt in points for o, m in sorted(probed[(k, pt)].outputs.items())
                    for q in ("delay_ns", "slew_ns")]

        for k, t in enumerate(transitions):
            kind = (t.move.pins, tuple(t.move.after[self.cell.inputs.index(p)] for p in t.move.pins),
                    tuple(sorted(t.outputs.items())))
            mine = values(k)
            for r in reps.setdefault(kind, []):
                if all(abs(a - b) <= max(TWIN_PCT / 100 * abs(b), TWIN_PS * 1e-3) for a, b in zip(mine, values(r))):
                    out.append(r)
                    break
            else:
                reps[kind].append(k)
                out.append(k)
        return out

    def characterise(self, arcs: list[logic.Arc] | None = None, probed: dict | None = None,
                     power: dict[int, list[logic.Arc]] | None = None) -> dict:
        """Tables of every arc: at each grid point the slowest delay and the greatest slew of the side
        states that its when allows, and for each of its power parts the energy of that part's median
        state. arcs default to one per output, related pin and sense (logic.arcs); probed to a probe of
        this corner; power to each arc as its own one part."""
        spec = self.spec
        points = self.points()
        mid = points[0]
        arcs = arcs if arcs is not None else logic.arcs(self.cell)
        transitions = self.cell.transitions()
        index = {id(t): k for k, t in enumerate(transitions)}
        probed = probed if probed is not None else self.probe()
        found = [probed[(k, mid)] for k in range(len(transitions))]
        rep = self.twins(probed)
        power = power if power is not None else {a_k: [arc] for a_k, arc in enumerate(arcs)}

        # per arc and edge: its states, their stand-ins and the slowest at the middle point; per power
        # part and edge, its median energy
        members: dict[tuple[int, str], list[int]] = {}
        slow_of: dict[tuple[int, str], int] = {}
        chosen: dict[tuple[int, str], int] = {}
        energy_of: dict[tuple[int, int, str], int] = {}
        for a_k, arc in enumerate(arcs):
            for e in ("rise", "fall"):
                ks = [index[id(t)] for t in arc.transitions if t.outputs[arc.output] == e]
                if not ks:
                    continue
                members[(a_k, e)] = ks
                slow_of[(a_k, e)] = slowest(ks, lambda k: found[k].outputs[arc.output].delay_ns)
                chosen[(a_k, e)] = rep[slow_of[(a_k, e)]]
            for p_k, part in enumerate(power[a_k]):
                for e in ("rise", "fall"):
                    ks = [index[id(t)] for t in part.transitions if t.outputs[part.output] == e]
                    if ks:
                        energy_of[(a_k, p_k, e)] = median(ks, lambda k: found[k].outputs[part.output].energy_pj)

        # slowest entry into each chosen side state: from its operating point, or by any legal move
        # held step_ns before the edge
        s_mid, l_mid = mid
        picks = sorted(set(chosen.values()))
        entry_jobs, entry_keys = [], []
        for k in picks:
            t = transitions[k]
            for m in self.cell.moves_into(t.move.before):
                entry_jobs.append(([m, t.move], m.before, s_mid, l_mid))
                entry_keys.append((k, m))
        entries = self.simulate(entry_jobs, "entry") if entry_jobs else []
        path_of: dict[tuple[int, str], list[logic.Move]] = {}
        for (a_k, e), k in chosen.items():
            out = arcs[a_k].output
            options = [([transitions[k].move], found[k])] + [
                ([m, transitions[k].move], r) for (kk, m), r in zip(entry_keys, entries) if kk == k]
            path_of[(a_k, e)] = slowest(options, lambda o: o[1].outputs[out].delay_ns)[0]

        settling = self._settling(arcs, transitions, chosen, path_of, found, entry_keys, entries, s_mid, l_mid)

        # candidates of each arc and edge: the kept path of its slowest state, and every other stand-in
        # from its operating point; the energy from its median state's operating point
        cands: dict[tuple[int, str], list[tuple]] = {}
        for key, ks in members.items():
            others = sorted({rep[k] for k in ks} - {chosen[key]})
            cands[key] = [tuple(path_of[key])] + [(transitions[k].move,) for k in others]
        energy_path = {key: (transitions[k].move,) for key, k in energy_of.items()}
        energy_paths = {key: [energy_path[(key[0], p_k, key[1])] for p_k in range(len(power[key[0]]))
                              if (key[0], p_k, key[1]) in energy_path] for key in members}
        paths = sorted({p for c in cands.values() for p in c} | set(energy_path.values()), key=str)
        grids = {p: (list(spec.slews_ns), list(spec.loads_pf)) for p in paths}
        at: dict = {((transitions[k].move,), pt): probed[(k, pt)] for k in range(len(transitions)) for pt in points}
        self._fill(paths, grids, at, "tables")
        if spec.refine:
            outputs_of: dict = {}
            for key, c in cands.items():
                for p in c + energy_paths[key]:
                    outputs_of.setdefault(p, set()).add(arcs[key[0]].output)
            new = {p: None for p in paths}
            for rnd in range(REFINE_ROUNDS):
                adds = self._bends(paths, grids, at, outputs_of, f"bends{rnd + 1}", new)
                if not any(a or b for a, b in adds.values()):
                    break
                for p, (add_s, add_l) in adds.items():
                    grids[p] = (sorted(set(grids[p][0]) | add_s), sorted(set(grids[p][1]) | add_l))
                    new[p] = add_s | add_l
                self._fill(paths, grids, at, "tables")
        # each arc's table on the union of its candidates' grids
        table_grid = {}
        for key, c in cands.items():
            ps = c + energy_paths[key]
            table_grid[key] = (sorted(set().union(*(grids[p][0] for p in ps))),
                               sorted(set().union(*(grids[p][1] for p in ps))))
        todo = sorted({(p, (s, l)) for key, c in cands.items() for p in c + energy_paths[key]
                       for s in table_grid[key][0] for l in table_grid[key][1]} - set(at), key=str)
        if todo:
            at.update(zip(todo, self.simulate([(list(p), p[0].before, s, l) for p, (s, l) in todo], "tables")))

        arc_out = []
        for a_k, arc in enumerate(arcs):
            item = {"output": arc.output, "related": arc.related, "sense": arc.sense, "when": arc.when}
            for e in ("rise", "fall"):
                if (a_k, e) not in members:
                    continue
                c = cands[(a_k, e)]
                slews, loads = table_grid[(a_k, e)]
                o = arc.output
                delay = [[max(at[(p, (s, l))].outputs[o].delay_ns for p in c) for l in loads] for s in slews]
                slew = [[max(at[(p, (s, l))].outputs[o].slew_ns for p in c) for l in loads] for s in slews]
                p, own = c[0], transitions[slow_of[(a_k, e)]].move
                item[e] = {"slews_ns": slews, "loads_pf": loads, "delay_ns": delay, "slew_ns": slew,
                           "states": len(members[(a_k, e)]), "simulated": len(c),
                           "from": self._state_text(own.before), "pins": " ".join(own.pins),
                           "entry": "operating point" if len(p) == 1 else " ".join(p[0].pins)}
                if p[-1] != own:        # a twin of another part stood in for the slowest state
                    item[e]["stand_in"] = self._state_text(p[-1].before)
            item["power"] = []
            for p_k, part in enumerate(power[a_k]):
                group = {"when": part.when}
                for e in ("rise", "fall"):
                    if (a_k, p_k, e) not in energy_path:
                        continue
                    ep = energy_path[(a_k, p_k, e)]
                    slews, loads = table_grid[(a_k, e)]
                    group[e] = {"slews_ns": slews, "loads_pf": loads,
                                "energy_pj": [[at[(ep, (s, l))].outputs[arc.output].energy_pj for l in loads]
                                              for s in slews],
                                "states": sum(1 for t in part.transitions if t.outputs[part.output] == e),
                                "from": self._state_text(ep[-1].before), "pins": " ".join(ep[-1].pins)}
                item["power"].append(group)
            arc_out.append(item)

        # pin capacitance from the probe at the middle point: charge over swing of each moving pin
        caps = {}
        for p in spec.inputs:
            rise = [r.charge_pf[p] for t, r in zip(transitions, found) if p in t.move.pins
                    and logic.edge(t.move, self.cell, p) == "rise"]
            fall = [r.charge_pf[p] for t, r in zip(transitions, found) if p in t.move.pins
                    and logic.edge(t.move, self.cell, p) == "fall"]
            if not rise or not fall:
                raise sim.SimError(f"{spec.name}: pin {p} never moves in a transition")
            caps[p] = {"rise_pf": float(np.mean(rise)), "fall_pf": float(np.mean(fall))}

        settling["window_ns"] = max(m.settle_ns for r in at.values() for m in r.outputs.values())
        leakage = self.leakage()
        return {"cell": spec.name, "corner": asdict(self.corner), "area_um2": spec.area_um2,
                "inputs": spec.inputs, "functions": spec.functions, "slews_ns": spec.slews_ns,
                "loads_pf": spec.loads_pf, "step_ns": spec.step_ns, "settling": settling, "arcs": arc_out,
                "capacitance": caps, "leakage_pw": leakage,
                "log": {"runs": self.log.runs, "decks": self.log.decks,
                        "seconds": round(self.log.seconds, 1), "steps": self.log.steps, "jobs": self.jobs}}

    def _settling(self, arcs, transitions, chosen, path_of, found, entry_keys, entries, s_mid, l_mid) -> dict:
        """The least hold after which each case's delays lie within SETTLE_PCT or SETTLE_PS of the same
        edge from its operating point, for every hold of SETTLE_HOLDS_NS from there up. The cases: the
        kept entry path of each arc and edge (where the operating point was slowest, the slowest entry
        into that state), and the bench paths of the cell's description, whose moves are all held alike."""
        cases = []     # name, outputs, moves before the edge, edge, slew, load, entry slew, result from op
        for (a_k, e), k in sorted(chosen.items()):
            out, path = arcs[a_k].output, path_of[(a_k, e)]
            options = [(m, r) for (kk, m), r in zip(entry_keys, entries) if kk == k]
            if len(path) == 2:
                entry = path[0]
            elif options:
                entry = slowest(options, lambda o: o[1].outputs[out].delay_ns)[0]
            else:
                continue
            name = f"{arcs[a_k].related} to {out} {e}, {' '.join(entry.pins)} before"
            cases.append((name, [out], [entry], transitions[k].move, s_mid, l_mid, ENTRY_SLEW_NS, found[k]))
        refs = []
        for name, bp in sorted(self.spec.bench_paths.items()):
            states = [tuple(s) for s in bp["states"]]
            moves = [logic.Move(a, b, tuple(p for p, x, y in zip(self.cell.inputs, a, b) if x != y))
                     for a, b in zip(states, states[1:])]
            refs.append((name, moves, bp["slew_ns"], bp["load_pf"]))
        if refs:
            got = self.simulate([([m[-1]], m[-1].before, sl, ld) for _, m, sl, ld in refs], "settling")
            for (name, moves, sl, ld), r in zip(refs, got):
                cases.append((f"bench {name}", sorted(r.outputs), moves[:-1], moves[-1], sl, ld, sl, r))

        jobs, index = [], {}
        for _, _, before, edge, sl, ld, es, _ in cases:
            for h in SETTLE_HOLDS_NS:
                key = (tuple(before), edge, sl, ld, h)
                if key not in index:
                    index[key] = len(jobs)
                    jobs.append((before + [edge], before[0].before, sl, ld, h, es))
        # a hold too short for the move before to finish leaves no delay to measure (None)
        got = self.simulate(jobs, "settling", failed_ok=True)
        rows, worst = [], 0.0
        for name, outs, before, edge, sl, ld, es, ref in cases:
            runs = [got[index[(tuple(before), edge, sl, ld, h)]] for h in SETTLE_HOLDS_NS]
            delays = {o: [r.outputs[o].delay_ns if r and o in r.outputs else None for r in runs] for o in outs}
            settled = settled_hold(SETTLE_HOLDS_NS, delays, {o: ref.outputs[o].delay_ns for o in outs})
            rows.append({"case": name, "from": self._state_text(edge.before),
                         "op_delay_ns": {o: ref.outputs[o].delay_ns for o in outs},
                         "delay_ns": delays, "settled_ns": settled})
            worst = None if worst is None or settled is None else max(worst, settled)
        return {"holds_ns": SETTLE_HOLDS_NS, "within": f"{SETTLE_PCT:g}% or {SETTLE_PS:g} ps",
                "hold_ns": worst, "cases": rows}

    def _fill(self, paths, grids, at: dict, step: str) -> None:
        todo = [(p, (s, l)) for p in paths for s in grids[p][0] for l in grids[p][1] if (p, (s, l)) not in at]
        if todo:
            got = self.simulate([(list(p), p[0].before, s, l) for p, (s, l) in todo], step)
            at.update(zip(todo, got))

    def _bends(self, paths, grids, at, outputs_of, step, new) -> dict:
        """Simulate the middle of every grid cell of each path (after the first round, of those next to
        a new index point); return, per path, the slews and loads to add where a delay or slew there
        lies off the bilinear table by more than REFINE_PCT and REFINE_PS."""
        probes = []
        for p in paths:
            slews, loads = grids[p]
            for i in range(len(slews) - 1):
                for j in range(len(loads) - 1):
                    if new[p] is None or {slews[i], slews[i + 1], loads[j], loads[j + 1]} & new[p]:
                        probes.append((p, i, j, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2))
        got = self.simulate([(list(p), p[0].before, sm, lm) for p, _, _, sm, lm in probes], step) if probes else []
        adds = {p: (set(), set()) for p in paths}
        for (p, i, j, sm, lm), r in zip(probes, got):
            at[(p, (sm, lm))] = r
            slews, loads = grids[p]
            for o in outputs_of[p]:
                for key in ("delay_ns", "slew_ns"):
                    corners = [getattr(at[(p, (slews[a], loads[b]))].outputs[o], key)
                               for a in (i, i + 1) for b in (j, j + 1)]
                    table, real = sum(corners) / 4, getattr(r.outputs[o], key)
                    if abs(table - real) > max(REFINE_PCT / 100 * abs(real), REFINE_PS * 1e-3):
                        adds[p][0].add(sm)
                        adds[p][1].add(lm)
        return adds

    def leakage(self) -> list[tuple[str, float]]:
        """Power from every source at the operating point of each legal state (pW)."""
        spec, vdd = self.spec, self.corner.vdd
        states = self.cell.states()
        lines = sim.frame(f"{spec.name} leakage at {self.corner.name}", spec.netlist, spec.name, spec.ports,
                          self.corner)
        lines += [f"v{p.lower()} {p.lower()} 0 0" for p in spec.inputs]
        lines += [sim.OPTIONS, ".control", "set num_threads=1"]
        for k, s in enumerate(states):
            lines += [f"alter v{p.lower()} = {vdd * v:g}" for p, v in zip(spec.inputs, s)]
            terms = " + ".join([f"{vdd:g}*i(vvdd)"] + [f"{vdd * v:g}*i(v{p.lower()})"
                                                        for p, v in zip(spec.inputs, s) if v])
            lines += ["op", f"let leak = -({terms})", f"echo leak{k} = $&leak", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        stdout, _ = sim.ngspice(self.work / "leakage", "leakage", "\n".join(lines) + "\n", DECK_TIMEOUT_S)
        values = {}
        for ln in stdout.splitlines():
            if ln.startswith("leak") and "=" in ln:
                key, val = ln.split("=", 1)
                values[int(key.strip()[4:])] = float(val)
        if len(values) != len(states):
            raise sim.SimError(f"{spec.name}: leakage run gave {len(values)} of {len(states)} states")
        out = []
        for k, s in enumerate(states):
            when = "&".join(p if v else "!" + p for p, v in zip(spec.inputs, s))
            out.append((when, values[k] * 1e12))
        self.log.runs += len(states)
        return out


def close_energy(a: float, b: float) -> bool:
    """Two energies of one output's share of an event within ENERGY_PCT or ENERGY_FJ of each other (pJ)."""
    return abs(a - b) <= max(ENERGY_PCT / 100 * max(abs(a), abs(b)), ENERGY_FJ * 1e-3)


def close(a: float, b: float) -> bool:
    """Two delays or slews within SPLIT_PCT or SPLIT_PS of each other (ns)."""
    return abs(a - b) <= max(SPLIT_PCT / 100 * max(abs(a), abs(b)), SPLIT_PS * 1e-3)


def characterise_corners(spec: CellSpec, corners: dict[str, sim.Corner], work: Path, jobs: int) -> dict[str, dict]:
    """One cell at every corner: a probe of each, the arcs (split on every corner's probe where the spec
    asks, so that every corner has the same whens), then the tables of each corner."""
    chars = {name: Characteriser(spec, c, work / name, jobs) for name, c in corners.items()}
    first = next(iter(chars.values()))
    for ch in chars.values():
        ch.cell = first.cell
    probes = {name: ch.probe() for name, ch in chars.items()}
    transitions = first.cell.transitions()
    index = {id(t): k for k, t in enumerate(transitions)}
    points = first.points()
    arcs = logic.arcs(first.cell)
    if spec.split:
        def vector(t, o):
            k, e = index[id(t)], t.outputs[o]
            return {(name, pt, e, q): getattr(probes[name][(k, pt)].outputs[o], q)
                    for name in probes for pt in points for q in ("delay_ns", "slew_ns")}

        def lead(t, o):
            return probes[next(iter(probes))][(index[id(t)], points[0])].outputs[o].delay_ns

        arcs = logic.split(first.cell, arcs, vector, lead, close)

        def energies(t, o):
            k, e = index[id(t)], t.outputs[o]
            return {(name, e): probes[name][(k, points[0])].outputs[o].energy_pj for name in probes}

        power = logic.power_parts(first.cell, arcs, energies, lead, close_energy)
        return {name: ch.characterise(arcs, probes[name], power) for name, ch in chars.items()}
    return {name: ch.characterise(arcs, probes[name]) for name, ch in chars.items()}


def write(result: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
