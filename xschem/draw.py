#!/usr/bin/env python3
import argparse
import ast
import operator
import os
import re
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2}"

# Junction geometry of the kit's hv MOS subcircuits
Z1 = 0.34e-6
Z2 = 0.38e-6
WMIN = 0.15e-6


@dataclass(frozen=True)
class Kind:
    nodes: tuple
    required: tuple
    optional: tuple
    symbol: str


MOS_KIND = dict(nodes=("d", "g", "s", "b"), required=("w", "l", "ng"), optional=("m", "as", "ad", "ps", "pd"))
RESISTOR_KIND = dict(nodes=("1", "2", "bn"), required=("w", "l", "b"), optional=("m",))

MODELS = {
    "sg13_hv_nmos": Kind(**MOS_KIND, symbol="hv_nmos.sym"),
    "sg13_hv_pmos": Kind(**MOS_KIND, symbol="hv_pmos.sym"),
    "rhigh": Kind(**RESISTOR_KIND, symbol="sg13g2_pr/rhigh.sym"),
    "rppd": Kind(**RESISTOR_KIND, symbol="sg13g2_pr/rppd.sym"),
    "rsil": Kind(**RESISTOR_KIND, symbol="sg13g2_pr/rsil.sym"),
    "cap_cmim": Kind(nodes=("plus", "minus"), required=("w", "l"), optional=("m",), symbol="sg13g2_pr/cap_cmim.sym"),
}
JUNCTIONS = ("as", "ad", "ps", "pd")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
NET = re.compile(r"[A-Za-z0-9_]+")
INSTANCE = re.compile(r"X[A-Za-z0-9_]+", re.IGNORECASE)
COMPLAINTS = re.compile(r"not found|error|missing|malformed|skip record|can't|cannot", re.IGNORECASE)

# LAYOUT
PORT_X = 120
PORT_PITCH = 40
DEVICE_X = 480
SLOT_WIDTH = 480
SLOT_HEIGHT = 160
SLOTS_PER_ROW = 4
SECTION_GAP = 80
REASON_OFFSET = 100
REASON_WIDTH = 40


class DeviceListError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict
    reason: str
    section: str
    line: int


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    sections: list = field(default_factory=list)
    source: Path = None
    line: int = 0


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def is_section_label(line):
    if not line.startswith("* "):
        return False
    title = line[2:].strip()
    return bool(title) and title[0].isupper() and title == title.upper()


# DEVICE LIST READER

def statements(path):
    # Comments are held back until the statement above them is complete,
    # because a + line may follow a comment and still continue that statement.
    current = None
    comments = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        if raw.lstrip().startswith("*"):
            comments.append({"line": number, "text": raw.strip(), "reason": ""})
            continue
        text, _, reason = raw.partition(";")
        text = text.strip()
        reason = reason.strip()
        if not text and not reason:
            continue
        if text.startswith("+"):
            if current is None:
                raise DeviceListError(f"{path}:{number}: continuation line without a statement before it")
            current["text"] += " " + text[1:].strip()
            current["reason"] = " ".join(part for part in (current["reason"], reason) if part)
            continue
        if not text:
            raise DeviceListError(f"{path}:{number}: a reason needs a device on the same or the line above")
        if current is not None:
            yield current
        yield from comments
        comments = []
        current = {"line": number, "text": text, "reason": reason}
    if current is not None:
        yield current
    yield from comments


def read_device_list(path):
    path = Path(path)
    errors = []
    cell = None
    ended = False
    section = ""
    names = {}

    def error(line, message):
        errors.append(f"{path}:{line}: {message}")

    for statement in statements(path):
        line = statement["line"]
        text = statement["text"]
        if text.startswith("*"):
            if is_section_label(text):
                section = text[2:].strip()
                if cell is not None and section not in cell.sections:
                    cell.sections.append(section)
            continue
        tokens = text.split()
        keyword = tokens[0].lower()
        if ended:
            error(line, "statement after .ends")
        elif keyword == ".subckt":
            if cell is not None:
                error(line, "more than one .subckt in the file")
                continue
            ports = tokens[2:]
            cell = Cell(name=tokens[1] if len(tokens) > 1 else "", ports=ports, source=path, line=line)
            if section:
                cell.sections.append(section)
            if not cell.name:
                error(line, ".subckt without a name")
            elif cell.name != path.stem:
                error(line, f"subcircuit {cell.name} must be in a file named {cell.name}.cir")
            for port in ports:
                if "=" in port:
                    error(line, f"subcircuit parameters are not supported ({port})")
                elif not NET.fullmatch(port):
                    error(line, f"port name '{port}' may hold only letters, digits and underscores")
            seen = set()
            for port in ports:
                if port.upper() in seen:
                    error(line, f"port {port} is listed twice")
                seen.add(port.upper())
        elif keyword == ".ends":
            if cell is None:
                error(line, ".ends without .subckt")
            elif len(tokens) > 1 and tokens[1] != cell.name:
                error(line, f".ends {tokens[1]} does not match .subckt {cell.name}")
            ended = True
        elif keyword.startswith("."):
            error(line, f"{tokens[0]} is not allowed in a device list")
        elif cell is None:
            error(line, "device before .subckt")
        else:
            device = read_device(tokens, statement["reason"], section, line, error)
            if device is None:
                continue
            if device.name.upper() in names:
                error(line, f"{device.name} is already used on line {names[device.name.upper()]}")
                continue
            names[device.name.upper()] = line
            cell.devices.append(device)

    if cell is None:
        errors.append(f"{path}: no .subckt found")
    elif not ended:
        errors.append(f"{path}: .ends is missing")
    if cell is not None and not errors:
        check_nets(cell, error)
    if errors:
        raise DeviceListError("\n".join(errors))
    return cell


def read_device(tokens, reason, section, line, error):
    name = tokens[0]
    if not INSTANCE.fullmatch(name):
        error(line, f"{name}: devices are kit subcircuits and need a name starting with X")
        return None
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" not in token:
            if params:
                error(line, f"{name}: node or model '{token}' after the parameters")
                return None
            positional.append(token)
            continue
        key, _, value = token.partition("=")
        key = key.lower()
        if key in params:
            error(line, f"{name}: parameter {key} given twice")
            return None
        params[key] = value
    if not positional:
        error(line, f"{name}: no nodes and no model")
        return None

    model = positional[-1].lower()
    nodes = positional[:-1]
    kind = MODELS.get(model)
    if kind is None:
        error(line, f"{name}: unknown model '{positional[-1]}', allowed are {', '.join(MODELS)}")
        return None
    if len(nodes) != len(kind.nodes):
        problem = "missing node" if len(nodes) < len(kind.nodes) else "too many nodes"
        error(line, f"{name}: {problem}, {model} takes {len(kind.nodes)} nodes "
                    f"({' '.join(kind.nodes)}) and {len(nodes)} are given")
        return None
    for node in nodes:
        if not NET.fullmatch(node):
            error(line, f"{name}: net name '{node}' may hold only letters, digits and underscores")
            return None

    missing = [key for key in kind.required if key not in params]
    unknown = [key for key in params if key not in kind.required + kind.optional]
    if missing:
        error(line, f"{name}: missing parameter {', '.join(missing)}")
    if unknown:
        error(line, f"{name}: unknown parameter {', '.join(unknown)} for {model}")
    if missing or unknown:
        return None

    values = {}
    for key, text in params.items():
        try:
            values[key] = parse_value(text)
        except ValueError as exc:
            error(line, f"{name}: {key}={text}, {exc}")
            return None
    if "m" in values and values["m"] != 1:
        error(line, f"{name}: m={params['m']}, repeat the instance instead of using m")
        return None
    for key in ("w", "l"):
        if values[key] <= 0:
            error(line, f"{name}: {key} must be positive")
            return None
    if "ng" in values and (values["ng"] < 1 or values["ng"] != int(values["ng"])):
        error(line, f"{name}: ng={params['ng']} must be a positive whole number")
        return None
    if "b" in values and (values["b"] < 0 or values["b"] != int(values["b"])):
        error(line, f"{name}: b={params['b']} must be a whole number of zero or more")
        return None
    given = [key for key in JUNCTIONS if key in params]
    if given and len(given) != len(JUNCTIONS):
        error(line, f"{name}: give all of as, ad, ps and pd or none of them")
        return None
    if any(values[key] <= 0 for key in given):
        error(line, f"{name}: as, ad, ps and pd must be positive")
        return None

    params.pop("m", None)
    if kind.symbol.startswith("hv_") and not given:
        params.update(junctions(values["w"], int(values["ng"])))
    return Device(name=name, model=model, nodes=nodes, params=params, reason=reason, section=section, line=line)


def check_nets(cell, error):
    spelling = {port.upper(): port for port in cell.ports}
    for device in cell.devices:
        for net in device.nodes:
            other = spelling.setdefault(net.upper(), net)
            if other != net:
                error(device.line, f"{device.name}: nets {other} and {net} differ only in case, "
                                   f"SPICE reads them as one")
    used = {node for device in cell.devices for node in device.nodes}
    for port in cell.ports:
        if port not in used:
            error(cell.line, f"port {port} is not connected to any device")


def junctions(width, fingers):
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        values = {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    else:
        values = {
            "as": finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2),
            "ad": finger * Z2 / 2 * fingers,
            "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2),
            "pd": (finger + Z2) * fingers,
        }
    return {key: f"{value / 1e-12:.6g}p" if key.startswith("a") else f"{value / 1e-6:.6g}u"
            for key, value in values.items()}


# KIT RESISTANCE FORMULA

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(node):
    if isinstance(node, ast.Expression):
        return evaluate(node.body)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -evaluate(node.operand)
    raise DeviceListError(f"unexpected term in the kit's resistance formula: {ast.dump(node)}")


def kit_symbol_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeviceListError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem"


def nominal_resistance(device):
    # xschem 3.4.7 cannot evaluate the expr_eng() value of the kit's resistor
    # symbols, so the kit's own formula is evaluated here and written as value.
    symbol = kit_symbol_folder() / MODELS[device.model].symbol
    match = re.search(r'value=\\+"expr_eng\((.*)\)\\+"', symbol.read_text())
    if not match:
        raise DeviceListError(f"no resistance formula found in {symbol}")
    expression = match.group(1).strip()
    for key in ("w", "l", "b"):
        expression = expression.replace(f"@{key}", repr(parse_value(device.params[key])))
    expression = expression.replace("@m", "1")
    ohms = evaluate(ast.parse(expression, mode="eval"))
    for scale, suffix in ((1e6, "M"), (1e3, "k"), (1, "")):
        if ohms >= scale:
            return f"{ohms / scale:.4g}{suffix}"
    return f"{ohms:.4g}"


# SCHEMATIC WRITER

def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def port_symbol(cell, port):
    # A port that reaches only MOS gates is an input and one that reaches only
    # MOS drains is an output. Everything else is drawn as inout.
    roles = set()
    for device in cell.devices:
        for role, node in zip(MODELS[device.model].nodes, device.nodes):
            if node == port:
                roles.add(role if device.model.startswith("sg13_hv") else "passive")
    if roles == {"g"}:
        return "ipin"
    if roles == {"d"}:
        return "opin"
    return "iopin"


def source_label(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, text, x, y, size, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{escape(text)}}} {x} {y} 0 0 {size} {size} {{{props}}}")

    def instance(self, symbol, x, y, props, flip=0):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{props}}}")

    def label(self, net, x, y, right):
        self.labels += 1
        props = f"name=l{self.labels} sig_type=std_logic lab={net}"
        self.instance("devices/lab_pin.sym", x, y, props, flip=1 if right else 0)


def draw_device(sheet, device, x, y):
    kind = MODELS[device.model]
    short_name = device.name[1:]
    if kind.symbol.startswith("hv_"):
        params = " ".join(f"{key}={device.params[key]}" for key in ("w", "l", "ng") + JUNCTIONS)
        sheet.instance(kind.symbol, x, y, f"name={short_name} model={device.model} spiceprefix=X {params}")
        drain, gate, source, bulk = device.nodes
        sheet.label(gate, x - 20, y, right=False)
        sheet.label(drain if device.model.endswith("nmos") else source, x + 20, y - 30, right=True)
        sheet.label(source if device.model.endswith("nmos") else drain, x + 20, y + 30, right=True)
        sheet.label(bulk, x + 20, y, right=True)
    elif device.model == "cap_cmim":
        # The kit symbol computes C in Tcl, which cannot read SPICE suffixes.
        width, length = (f"{parse_value(device.params[key]):g}" for key in ("w", "l"))
        params = f"w={width} l={length} m=1"
        sheet.instance(kind.symbol, x, y, f"name={short_name} model={device.model} spiceprefix=X {params}")
        sheet.label(device.nodes[0], x, y - 30, right=False)
        sheet.label(device.nodes[1], x, y + 30, right=False)
    else:
        first, second, body = device.nodes
        params = " ".join(f"{key}={device.params[key]}" for key in ("w", "l", "b"))
        value = nominal_resistance(device)
        sheet.instance(kind.symbol, x, y, f"name={short_name} model={device.model} spiceprefix=X "
                                          f"body={body} {params} m=1 value={value}")
        sheet.label(first, x, y - 30, right=False)
        sheet.label(second, x, y + 30, right=False)
    if device.reason:
        reason = "\n".join(textwrap.wrap(device.reason, REASON_WIDTH))
        sheet.text(reason, x + REASON_OFFSET, y - 20, 0.25, layer=8)


def schematic_text(cell):
    sheet = Sheet()
    sheet.text(f"Generated by xschem/draw.py from {source_label(cell.source)}. "
               f"Change the device list and draw again.", 0, -120, 0.4)

    sheet.text("PORTS", 0, -40, 0.5)
    for index, port in enumerate(cell.ports):
        sheet.instance(f"devices/{port_symbol(cell, port)}.sym", PORT_X, index * PORT_PITCH + 20,
                       f"name=p{index + 1} lab={port}")

    y = -40
    for section in [""] + cell.sections:
        devices = [device for device in cell.devices if device.section == section]
        if not devices and not section:
            continue
        if section:
            sheet.text(section, DEVICE_X, y, 0.5)
        rows = max(1, -(-len(devices) // SLOTS_PER_ROW))
        for index, device in enumerate(devices):
            column, row = index % SLOTS_PER_ROW, index // SLOTS_PER_ROW
            draw_device(sheet, device, DEVICE_X + 120 + column * SLOT_WIDTH, y + 100 + row * SLOT_HEIGHT)
        y += 60 + rows * SLOT_HEIGHT + SECTION_GAP

    return "\n".join([VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}"] + sheet.lines) + "\n"


# SYMBOL WRITER

def symbol_text(cell):
    directions = {"ipin": "in", "opin": "out", "iopin": "inout"}
    pins = [(port, directions[port_symbol(cell, port)]) for port in cell.ports]
    left = [pin for pin in pins if pin[1] != "out"]
    right = [pin for pin in pins if pin[1] == "out"]
    longest = max(len(port) for port in cell.ports)
    half_width = max(60, 10 * (-(-(longest * 2 * 7 + 20) // 20)))
    half_height = 10 * max(len(left), len(right)) + 10
    top = -half_height

    lines = [VERSION_LINE, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 {-half_width} {top} {half_width} {top} {{}}",
             f"L 4 {half_width} {top} {half_width} {half_height} {{}}",
             f"L 4 {half_width} {half_height} {-half_width} {half_height} {{}}",
             f"L 4 {-half_width} {half_height} {-half_width} {top} {{}}",
             f"T {{{cell.name}}} 0 {top - 30} 0 0 0.3 0.3 {{hcenter=true}}",
             f"T {{@name}} 0 {half_height + 5} 0 0 0.2 0.2 {{hcenter=true}}"]
    position = {}
    for side, group in ((-1, left), (1, right)):
        for index, (port, _) in enumerate(group):
            position[port] = (side * (half_width + 20), top + 20 + index * 20)
    for port, direction in pins:
        x, y = position[port]
        inner = x - 20 if x > 0 else x + 20
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        if x > 0:
            lines.append(f"T {{{port}}} {inner - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {inner + 5} {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def draw(source, out_dir):
    cell = read_device_list(source)
    schematic = schematic_text(cell)
    symbol = symbol_text(cell)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{cell.name}.sch").write_text(schematic)
    (out_dir / f"{cell.name}.sym").write_text(symbol)
    return out_dir / f"{cell.name}.sch"


# NETLIST

class NetlistError(Exception):
    pass


def netlist(schematic, build_dir):
    output = run_xschem(schematic, build_dir)
    try:
        check_netlist(output, output.stem)
    except NetlistError:
        output.unlink()
        raise
    return output


def run_xschem(schematic, build_dir):
    schematic = Path(schematic).resolve()
    build_dir = Path(build_dir).resolve()
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise NetlistError("PDK_ROOT is not set")

    # Make the user folder first, as CI may start with an empty HOME.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    build_dir.mkdir(parents=True, exist_ok=True)
    output = build_dir / f"{schematic.stem}.spice"
    output.unlink(missing_ok=True)

    # Without --pipe, xschem closes stderr in batch mode and a missing symbol
    # passes unnoticed. It finds symbols beside the schematic only through the
    # working folder.
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--pipe", "--rcfile", str(HERE / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(build_dir), str(schematic)]
    try:
        result = subprocess.run(command, cwd=schematic.parent, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=300)
    except subprocess.TimeoutExpired:
        output.unlink(missing_ok=True)
        raise NetlistError(f"xschem timed out on {schematic}")
    messages = (result.stdout + result.stderr).splitlines()
    for line in messages:
        if line.startswith("Warning:"):
            print(f"{schematic.name}: {line}", file=sys.stderr)
    complaints = [line for line in messages if COMPLAINTS.search(line)]
    if result.returncode != 0 or complaints:
        output.unlink(missing_ok=True)
        raise NetlistError(f"xschem failed on {schematic} (exit {result.returncode}):\n" + "\n".join(complaints))
    if not output.exists():
        raise NetlistError(f"xschem wrote no {output}")
    return output


def check_netlist(path, name):
    subckts = 0
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*") and "IS MISSING" not in line:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name and not subckts:
            subckts += 1
        elif keyword == ".ends" and subckts and not ended:
            ended = True
        elif keyword.startswith("x") and subckts and not ended:
            continue
        else:
            raise NetlistError(f"{path}:{number}: unexpected line in a leaf netlist: {line}")
    if not (subckts and ended):
        raise NetlistError(f"{path}: no complete .subckt {name}")


def main():
    parser = argparse.ArgumentParser(description="Draw an xschem leaf cell from its device list and netlist it.")
    parser.add_argument("source", type=Path, help="device list (.cir) to draw, or schematic (.sch) to netlist")
    parser.add_argument("--out", type=Path, help="folder for CELL.sch and CELL.sym (default: xschem/)")
    parser.add_argument("--netlist", type=Path, metavar="BUILD_DIR", help="also write BUILD_DIR/CELL.spice")
    args = parser.parse_args()

    try:
        if args.source.suffix == ".sch":
            if args.out or not args.netlist:
                parser.error("a schematic is only netlisted: give --netlist and no --out")
            schematic = args.source
        elif args.source.suffix == ".cir":
            schematic = draw(args.source, args.out or HERE)
            print(f"wrote {schematic} and {schematic.with_suffix('.sym')}")
        else:
            parser.error("source must be a .cir device list or a .sch schematic")
        if args.netlist:
            print(f"wrote {netlist(schematic, args.netlist)}")
    except (DeviceListError, NetlistError, OSError) as exc:
        print(f"draw.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
