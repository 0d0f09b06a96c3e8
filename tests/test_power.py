"""What a power tool adds up from the Liberty against the supply of the same events: OpenSTA's
report_power on one instance of each cell, one input toggling, against an ngspice deck of the extracted
cell whose supply energy ngspice's own meas reads, at typ."""
import os
import re
import shutil
import subprocess

import pytest

from kuriv import ROOT, cells
from kuriv.char import library, sim

TYP = library.CORNERS["typ"]
LIBERTY = ROOT / "lib" / "kuriv_typ_1p20V_27C.lib"
SLEW_NS = 0.0186            # the tables' first slew index, 20 to 80 %
LOAD_FF = 1.0
EVERY_NS = 20               # the toggling input moves every 20 ns: 0.05 transitions a ns
EDGES = 4
TOLERANCE = 0.10

# cell, toggling input, the others held (every P high in the CLA cells)
CASES = {
    "kuriv_pgn_1": ("A", {"B": 1}),
    "kuriv_cla1_4": ("C0", {f"{s}{k}": v for k in range(1, 5) for s, v in (("P", 1), ("G", 0), ("NB", 1))}),
    "kuriv_cla2f_4": ("C0", {f"{s}{k}": v for k in range(1, 5) for s, v in (("P", 1), ("GB", 1), ("N", 0))}),
}


def sta_power_w(tmp_path, cell: str) -> float:
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    mod = cells.get(cell)
    toggling, held = CASES[cell]
    outs = list(mod.FUNCTIONS)
    ports = mod.INPUTS + outs
    (tmp_path / "top.v").write_text(
        f"module top ({', '.join(ports)});\n  input {', '.join(mod.INPUTS)};\n  output {', '.join(outs)};\n"
        f"  {cell} u0 ({', '.join(f'.{p}({p})' for p in ports)});\nendmodule\n")
    lines = [f"read_liberty {LIBERTY}", "read_verilog top.v", "link_design top",
             f"set_input_transition {SLEW_NS} [all_inputs]", f"set_load {LOAD_FF / 1000} [all_outputs]",
             f"set_power_activity -input_ports {toggling} -density {1 / EVERY_NS} -duty 0.5"]
    lines += [f"set_power_activity -input_ports {p} -density 0 -duty {v}" for p, v in held.items()]
    lines += ["report_power -digits 6"]
    (tmp_path / "power.tcl").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["sta", "-no_init", "-exit", "power.tcl"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out.stdout, re.M)
    assert out.returncode == 0 and m, out.stdout[-2000:] + out.stderr[-2000:]
    return float(m.group(4))


def spice_power_w(tmp_path, cell: str) -> float:
    mod = cells.get(cell)
    toggling, held = CASES[cell]
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), "run make extract first"
    vdd, ramp_ns = TYP.vdd, SLEW_NS / 0.6
    lines = sim.frame(f"{cell}: {toggling} toggling", netlist, cell, mod.PORTS, TYP)
    for p in mod.INPUTS:
        if p == toggling:
            pts = ["0 0"]
            for k in range(1, EDGES + 1):
                a, b = (0, vdd) if k % 2 else (vdd, 0)
                t = k * EVERY_NS
                pts += [f"{t}n {a}", f"{t + ramp_ns:.4f}n {b}"]
            lines.append(f"v{p.lower()} {p.lower()} 0 pwl({' '.join(pts)})")
        else:
            lines.append(f"v{p.lower()} {p.lower()} 0 {vdd * held[p]}")
    lines += [f"c{o.lower()} {o.lower()} 0 {LOAD_FF}f" for o in mod.FUNCTIONS]
    start, stop = EVERY_NS, (EDGES + 1) * EVERY_NS
    lines += [".control", "set num_threads=1", f"tran 1p {stop}n 0 10p",
              f"meas tran q integ i(vvdd) from={start}n to={stop}n", 'echo "k_q = $&q"', ".endc", ".end"]
    (tmp_path / "power.sp").write_text("\n".join(lines) + "\n")
    sim.spiceinit(tmp_path)
    out = subprocess.run(["ngspice", "-b", "power.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": sim.KIT, "OMP_NUM_THREADS": "1"}, timeout=600)
    m = re.search(r"^k_q = (\S+)", out.stdout, re.M)
    assert out.returncode == 0 and m, out.stdout[-2000:] + out.stderr[-2000:]
    return -vdd * float(m.group(1)) / ((stop - start) * 1e-9)


def liberty_power_w(cell: str) -> float:
    """By hand from the Liberty: for each output that toggles, the rise and fall energies of the one
    internal_power group from the toggling pin whose when holds in the held state, plus C VDD^2 of the
    load, once a toggle pair, and the leakage of the state."""
    from liberty.parser import parse_liberty
    from kuriv.char import logic
    mod = cells.get(cell)
    toggling, held = CASES[cell]
    lib = parse_liberty(LIBERTY.read_text())
    (group,) = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell]
    energy_pj = 0.0
    for pin in group.get_groups("pin"):
        out = str(pin.args[0]).strip('"')
        if out not in mod.FUNCTIONS:
            continue
        f = logic.parse(mod.FUNCTIONS[out])
        if logic.evaluate(f, held | {toggling: 0}) == logic.evaluate(f, held | {toggling: 1}):
            continue                # an output that does not toggle draws no internal power
        found = []
        for ip in pin.get_groups("internal_power"):
            when = str(ip["when"]).strip('"') if "when" in ip else None
            if str(ip["related_pin"]).strip('"') != toggling:
                continue
            if when is None or logic.evaluate(logic.parse(when), held | {toggling: 0}):
                found.append(sum(float(ip.get_groups(k)[0].get_array("values")[0][0]) for k in ("rise_power", "fall_power")
                                 if ip.get_groups(k)))
        assert len(found) <= 1, f"{cell}: two internal_power groups of one pin hold in one state"
        energy_pj += sum(found) + LOAD_FF * 1e-3 * TYP.vdd ** 2 if found else 0.0
    leak_pw = [float(str(lk["value"])) for lk in group.get_groups("leakage_power")
               if "when" in lk and logic.evaluate(logic.parse(str(lk["when"]).strip('"')), held | {toggling: 0})]
    return energy_pj * 1e-12 / (2 * EVERY_NS * 1e-9) + (leak_pw[0] * 1e-12 if leak_pw else 0.0)


@pytest.mark.parametrize("cell", list(CASES))
def test_the_liberty_groups_add_up_the_supply_energy(tmp_path, cell):
    by_hand = liberty_power_w(cell)
    spice = spice_power_w(tmp_path, cell)
    assert by_hand == pytest.approx(spice, rel=TOLERANCE), f"Liberty {by_hand:.4g} W, ngspice {spice:.4g} W"


MISS = pytest.mark.xfail(strict=True, reason="listed miss: OpenSTA 3.1.0 reads 4.535 uW for kuriv_cla2f_4, "
                         "13 % over ngspice, where the Liberty groups whose when holds add to 4.0 uW "
                         "(test_the_liberty_groups_add_up_the_supply_energy); the cause is not found")


@pytest.mark.parametrize("cell", [c if c != "kuriv_cla2f_4" else pytest.param(c, marks=MISS) for c in CASES])
def test_a_power_tool_adds_up_the_supply_energy(tmp_path, cell):
    tool = sta_power_w(tmp_path, cell)
    spice = spice_power_w(tmp_path, cell)
    assert tool == pytest.approx(spice, rel=TOLERANCE), f"report_power {tool:.4g} W, ngspice {spice:.4g} W"
