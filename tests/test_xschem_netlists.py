import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
TOP_LEVEL = ROOT / "spice" / "brimatch.spice"
COMPLAINTS = re.compile(r"error|not found|missing|can't|cannot|unmatched|shorted", re.IGNORECASE)

# The top level instantiates each leaf by position, in this order.
PORTS = {
    "pump_core": "VDD VSS PGATE VBN OUT IDLE REP SU_B SI_B SD SI",
    "match_ota": "VDD VSS INP CC OUT PGATE NBIAS PBIAS STB STB_B",
    "idle_buffer": "VDD VSS INP FB IDLE NBIAS PBIAS UP DN",
    "bias_mirrors": "VDD VSS IREF VBN PBIAS STB STB_B",
    "switch_drivers": "UP DN SU_B SI_B SD SI IDLE PBIAS IREF VDD VSS",
}


def netlist(schematic, out, home):
    # xschem exits 0 on a missing symbol, so its messages are searched too.
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--pipe", "--rcfile", str(schematic.parent / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(out), str(schematic)]
    result = subprocess.run(command, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    messages = (result.stdout + result.stderr).splitlines()
    problems = [line for line in messages if COMPLAINTS.search(line)]
    if result.returncode != 0:
        problems.append(f"xschem exited with {result.returncode}")
    path = out / f"{schematic.stem}.spice"
    if not path.is_file():
        problems.append(f"no {path.name} written")
    return path, problems


def read_subckt(path, cell):
    ports, devices, ended = None, [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert ports is None and words[1] == cell, line
            ports = words[2:]
        elif words[0].lower() == ".ends":
            ended = True
        else:
            assert ports is not None and not ended and words[0].startswith("X"), f"unexpected line: {line}"
            devices.append(words[0])
    assert ports is not None and ended, f"no complete .subckt {cell} in {path}"
    return ports, devices


def copy_of_cells(folder):
    folder.mkdir()
    for path in XSCHEM.iterdir():
        if path.suffix in (".sch", ".sym") or path.name == "xschemrc":
            shutil.copy(path, folder)
    return folder


# LEAF CELLS

def test_xschem_is_installed():
    assert shutil.which("xschem"), "xschem is not on PATH"


def test_every_leaf_cell_is_checked():
    cells = re.search(r"^CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert cells, "no CELLS list in the Makefile"
    assert sorted(cells.group(1).split()) == sorted(PORTS)
    assert sorted(path.stem for path in XSCHEM.glob("*.sch")) == sorted(PORTS)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_netlists_in_port_order(cell, tmp_path):
    schematic = XSCHEM / f"{cell}.sch"
    assert schematic.is_file(), f"{schematic.relative_to(ROOT)} is missing"
    path, problems = netlist(schematic, tmp_path / "build", tmp_path / "home")
    assert not problems, "\n".join(problems)
    ports, devices = read_subckt(path, cell)
    assert ports == PORTS[cell].split()
    assert devices and len(set(devices)) == len(devices)


def test_top_level_uses_this_port_order():
    seen = set()
    for line in TOP_LEVEL.read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) < 2 or not words[0].lower().startswith("x") or words[-1] not in PORTS:
            continue
        cell, nets = words[-1], words[1:-1]
        ports = PORTS[cell].split()
        seen.add(cell)
        assert len(nets) == len(ports), line
        for net, port in zip(nets, ports):
            assert net == port or net not in ports, f"{net} at the position of {port}: {line}"
    assert seen == set(PORTS), f"not instantiated in {TOP_LEVEL.name}: {sorted(set(PORTS) - seen)}"


# BROKEN COPIES

def test_missing_symbol_fails(tmp_path):
    folder = copy_of_cells(tmp_path / "xschem")
    schematic = folder / "bias_mirrors.sch"
    text = schematic.read_text()
    assert "sg13g2_pr/sg13_hv_pmos.sym" in text
    schematic.write_text(text.replace("sg13g2_pr/sg13_hv_pmos.sym", "sg13g2_pr/sg13_hv_pmos_gone.sym", 1))
    _, problems = netlist(schematic, tmp_path / "build", tmp_path / "home")
    assert any("sg13_hv_pmos_gone" in problem for problem in problems), problems


def test_port_renamed_in_schematic_fails(tmp_path):
    folder = copy_of_cells(tmp_path / "xschem")
    schematic = folder / "switch_drivers.sch"
    text = schematic.read_text()
    assert "lab=SU_B}" in text
    schematic.write_text(text.replace("lab=SU_B}", "lab=SUB}"))
    _, problems = netlist(schematic, tmp_path / "build", tmp_path / "home")
    assert problems


def test_swapped_symbol_pins_change_port_order(tmp_path):
    folder = copy_of_cells(tmp_path / "xschem")
    symbol = folder / "bias_mirrors.sym"
    lines = symbol.read_text().splitlines()
    pins = [index for index, line in enumerate(lines) if re.search(r"\{name=(VBN|PBIAS) ", line)]
    assert len(pins) == 2
    lines[pins[0]], lines[pins[1]] = lines[pins[1]], lines[pins[0]]
    symbol.write_text("\n".join(lines) + "\n")
    path, problems = netlist(folder / "bias_mirrors.sch", tmp_path / "build", tmp_path / "home")
    assert not problems, "\n".join(problems)
    ports, _ = read_subckt(path, "bias_mirrors")
    assert ports != PORTS["bias_mirrors"].split()
    assert sorted(ports) == sorted(PORTS["bias_mirrors"].split())
