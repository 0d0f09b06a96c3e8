"""SPICE subcircuit of kit cells from a flat netlist that Yosys mapped onto sg13g2_stdcell (write_json)."""
from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

from kuriv.char import sim

SUPPLIES = ("VDD", "VSS")
RAIL = {"0": "VSS", "1": "VDD"}


class KitnetError(RuntimeError):
    pass


def kit_spice() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitnetError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_ports(spice: Path | None = None) -> dict[str, list[str]]:
    """Port order of every .subckt in the kit's cell netlist."""
    spice = Path(spice or kit_spice())
    try:
        ports = sim.subckts(spice)
    except sim.SimError as err:
        raise KitnetError(f"cannot read the kit's cell netlist: {err}") from None
    if not ports:
        raise KitnetError(f"{spice}: no .subckt lines")
    return ports


def read_netlist(path: Path | str) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitnetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise KitnetError(f"{path}: cannot read: {err}") from None
    except json.JSONDecodeError as err:
        raise KitnetError(f"{path}: not JSON: {err}") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or len(modules) != 1:
        raise KitnetError(f"{path}: expected one flat module under 'modules'")
    (name, module), = modules.items()
    if not isinstance(module, dict) or not isinstance(module.get("ports"), dict) \
            or not isinstance(module.get("cells"), dict):
        raise KitnetError(f"{path}: module {name} has no 'ports' and 'cells' tables")
    return data


def _one_bit(where: str, bits) -> int | str:
    if not isinstance(bits, list) or len(bits) != 1:
        raise KitnetError(f"{where}: expected one bit, got {bits!r}")
    bit = bits[0]
    if isinstance(bit, bool) or not isinstance(bit, (int, str)) or isinstance(bit, str) and bit not in RAIL:
        raise KitnetError(f"{where}: unusable bit {bit!r}")
    return bit


def subckt(path: Path | str, spice: Path | None = None) -> str:
    """The .subckt ... .ends text of the netlist's one module, for a deck to carry inline."""
    data = read_netlist(path)
    kit = kit_ports(spice)
    (name, module), = data["modules"].items()

    # ports
    port_net = {}
    for port, entry in module["ports"].items():
        where = f"{path}: port {port}"
        if not isinstance(entry, dict) or entry.get("direction") not in ("input", "output"):
            raise KitnetError(f"{where}: no input or output direction")
        if port in SUPPLIES or re.fullmatch(r"n\d+", port):
            raise KitnetError(f"{where}: name clashes with a supply or an internal net")
        bit = _one_bit(where, entry.get("bits"))
        if isinstance(bit, str):
            raise KitnetError(f"{where}: tied to constant {bit}; a tie cell is needed")
        if bit in port_net:
            raise KitnetError(f"{where}: same net as port {port_net[bit]}; a buffer is needed")
        port_net[bit] = port

    # instances in the kit's pin order
    lines = [f".subckt {name} {' '.join(list(port_net.values()) + list(SUPPLIES))}"]
    tied = []
    for k, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        where = f"{path}: cell {cell_name}"
        kind = cell.get("type") if isinstance(cell, dict) else None
        if kind not in kit:
            raise KitnetError(f"{where}: {kind!r} is not a cell of the kit's sg13g2_stdcell netlist")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise KitnetError(f"{where}: no connections")
        pins = [p for p in kit[kind] if p not in SUPPLIES]
        unknown = sorted(set(connections) - set(pins))
        missing = sorted(set(pins) - set(connections))
        if unknown or missing:
            raise KitnetError(f"{where}: pins of {kind} unknown {unknown}, unconnected {missing}")
        nets = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nets.append(pin)
                continue
            bit = _one_bit(f"{where} pin {pin}", connections[pin])
            if isinstance(bit, str):
                tied.append(f"X{k} {pin} to {RAIL[bit]}")
                nets.append(RAIL[bit])
            else:
                nets.append(port_net.get(bit, f"n{bit}"))
        lines.append(f"X{k} {' '.join(nets)} {kind}")
    if tied:
        lines.insert(1, "* constants Yosys left, tied to the rails: " + ", ".join(tied))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def text(path: Path | str, spice: Path | None = None) -> str:
    body = subckt(path, spice)
    data = read_netlist(path)
    (module,) = data["modules"].values()
    source = str(module.get("attributes", {}).get("src", path)).split(":")[0]
    tool = str(data.get("creator", "Yosys")).split(" (")[0]
    return (f"* Generated by kuriv.kitnet from {source} through {tool} onto sg13g2_stdcell; "
            f"do not edit: run `make compare`.\n" + body)


def write(path: Path | str, out: Path | str, spice: Path | None = None) -> Path:
    content = text(path, spice)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(content)
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python -m kuriv.kitnet IN.json OUT.spice", file=sys.stderr)
        return 2
    try:
        write(argv[0], argv[1])
    except KitnetError as err:
        print(f"kitnet: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
