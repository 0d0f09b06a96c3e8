"""Verilog of a cell: its function from the cell's description, specify delays from the typical Liberty.

The model is true for the legal inputs only (CLA cells: one-hot P, G, N per bit).
"""
from __future__ import annotations

import re
from pathlib import Path

from kuriv import ROOT, cells, liberty
from kuriv.char import library

TYPICAL_LIB = ROOT / "build" / "lib" / f"{library.library_name(library.CORNERS['typ'])}.lib"

SUPPLIES = ("VDD", "VSS")


def liberty_to_verilog(expr: str) -> str:
    """Liberty function syntax (! & | ^) to a Verilog expression."""
    if not re.fullmatch(r"[A-Za-z0-9_()!&|^ ]+", expr):
        raise ValueError(f"unsupported characters in function {expr!r}")
    return expr.replace("!", "~")


def specify(cell, lib: Path) -> tuple[list[str], float, float]:
    """One path delay per timing group of the cell's Liberty group, rise and fall at the middle point of
    its tables, under the group's sdf_cond so that an SDF's COND meets its path; then the timing checks.
    Returns the lines and that point's slew (ns) and load (pF), which every table must share."""
    name = liberty.name_of(cell)
    lines, points = [], set()
    for pin in cell.get_groups("pin"):
        out = liberty.name_of(pin)
        for t in pin.get_groups("timing"):
            kind = str(t["timing_type"]) if "timing_type" in t else "combinational"
            if kind in CHECKS:
                continue
            values = []
            for group in ("cell_rise", "cell_fall"):
                # a clear or preset moves its output one way only, so both delays are that one
                tables = t.get_groups(group)
                if not tables and kind in ("clear", "preset"):
                    tables = t.get_groups("cell_fall") or t.get_groups("cell_rise")
                if not tables:
                    raise liberty.LibertyError(f"{lib}: {name}: a timing group of {out} has no {group}")
                v = tables[0].get_array("values")
                slews, loads = (tables[0].get_array(k)[0] for k in ("index_1", "index_2"))
                i, j = v.shape[0] // 2, v.shape[1] // 2
                values.append(float(v[i][j]))
                points.add((float(slews[i]), float(loads[j])))
            related = str(t["related_pin"]).strip('"')
            delays = f"({values[0]:.3f}, {values[1]:.3f})"
            if kind == "rising_edge":
                sense = "-:" if str(pin["function"]).strip('"') == "IQN" else "+:"
                path = f"(posedge {related} => ({out} {sense} {data_of(cell)})) = {delays};"
            elif kind in ("clear", "preset"):
                level = "1'b1" if kind == "preset" else "1'b0"
                path = f"(negedge {related} => ({out} +: {level})) = {delays};"
            else:
                path = f"({related} => {out}) = {delays};"
            if "when" in t and "sdf_cond" not in t:
                raise liberty.LibertyError(f"{lib}: {name}: a timing group of {out} has a when and no sdf_cond")
            cond = str(t["sdf_cond"]).strip('"') if "sdf_cond" in t else None
            lines.append(f"    if ({cond}) {path}" if cond else f"    {path}")
    if not lines:
        raise liberty.LibertyError(f"{lib}: {name} has no timing groups")
    lines += checks(cell, lib)
    if len(points) != 1:
        raise liberty.LibertyError(f"{lib}: {name}: the middle points of its tables differ: {sorted(points)}")
    slew_ns, load_pf = points.pop()
    return lines, slew_ns, load_pf


CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


def data_of(cell) -> str:
    ff = cell.get_groups("ff")
    if not ff:
        raise liberty.LibertyError(f"{liberty.name_of(cell)}: a rising_edge arc and no ff group")
    return str(ff[0]["next_state"]).strip('"')


def _first(t, group: str, lib: Path, name: str) -> float:
    tables = t.get_groups(group)
    if not tables:
        raise liberty.LibertyError(f"{lib}: {name}: a {t['timing_type']} group has no {group}")
    return float(tables[0].get_array("values").flat[0])


def checks(cell, lib: Path) -> list[str]:
    """The timing checks of the constraint groups at their tables' first point: $setuphold per data
    edge, $recrem of the clear, $width per pulse. Negative limits stand as they are."""
    name = liberty.name_of(cell)
    limits, pins = {}, {}
    for pin in cell.get_groups("pin"):
        own = liberty.name_of(pin)
        for t in pin.get_groups("timing"):
            kind = str(t["timing_type"]) if "timing_type" in t else ""
            if kind not in CHECKS:
                continue
            pins[kind] = (own, str(t["related_pin"]).strip('"'))
            for g in ("rise_constraint", "fall_constraint"):
                if t.get_groups(g):
                    limits[(own, kind, g[:4])] = _first(t, g, lib, name)
    lines = []
    for kind, task, second in (("setup_rising", "$setuphold", "hold_rising"),
                               ("recovery_rising", "$recrem", "removal_rising")):
        if kind not in pins:
            continue
        own, related = pins[kind]
        for e in ("rise", "fall"):
            if (own, kind, e) not in limits:
                continue
            if (own, second, e) not in limits:
                raise liberty.LibertyError(f"{lib}: {name}: {own} has a {kind} {e} and no {second} {e}")
            sense = "posedge" if e == "rise" else "negedge"
            events = f"posedge {related}, {sense} {own}"
            if task == "$recrem":
                events = f"{sense} {own}, posedge {related}"
            lines.append(f"    {task} ({events}, {limits[(own, kind, e)]:.3f}, {limits[(own, second, e)]:.3f});")
    for (own, kind, e), v in limits.items():
        if kind == "min_pulse_width":
            lines.append(f"    $width ({'posedge' if e == 'rise' else 'negedge'} {own}, {v:.3f});")
    return lines


def text(name: str, lib: Path | None = None) -> str:
    lib = lib or TYPICAL_LIB
    mod = cells.get(name)
    signals = [p for p in mod.PORTS if p not in SUPPLIES]
    outputs = [p for p in signals if p in mod.FUNCTIONS]
    inputs = [p for p in signals if p not in mod.FUNCTIONS]
    if sorted(inputs) != sorted(mod.INPUTS):
        raise ValueError(f"{name}: inputs {inputs} differ from the description's {mod.INPUTS}")
    if not lib.is_file():
        raise liberty.LibertyError(f"{lib}: no such file: run make lib")
    paths, slew_ns, load_pf = specify(liberty.read_cell(lib, name), lib)
    lines = [
        f"// Generated by kuriv.verilog from {mod.__name__} and the typical Liberty; do not edit: run `make views`.",
        f"// Specify delays: cell_rise and cell_fall of {lib.stem} at its middle table point, "
        f"slew {slew_ns * 1e3:g} ps and load {load_pf * 1e3:g} fF.",
        "// True for legal inputs only." + (f" Legal: {mod.LEGAL}" if mod.LEGAL else ""),
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(signals)});",
    ]
    lines += [f"  input {p};" for p in inputs]
    lines += [f"  output {p};" for p in outputs]
    char = getattr(mod, "CHAR", {})
    if char.get("clocked_on"):
        clock, data, clear = char["clocked_on"], char["next_state"], char.get("clear")
        lines += ["  reg IQ;"]
        if clear:
            lines += [f"  always @(posedge {clock} or negedge {clear})",
                      f"    if (!{clear}) IQ <= 1'b0;", f"    else IQ <= {data};"]
        else:
            lines += [f"  always @(posedge {clock})", f"    IQ <= {data};"]
        lines += [f"  assign {p} = {'IQ' if mod.FUNCTIONS[p] == 'IQ' else '~IQ'};" for p in outputs]
    else:
        lines += [f"  assign {p} = {liberty_to_verilog(mod.FUNCTIONS[p])};" for p in outputs]
    lines += ["  specify"] + paths + ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(name: str, out_root: Path = ROOT / "build", lib: Path | None = None) -> Path:
    out = out_root / "verilog" / f"{name}.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(name, lib))
    return out
