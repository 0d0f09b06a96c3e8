"""Liberty from characterisation fragments. The characteriser does not import this module, so a
fragment's key does not hold it."""
from __future__ import annotations

from kuriv import liberty
from kuriv.char import sim
from kuriv.char.library import library_name


def _table(r: dict, key: str) -> liberty.Table:
    return liberty.Table(r["slews_ns"], r["loads_pf"], r[key])


def _constraints(result: dict, pin: str) -> list[liberty.Constraint]:
    """A clocked cell's constraints on one pin, rise and fall of a type in one group."""
    out: dict[tuple, liberty.Constraint] = {}
    for c in result.get("constraints", []):
        if c["pin"] != pin:
            continue
        pulse = c["timing_type"] == "min_pulse_width"
        k = out.setdefault((c["related"], c["timing_type"]), liberty.Constraint(
            c["related"], c["timing_type"], c["slews_ns"] if pulse else c["constrained_slews_ns"],
            None if pulse else c["related_slews_ns"]))
        setattr(k, c["edge"], c["values_ns"])
    return list(out.values())


def cell(result: dict) -> liberty.Cell:
    slews, loads = result["slews_ns"], result["loads_pf"]
    ff = result.get("ff")
    pins = []
    for p in result["inputs"]:
        c = result["capacitance"][p]
        pins.append(liberty.Pin(p, "input", capacitance_pf=(c["rise_pf"] + c["fall_pf"]) / 2,
                                rise_capacitance_pf=c["rise_pf"], fall_capacitance_pf=c["fall_pf"],
                                max_transition_ns=max(slews), clock=bool(ff) and p == ff["clocked_on"],
                                constraints=_constraints(result, p),
                                pin_energies=[liberty.PinEnergy(e["when"], e["slews_ns"], e["rise_pj"], e["fall_pj"])
                                              for e in result.get("pin_power", []) if e["pin"] == p]))
    for o, f in result["functions"].items():
        timings, energies = [], []
        for a in result["arcs"]:
            if a["output"] != o:
                continue
            t = liberty.Timing(a["related"], a["sense"], a["when"], timing_type=a.get("timing_type", "combinational"))
            if "rise" in a:
                t.cell_rise = _table(a["rise"], "delay_ns")
                t.rise_transition = _table(a["rise"], "slew_ns")
            if "fall" in a:
                t.cell_fall = _table(a["fall"], "delay_ns")
                t.fall_transition = _table(a["fall"], "slew_ns")
            timings.append(t)
            for group in a["power"]:
                e = liberty.Energy(a["related"], group["when"])
                if "rise" in group:
                    e.rise = _table(group["rise"], "energy_pj")
                if "fall" in group:
                    e.fall = _table(group["fall"], "energy_pj")
                energies.append(e)
        pins.append(liberty.Pin(o, "output", function=f, max_capacitance_pf=max(loads),
                                timings=timings, energies=energies))
    return liberty.Cell(result["cell"], result["area_um2"], [tuple(x) for x in result["leakage_pw"]], pins,
                        ff=(ff["clocked_on"], ff["next_state"], ff["clear"]) if ff else None)


def text(corner: sim.Corner, results: list[dict], name: str | None = None) -> str:
    for r in results:
        c = r["corner"]
        if (c["process"], c["vdd"], c["temp"]) != (corner.process, corner.vdd, corner.temp):
            raise sim.SimError(f"{r['cell']} was characterised at {c}, not at {corner}")
    lc = liberty.Corner(name or library_name(corner), corner.process, corner.vdd, corner.temp)
    return liberty.text(lc, [cell(r) for r in results], "kuriv.char")
