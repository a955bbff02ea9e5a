import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM_DIR = ROOT / "xschem"
CASES = ROOT / "tests" / "cases"
DRAW = XSCHEM_DIR / "draw.py"
LEAF_CELLS = ("pump_core", "match_ota", "idle_buffer", "bias_mirrors", "switch_drivers")
KIT_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "rsil", "cap_cmim")

spec = importlib.util.spec_from_file_location("draw", DRAW)
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)

SOURCE_CELLS = sorted(set(LEAF_CELLS) | {path.stem for path in (XSCHEM_DIR / "src").glob("*.cir")})
DRAWN = [(XSCHEM_DIR / "src" / f"{name}.cir", XSCHEM_DIR) for name in SOURCE_CELLS]
DRAWN.append((CASES / "schematic_sample.cir", CASES))

BAD_LISTS = {
    "schematic_bad_model.cir": (3, "unknown model 'sg13_lv_nmos'"),
    "schematic_bad_node.cir": (3, "missing node"),
    "schematic_bad_multiplier.cir": (3, "m=2, repeat the instance"),
    "schematic_bad_parameter.cir": (3, "missing parameter l"),
}


# INDEPENDENT READERS

def number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text, re.IGNORECASE)
    assert match, f"unreadable value {text}"
    return float(match.group(1)) * scales.get((match.group(2) or "").lower(), 1.0)


def read_statements(lines):
    statements = []
    for line in lines:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def read_circuit(lines):
    name, ports, devices, ends = None, None, {}, 0
    for statement in read_statements(lines):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert name is None, "more than one .subckt"
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            ends += 1
        else:
            assert keyword.startswith("x"), f"unexpected line: {statement}"
            positional = [word for word in words if "=" not in word]
            params = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            devices[words[0].upper()] = (positional[1:-1], positional[-1].lower(), params)
    assert name is not None and ends == 1, "no complete .subckt"
    return name, ports, devices


def netlist_of(schematic, build):
    output = draw.netlist(schematic, build)
    text = output.read_text()
    for word in (".end\n", ".include", ".lib", ".control", ".option"):
        assert word not in text.lower().replace(".ends", ""), f"{word.strip()} in {output}"
    return read_circuit(text.splitlines())


# DRAWN CELLS

@pytest.mark.parametrize("source, folder", DRAWN, ids=[source.stem for source, _ in DRAWN])
def test_committed_schematic_is_current(source, folder, tmp_path):
    assert source.exists(), f"{source.relative_to(ROOT)} is missing"
    draw.draw(source, tmp_path)
    for suffix in (".sch", ".sym"):
        committed = folder / f"{source.stem}{suffix}"
        assert committed.exists(), f"{committed.relative_to(ROOT)} is missing, draw it from {source.name}"
        fresh = (tmp_path / committed.name).read_text()
        assert committed.read_text() == fresh, (
            f"{committed.relative_to(ROOT)} is stale, run python3 xschem/draw.py "
            f"{source.relative_to(ROOT)} --out {folder.relative_to(ROOT)}")


@pytest.mark.parametrize("source, folder", DRAWN, ids=[source.stem for source, _ in DRAWN])
def test_netlist_matches_device_list(source, folder, tmp_path):
    assert source.exists(), f"{source.relative_to(ROOT)} is missing"
    schematic = folder / f"{source.stem}.sch"
    assert schematic.exists(), f"{schematic.relative_to(ROOT)} is missing"
    name, ports, expected = read_circuit(source.read_text().splitlines())
    net_name, net_ports, devices = netlist_of(schematic, tmp_path)

    assert net_name == name
    assert net_ports == ports
    assert sorted(devices) == sorted(expected)
    for device, (nodes, model, params) in expected.items():
        net_nodes, net_model, net_params = devices[device]
        assert net_nodes == nodes, device
        assert net_model == model and model in KIT_MODELS, device
        for key in ("w", "l", "ng", "b"):
            if key in params:
                assert math.isclose(number(net_params[key]), number(params[key]), rel_tol=1e-9), f"{device} {key}"
        if model.startswith("sg13_hv"):
            for key in draw.JUNCTIONS:
                assert number(net_params[key]) > 0, f"{device} has no {key}"
                if key in params:
                    assert math.isclose(number(net_params[key]), number(params[key]), rel_tol=1e-9)
    for device, (_, model, params) in devices.items():
        assert number(params.get("m", "1")) == 1, f"{device} has m={params['m']}"


@pytest.mark.parametrize("source, folder", DRAWN, ids=[source.stem for source, _ in DRAWN])
def test_symbol_loads(source, folder):
    symbol = folder / f"{source.stem}.sym"
    assert symbol.exists(), f"{symbol.relative_to(ROOT)} is missing"
    result = subprocess.run(["xschem", "-q", "-x", "-r", "--pipe", "--rcfile", XSCHEM_DIR / "xschemrc",
                             "--tcl", "set undo_type memory", symbol], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    assert "Sourcing" in result.stderr, "xschem printed nothing, so its complaints cannot be seen"
    assert not draw.COMPLAINTS.search(result.stdout + result.stderr), result.stderr


def test_leaf_cells_have_device_lists():
    missing = [name for name in LEAF_CELLS if not (XSCHEM_DIR / "src" / f"{name}.cir").exists()]
    assert not missing, f"no device list for {', '.join(missing)} in xschem/src"


# SAMPLE CELL LAYOUT

def test_sample_drawing(tmp_path):
    schematic = draw.draw(CASES / "schematic_sample.cir", tmp_path).read_text()
    texts = re.findall(r"^T \{(.*?)\} (\S+) (\S+)", schematic, re.MULTILINE | re.DOTALL)
    assert texts[0][0].startswith("Generated by xschem/draw.py from tests/cases/schematic_sample.cir")
    reasons = [text.replace("\n", " ") for text, _, _ in texts]
    assert "narrow fingers, clamped to the kit's minimum finger width, see the odd-ng formula for the other case" \
        in reasons

    titles = {text: float(y) for text, _, y in texts if text in ("REFERENCE", "FILTER", "DUMMIES")}
    assert list(titles) == ["REFERENCE", "FILTER", "DUMMIES"]
    places = {name: float(y) for y, name in
              re.findall(r"^C \{\S+\} \S+ (\S+) \S+ \S+ \{name=(\w+)", schematic, re.MULTILINE)}
    for device, section, following in (("MP1", "REFERENCE", "FILTER"), ("C1", "FILTER", "DUMMIES"),
                                       ("MD1", "DUMMIES", None)):
        assert titles[section] < places[device] < titles.get(following, math.inf), device

    ports = {label: symbol for symbol, label in
             re.findall(r"^C \{devices/(i?o?pin)\.sym\} .*lab=(\w+)\}", schematic, re.MULTILINE)}
    assert ports == {"VDD": "iopin", "VSS": "iopin", "IN": "ipin", "OUT": "opin", "VB": "iopin"}

    symbol = (tmp_path / "schematic_sample.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=", symbol, re.MULTILINE) == ["VDD", "VSS", "IN", "OUT", "VB"]


def test_every_pin_is_labelled(tmp_path):
    schematic = draw.draw(CASES / "schematic_sample.cir", tmp_path).read_text()
    labels = {(float(x), float(y)) for x, y in re.findall(r"^C \{devices/lab_pin\.sym\} (\S+) (\S+)", schematic, re.M)}
    pins = {"hv_nmos.sym": [(20, -30), (-20, 0), (20, 30), (20, 0)],
            "hv_pmos.sym": [(20, -30), (-20, 0), (20, 30), (20, 0)],
            "sg13g2_pr/cap_cmim.sym": [(0, -30), (0, 30)]}
    count = 0
    for symbol, x, y in re.findall(r"^C \{(\S+)\} (\S+) (\S+) 0 0", schematic, re.MULTILINE):
        if symbol.endswith("pin.sym"):
            continue
        for dx, dy in pins.get(symbol, [(0, -30), (0, 30)]):
            assert (float(x) + dx, float(y) + dy) in labels, f"{symbol} at {x} {y}"
            count += 1
    assert count == 4 * 4 + 2 * 4


def test_sample_placed_in_a_parent(tmp_path):
    for suffix in (".sch", ".sym"):
        shutil.copy(CASES / f"schematic_sample{suffix}", tmp_path)
    lines = [draw.VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {schematic_sample.sym} 0 0 0 0 {name=x1}"]
    for index, (symbol, x, y, net) in enumerate((("iopin", -80, -30, "A"), ("iopin", -80, -10, "B"),
                                                 ("ipin", -80, 10, "C"), ("iopin", -80, 30, "E"),
                                                 ("opin", 80, -30, "D"))):
        lines.append(f"C {{devices/{symbol}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")
    (tmp_path / "parent.sch").write_text("\n".join(lines) + "\n")

    text = draw.run_xschem(tmp_path / "parent.sch", tmp_path / "build").read_text()
    assert re.search(r"^x1 A B C D E schematic_sample$", text, re.MULTILINE)
    assert re.search(r"^\.subckt schematic_sample VDD VSS IN OUT VB$", text, re.MULTILINE)


def test_netlist_with_empty_home(tmp_path):
    environment = dict(os.environ, HOME=str(tmp_path / "home"))
    result = subprocess.run([sys.executable, DRAW, CASES / "schematic_sample.cir", "--out", tmp_path / "drawn",
                             "--netlist", tmp_path / "build"], env=environment, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "home" / ".xschem").is_dir()
    assert "XMP1 OUT IN VDD VDD sg13_hv_pmos" in (tmp_path / "build" / "schematic_sample.spice").read_text()


def test_missing_symbol_fails_netlist(tmp_path):
    for suffix in (".sch", ".sym"):
        shutil.copy(CASES / f"schematic_sample{suffix}", tmp_path)
    schematic = tmp_path / "schematic_sample.sch"
    schematic.write_text(schematic.read_text().replace("{hv_pmos.sym}", "{hv_pmos_gone.sym}"))
    with pytest.raises(draw.NetlistError, match="hv_pmos_gone"):
        draw.netlist(schematic, tmp_path / "build")
    assert not (tmp_path / "build" / "schematic_sample.spice").exists()


def test_xschem_is_installed():
    assert shutil.which("xschem"), "xschem is not on PATH"


# BAD DEVICE LISTS

def test_every_bad_list_is_checked():
    assert sorted(path.name for path in CASES.glob("schematic_bad_*.cir")) == sorted(BAD_LISTS)


@pytest.mark.parametrize("name", sorted(BAD_LISTS))
def test_bad_list_is_refused(name, tmp_path):
    line, message = BAD_LISTS[name]
    result = subprocess.run([sys.executable, DRAW, CASES / name, "--out", tmp_path],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert f"{name}:{line}: " in result.stderr and message in result.stderr, result.stderr
    assert not list(tmp_path.iterdir())


def test_reader_errors(tmp_path):
    cases = {
        "two_ports": (".subckt two_ports A A\nXR1 A B A rhigh w=1u l=2u b=0\n.ends\n", "port A is listed twice"),
        "renamed": (".subckt other A\nXR1 A B A rhigh w=1u l=2u b=0\n.ends\n", "must be in a file named other"),
        "no_end": (".subckt no_end A\nXR1 A B A rhigh w=1u l=2u b=0\n", ".ends is missing"),
        "half_junctions": (".subckt half_junctions A\nXM1 A A A A sg13_hv_nmos w=1u l=1u ng=1 as=1p\n.ends\n",
                           "all of as, ad, ps and pd"),
        "case_nets": (".subckt case_nets A\nXR1 A a A rhigh w=1u l=2u b=0\n.ends\n", "differ only in case"),
        "odd_ng": (".subckt odd_ng A\nXM1 A A A A sg13_hv_nmos w=1u l=1u ng=1.5\n.ends\n", "positive whole"),
        "lost_port": (".subckt lost_port A B\nXR1 A A A rhigh w=1u l=2u b=0\n.ends\n", "port B is not connected"),
        "bare_value": (".subckt bare_value A\nXR1 A A A rhigh w=1um l=2u b=0\n.ends\n", "'1um' is not a number"),
        "plain_m": (".subckt plain_m A\nM1 A A A A sg13_hv_nmos w=1u l=1u ng=1\n.ends\n", "starting with X"),
    }
    for name, (text, message) in cases.items():
        path = tmp_path / f"{name}.cir"
        path.write_text(text)
        with pytest.raises(draw.DeviceListError, match=re.escape(message)):
            draw.read_device_list(path)


# JUNCTION VALUES

def test_junction_values_by_hand():
    assert draw.junctions(6e-6, 2) == {"as": "2.04p", "ad": "1.14p", "ps": "13.36u", "pd": "6.76u"}
    assert draw.junctions(6e-6, 3) == {"as": "1.44p", "ad": "1.44p", "ps": "9.44u", "pd": "9.44u"}
    assert draw.junctions(0.3e-6, 4) == {"as": "0.159p", "ad": "0.114p", "ps": "3.02u", "pd": "2.12u"}


def test_junction_values_match_kit(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    cases = [("nmos", 6e-6, 2), ("nmos", 6e-6, 3), ("pmos", 0.3e-6, 4), ("pmos", 2e-6, 1), ("pmos", 12e-6, 6)]
    deck = ["* junction values against the kit's own", f".lib {models}/models/cornerMOShv.lib mos_tt",
            "V1 d 0 1", "V2 g 0 1"]
    probes = []
    for index, (kind, width, fingers) in enumerate(cases):
        values = draw.junctions(width, fingers)
        given = " ".join(f"{key}={value}" for key, value in values.items())
        deck.append(f"XA{index} d g 0 0 sg13_hv_{kind} w={width} l=1u ng={fingers} m=1 {given}")
        deck.append(f"XK{index} d g 0 0 sg13_hv_{kind} w={width} l=1u ng={fingers} m=1")
        probes += [(f"xa{index}", f"xk{index}", kind, key) for key in draw.JUNCTIONS]
    deck += [".control", "set num_threads=1", "op"]
    for ours, kit, kind, key in probes:
        deck += [f"print @n.{ours}.nsg13_hv_{kind}[{key}]", f"print @n.{kit}.nsg13_hv_{kind}[{key}]"]
    deck += [".endc", ".end"]
    (tmp_path / "junctions.cir").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(f"osdi {models}/osdi/psp103.osdi\n")

    result = subprocess.run([ngspice, "-b", "junctions.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    printed = dict(re.findall(r"^(@n\.\S+) = (\S+)", result.stdout, re.MULTILINE))
    assert len(printed) == 2 * len(probes), result.stdout + result.stderr
    for ours, kit, kind, key in probes:
        mine = float(printed[f"@n.{ours}.nsg13_hv_{kind}[{key}]"])
        theirs = float(printed[f"@n.{kit}.nsg13_hv_{kind}[{key}]"])
        assert mine > 0 and math.isclose(mine, theirs, rel_tol=1e-6), f"{ours} {key}: {mine} vs kit {theirs}"
