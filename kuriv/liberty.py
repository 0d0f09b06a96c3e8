"""Liberty from characterised cells, in the shape of the kit's own files, and Liberty read back."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError, UnexpectedEndOfFile, UnexpectedToken

DEFAULT_MAX_FANOUT = 8       # the kit's
PG_PINS = (("VDD", "primary_power"), ("VSS", "primary_ground"))


@dataclass
class Table:
    slews_ns: list[float]            # index_1: input_net_transition, 20 to 80 %
    loads_pf: list[float]            # index_2: total_output_net_capacitance
    values: list[list[float]]        # [slew][load], ns or pJ

    def __post_init__(self):
        if len(self.values) != len(self.slews_ns) or any(len(r) != len(self.loads_pf) for r in self.values):
            raise ValueError("table values do not match its indices")


@dataclass
class Timing:
    related_pin: str
    sense: str                       # positive_unate, negative_unate, non_unate
    when: str | None
    cell_rise: Table | None = None
    rise_transition: Table | None = None
    cell_fall: Table | None = None
    fall_transition: Table | None = None
    timing_type: str = "combinational"   # rising_edge, clear, preset


@dataclass
class Constraint:
    related_pin: str
    timing_type: str                 # setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width
    constrained_ns: list[float]      # index_1: constrained_pin_transition
    related_ns: list[float] | None   # index_2: related_pin_transition; none for a pulse width
    rise: list | None = None         # ns, [constrained][related], or [constrained] for a pulse width
    fall: list | None = None


@dataclass
class Energy:
    related_pin: str
    when: str | None
    rise: Table | None = None        # output rising, pJ
    fall: Table | None = None


@dataclass
class PinEnergy:
    """An input's own energy where no output moves, over its slew (pJ)."""
    when: str | None
    slews_ns: list[float]
    rise: list[float]
    fall: list[float]


@dataclass
class Pin:
    name: str
    direction: str                   # input, output
    capacitance_pf: float = 0.0
    rise_capacitance_pf: float = 0.0
    fall_capacitance_pf: float = 0.0
    function: str | None = None
    max_capacitance_pf: float = 0.0
    max_transition_ns: float = 0.0
    timings: list[Timing] = field(default_factory=list)
    energies: list[Energy] = field(default_factory=list)
    clock: bool = False
    constraints: list[Constraint] = field(default_factory=list)
    pin_energies: list[PinEnergy] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area_um2: float
    leakage_pw: list[tuple[str, float]]      # (when, value)
    pins: list[Pin]
    comment: str = ""
    ff: tuple[str, str, str | None] | None = None     # clocked_on, next_state, clear of ff (IQ,IQN)


@dataclass
class Corner:
    name: str                        # library name, as the kit names its own
    process: str
    vdd: float
    temp: float


def name_of(group) -> str:
    """The name of a parsed Liberty group (liberty-parser keeps quotes)."""
    return str(group.args[0]).strip('"') if group.args else ""


class LibertyError(ValueError):
    """A Liberty that is missing, unreadable or lacks what was asked of it; the message names its file."""


def _cause(err: ParserError) -> str:
    """liberty-parser's error as the line where it stopped (counted from 1) and what it found there."""
    inner = getattr(err, "e", err)
    if isinstance(inner, UnexpectedEndOfFile) or (isinstance(inner, UnexpectedToken) and inner.actual is None):
        what = "unexpected end of file"
    elif isinstance(inner, UnexpectedToken):
        expected, found = inner.expected, inner.actual
        expected = repr("".join(expected)) if isinstance(expected, list) else expected
        found = "".join(found) if isinstance(found, list) else found
        what = f"expected {expected}, found {found[:40]!r}"
    else:
        what = f"{type(inner).__name__}: {inner}"
    # liberty-parser counts lines from 0
    return f"line {err.line_num + 1}: {what}" if hasattr(err, "line_num") else what


def parse(lib_text: str, source: str | Path):
    """The library group of Liberty text, read with liberty-parser; source is the file's path, or a
    name for the text, and leads every error."""
    try:
        lib = parse_liberty(lib_text)
    except ParserError as err:
        raise LibertyError(f"{source}: {_cause(err)}") from None
    if lib.group_name != "library":
        raise LibertyError(f"{source}: the top group is {lib.group_name}, not library")
    return lib


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise LibertyError(f"{path}: cannot be read ({getattr(err, 'strerror', None) or err})") from None


def read(path: Path):
    """The library group of a Liberty file."""
    return parse(read_text(path), path)


def find_cell(lib_text: str, name: str, source: str | Path = "Liberty text"):
    """The cell group of that name in Liberty text; source as for parse."""
    found = [c for c in parse(lib_text, source).get_groups("cell") if name_of(c) == name]
    if not found:
        raise LibertyError(f"{source}: no cell {name}")
    return found[0]


def read_cell(path: Path, name: str):
    """The cell group of that name in a Liberty file."""
    return find_cell(read_text(path), name, path)


def _num(v: float) -> str:
    return f"{v:.6g}"


def _index(values: list[float]) -> str:
    return '"' + ", ".join(_num(v) for v in values) + '"'


def template_name(kind: str, table: Table) -> str:
    return f"kuriv_{kind}_{len(table.slews_ns)}x{len(table.loads_pf)}"


def _table(kind: str, group: str, t: Table, ind: str) -> list[str]:
    rows = [f'{ind}    "' + ", ".join(_num(v) for v in row) + '"' for row in t.values]
    return ([f"{ind}{group} ({template_name(kind, t)}) {{",
             f"{ind}  index_1 ({_index(t.slews_ns)});",
             f"{ind}  index_2 ({_index(t.loads_pf)});",
             f"{ind}  values ( \\"]
            + [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
            + [f"{ind}  );", f"{ind}}}"])


def _all_tables(cells: list[Cell]) -> list[tuple[str, Table]]:
    out = []
    for c in cells:
        for p in c.pins:
            for t in p.timings:
                out += [("delay", tab) for tab in (t.cell_rise, t.rise_transition, t.cell_fall, t.fall_transition)
                        if tab]
            for e in p.energies:
                out += [("energy", tab) for tab in (e.rise, e.fall) if tab]
    return out


def _tables(cells: list[Cell]) -> set[tuple[str, int, int]]:
    out = {(kind, len(tab.slews_ns), len(tab.loads_pf)) for kind, tab in _all_tables(cells)}
    for c in cells:
        for p in c.pins:
            for k in p.constraints:
                out.add(("pulse", len(k.constrained_ns), 0) if k.related_ns is None
                        else ("constraint", len(k.constrained_ns), len(k.related_ns)))
            out |= {("passive", len(e.slews_ns), 0) for e in p.pin_energies}
    return out


def _constraint_template(kind: str, n: int, m: int) -> str:
    return f"kuriv_pulse_{n}" if kind == "pulse" else f"kuriv_constraint_{n}x{m}"


def text(corner: Corner, cells: list[Cell], generator: str) -> str:
    tables = [tab for _, tab in _all_tables(cells)]
    if not tables:
        raise ValueError(f"{corner.name}: no table in any cell, so no default_max_transition")
    max_slew_ns = max(max(tab.slews_ns) for tab in tables)
    max_load_pf = max(max(tab.loads_pf) for tab in tables)
    lines = [
        f"/* Generated by {generator} (kuriv); do not edit: run `make lib`. */",
        f"library ({corner.name}) {{",
        '  comment : "kuriv carry-chain cells for IHP SG13G2";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
    ] + [
        f"  voltage_map ({pin}, {_num(corner.vdd if kind == 'primary_power' else 0)});" for pin, kind in PG_PINS
    ] + [
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {_num(max_load_pf)};",
        f"  default_max_fanout : {DEFAULT_MAX_FANOUT};",
        f"  default_max_transition : {_num(max_slew_ns)};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {_num(corner.temp)};",
        f"  nom_voltage : {_num(corner.vdd)};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {_num(corner.temp)};",
        f"    voltage : {_num(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for kind, n, m in sorted(_tables(cells)):
        if kind == "passive":
            lines += [f"  power_lut_template (kuriv_passive_{n}) {{", "    variable_1 : input_transition_time;",
                      f"    index_1 ({_index([float(k + 1) for k in range(n)])});", "  }"]
            continue
        if kind in ("constraint", "pulse"):
            lines += [f"  lu_table_template ({_constraint_template(kind, n, m)}) {{",
                      "    variable_1 : constrained_pin_transition;"]
            if kind == "constraint":
                lines.append("    variable_2 : related_pin_transition;")
            lines.append(f"    index_1 ({_index([float(k + 1) for k in range(n)])});")
            if kind == "constraint":
                lines.append(f"    index_2 ({_index([float(k + 1) for k in range(m)])});")
            lines.append("  }")
            continue
        name = f"kuriv_{kind}_{n}x{m}"
        head = "power_lut_template" if kind == "energy" else "lu_table_template"
        lines += [f"  {head} ({name}) {{",
                  "    variable_1 : input_net_transition;" if kind == "delay"
                  else "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_index([float(k + 1) for k in range(n)])});",
                  f"    index_2 ({_index([float(k + 1) for k in range(m)])});",
                  "  }"]
    for c in cells:
        lines += _cell(c)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell(c: Cell) -> list[str]:
    out = [f"  cell ({c.name}) {{"]
    if c.comment:
        out.append(f'    comment : "{c.comment}";')
    out.append(f"    area : {_num(c.area_um2)};")
    if c.leakage_pw:
        mean = sum(v for _, v in c.leakage_pw) / len(c.leakage_pw)
        out.append(f"    cell_leakage_power : {_num(mean)};")
    for when, value in c.leakage_pw:
        out += ["    leakage_power () {", f"      value : {_num(value)};", f'      when : "{when}";', "    }"]
    for pin, kind in PG_PINS:
        out += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f'      voltage_name : "{pin}";', "    }"]
    for p in c.pins:
        out += _pin(p)
    if c.ff:
        clocked_on, next_state, clear = c.ff
        out.append("    ff (IQ,IQN) {")
        if clear:
            out.append(f'      clear : "{clear}";')
        out += [f'      clocked_on : "{clocked_on}";', f'      next_state : "{next_state}";', "    }"]
    out.append("  }")
    return out


def _constraint(k: Constraint) -> list[str]:
    ind = "        "
    out = ["      timing () {", f'        related_pin : "{k.related_pin}";', f"        timing_type : {k.timing_type};"]
    for group, values in (("rise_constraint", k.rise), ("fall_constraint", k.fall)):
        if values is None:
            continue
        if k.related_ns is None:
            out += [f"{ind}{group} ({_constraint_template('pulse', len(k.constrained_ns), 0)}) {{",
                    f"{ind}  index_1 ({_index(k.constrained_ns)});",
                    f"{ind}  values ({_index(values)});", f"{ind}}}"]
            continue
        out += _table("constraint", group, Table(k.constrained_ns, k.related_ns, values), ind)
    out.append("      }")
    return out


def _pin(p: Pin) -> list[str]:
    out = [f"    pin ({p.name}) {{", f'      direction : "{p.direction}";']
    if p.direction == "input":
        if p.clock:
            out.append("      clock : true;")
        out += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                f"      capacitance : {_num(p.capacitance_pf)};",
                f"      rise_capacitance : {_num(p.rise_capacitance_pf)};",
                f"      fall_capacitance : {_num(p.fall_capacitance_pf)};"]
        if p.max_transition_ns:
            out.append(f"      max_transition : {_num(p.max_transition_ns)};")
        for k in p.constraints:
            out += _constraint(k)
        for e in p.pin_energies:
            out.append("      internal_power () {")
            if e.when:
                out.append(f'        when : "{e.when}";')
            for group, values in (("rise_power", e.rise), ("fall_power", e.fall)):
                out += [f"        {group} (kuriv_passive_{len(e.slews_ns)}) {{",
                        f"          index_1 ({_index(e.slews_ns)});", f"          values ({_index(values)});",
                        "        }"]
            out.append("      }")
    else:
        out += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                f'      function : "{p.function}";',
                f"      max_capacitance : {_num(p.max_capacitance_pf)};"]
        for t in p.timings:
            out += ["      timing () {", f'        related_pin : "{t.related_pin}";',
                    f"        timing_sense : {t.sense};", f"        timing_type : {t.timing_type};"]
            if t.when:
                out.append(f'        when : "{t.when}";')
                out.append(f'        sdf_cond : "{sdf_cond(t.when)}";')
            for group, tab in (("cell_rise", t.cell_rise), ("rise_transition", t.rise_transition),
                               ("cell_fall", t.cell_fall), ("fall_transition", t.fall_transition)):
                if tab:
                    out += _table("delay", group, tab, "        ")
            out.append("      }")
        for e in p.energies:
            out += ["      internal_power () {", f'        related_pin : "{e.related_pin}";']
            if e.when:
                out.append(f'        when : "{e.when}";')
            for group, tab in (("rise_power", e.rise), ("fall_power", e.fall)):
                if tab:
                    out += _table("energy", group, tab, "        ")
            out.append("      }")
    out.append("    }")
    return out


def sdf_cond(when: str) -> str:
    """A when in sum-of-products form as an SDF condition: (A == 1'b1 && B == 1'b0) || (C == 1'b1)."""
    products = []
    for product in when.split("|"):
        terms = []
        for lit in product.strip().strip("()").split("&"):
            lit = lit.strip()
            if not lit.replace("!", "", 1).isidentifier():
                raise ValueError(f"when {when!r}: not a sum of products of pins")
            terms.append(f"{lit[1:]} == 1'b0" if lit.startswith("!") else f"{lit} == 1'b1")
        products.append(" && ".join(terms))
    if len(products) == 1:
        return products[0]
    return " || ".join(f"({p})" for p in products)
