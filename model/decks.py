from dataclasses import dataclass
from pathlib import Path

from model import netlist
from model.measure import MeasureError
from model.spice import pwl_source

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "spice" / "brimatch.spice"

# The deck's own nets on brimatch_open's ports, as benches/clamp.sp has them.
OPEN_PORTS = {"vdd": "vdd", "vss": "0", "iref": "iref", "up": "up", "dn": "dn", "out": "out",
              "sense": "sense", "rep": "rep", "fb": "idle", "idle": "idle"}
INSTANCES = {"pump_core": "xcore", "match_ota": "xota", "idle_buffer": "xbuffer", "bias_mirrors": "xbias"}
PREFIXES = {"pump_core": "core", "match_ota": "ota", "idle_buffer": "buffer", "bias_mirrors": "bias"}

SWEEP_START = 0.5
SWEEP_STOP = 2.5
SWEEP_STEP = 0.01
OFFSET = 0.01
OPVARS = ("ids", "ide", "ise", "gm", "gds", "vth", "vdss", "sid", "sfl")
CAPACITANCES = ("cgg", "cdd", "css", "cgdol", "cgsol", "cjd", "cjs", "cgd", "cgs")


# PROBES

def instance_ports():
    """Each block's port nets inside brimatch_open, from the hand-written top level."""
    cells = netlist.read_subcircuits(TOP_LEVEL)
    if "brimatch_open" not in cells:
        raise MeasureError(f"{TOP_LEVEL}: no brimatch_open")
    top = cells["brimatch_open"]
    connections = {}
    for element in top.elements:
        if element.kind == "instance":
            connections[element.name] = element.nets
    return top, connections


@dataclass
class Probes:
    subcircuits: dict

    def __post_init__(self):
        self.top, self.connections = instance_ports()

    def node(self, cell, net):
        """The deck's name of a net of a block, v(NAME) in the whole circuit."""
        instance = INSTANCES[cell]
        ports = self.subcircuits[cell].ports
        if net in ports:
            if instance not in self.connections:
                raise MeasureError(f"brimatch_open has no instance {instance}")
            inner = self.connections[instance][ports.index(net)].lower()
            if inner in self.top.ports:
                return OPEN_PORTS[inner]
            return f"xdut.{inner}"
        return f"xdut.{instance}.{net}"


def vector(node):
    return "0" if node == "0" else f"v({node})"


# WHOLE CIRCUIT

CIRCUIT = """brimatch model bench, whole circuit over the output range
.include {header}
.include {netlist}
.include {top}

* SUPPLIES
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
iref vdd iref 100u

* REQUESTS
eup up_src 0 vbench 0 1
edn dn_src 0 vbench 0 1
rup up_src up 1k
rdn dn_src dn 1k

* OUTPUT AND OTA OFFSET
vout out 0 1.5
voffset sense rep dc 0

xdut vdd 0 iref up dn out sense rep idle idle brimatch_open

.save i(vout) {saved}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""

SWEEP = """
* {title}
alter voffset dc={offset}
alter eup gain={up}
alter edn gain={down}
dc vout {start} {stop} {step}
wrdata {output} {vectors}"""


def sweep_name(state, offset):
    return f"circuit_{state}_{'offset' if offset else 'zero'}.dat"


STATES = {"both": (1, 1, "BOTH CURRENTS ON"), "up": (1, 0, "SOURCE ALONE"), "down": (0, 1, "SINK ALONE")}


def circuit_deck(header, netlist_path, nodes, states):
    saved = " ".join(vector(node) for node in nodes if node != "0")
    sweeps = []
    for offset in (0.0, OFFSET):
        for state in states:
            up, down, title = STATES[state]
            vectors = "i(vout) " + saved if state == "both" else "i(vout)"
            label = f"{title}, SENSE {offset * 1e3:g} MV ABOVE REP"
            sweeps.append(SWEEP.format(title=label, offset=offset, up=up, down=down, start=SWEEP_START,
                                       stop=SWEEP_STOP, step=SWEEP_STEP, output=sweep_name(state, offset),
                                       vectors=vectors))
    saved = saved if "both" in states else ""
    return CIRCUIT.format(header=header, netlist=netlist_path, top=TOP_LEVEL, saved=saved,
                          sweeps="\n".join(sweeps))


NOISE = """brimatch model bench, output noise of the whole circuit at 1.5 V
.include {header}
.include {netlist}
.include {top}

* SUPPLIES
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}} ac 1
iref vdd iref 100u

* REQUESTS
eup up_src 0 vbench 0 1
edn dn_src 0 vbench 0 1
rup up_src up 1k
rdn dn_src dn 1k

* CURRENT READOUT
vout out 0 1.5
hsense readout 0 vout 1

xdut vdd 0 iref up dn out brimatch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(readout) vbench lin 1 1meg 1meg
setplot noise1
wrdata noise_circuit.dat onoise_spectrum
.endc
.end
"""


def noise_deck(header, netlist_path):
    return NOISE.format(header=header, netlist=netlist_path, top=TOP_LEVEL)


# DEVICES ALONE

DEVICES = """brimatch model bench, every device alone at the circuit's node voltages
.include {header}

* SWEEP INDEX
vindex index 0 0

* NODE VOLTAGES
{sources}

* DEVICES
{devices}

.save {saved}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vindex 0 {last} 1
wrdata devices.dat {saved}
.endc
.end
"""


def device_name(cell, element):
    return f"x{PREFIXES[cell]}_{element.name}"


def opvar(cell, element, name):
    inner = "nsg13_hv_nmos" if element.kind == "nmos" else "nsg13_hv_pmos"
    if element.model not in {"sg13_hv_nmos", "sg13_hv_pmos"}:
        raise MeasureError(f"{element.name}: the model reads sg13_hv devices only, not {element.model}")
    return f"@n.{device_name(cell, element)}.{inner}[{name}]"


def device_line(cell, element):
    nets = " ".join(f"{PREFIXES[cell]}_{net}" for net in element.nets)
    parameters = " ".join(f"{key}={value}" for key, value in element.parameters.items())
    return f"{device_name(cell, element)} {nets} {element.model} {parameters}"


def devices_deck(header, devices, node_voltages):
    """devices: (cell, element) pairs; node_voltages: {(cell, net): values over the sweep}."""
    sources = [pwl_source(f"{PREFIXES[cell]}_{net}", f"{PREFIXES[cell]}_{net}", values)
               for (cell, net), values in node_voltages.items()]
    lines = [device_line(cell, element) for cell, element in devices]
    saved = [opvar(cell, element, name) for cell, element in devices for name in OPVARS + CAPACITANCES]
    count = len(next(iter(node_voltages.values())))
    return DEVICES.format(header=header, sources="\n".join(sources), devices="\n".join(lines),
                          saved=" ".join(saved), last=count - 1)


# PASSIVES ALONE

PASSIVES = """brimatch model bench, resistors and capacitors alone
.include {header}

{circuits}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{resistances}
wrdata passives_dc.dat {resistance_names}
ac lin 1 {frequency} {frequency}
{capacitances}
wrdata passives_ac.dat {capacitance_names}
.endc
.end
"""


def passive_line(name, element, start, end):
    def node(net):
        if net == start:
            return f"{name}_drive"
        if net == end or element.kind == "resistor" and net == element.nets[2]:
            return "0"
        return f"{name}_{net}"
    nets = element.nets[:2] if element.kind == "resistor" else element.nets
    nodes = [node(net) for net in nets] + (["0"] if element.kind == "resistor" else [])
    parameters = " ".join(f"{key}={value}" for key, value in element.parameters.items() if key != "ic")
    return f"x{name}_{element.name} {' '.join(nodes)} {element.model} {parameters}"


def passives_deck(header, resistors, capacitors, frequency):
    """resistors, capacitors: {name: (elements, start net, end net)}, each measured from start to end."""
    items = {f"r_{name}": value for name, value in resistors.items()}
    items.update({f"c_{name}": value for name, value in capacitors.items()})
    circuits = []
    for name, (elements, start, end) in items.items():
        circuits.append(f"* {name[2:].upper().replace('_', ' ')}")
        circuits.append(f"v{name} {name}_drive 0 dc 1 ac 1")
        circuits += [passive_line(name, element, start, end) for element in elements]
    resistances = [f"let r_{name} = 1 / abs(i(vr_{name}))" for name in resistors]
    capacitances = [f"let c_{name} = -imag(i(vc_{name})) / (2 * pi * {frequency})" for name in capacitors]
    return PASSIVES.format(header=header, circuits="\n".join(circuits), frequency=frequency,
                           resistances="\n".join(resistances), capacitances="\n".join(capacitances),
                           resistance_names=" ".join(f"r_{name}" for name in resistors),
                           capacitance_names=" ".join(f"c_{name}" for name in capacitors))


# PHASE DETECTOR AND DRIVERS

PHASE_DETECTOR = ROOT / "benches" / "pfd.spice"
PERIOD = 25e-9
EDGE = 150e-12
TIMED_CYCLE = 2

TIMING = """brimatch model bench, reset overlap and switch edges with REF and DIV together
.include {header}
.include {netlist}
.include {detector}

* SUPPLY
vdd vdd 0 {{vdd}}

* CLOCKS
* REF and DIV together, so UP and DN are both the reset overlap wide.
vref ref_src 0 pulse(0 {{vdd}} {delay} {edge} {edge} {high} {period})
rref ref_src ref 1k
rdiv ref_src div 1k
xpfd ref div up dn vdd 0 pfd
.nodeset v(xpfd.ref_q)=0 v(xpfd.div_q)=0

* DRIVERS WITH THE SWITCH GATES AS LOAD
* The drivers' level replicas take their bias from bias_mirrors and return
* their currents to IDLE, held here at the output voltage.
iref vdd iref 100u
xbias vdd 0 iref vbn pbias stb stb_b bias_mirrors
vidle idle 0 {idle}
xdrivers up dn su_b si_b sd si idle pbias iref vdd 0 switch_drivers
{loads}

* The edges are read on the second cycle, the first after the operating point
* being up to 15 ps off. A 10 ps step moves them by at most 2.5 ps against 5 ps.
.option method=gear
.control
set num_threads=1
tran 10p {stop} 0 10p
let half = {vdd_value} / 2
meas tran up_rise when v(up)=half rise={cycle}
meas tran up_fall when v(up)=half fall={cycle}
meas tran down_rise when v(dn)=half rise={cycle}
meas tran down_fall when v(dn)=half fall={cycle}
meas tran up_on when v(su_b)={su_threshold} fall={cycle}
meas tran up_off when v(su_b)={su_threshold} rise={cycle}
meas tran up_idle_off when v(si_b)={si_threshold} rise={cycle}
meas tran up_idle_on when v(si_b)={si_threshold} fall={cycle}
meas tran down_on when v(sd)={sd_threshold} rise={cycle}
meas tran down_off when v(sd)={sd_threshold} fall={cycle}
meas tran down_idle_off when v(si)={sn_threshold} fall={cycle}
meas tran down_idle_on when v(si)={sn_threshold} rise={cycle}
print up_rise up_fall down_rise down_fall up_on up_off up_idle_off up_idle_on down_on down_off down_idle_off down_idle_on > {output}
.endc
.end
"""
TIMING_NAMES = ("up_rise", "up_fall", "down_rise", "down_fall", "up_on", "up_off", "up_idle_off",
                "up_idle_on", "down_on", "down_off", "down_idle_off", "down_idle_on")


def timing_deck(header, netlist_path, vdd, loads, thresholds, idle, output="timing.txt"):
    """loads: {net: farads} on the drivers' outputs; thresholds: gate voltage at which each switch
    (su, si, sd, sn) starts to conduct; idle: voltage of IDLE."""
    lines = [f"cload_{net} {net} 0 {value:.6g}" for net, value in loads.items()]
    return TIMING.format(header=header, netlist=netlist_path, detector=PHASE_DETECTOR, delay=PERIOD / 2,
                         idle=f"{idle:.6g}",
                         edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD, loads="\n".join(lines),
                         stop=(TIMED_CYCLE + 0.9) * PERIOD, vdd_value=vdd, cycle=TIMED_CYCLE, output=output,
                         su_threshold=f"{thresholds['su']:.6g}", si_threshold=f"{thresholds['si']:.6g}",
                         sd_threshold=f"{thresholds['sd']:.6g}", sn_threshold=f"{thresholds['sn']:.6g}")


# CAPACITANCE AT OUT

PUMP_BENCH = ROOT / "benches" / "pump.sp"
PUMP_BENCH_SWITCHES = ("xjoin", "xhold")

OUTPUT_NODE = """brimatch model bench, capacitance at OUT besides the loop filter's shunt
.include {header}
.include {netlist}
.include {top}

* SUPPLIES AND REQUESTS
* UP and DN low, so the switches rest as between pulses.
vdd vdd 0 {{vdd}}
iref vdd iref 100u
vup up 0 0
vdn dn 0 0
xdut vdd 0 iref up dn out sense rep idle idle brimatch_open
vsense sense rep dc 0

* PUMP BENCH SWITCHES
* Copied from the pump bench, joined on and hold released, as in its window.
vjoin join 0 {{vdd}}
vrelease release 0 0
vhold hold_src 0 dc 1.5
{switches}

* OUT DRIVEN AT THE PIN
* The meter drives OUT itself, and the join switch's far side moves with it,
* so that both sources' currents together give the node's charge. Behind the
* NMOS join switch OUT was held only up to VDD less a threshold, and at 2.5 V
* and slow_cold the deck found no operating point.
vmeter out 0 dc 1.5 ac 1
vfar meter 0 dc 1.5 ac 1

.control
set num_threads=1
{steps}
.endc
.end
"""

OUTPUT_NODE_STEP = """alter vmeter dc={level}
alter vfar dc={level}
alter vhold dc={level}
ac lin 1 {frequency} {frequency}
let c_out_{label} = -imag(i(vmeter) + i(vfar)) / (2 * pi * {frequency})
print c_out_{label} >> {output}"""


def pump_bench_switches(path=PUMP_BENCH):
    """The pump bench's switch lines at OUT, named as they are there."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: file not found")
    lines = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in PUMP_BENCH_SWITCHES:
            lines[words[0].lower()] = line
    missing = [name for name in PUMP_BENCH_SWITCHES if name not in lines]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}, the switches that the pump bench hangs on OUT")
    for name, line in lines.items():
        if line.split()[1].lower() != "out":
            raise MeasureError(f"{path}: {name} does not have its drain on OUT")
    return [lines[name] for name in PUMP_BENCH_SWITCHES]


def output_node_deck(header, netlist_path, levels, frequency, output="output_node.txt"):
    steps = [OUTPUT_NODE_STEP.format(level=level, label=output_label(level), frequency=frequency, output=output)
             for level in levels]
    return OUTPUT_NODE.format(header=header, netlist=netlist_path, top=TOP_LEVEL,
                              switches="\n".join(pump_bench_switches()), steps="\n".join(steps))


def output_label(level):
    return f"{level:.1f}".replace(".", "p")
