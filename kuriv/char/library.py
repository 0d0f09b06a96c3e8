"""Cell specs for the characteriser."""
from __future__ import annotations

import re
from pathlib import Path

from kuriv import ROOT, cells, liberty
from kuriv.cells import pgn
from kuriv.char import logic, run, sim

# table indices: a subset of the kit's slews, and loads that every kuriv cell settles within its
# step_ns at the slow corner
SLEWS_NS = [0.0186, 0.0966, 0.3294, 0.6408, 1.263]
LOADS_PF = [0.001, 0.006, 0.015, 0.03, 0.06]
DEFAULT_STEP_NS = 6.0
BENCH_SLEW_NS = 0.03         # the delay_vectors deck's 50 ps ramps, 20 to 80 %
BENCH_LOAD_PF = 0.01

CORNERS = {
    "typ": sim.Corner("typ", "tt", 1.20, 27),
    "slow": sim.Corner("slow", "ss", 1.08, 27),
}
# the corner of the kit's typical Liberty, for kit cells
KIT_CORNER = sim.Corner("typ", "tt", 1.20, 25)


def library_name(corner: sim.Corner, prefix: str = "kuriv") -> str:
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"m{-corner.temp:g}" if corner.temp < 0 else f"{corner.temp:g}"
    return f"{prefix}_{corner.name}_{volts}V_{temp}C"


def lef_area_um2(lef: Path) -> float:
    m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef.read_text()) if lef.is_file() else None
    if not m:
        raise sim.SimError(f"no SIZE in {lef}")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def bench_paths(mod) -> dict:
    """The delay_vectors edges at a CLA cell's own pins: every bit from kill to propagate with C0 high
    (A from 0x0 to 0xF, B = 0), then C0 falling (tp_c0) and rising again (tp_c1), every move held alike,
    with the bench's ramps and load."""
    if not mod.LEGAL or "C0" not in mod.INPUTS:
        return {}
    per_bit = {ab: {sig: logic.evaluate(logic.parse(f), {"A": ab[0], "B": ab[1]})
                    for sig, f in pgn.FUNCTIONS.items()} for ab in ((0, 0), (1, 0))}

    def state(ab, c0):
        return [c0 if p == "C0" else per_bit[ab][p.rstrip("0123456789")] for p in mod.INPUTS]

    kill_c1, prop_c1, prop_c0 = state((0, 0), 1), state((1, 0), 1), state((1, 0), 0)
    return {"tp_c0": {"states": [kill_c1, prop_c1, prop_c0], "slew_ns": BENCH_SLEW_NS, "load_pf": BENCH_LOAD_PF},
            "tp_c1": {"states": [kill_c1, prop_c1, prop_c0, prop_c1], "slew_ns": BENCH_SLEW_NS,
                      "load_pf": BENCH_LOAD_PF}}


def spec(name: str, netlist: Path) -> run.CellSpec:
    mod = cells.get(name)
    if not netlist.is_file():
        raise sim.SimError(f"no netlist {netlist}: run make extract")
    return run.CellSpec(
        name=name, ports=list(mod.PORTS), inputs=list(mod.INPUTS), functions=dict(mod.FUNCTIONS),
        legal=mod.LEGAL, step_ns=float(mod.STEP_NS or DEFAULT_STEP_NS),
        slews_ns=list(getattr(mod, "SLEWS_NS", SLEWS_NS)), loads_pf=list(getattr(mod, "LOADS_PF", LOADS_PF)),
        netlist=netlist, area_um2=lef_area_um2(ROOT / "build" / "lef" / f"{name}.lef"),
        bench_paths=bench_paths(mod), split=True, engine=getattr(mod, "ENGINE", "kuriv.char.run"),
        char=dict(getattr(mod, "CHAR", {})))


def description(s: run.CellSpec) -> dict:
    """What the key holds of a cell's description: everything of its spec but the netlist, which the
    key hashes as a file."""
    return {"ports": s.ports, "inputs": s.inputs, "functions": s.functions, "legal": s.legal,
            "step_ns": s.step_ns, "slews_ns": s.slews_ns, "loads_pf": s.loads_pf, "area_um2": s.area_um2,
            "refine": s.refine, "split": s.split, "bench_paths": s.bench_paths, "engine": s.engine,
            "char": s.char}


# kit cells, characterised on their own index grid so that the reference check compares point by point
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_spec(name: str, netlist: Path, kit_lib: Path) -> run.CellSpec:
    if not netlist.is_file():
        raise sim.SimError(f"no netlist {netlist}: run make extract")
    ports = sim.subckt_pins(netlist, name)
    cell = liberty.read_cell(kit_lib, name)
    inputs, functions, slews, loads = [], {}, None, None
    for pin in cell.get_groups("pin"):
        pname = liberty.name_of(pin)
        direction = str(pin["direction"]).strip('"')
        if direction == "input":
            inputs.append(pname)
        elif direction == "output":
            functions[pname] = str(pin["function"]).strip('"')
            t = pin.get_groups("timing")[0].get_groups("cell_rise")[0]
            slews = [float(v) for v in t.get_array("index_1")[0]]
            loads = [float(v) for v in t.get_array("index_2")[0]]
    if not functions or slews is None:
        raise liberty.LibertyError(f"{kit_lib}: {name} has no output with a timing table")
    missing = [p for p in inputs + list(functions) if p not in ports]
    if missing:
        raise sim.SimError(f"{netlist}: .subckt {name} lacks the kit Liberty's pins {' '.join(missing)}")
    inputs = [p for p in ports if p in inputs]
    clocked = bool(cell.get_groups("ff"))
    return run.CellSpec(name=name, ports=ports, inputs=inputs, functions=functions, legal=None,
                        step_ns=DEFAULT_STEP_NS, slews_ns=slews, loads_pf=loads, netlist=netlist,
                        area_um2=float(cell["area"]), refine=not clocked,
                        engine="kuriv.char.seq" if clocked else "kuriv.char.run")
