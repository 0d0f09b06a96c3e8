"""The key of a characterisation fragment: a hash of every input that the characterisation read."""
from __future__ import annotations

import hashlib
import importlib.metadata
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kuriv import ROOT
from kuriv.char import sim

KIT_PREFIX = "$PDK_ROOT"
_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(\s+\S+)?", re.I)
_OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.I)


def digest(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()[:16]


def file_hash(path: Path) -> str:
    try:
        return digest(path.read_bytes())
    except OSError as err:
        raise sim.SimError(f"cannot read {path}: {err.strerror}") from None


def plain(path: Path) -> Path:
    """An absolute path with . and .. taken out by their names, its links not followed: a kit laid out
    through a link is named as $PDK_ROOT names it."""
    return Path(os.path.normpath(os.path.abspath(path)))


def label(path: Path) -> str:
    """A path as the key names it: under the kit, from $PDK_ROOT; in the project, from its root."""
    path = plain(path)
    for base, prefix in ((plain(sim.kit_root().parent), KIT_PREFIX + "/"), (plain(ROOT), "")):
        if path.is_relative_to(base):
            return prefix + str(path.relative_to(base))
    return str(path)


def _expand(word: str) -> str:
    word = word.strip("'\"")
    env = dict(os.environ, PDK=sim.KIT, PDK_ROOT=str(sim.kit_root().parent))
    return re.sub(r"\$\{?(\w+)\}?", lambda m: env.get(m.group(1), m.group(0)), word)


def include_chain(path: Path) -> list[Path]:
    """The file and every file that it reaches by .include, .inc or .lib FILE SECTION, in any section,
    resolved from the including file's folder; a file named but missing fails."""
    seen: list[Path] = []
    todo = [plain(path)]
    while todo:
        f = todo.pop(0)
        if f in seen:
            continue
        if not f.is_file():
            raise sim.SimError(f"the model chain names {f}, which does not exist")
        seen.append(f)
        for line in f.read_text(errors="replace").splitlines():
            m = _INCLUDE.match(line)
            if not m:
                continue
            kind, word, section = m.group(1).lower(), m.group(2), m.group(3)
            if kind == "lib" and section is None:
                continue                                  # a section's start, not a file
            target = Path(_expand(word))
            todo.append(plain(target if target.is_absolute() else f.parent / target))
    return seen


def spiceinit_files(path: Path) -> list[Path]:
    """The .spiceinit and each .osdi that it loads."""
    if not path.is_file():
        raise sim.SimError(f"no {path}")
    out = [plain(path)]
    for line in path.read_text(errors="replace").splitlines():
        m = _OSDI.match(line)
        if m:
            f = Path(_expand(m.group(1)))
            if not f.is_file():
                raise sim.SimError(f"{path} loads {f}, which does not exist")
            out.append(plain(f))
    return out


# what reaches a fragment's numbers besides its netlist and description: the characteriser's modules
# that a cell's characterisation imports. Cell modules, the drawing, the template and the reader of
# the kit's Liberty reach it only through the extracted netlist and the description, which the key
# holds.
CHARACTERISER = ["kuriv/__init__.py", "kuriv/char/*.py"]
THROUGH_NETLIST = ["kuriv/cells/*.py", "kuriv/draw.py", "kuriv/template.py", "kuriv/liberty.py"]


def _matches(path: Path, patterns: list[str]) -> bool:
    rel = plain(path).relative_to(plain(ROOT))
    return any(rel.match(p) and len(rel.parts) == len(Path(p).parts) for p in patterns)


def kuriv_modules() -> list[Path]:
    """Files of the characteriser's modules imported in this process: a module that a cell's
    characterisation does not import, such as another kind of cell's, is not in its key."""
    out = set()
    for mod in list(sys.modules.values()):
        f = getattr(mod, "__file__", None)
        if f and plain(Path(f)).is_relative_to(plain(ROOT / "kuriv")) and _matches(Path(f), CHARACTERISER):
            out.add(plain(Path(f)))
    return sorted(out)


def unkeyed_imports() -> list[Path]:
    """kuriv modules imported in this process that the key neither holds nor reaches through the
    netlist and description."""
    out = []
    for mod in list(sys.modules.values()):
        f = getattr(mod, "__file__", None)
        if not f or not plain(Path(f)).is_relative_to(plain(ROOT / "kuriv")):
            continue
        if not _matches(Path(f), CHARACTERISER + THROUGH_NETLIST):
            out.append(plain(Path(f)))
    return sorted(out)


def packages() -> dict[str, str]:
    """Distributions and versions of the packages imported in this process, besides Python's own."""
    dists = importlib.metadata.packages_distributions()
    out = {}
    for name in list(sys.modules):
        top = name.split(".")[0]
        if top in sys.stdlib_module_names or top == "kuriv" or top.startswith("_") or top not in dists:
            continue
        for dist in dists[top]:
            out[dist] = importlib.metadata.version(dist)
    return dict(sorted(out.items()))


def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise sim.SimError("ngspice is not on PATH")
    proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                          stdin=subprocess.DEVNULL)
    lines = [ln.strip("* ").strip() for ln in proc.stdout.splitlines() if "ngspice-" in ln or "Compiled" in ln]
    if not lines:
        raise sim.SimError(f"ngspice -v printed no version: {proc.stdout[:200]!r}")
    return "; ".join(lines)


def inputs(description: dict, corners: list[sim.Corner], netlists: list[Path], files: list[Path] = ()) -> dict[str, str]:
    """Every input of one cell's characterisation at its corners, by the name that a stale key reports."""
    out = {}
    for n in netlists:
        if not n.is_file():
            raise sim.SimError(f"no netlist {n}: run make extract")
        out[f"netlist {n.stem}"] = file_hash(n)
    for f in files:
        out[f"file {label(f)}"] = file_hash(f)
    for f in include_chain(sim.models_file()):
        out[f"model {label(f)}"] = file_hash(f)
    for f in spiceinit_files(sim.spiceinit_file()):
        out[f"{'osdi' if f.suffix == '.osdi' else 'spiceinit'} {label(f)}"] = file_hash(f)
    for f in kuriv_modules():
        out[f"module {label(f)}"] = file_hash(f)
    out["ngspice"] = ngspice_version()
    out["python"] = sys.version.split()[0]
    for dist, version in packages().items():
        out[f"package {dist}"] = version
    out["corners"] = json.dumps([{"name": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp}
                                 for c in corners], sort_keys=True)
    out["description"] = json.dumps(description, sort_keys=True)
    return out


def make(inputs_: dict[str, str]) -> dict:
    return {"digest": digest(json.dumps(inputs_, sort_keys=True).encode()), "inputs": inputs_}


def changes(committed: dict, today: dict) -> list[str]:
    """The inputs whose hash or value differs between a fragment's key and today's, and those that
    only one of them names."""
    a, b = committed.get("inputs", {}), today["inputs"]
    out = []
    for name in sorted(set(a) | set(b)):
        if name not in a:
            out.append(f"{name} (new)")
        elif name not in b:
            out.append(f"{name} (no longer read)")
        elif a[name] != b[name]:
            out.append(name)
    if not out and committed.get("digest") != today["digest"]:
        out.append("digest")
    return out
