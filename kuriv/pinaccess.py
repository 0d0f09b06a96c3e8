"""Pin access of a routed block: OpenROAD's access points per pin of each master, and the Metal1 of
each Via1 that the router dropped on a pin, beyond the pin's LEF shapes."""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STD_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STATS = ("scanned instances", "unique  instances", "stdCellGenAp", "stdCellValidPlanarAp",
         "stdCellValidViaAp", "stdCellPinNoAp", "stdCellPinCnt")
ORIENTS = ("N", "S", "FN", "FS")
TIMEOUT_S = 600


class PinAccessError(RuntimeError):
    pass


Rect = tuple[float, float, float, float]


@dataclass
class Master:
    name: str
    width_um: float
    height_um: float
    pins: dict[str, list[Rect]] = field(default_factory=dict)     # Metal1 shapes of signal pins


@dataclass
class Landing:
    instance: str
    master: str
    pin: str
    via: str
    beyond_um2: float


# lef

def read_lef(text: str, source: str) -> tuple[dict[str, Master], dict[str, Rect]]:
    """Masters with their signal pins' Metal1 shapes, and the Metal1 pad of each Via1 definition."""
    masters, vias = {}, {}
    lines = [ln.split("#")[0].strip() for ln in text.splitlines()]
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            i = _macro(lines, i, words[1], masters, source)
        elif len(words) >= 2 and words[0].upper() == "VIA" and words[1].startswith("Via1_"):
            i = _via(lines, i, words[1], vias, source)
        else:
            i += 1
    return masters, vias


def _macro(lines, i, name, masters, source) -> int:
    m = Master(name, 0.0, 0.0)
    pin, use, layer = None, "SIGNAL", None
    i += 1
    while i < len(lines):
        w = lines[i].replace(";", " ").split()
        if w[:2] == ["END", name]:
            if m.width_um <= 0:
                raise PinAccessError(f"{source}: MACRO {name} has no SIZE")
            masters[name] = m
            return i + 1
        if w[:1] == ["SIZE"]:
            try:
                m.width_um, m.height_um = float(w[1]), float(w[3])
            except (IndexError, ValueError):
                raise PinAccessError(f"{source}: MACRO {name}: SIZE not read: {lines[i]!r}") from None
        elif w[:1] == ["PIN"] and len(w) == 2:
            pin, use, layer = w[1], "SIGNAL", None
        elif w[:1] == ["USE"] and pin:
            use = w[1]
        elif w[:1] == ["LAYER"]:
            layer = w[1]
        elif w[:1] == ["END"] and len(w) == 2 and w[1] == pin:
            pin = None
        elif w[:1] == ["RECT"] and pin and use == "SIGNAL" and layer == "Metal1":
            try:
                x1, y1, x2, y2 = (float(v) for v in w[1:5])
            except ValueError:
                raise PinAccessError(f"{source}: MACRO {name} PIN {pin}: RECT not read: {lines[i]!r}") from None
            m.pins.setdefault(pin, []).append((x1, y1, x2, y2))
        i += 1
    raise PinAccessError(f"{source}: MACRO {name} has no END")


def _via(lines, i, name, vias, source) -> int:
    layer = None
    i += 1
    while i < len(lines):
        w = lines[i].replace(";", " ").split()
        if w[:2] == ["END", name]:
            if name not in vias:
                raise PinAccessError(f"{source}: VIA {name} has no Metal1 RECT")
            return i + 1
        if w[:1] == ["LAYER"]:
            layer = w[1]
        elif w[:1] == ["RECT"] and layer == "Metal1":
            vias[name] = tuple(float(v) for v in w[1:5])
        i += 1
    raise PinAccessError(f"{source}: VIA {name} has no END")


# def

def read_def(text: str, source: str) -> tuple[float, dict, list]:
    """DEF units per um, placed components (name -> master, x, y, orient in um) and every via with a
    Metal1 bottom in the regular nets' routing (net, via, x, y in um)."""
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not m:
        raise PinAccessError(f"{source}: no UNITS DISTANCE MICRONS")
    dbu = float(m.group(1))
    comps = _section(text, "COMPONENTS", source)
    nets = _section(text, "NETS", source)
    placed = {}
    for stmt in comps.split(";"):
        stmt = stmt.strip()
        if not stmt.startswith("-"):
            if stmt:
                raise PinAccessError(f"{source}: COMPONENTS: not read: {stmt[:80]!r}")
            continue
        w = stmt.split()
        p = re.search(r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", stmt)
        if p is None:
            continue                                        # unplaced: no landing on it
        if p.group(3) not in ORIENTS:
            raise PinAccessError(f"{source}: {w[1]}: orientation {p.group(3)} is not one of {ORIENTS}")
        placed[w[1]] = (w[2], int(p.group(1)) / dbu, int(p.group(2)) / dbu, p.group(3))
    landings = []
    for stmt in nets.split(";"):
        stmt = stmt.strip()
        if not stmt:
            continue
        if not stmt.startswith("-"):
            raise PinAccessError(f"{source}: NETS: not read: {stmt[:80]!r}")
        net = stmt.split()[1]
        for v in re.finditer(r"Metal1 \( (-?\d+) (-?\d+)(?: -?\d+)? \) (Via1_\w+)", stmt):
            landings.append((net, v.group(3), int(v.group(1)) / dbu, int(v.group(2)) / dbu))
        if re.search(r"Metal1 \( [^)]*\) \( ", stmt) or re.search(r"Metal1 \( [^)]*\) RECT", stmt):
            landings.append((net, "Metal1 wire", None, None))
    return dbu, placed, landings


def _section(text: str, name: str, source: str) -> str:
    m = re.search(rf"^{name} \d+ ;\n(.*?)^END {name}", text, re.M | re.S)
    if not m:
        raise PinAccessError(f"{source}: no {name} section")
    return m.group(1)


def place(rect: Rect, x: float, y: float, orient: str, m: Master) -> Rect:
    x1, y1, x2, y2 = rect
    if orient in ("S", "FN"):
        x1, x2 = m.width_um - x2, m.width_um - x1
    if orient in ("S", "FS"):
        y1, y2 = m.height_um - y2, m.height_um - y1
    return (x + x1, y + y1, x + x2, y + y2)


def area_beyond(pad: Rect, shapes: list[Rect]) -> float:
    """Area of pad outside the union of shapes, on the 1 nm grid."""
    xs = sorted({pad[0], pad[2]} | {v for s in shapes for v in (s[0], s[2]) if pad[0] < v < pad[2]})
    ys = sorted({pad[1], pad[3]} | {v for s in shapes for v in (s[1], s[3]) if pad[1] < v < pad[3]})
    out = 0.0
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            cx, cy = (xa + xb) / 2, (ya + yb) / 2
            if not any(s[0] <= cx <= s[2] and s[1] <= cy <= s[3] for s in shapes):
                out += (xb - xa) * (yb - ya)
    return round(out, 6)


def landings(def_text: str, def_source: str, masters: dict[str, Master], vias: dict[str, Rect],
             wanted: list[str]) -> list[Landing]:
    """Each Via1 that lies on a signal pin of a wanted master, with its Metal1 beyond the pin."""
    _, placed, found = read_def(def_text, def_source)
    missing = [w for w in wanted if w not in masters]
    if missing:
        raise PinAccessError(f"no LEF read holds {missing}")
    pins = []
    for inst, (master, x, y, orient) in placed.items():
        if master in wanted:
            m = masters[master]
            for pin, rects in m.pins.items():
                pins.append((inst, master, pin, [place(r, x, y, orient, m) for r in rects]))
    out = []
    for net, via, x, y in found:
        if via == "Metal1 wire":
            raise PinAccessError(f"{def_source}: net {net} has Metal1 wires or patches, which this "
                                 f"measure does not read")
        if via not in vias:
            raise PinAccessError(f"{def_source}: net {net}: via {via} is in no LEF read")
        for inst, master, pin, shapes in pins:
            if any(s[0] <= x <= s[2] and s[1] <= y <= s[3] for s in shapes):
                v = vias[via]
                pad = (x + v[0], y + v[1], x + v[2], y + v[3])
                out.append(Landing(inst, master, pin, via, area_beyond(pad, shapes)))
                break
    return out


# openroad

def parse_stats(log: str, source: str) -> dict[str, int]:
    stats = {}
    for key in STATS:
        m = re.search(rf"^#{re.escape(key)}\s*=\s*(\d+)\s*$", log, re.M)
        if not m:
            raise PinAccessError(f"{source}: no #{key} line in OpenROAD's pin access report")
        stats[key.replace("  ", " ")] = int(m.group(1))
    return stats


PIN_ACCESS_TCL = """\
read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
  if {{[[$inst getMaster] getName] ne "{master}"}} {{ odb::dbInst_destroy $inst }}
}}
set_routing_layers -signal Metal2-Metal5
pin_access
"""


def access_points(odb: Path, master: str, work: Path) -> dict[str, int]:
    """OpenROAD's pin access on the block with every instance but those of one master removed."""
    if shutil.which("openroad") is None:
        raise PinAccessError("openroad is not on PATH")
    if not odb.is_file():
        raise PinAccessError(f"no {odb}")
    script = work / f"{master}.tcl"
    script.write_text(PIN_ACCESS_TCL.format(odb=odb.resolve(), master=master))
    try:
        proc = subprocess.run(["openroad", "-no_init", "-exit", str(script.resolve())], cwd=work, text=True,
                              capture_output=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise PinAccessError(f"{master}: openroad did not finish in {TIMEOUT_S} s") from None
    log = proc.stdout + proc.stderr
    (work / f"{master}.log").write_text(log)
    if proc.returncode != 0:
        raise PinAccessError(f"{master}: openroad failed (exit {proc.returncode}); see {work / master}.log")
    stats = parse_stats(log, f"{work / master}.log")
    if stats["scanned instances"] == 0:
        raise PinAccessError(f"{master}: no instance of it in {odb}")
    return stats


def report(stats: dict[str, dict[str, int]], found: list[Landing], masters: dict[str, Master]) -> list[str]:
    lines = ["master pins_per_cell unique valid_via_ap_per_pin pins_without_ap landings "
             "landings_beyond_pin metal1_beyond_um2"]
    for name, s in stats.items():
        n_pins = len(masters[name].pins)
        mine = [f for f in found if f.master == name]
        beyond = [f for f in mine if f.beyond_um2 > 0]
        per_pin = s["stdCellValidViaAp"] / (s["unique instances"] * n_pins)
        lines.append(f"{name} {n_pins} {s['unique instances']} {per_pin:.2f} {s['stdCellPinNoAp']} "
                     f"{len(mine)} {len(beyond)} {sum(f.beyond_um2 for f in mine):.4f}")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kuriv.pinaccess")
    ap.add_argument("--grt", type=Path, required=True, help="the block's database before detailed routing")
    ap.add_argument("--def", dest="def_file", type=Path, required=True, help="the routed block's DEF")
    ap.add_argument("--lef", type=Path, nargs="+", required=True, help="LEF of the masters, kuriv's")
    ap.add_argument("--masters", nargs="+", required=True)
    ap.add_argument("--out", type=Path, required=True)
    args = ap.parse_args(argv)
    try:
        kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
        masters, vias = {}, {}
        for lef in [kit / TECH_LEF, kit / STD_LEF] + args.lef:
            if not lef.is_file():
                raise PinAccessError(f"no {lef}")
            m, v = read_lef(lef.read_text(), str(lef))
            masters.update(m)
            vias.update(v)
        if not args.def_file.is_file():
            raise PinAccessError(f"no {args.def_file}")
        found = landings(args.def_file.read_text(), str(args.def_file), masters, vias, args.masters)
        work = args.out.parent / "pinaccess"
        work.mkdir(parents=True, exist_ok=True)
        stats = {m: access_points(args.grt, m, work) for m in args.masters}
        lines = report(stats, found, masters)
    except PinAccessError as err:
        print(f"kuriv.pinaccess: {err}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
