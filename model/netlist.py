import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from model.measure import MeasureError

NMOS = {"sg13_hv_nmos", "sg13_lv_nmos"}
PMOS = {"sg13_hv_pmos", "sg13_lv_pmos"}
RESISTORS = {"rhigh", "rppd", "rsil"}
CAPACITORS = {"cap_cmim", "cparasitic"}

SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


def spice_number(text):
    """A SPICE value with its scale suffix, '2.5u' -> 2.5e-6."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


@dataclass
class Element:
    name: str
    kind: str                    # nmos, pmos, resistor, capacitor, instance, wire, wire_resistor
    model: str
    nets: tuple
    parameters: dict
    line: str

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def channel(self):
        """The two channel terminals, in no order, since extraction may swap them."""
        return frozenset(self.nets[0:3:2])

    @property
    def width(self):
        """Total channel width, all fingers and copies."""
        return spice_number(self.parameters.get("w", "0")) * spice_number(self.parameters.get("m", "1"))



@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def mos(self, kind=None):
        kinds = {kind} if kind else {"nmos", "pmos"}
        return [element for element in self.elements if element.kind in kinds]

    def of_kind(self, kind):
        return [element for element in self.elements if element.kind == kind]


# READING

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_element(fields, line):
    name = fields[0].lower()
    words = [word for word in fields[1:] if "=" not in word]
    parameters = {}
    for word in fields[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if name.startswith("x"):
        if len(words) < 2:
            raise MeasureError(f"instance without nets and cell: {line!r}")
        model = words[-1].lower()
        nets = tuple(net.lower() for net in words[:-1])
        if model in NMOS | PMOS:
            if len(nets) != 4:
                raise MeasureError(f"{name}: a MOS device needs four nets: {line!r}")
            return Element(name, "nmos" if model in NMOS else "pmos", model, nets, parameters, line)
        if model in RESISTORS:
            if len(nets) != 3:
                raise MeasureError(f"{name}: a kit resistor needs three nets: {line!r}")
            return Element(name, "resistor", model, nets, parameters, line)
        if model in CAPACITORS:
            if len(nets) != 2:
                raise MeasureError(f"{name}: a kit capacitor needs two nets: {line!r}")
            return Element(name, "capacitor", model, nets, parameters, line)
        return Element(name, "instance", model, nets, parameters, line)
    if name.startswith("c"):
        if len(words) != 3:
            raise MeasureError(f"{name}: a capacitor needs two nets and a value: {line!r}")
        parameters["c"] = words[2]
        spice_number(words[2])
        return Element(name, "wire", "c", (words[0].lower(), words[1].lower()), parameters, line)
    if name.startswith("r"):
        if len(words) != 3:
            raise MeasureError(f"{name}: a resistor needs two nets and a value: {line!r}")
        parameters["r"] = words[2]
        spice_number(words[2])
        return Element(name, "wire_resistor", "r", (words[0].lower(), words[1].lower()), parameters, line)
    raise MeasureError(f"element type not read by the model: {line!r}")


def read_subcircuits(path):
    """Every .subckt of a netlist file and the files that it includes, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: netlist not found")
    subcircuits = {}
    current = None
    for line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".include":
            included = Path(fields[1].strip("\"'"))
            if not included.is_absolute():
                included = path.parent / included
            subcircuits.update(read_subcircuits(included))
        elif keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{path}: .subckt {fields[1]} inside .subckt {current.name}")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = Subcircuit(fields[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current.elements.append(parse_element(fields, line))
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def need(subcircuits, name, ports):
    if name not in subcircuits:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    cell = subcircuits[name]
    if cell.ports != [port.lower() for port in ports]:
        raise MeasureError(f"{name} has ports {' '.join(cell.ports)}, the model reads {' '.join(ports)}")
    return cell


# GROUPS

@dataclass
class Group:
    """Devices of one role, the fingers of every unit together."""
    role: str
    kind: str
    devices: list

    @property
    def width(self):
        return sum(device.width for device in self.devices)

    @property
    def fingers(self):
        return sum(int(spice_number(device.parameters.get("ng", "1"))) for device in self.devices)


def is_dummy(device, supplies):
    """Every terminal on one net or on the supplies: no current, no role."""
    return len(set(device.nets[:3])) == 1 or set(device.nets) <= supplies


def select(devices, role, kind, what, predicate, allow_empty=False):
    chosen = [device for device in devices if device.kind == kind and predicate(device)]
    if not chosen and not allow_empty:
        raise MeasureError(f"no {kind} device found for the {what}")
    return Group(role, kind, chosen)


def single_net(group, predicate, what):
    nets = {net for device in group.devices for net in device.channel if predicate(net)}
    if len(nets) != 1:
        raise MeasureError(f"the {what} should reach one net, found {sorted(nets) or 'none'}")
    return nets.pop()


CORE_PORTS = ["VDD", "VSS", "PGATE", "VBN", "OUT", "IDLE", "REP", "SU_B", "SI_B", "SD", "SI"]
OTA_PORTS = ["VDD", "VSS", "INP", "CC", "OUT", "PGATE", "NBIAS", "PBIAS", "STB", "STB_B"]
BUFFER_PORTS = ["VDD", "VSS", "INP", "FB", "IDLE", "NBIAS", "PBIAS", "UP", "DN"]
BIAS_PORTS = ["VDD", "VSS", "IREF", "VBN", "PBIAS", "STB", "STB_B"]


def core_groups(cell):
    """Main and replica cells and the switches of pump_core, told apart by what they connect to.

    P is the drain net of the PGATE devices that a PMOS switch driven by SU_B joins to OUT, PR
    the one that a PMOS switch with its gate on VSS joins to REP. N and NR follow in the same
    way from the VBN devices and the NMOS switches on SD and VDD.
    """
    supplies = {"vdd", "vss"}
    devices = [device for device in cell.mos() if not is_dummy(device, supplies)]

    def switch(kind, gate, far, what):
        group = select(devices, what, kind, what, lambda device: device.gate == gate and far in device.channel)
        node = single_net(group, lambda net: net != far, what)
        return group, node

    su, p = switch("pmos", "su_b", "out", "source switch to OUT (SU)")
    rsp, pr = switch("pmos", "vss", "rep", "replica source switch (RSP)")
    sd, n = switch("nmos", "sd", "out", "sink switch to OUT (SD)")
    rsn, nr = switch("nmos", "vdd", "rep", "replica sink switch (RSN)")
    si = select(devices, "si", "pmos", "source switch to IDLE (SI)",
                lambda device: device.gate == "si_b" and device.channel == {p, "idle"})
    sn = select(devices, "sn", "nmos", "sink switch to IDLE (SN)",
                lambda device: device.gate == "si" and device.channel == {n, "idle"})

    def cells(kind, gate, rail, node, what):
        return select(devices, what, kind, what, lambda device: device.gate == gate and device.channel == {rail, node})

    groups = {
        "source_main": cells("pmos", "pgate", "vdd", p, "main source"),
        "source_replica": cells("pmos", "pgate", "vdd", pr, "replica source"),
        "sink_main": cells("nmos", "vbn", "vss", n, "main sink"),
        "sink_replica": cells("nmos", "vbn", "vss", nr, "replica sink"),
        "switch_up": su, "switch_up_idle": si, "switch_down": sd, "switch_down_idle": sn,
        "switch_replica_up": rsp, "switch_replica_down": rsn,
    }
    for group in groups.values():
        group.role = next(role for role, value in groups.items() if value is group)

    # PADDING ON N
    # Gate devices whose channel terminals sit on a supply add capacitance only.
    padding = [device for device in devices if device.gate in {n, p} and device.channel <= supplies]
    groups["padding"] = Group("padding", "nmos", padding)

    known = {id(device) for group in groups.values() for device in group.devices}
    stray = [device.name for device in devices if id(device) not in known]
    if stray:
        raise MeasureError(f"pump_core devices with no role in the model: {', '.join(stray[:8])}")
    return groups, {"p": p, "pr": pr, "n": n, "nr": nr}


def ota_groups(cell, inverting, output):
    """The complementary-input OTA of match_ota and idle_buffer, by its input pairs and mirrors.

    inverting names the gate net of the second input pair (an inner net of match_ota, the FB
    port of idle_buffer) and output the net that the output mirrors drive.
    """
    supplies = {"vdd", "vss"}
    devices = [device for device in cell.mos() if not is_dummy(device, supplies)]

    def one_net(group, what, exclude):
        return single_net(group, lambda net: net not in exclude, what)

    # INPUT PAIRS AND TAILS
    tail_n_dev = select(devices, "tail_n", "nmos", "NMOS tail", lambda d: d.gate == "nbias" and "vss" in d.channel)
    tn = one_net(tail_n_dev, "NMOS tail", {"vss"})
    tail_p_dev = select(devices, "tail_p", "pmos", "PMOS tail", lambda d: d.gate == "pbias" and "vdd" in d.channel)
    tp = one_net(tail_p_dev, "PMOS tail", {"vdd"})
    tail_n = select(devices, "tail_n", "nmos", "NMOS tail", lambda d: d.gate == "nbias" and d.channel == {"vss", tn})
    tail_p = select(devices, "tail_p", "pmos", "PMOS tail", lambda d: d.gate == "pbias" and d.channel == {"vdd", tp})

    pair_np = select(devices, "pair_n_plus", "nmos", "NMOS pair, INP side", lambda d: d.gate == "inp" and tn in d.channel)
    pair_nm = select(devices, "pair_n_minus", "nmos", "NMOS pair, inverting side",
                     lambda d: d.gate == inverting and tn in d.channel)
    pair_pp = select(devices, "pair_p_plus", "pmos", "PMOS pair, INP side", lambda d: d.gate == "inp" and tp in d.channel)
    pair_pm = select(devices, "pair_p_minus", "pmos", "PMOS pair, inverting side",
                     lambda d: d.gate == inverting and tp in d.channel)
    a = one_net(pair_np, "NMOS pair, INP side", {tn})
    c = one_net(pair_nm, "NMOS pair, inverting side", {tn})
    b = one_net(pair_pp, "PMOS pair, INP side", {tp})
    d_net = one_net(pair_pm, "PMOS pair, inverting side", {tp})

    # MIRRORS
    def diode(kind, node, rail, what):
        return select(devices, what, kind, what, lambda dev: dev.gate == node and dev.channel == {node, rail})

    def mirror(kind, gate, rail, node, what):
        return select(devices, what, kind, what, lambda dev: dev.gate == gate and dev.channel == {rail, node})

    groups = {
        "tail_n": tail_n, "tail_p": tail_p,
        "pair_n_plus": pair_np, "pair_n_minus": pair_nm, "pair_p_plus": pair_pp, "pair_p_minus": pair_pm,
        "diode_a": diode("pmos", a, "vdd", "PMOS diode on the NMOS pair's INP side"),
        "diode_c": diode("pmos", c, "vdd", "PMOS diode on the NMOS pair's inverting side"),
        "diode_b": diode("nmos", b, "vss", "NMOS diode on the PMOS pair's INP side"),
        "diode_d": diode("nmos", d_net, "vss", "NMOS diode on the PMOS pair's inverting side"),
        "mirror_c_to_b": mirror("pmos", c, "vdd", b, "PMOS mirror from C into B"),
        "mirror_d_to_a": mirror("nmos", d_net, "vss", a, "NMOS mirror from D into A"),
        "output_up": mirror("pmos", a, "vdd", output, "PMOS output mirror"),
        "output_down": mirror("nmos", b, "vss", output, "NMOS output mirror"),
    }
    for role, group in groups.items():
        group.role = role
    nets = {"a": a, "b": b, "c": c, "d": d_net, "tn": tn, "tp": tp, "inm": inverting, "out": output}
    return groups, nets


def buffer_groups(cell):
    """The cascoded complementary-input OTA of idle_buffer, by its input pairs and mirrors.

    Each mirror device sits on its rail under a cascode of the same kind, and the groups
    name the mirror devices with the roles of ota_groups, so that the mirror ratios and
    G_m read the same. The class AB boost is off at rest and has no role in the model.
    """
    supplies = {"vdd", "vss"}
    devices = [device for device in cell.mos() if not is_dummy(device, supplies)]

    # INPUT PAIRS AND TAILS
    pair_np = select(devices, "pair_n_plus", "nmos", "NMOS pair, INP side", lambda d: d.gate == "inp")
    pair_nm = select(devices, "pair_n_minus", "nmos", "NMOS pair, FB side", lambda d: d.gate == "fb")
    pair_pp = select(devices, "pair_p_plus", "pmos", "PMOS pair, INP side", lambda d: d.gate == "inp")
    pair_pm = select(devices, "pair_p_minus", "pmos", "PMOS pair, FB side", lambda d: d.gate == "fb")

    def common(plus, minus, what):
        nets = {net for device in plus.devices + minus.devices for net in device.channel}
        shared = [net for net in nets if all(net in device.channel for device in plus.devices + minus.devices)]
        if len(shared) != 1:
            raise MeasureError(f"the {what} should share one source net, found {sorted(shared) or 'none'}")
        return shared[0]

    tn = common(pair_np, pair_nm, "NMOS pair")
    tp = common(pair_pp, pair_pm, "PMOS pair")
    a = single_net(pair_np, lambda net: net != tn, "NMOS pair, INP side")
    c = single_net(pair_nm, lambda net: net != tn, "NMOS pair, FB side")
    b = single_net(pair_pp, lambda net: net != tp, "PMOS pair, INP side")
    d_net = single_net(pair_pm, lambda net: net != tp, "PMOS pair, FB side")
    tail_n = select(devices, "tail_n", "nmos", "NMOS tail", lambda dev: dev.gate == "nbias" and dev.channel == {"vss", tn})
    tail_p = select(devices, "tail_p", "pmos", "PMOS tail", lambda dev: dev.gate == "pbias" and dev.channel == {"vdd", tp})

    # CASCODED MIRRORS
    def cascoded(kind, gate, rail, top, what):
        """Devices on rail with their gate on gate, under a cascode of their kind that drains into top."""
        def under_cascode(dev):
            if dev.kind != kind or dev.gate != gate or rail not in dev.channel:
                return False
            middle = next(iter(dev.channel - {rail}), None)
            return any(other is not dev and other.kind == kind and other.channel == {middle, top} for other in devices)
        return select(devices, what, kind, what, under_cascode)

    groups = {
        "tail_n": tail_n, "tail_p": tail_p,
        "pair_n_plus": pair_np, "pair_n_minus": pair_nm, "pair_p_plus": pair_pp, "pair_p_minus": pair_pm,
        "diode_a": cascoded("pmos", a, "vdd", a, "PMOS mirror input on the NMOS pair's INP side"),
        "diode_c": cascoded("pmos", c, "vdd", c, "PMOS mirror input on the NMOS pair's FB side"),
        "diode_b": cascoded("nmos", b, "vss", b, "NMOS mirror input on the PMOS pair's INP side"),
        "diode_d": cascoded("nmos", d_net, "vss", d_net, "NMOS mirror input on the PMOS pair's FB side"),
        "mirror_c_to_b": cascoded("pmos", c, "vdd", b, "PMOS mirror from C into B"),
        "mirror_d_to_a": cascoded("nmos", d_net, "vss", a, "NMOS mirror from D into A"),
        "output_up": cascoded("pmos", a, "vdd", "idle", "PMOS output mirror"),
        "output_down": cascoded("nmos", b, "vss", "idle", "NMOS output mirror"),
    }
    for role, group in groups.items():
        group.role = role
    nets = {"a": a, "b": b, "c": c, "d": d_net, "tn": tn, "tp": tp, "inm": "fb", "out": "idle"}
    return groups, nets


def bias_groups(cell):
    """Reference diode of VBN and the RC filter from it to VBN."""
    supplies = {"vdd", "vss"}
    devices = [device for device in cell.mos() if not is_dummy(device, supplies)]
    diode = select(devices, "reference_diode", "nmos", "reference diode",
                   lambda d: d.gate == "iref" and d.channel == {"iref", "vss"})
    return {"reference_diode": diode}


# PASSIVES

def resistor_chain(cell, start, end, model=None):
    """The resistors in series from net start to net end, through nets that nothing else touches."""
    resistors = [element for element in cell.of_kind("resistor") if model is None or element.model == model]
    touches = defaultdict(int)
    for element in cell.elements:
        if element.kind == "wire":
            continue
        nets = element.nets[:2] if element.kind == "resistor" else element.nets
        for net in set(nets):
            touches[net] += 1

    chain = []
    net = start
    used = set()
    while net != end:
        step = [element for element in resistors
                if id(element) not in used and net in element.nets[:2]]
        if len(step) != 1:
            raise MeasureError(f"{cell.name}: {len(step)} resistors continue the chain from {start} at {net}")
        element = step[0]
        used.add(id(element))
        chain.append(element)
        first, second = element.nets[:2]
        net = second if first == net else first
        if net != end and touches[net] != 2:
            raise MeasureError(f"{cell.name}: the chain from {start} to {end} branches at {net}")
        if len(chain) > len(resistors):
            raise MeasureError(f"{cell.name}: no resistor chain from {start} to {end}")
    return chain


def capacitors_between(cell, first, second):
    pair = {first, second}
    found = [element for element in cell.of_kind("capacitor") if set(element.nets) == pair]
    if not found:
        raise MeasureError(f"{cell.name}: no kit capacitor between {first} and {second}")
    return found


def wire_capacitance(cell, net):
    """Sum of the extracted wire capacitors on a net, 0 for a schematic."""
    return sum(spice_number(element.parameters["c"]) for element in cell.of_kind("wire") if net in element.nets)
