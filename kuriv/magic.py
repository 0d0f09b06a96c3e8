"""Run Magic in batch on a cell's generated Tcl: DRC count, GDS and LEF."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from kuriv import ROOT


class MagicError(RuntimeError):
    pass


def magicrc() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise MagicError(f"no Magic technology for ihp-sg13g2 at {rc}")
    return rc


# Magic goes on after these; any of them in the log fails the cell
BAD_LINE = re.compile(r"error|unrecognized|invalid|cannot|couldn't|not found|wrong # args|warning", re.I)

DRIVER = """\
source {cell_tcl}
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set n [drc list count total]
puts "KURIV_DRC_COUNT $n"
if {{$n > 0}} {{ puts "KURIV_DRC_WHY [drc listall why]" }}
gds write {gds}
lef write {lef}
puts "KURIV_DONE"
quit -noprompt
"""


def run(cell: str, tcl_text: str, out_root: Path = ROOT / "build", timeout_s: int = 300) -> dict:
    """Write build/tcl/<cell>/<cell>.tcl, run Magic in build/magic/<cell>/, leave build/gds and build/lef.
    Raises MagicError on a Magic error, a DRC error or a missing output."""
    tcl = out_root / "tcl" / cell / f"{cell}.tcl"
    work = out_root / "magic" / cell
    gds = out_root / "gds" / f"{cell}.gds"
    lef = out_root / "lef" / f"{cell}.lef"
    for d in (tcl.parent, gds.parent, lef.parent):
        d.mkdir(parents=True, exist_ok=True)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    tcl.write_text(tcl_text)
    for f in (gds, lef):
        f.unlink(missing_ok=True)
    driver = work / "run.tcl"
    driver.write_text(DRIVER.format(cell_tcl=tcl.resolve(), gds=(work / f"{cell}.gds"),
                                    lef=(work / f"{cell}.lef")))
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    try:
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(driver)],
                              cwd=work, capture_output=True, text=True, timeout=timeout_s,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as err:
        raise MagicError(f"{cell}: magic did not finish in {timeout_s} s") from err
    log = proc.stdout + proc.stderr
    (work / "magic.out").write_text(log)
    m = re.search(r"KURIV_DRC_COUNT (\d+)", log)
    if proc.returncode != 0 or "KURIV_DONE" not in log or m is None:
        raise MagicError(f"{cell}: magic failed (exit {proc.returncode}); see {work / 'magic.out'}")
    count = int(m.group(1))
    if count:
        why = re.search(r"KURIV_DRC_WHY (.*)", log)
        raise MagicError(f"{cell}: {count} Magic DRC errors: {why.group(1)[:2000] if why else '?'}")
    errors = [ln for ln in log.splitlines()
              if BAD_LINE.search(ln) and "RLIMIT_NOFILE" not in ln and not ln.startswith("KURIV_")]
    if errors:
        raise MagicError(f"{cell}: magic reported errors: {errors[:5]}")
    for f in (work / f"{cell}.gds", work / f"{cell}.lef"):
        if not f.is_file() or f.stat().st_size == 0:
            raise MagicError(f"{cell}: magic wrote no {f.name}")
    shutil.copy(work / f"{cell}.gds", gds)
    shutil.copy(work / f"{cell}.lef", lef)
    return {"cell": cell, "tcl": tcl, "gds": gds, "lef": lef, "drc_count": count}
