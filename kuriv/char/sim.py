"""ngspice runs for characterisation: many transients in one process, each written with wrdata."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
# the options of the re-simulation that judges the tables
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-10"


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str            # typ, slow
    process: str         # tt, ss
    vdd: float
    temp: float


@dataclass
class Run:
    """One transient: a PWL per input (time s, volts), one load on every output."""
    waves: dict[str, list[tuple[float, float]]]
    load_pf: float
    t_stop: float
    t_start: float = 0.0
    tag: str = ""


@dataclass
class Wave:
    time: np.ndarray
    v: dict[str, np.ndarray] = field(default_factory=dict)
    i: dict[str, np.ndarray] = field(default_factory=dict)


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise SimError(f"no {KIT} under PDK_ROOT={root!r}")
    return Path(root) / KIT


def models_file() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def spiceinit_file() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / ".spiceinit"


def subckts(netlist: Path) -> dict[str, list[str]]:
    """Every `.subckt NAME pins` of a netlist by its name, its `+` lines joined and comments between
    them skipped; the pins end at the first parameter."""
    try:
        text = netlist.read_text(errors="replace")
    except OSError as err:
        raise SimError(f"{netlist}: {err.strerror}") from None
    cards: list[str] = []
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+") and cards:
            cards[-1] += " " + ln[1:]
        else:
            cards.append(ln)
    out = {}
    for card in cards:
        words = card.split()
        if words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise SimError(f"{netlist}: unparsed line {card!r}")
        pins = []
        for w in words[2:]:
            if "=" in w or w.lower() == "params:":
                break
            pins.append(w)
        out[words[1]] = pins
    return out


def subckt_pins(netlist: Path, cell: str) -> list[str]:
    """The pins of `.subckt cell` in a netlist; names compare as SPICE's do, without case."""
    if not netlist.is_file():
        raise SimError(f"no netlist {netlist}")
    found = subckts(netlist)
    for name, pins in found.items():
        if name.lower() == cell.lower():
            return pins
    held = f" (it holds {', '.join(found)})" if found else ""
    raise SimError(f"{netlist}: no .subckt {cell}{held}")


def check_pins(netlist: Path, cell: str, ports: list[str]) -> None:
    """Fail unless `.subckt cell` in the netlist has the description's ports, in its order."""
    pins = subckt_pins(netlist, cell)
    if [p.upper() for p in pins] == [p.upper() for p in ports]:
        return
    missing = [p for p in ports if p.upper() not in {q.upper() for q in pins}]
    extra = [p for p in pins if p.upper() not in {q.upper() for q in ports}]
    if missing or extra:
        what = "; ".join(([f"missing {' '.join(missing)}"] if missing else [])
                         + ([f"not in the description {' '.join(extra)}"] if extra else []))
    else:
        what = f"in the order {' '.join(pins)}, not {' '.join(ports)}"
    raise SimError(f"{netlist}: .subckt {cell} pins differ from the cell's description: {what}")


def header(corner: Corner) -> list[str]:
    return [f".lib {models_file()} mos_{corner.process}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def _pwl(points) -> str:
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def frame(title: str, netlist: Path, cell: str, ports: list[str], corner: Corner) -> list[str]:
    """Title, models, the cell and its supplies."""
    return [f"* {title}"] + header(corner) + [f'.include "{netlist.resolve()}"',
                                              "xdut " + " ".join(p.lower() for p in ports) + f" {cell}",
                                              f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]


def deck(title: str, netlist: Path, cell: str, ports: list[str], inputs: list[str], outputs: list[str],
         corner: Corner, runs: list[Run], prefix: str) -> str:
    lines = frame(title, netlist, cell, ports, corner)
    first = runs[0]
    for p in inputs:
        lines.append(f"v{p.lower()} {p.lower()} 0 pwl({_pwl(first.waves[p])})")
    for o in outputs:
        lines.append(f"cload_{o.lower()} {o.lower()} 0 {first.load_pf:g}p")
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "set num_threads=1"]
    vecs = ([f"v({p.lower()})" for p in inputs + outputs]
            + [f"i(v{p.lower()})" for p in inputs] + ["i(vvdd)"])
    lines.append("save " + " ".join(vecs))
    for k, r in enumerate(runs):
        for p in inputs:
            lines.append(f"alter @v{p.lower()}[pwl] = [ {_pwl(r.waves[p])} ]")
        for o in outputs:
            lines.append(f"alter cload_{o.lower()} = {r.load_pf * 1e-12:.6g}")
        step = (r.t_stop - r.t_start) / 204
        lines.append(f"tran {step:.6g} {r.t_stop:.9g} {r.t_start:.9g} {10 * step:.6g}")
        lines.append(f"wrdata {prefix}.{k}.txt " + " ".join(vecs))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(folder: Path) -> None:
    src = spiceinit_file()
    if not src.is_file():
        raise SimError(f"no {src}")
    shutil.copy(src, folder / ".spiceinit")


def ngspice(folder: Path, name: str, text: str, timeout_s: float) -> tuple[str, float]:
    """Run one deck in its own folder, with its log beside it; any ngspice error fails."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout_s, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as err:
        raise SimError(f"{folder / name}: ngspice did not finish in {timeout_s:.0f} s") from err
    seconds = time.monotonic() - t0
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimError(f"{folder / name}: ngspice failed (exit {proc.returncode}): {bad[:3]}")
    return proc.stdout, seconds


def run(folder: Path, name: str, text: str, nruns: int, timeout_s: float) -> tuple[list[Wave], float]:
    """Run one deck of transients; every run must have written its data, which is dropped once read."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"{name}.*.txt"):
        old.unlink()
    _, seconds = ngspice(folder, name, text, timeout_s)
    waves = [read(folder / f"{name}.{k}.txt") for k in range(nruns)]
    for k in range(nruns):
        (folder / f"{name}.{k}.txt").unlink()
    return waves, seconds


def read(path: Path) -> Wave:
    if not path.is_file():
        raise SimError(f"{path}: ngspice wrote no data")
    with path.open() as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as err:
            raise SimError(f"{path}: unreadable data: {err}") from err
    if not names or names[0] != "time" or data.shape[1] != len(names) or len(data) < 3:
        raise SimError(f"{path}: unexpected data ({len(data)} rows, columns {names[:4]}...)")
    w = Wave(data[:, 0])
    for k, n in enumerate(names[1:], start=1):
        key = n[2:-1].upper() if n.startswith(("v(", "i(")) else n.upper()
        if n.startswith("i("):
            w.i[key[1:] if key.startswith("V") else key] = data[:, k]
        else:
            w.v[key] = data[:, k]
    return w


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float | None:
    """First time after `after` that v crosses level in the given direction (linear between points)."""
    s = v - level
    for k in range(1, len(t)):
        if t[k] < after:
            continue
        a, b = s[k - 1], s[k]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)) if b != a else float(t[k])
    return None


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise SimError(f"no points between {t0:g} and {t1:g} s")
    return float(np.trapezoid(y[m], t[m]))
