"""Characterisation fragments under lib/char/: one cell at one corner, with the key of its inputs."""
from __future__ import annotations

import json
import math
from pathlib import Path

from kuriv import ROOT
from kuriv.char import sim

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


def write(result: dict, out: Path) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(_text({"generated": GENERATED} | result) + "\n")


def load(p: Path, cell: str, corner: sim.Corner | None = None) -> dict:
    """A fragment that exists, parses, has a key and is the one of its cell and corner."""
    if not p.is_file():
        raise FragmentError(f"{p}: no characterisation fragment; run make lib")
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise FragmentError(f"{p}: garbled fragment: {err}") from None
    if not isinstance(data, dict) or data.get("generated") != GENERATED:
        raise FragmentError(f"{p}: not a fragment that kuriv.char wrote")
    if not isinstance(data.get("key"), dict) or "inputs" not in data["key"]:
        raise FragmentError(f"{p}: garbled fragment: no key")
    for field in ("cell", "corner", "arcs", "capacitance", "leakage_pw"):
        if field not in data:
            raise FragmentError(f"{p}: garbled fragment: no {field}")
    if data["cell"] != cell:
        raise FragmentError(f"{p}: a foreign fragment, of cell {data['cell']}, not {cell}")
    if corner is not None:
        c = data["corner"]
        if (c.get("name"), c.get("process"), c.get("vdd"), c.get("temp")) != (
                corner.name, corner.process, corner.vdd, corner.temp):
            raise FragmentError(f"{p}: a foreign fragment, characterised at {c}, not at {corner}")
    return data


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
            for key in ("delay_ns", "slew_ns", "energy_pj"):
                for i, (ra, rb) in enumerate(zip(ta[key], tb[key])):
                    for j, (x, y) in enumerate(zip(ra, rb)):
                        if not _close(x, y, REPRO_FLOOR[key]):
                            out.append(f"arc {name} {edge} {key}[{i}][{j}]: {x:.6g} against {y:.6g}")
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
