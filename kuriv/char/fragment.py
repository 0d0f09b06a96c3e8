"""Characterisation fragments under lib/char/: one cell at one corner, with the key of its inputs."""
from __future__ import annotations

import hashlib
import json
import math
from pathlib import Path

from kuriv import ROOT
from kuriv.char import logic, sim

FOLDER = ROOT / "lib" / "char"
GENERATED = "by kuriv.char (make lib); key.inputs names every input that it read"
REPRO_PCT = 1.0
# below these a difference is noise of the simulator, not a change (ns, pJ, pF, pW)
REPRO_FLOOR = {"delay_ns": 5e-4, "slew_ns": 5e-4, "energy_pj": 1e-5, "pf": 1e-5, "pw": 1.0}


class FragmentError(sim.SimError):
    pass


def path(corner: str, cell: str, folder: Path = FOLDER) -> Path:
    return folder / corner / f"{cell}.json"


def _round(x):
    if isinstance(x, float) and math.isfinite(x) and x != 0:
        return float(f"{x:.6g}")
    return x


def _text(obj, indent: int = 0) -> str:
    pad = " " * indent
    if isinstance(obj, dict):
        if not obj:
            return "{}"
        items = [f'{pad} {json.dumps(k)}: {_text(v, indent + 1)}' for k, v in obj.items()]
        return "{\n" + ",\n".join(items) + "\n" + pad + "}"
    if isinstance(obj, (list, tuple)):
        if all(not isinstance(v, (dict, list, tuple)) for v in obj):
            return json.dumps([_round(v) for v in obj])
        items = [f"{pad} {_text(v, indent + 1)}" for v in obj]
        return "[\n" + ",\n".join(items) + "\n" + pad + "]"
    return json.dumps(_round(obj))


def body_digest(data: dict) -> str:
    """A hash of everything in a fragment but its digest, as JSON with sorted keys."""
    body = {k: v for k, v in data.items() if k != "digest"}
    return hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()[:16]


def write(result: dict, out: Path) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    body = json.loads(_text({"generated": GENERATED} | result))
    out.write_text(_text({"generated": GENERATED, "digest": body_digest(body)} | result) + "\n")


def load(p: Path, cell: str, corner: sim.Corner | None = None) -> dict:
    """A fragment that exists, parses, matches its digest, is whole and is the one of its cell and
    corner."""
    if not p.is_file():
        raise FragmentError(f"{p}: no characterisation fragment; run make lib")
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise FragmentError(f"{p}: garbled fragment: {err}") from None
    if not isinstance(data, dict) or data.get("generated") != GENERATED:
        raise FragmentError(f"{p}: not a fragment that kuriv.char wrote")
    if "digest" not in data:
        raise FragmentError(f"{p}: garbled fragment: no digest")
    if data["digest"] != body_digest(data):
        raise FragmentError(f"{p}: its body does not match its digest; it was edited or damaged")
    if not isinstance(data.get("key"), dict) or "inputs" not in data["key"]:
        raise FragmentError(f"{p}: garbled fragment: no key")
    for field in ("cell", "corner", "inputs", "functions", "slews_ns", "loads_pf", "arcs", "capacitance",
                  "leakage_pw"):
        if field not in data:
            raise FragmentError(f"{p}: garbled fragment: no {field}")
    if data["cell"] != cell:
        raise FragmentError(f"{p}: a foreign fragment, of cell {data['cell']}, not {cell}")
    if corner is not None:
        c = data["corner"]
        if (c.get("name"), c.get("process"), c.get("vdd"), c.get("temp")) != (
                corner.name, corner.process, corner.vdd, corner.temp):
            raise FragmentError(f"{p}: a foreign fragment, characterised at {c}, not at {corner}")
    if "ff" in data:
        from kuriv.char import seq       # a clocked cell's fragment; other cells' keys do not hold seq
        seq.whole(data, p)
    else:
        whole(data, p)
    return data


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _index(values, what: str, p: Path) -> list:
    if not isinstance(values, list) or not values or not all(_number(v) and v > 0 for v in values):
        raise FragmentError(f"{p}: {what} is not a list of positive numbers")
    return values


def _tables(t, kinds, name: str, p: Path) -> None:
    if not isinstance(t, dict):
        raise FragmentError(f"{p}: {name} is no table")
    slews = _index(t.get("slews_ns"), f"{name} slews_ns", p)
    loads = _index(t.get("loads_pf"), f"{name} loads_pf", p)
    for kind in kinds:
        v = t.get(kind)
        if (not isinstance(v, list) or len(v) != len(slews)
                or any(not isinstance(r, list) or len(r) != len(loads) for r in v)):
            raise FragmentError(f"{p}: {name} {kind} is not {len(slews)} x {len(loads)}, the shape of its indices")
        if not all(_number(x) for r in v for x in r):
            raise FragmentError(f"{p}: {name} {kind} holds a value that is not a finite number")


def whole(data: dict, p: Path) -> None:
    """Every table the shape of its indices and finite, every input with a capacitance, a leakage
    figure for each legal state, and a rising and a falling arc from every pin that each output reads."""
    try:
        legal = json.loads(data["key"]["inputs"]["description"])["legal"]
    except (KeyError, TypeError, json.JSONDecodeError):
        raise FragmentError(f"{p}: garbled fragment: its key holds no description") from None
    inputs, functions = data["inputs"], data["functions"]
    try:
        cell = logic.Cell(data["cell"], inputs, functions, legal)
        states = cell.states()
        reads = {o: logic.pins_of(logic.parse(f)) for o, f in functions.items()}
    except (ValueError, TypeError, AttributeError) as err:
        raise FragmentError(f"{p}: garbled fragment: its inputs, functions or legal do not parse: {err}") from None
    _index(data["slews_ns"], "slews_ns", p)
    _index(data["loads_pf"], "loads_pf", p)
    if not isinstance(data["arcs"], list) or not data["arcs"]:
        raise FragmentError(f"{p}: no arcs")
    edges = set()
    for n, arc in enumerate(data["arcs"]):
        name = f"arc {n} ({arc.get('related')} to {arc.get('output')} when {arc.get('when')})"
        if arc.get("output") not in functions or arc.get("related") not in inputs:
            raise FragmentError(f"{p}: {name} is not from an input to an output of the cell")
        tables = [e for e in ("rise", "fall") if e in arc]
        if not tables:
            raise FragmentError(f"{p}: {name} has neither a rise nor a fall table")
        for e in tables:
            _tables(arc[e], ("delay_ns", "slew_ns"), f"{name} {e}", p)
            edges.add((arc["output"], arc["related"], e))
        groups = arc.get("power")
        if not isinstance(groups, list) or not groups:
            raise FragmentError(f"{p}: {name} has no power groups")
        for g, group in enumerate(groups):
            got = [e for e in ("rise", "fall") if e in group]
            if not isinstance(group, dict) or not got or not set(got) <= set(tables):
                raise FragmentError(f"{p}: {name} power group {g} has an edge that its arc has not, or none")
            for e in got:
                _tables(group[e], ("energy_pj",), f"{name} power group {g} {e}", p)
    for o, pins in reads.items():
        for pin in sorted(pins & set(inputs)):
            for e in ("rise", "fall"):
                if (o, pin, e) not in edges:
                    raise FragmentError(f"{p}: no {e} arc from {pin} to {o}, which {o} reads")
    caps = data["capacitance"]
    for pin in inputs:
        c = caps.get(pin) if isinstance(caps, dict) else None
        if not isinstance(c, dict) or not all(_number(c.get(k)) and c[k] > 0 for k in ("rise_pf", "fall_pf")):
            raise FragmentError(f"{p}: input {pin} has no capacitance")
    leak = data["leakage_pw"]
    if not isinstance(leak, list) or len(leak) != len(states):
        raise FragmentError(f"{p}: {len(leak) if isinstance(leak, list) else 'no'} leakage figures for "
                            f"{len(states)} legal states")
    for item in leak:
        if not (isinstance(item, list) and len(item) == 2 and isinstance(item[0], str) and _number(item[1])):
            raise FragmentError(f"{p}: a leakage figure that is not [when, finite number]: {item!r}")


def settling_ns(data: dict) -> float:
    """The least step that a fragment's settling asks: its longest hold to settle and its longest time
    for an output to come within 10% of its rail."""
    st = data.get("settling")
    if not isinstance(st, dict) or "window_ns" not in st or "hold_ns" not in st:
        raise FragmentError(f"{data.get('cell')} at {data.get('corner', {}).get('name')}: no settling in the fragment")
    if st["hold_ns"] is None:
        late = [c["case"] for c in st.get("cases", []) if c.get("settled_ns") is None]
        raise FragmentError(f"{data['cell']} at {data['corner']['name']}: not settled within the longest hold "
                            f"of {max(st['holds_ns'])} ns: {'; '.join(late[:5])}")
    return max(st["hold_ns"], st["window_ns"])


def _close(a: float, b: float, floor: float) -> bool:
    return abs(a - b) <= max(REPRO_PCT / 100 * abs(b), floor)


def differences(fresh: dict, committed: dict) -> list[str]:
    """Every figure of a fresh characterisation that lies more than REPRO_PCT (or its floor) from the
    committed fragment's, and every arc, table or pin that one has and the other lacks."""
    out = []

    def arc_name(a):
        return f"{a['related']}->{a['output']} {a['sense']} when {a['when']}"

    arcs_a = {arc_name(a): a for a in fresh["arcs"]}
    arcs_b = {arc_name(a): a for a in committed["arcs"]}
    for name in sorted(set(arcs_a) ^ set(arcs_b)):
        out.append(f"arc {name} is in only one of them")
    for name in sorted(set(arcs_a) & set(arcs_b)):
        for edge in ("rise", "fall"):
            ta, tb = arcs_a[name].get(edge), arcs_b[name].get(edge)
            if (ta is None) != (tb is None):
                out.append(f"arc {name} {edge}: in only one of them")
                continue
            if ta is None:
                continue
            if ta["slews_ns"] != tb["slews_ns"] or ta["loads_pf"] != tb["loads_pf"]:
                out.append(f"arc {name} {edge}: other indices")
                continue
            for key in ("delay_ns", "slew_ns"):
                for i, (ra, rb) in enumerate(zip(ta[key], tb[key])):
                    for j, (x, y) in enumerate(zip(ra, rb)):
                        if not _close(x, y, REPRO_FLOOR[key]):
                            out.append(f"arc {name} {edge} {key}[{i}][{j}]: {x:.6g} against {y:.6g}")
        pa = {g["when"]: g for g in arcs_a[name].get("power", [])}
        pb = {g["when"]: g for g in arcs_b[name].get("power", [])}
        for when in sorted(set(pa) ^ set(pb), key=str):
            out.append(f"arc {name} power group when {when} is in only one of them")
        for when in sorted(set(pa) & set(pb), key=str):
            for edge in ("rise", "fall"):
                ga, gb = pa[when].get(edge), pb[when].get(edge)
                if (ga is None) != (gb is None):
                    out.append(f"arc {name} power when {when} {edge}: in only one of them")
                    continue
                if ga is None:
                    continue
                if ga["slews_ns"] != gb["slews_ns"] or ga["loads_pf"] != gb["loads_pf"]:
                    out.append(f"arc {name} power when {when} {edge}: other indices")
                    continue
                for i, (ra, rb) in enumerate(zip(ga["energy_pj"], gb["energy_pj"])):
                    for j, (x, y) in enumerate(zip(ra, rb)):
                        if not _close(x, y, REPRO_FLOOR["energy_pj"]):
                            out.append(f"arc {name} power when {when} {edge} energy_pj[{i}][{j}]: "
                                       f"{x:.6g} against {y:.6g}")
    for pin in sorted(set(fresh["capacitance"]) | set(committed["capacitance"])):
        ca, cb = fresh["capacitance"].get(pin), committed["capacitance"].get(pin)
        if ca is None or cb is None:
            out.append(f"capacitance of {pin}: in only one of them")
            continue
        for key in ("rise_pf", "fall_pf"):
            if not _close(ca[key], cb[key], REPRO_FLOOR["pf"]):
                out.append(f"capacitance of {pin} {key}: {ca[key]:.6g} against {cb[key]:.6g}")
    la, lb = dict(map(tuple, fresh["leakage_pw"])), dict(map(tuple, committed["leakage_pw"]))
    if set(la) != set(lb):
        out.append("leakage: other states")
    else:
        for when in la:
            if not _close(la[when], lb[when], REPRO_FLOOR["pw"]):
                out.append(f"leakage when {when}: {la[when]:.6g} against {lb[when]:.6g}")
    return out
