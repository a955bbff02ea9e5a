import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import charge, decks, mismatch, netlist, noise, spice
from model.measure import MeasureError, largest_magnitude

OUTPUT_VOLTAGE = 1.5
CHARGE_VOLTAGES = (0.5, 1.5, 2.5)
REFERENCE_PERIOD = 25e-9
TIMING_RUNS = 200
TABLE = "model_table.tsv"
NOISE_TABLE = "noise_contributions.tsv"
LOOP_FILTER = decks.ROOT / "benches" / "loop_filter.spice"


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    name: str
    vdd: float
    temperature: float

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)} (run the model bench through signoff)")
        environment = {name: os.environ[name] for name in names}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environment[name]).is_file():
                raise MeasureError(f"{name}: {environment[name]} not found")
        try:
            vdd = float(environment["SIGNOFF_VDD"])
            temperature = float(environment["SIGNOFF_TEMP"])
        except ValueError:
            raise MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        return cls(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                   Path(environment["SIGNOFF_NETLIST"]), environment["SIGNOFF_CORNER"], vdd, temperature)


# CELLS

@dataclass
class Blocks:
    subcircuits: dict
    core: dict
    core_nets: dict
    ota: dict
    ota_nets: dict
    buffer: dict
    buffer_nets: dict
    bias: dict

    @classmethod
    def read(cls, path):
        subcircuits = netlist.read_subcircuits(path)
        core, core_nets = netlist.core_groups(netlist.need(subcircuits, "pump_core", netlist.CORE_PORTS))
        ota, ota_nets = netlist.ota_groups(netlist.need(subcircuits, "match_ota", netlist.OTA_PORTS), "inm", "pgate")
        buffer, buffer_nets = netlist.buffer_groups(netlist.need(subcircuits, "idle_buffer", netlist.BUFFER_PORTS))
        bias = netlist.bias_groups(netlist.need(subcircuits, "bias_mirrors", netlist.BIAS_PORTS))
        return cls(subcircuits, core, core_nets, ota, ota_nets, buffer, buffer_nets, bias)

    def cells(self):
        return {"pump_core": self.core, "match_ota": self.ota, "idle_buffer": self.buffer, "bias_mirrors": self.bias}

    def devices(self):
        return [(cell, device) for cell, groups in self.cells().items()
                for group in groups.values() for device in group.devices]


class DeviceTable:
    """Operating points of every device alone, from the devices deck."""

    def __init__(self, table, voltages):
        self.table = table
        self.voltages = voltages

    def value(self, cell, device, name):
        key = decks.opvar(cell, device, name).lower()
        if key not in self.table:
            raise MeasureError(f"devices deck wrote no {key}")
        return self.table[key]

    def total(self, cell, group, name):
        return sum(self.value(cell, device, name) for device in group.devices)

    def drain_current(self, cell, group):
        """Current into the group's drains, channel, junction and avalanche together.

        PSP reports its terminal currents for the terminal that acts as drain, whichever way
        the extraction wrote the device, and with the sign of an NMOS for both types.
        """
        current = self.total(cell, group, "ide")
        if np.any(current <= 0):
            raise MeasureError(f"{cell} {group.role}: drain current is not positive at every point")
        return current

    def cell(self, cell, group, drain=False):
        if drain:
            current = self.drain_current(cell, group)
        else:
            current = np.abs(self.total(cell, group, "ids"))
        return mismatch.Cell(current, self.total(cell, group, "gm"), self.total(cell, group, "gds"), group.width)

    def noise(self, cell, group):
        return sum(noise.drain_noise(self.value(cell, device, "sid"), self.value(cell, device, "sfl"))
                   for device in group.devices)

    def capacitance(self, cell, groups, node, index, intrinsic=True):
        """Capacitance that the devices of groups add at node: junctions, overlaps and, unless
        intrinsic is false, the channel's own terms.

        PSP reports its capacitances for the terminals that act as drain and source, so each
        channel terminal is first told apart by its voltage.
        """
        total = 0.0
        for group in groups:
            for device in group.devices:
                def get(name):
                    if not intrinsic and name in ("cgg", "cdd", "css"):
                        return 0.0
                    return float(self.value(cell, device, name)[index])
                if device.gate == node:
                    total += get("cgg") + get("cgdol") + get("cgsol")
                if node not in device.channel:
                    continue
                first, second = (self.voltages[(cell, net)][index] for net in (device.nets[0], device.nets[2]))
                drain = device.nets[0] if (first >= second) == (device.kind == "nmos") else device.nets[2]
                if len(device.channel) == 1:
                    total += get("cdd") + get("cgdol") + get("cjd") + get("css") + get("cgsol") + get("cjs")
                elif drain == node:
                    total += get("cdd") + get("cgdol") + get("cjd")
                else:
                    total += get("css") + get("cgsol") + get("cjs")
        return total


def wire_capacitance(cell, net, exclude=()):
    """Extracted wire capacitors of a net, leaving out those to the nets in exclude."""
    return sum(netlist.spice_number(element.parameters["c"]) for element in cell.of_kind("wire")
               if net in element.nets and not set(element.nets) & set(exclude))


def wire_between(cell, first, seconds):
    return sum(netlist.spice_number(element.parameters["c"]) for element in cell.of_kind("wire")
               if first in element.nets and set(element.nets) & set(seconds))


def switched_node_capacitance(table, pump_core, core, cells, switches, node, index):
    """C_P or C_N as charge sharing sees it, when the node moves from IDLE's voltage to OUT's.

    The cells and the padding count in full. A switch counts its junction and overlaps only,
    since the charge of a channel that forms or vanishes does not depend on IDLE - OUT.
    Capacitance to OUT takes its charge from OUT on both plates and is left out.
    """
    total = table.capacitance("pump_core", [core[name] for name in cells], node, index)
    total += table.capacitance("pump_core", [core[name] for name in switches], node, index, intrinsic=False)
    return total + wire_capacitance(pump_core, node, {"out"})


def top_level_load(probes, net):
    """The estimated wire load of spice/brimatch.spice on a net of brimatch_open."""
    return sum(netlist.spice_number(element.parameters.get("c", "0")) for element in probes.top.elements
               if element.kind == "capacitor" and element.model == "cparasitic" and net in element.nets)


# RUNS

def circuit_runs(corner, probes, nodes):
    """Whole circuit: both currents on (timed) and each alone, at SENSE 0 and 10 mV above REP."""
    folder = corner.folder
    both = [decks.sweep_name("both", offset) for offset in (0.0, decks.OFFSET)]
    alone = [decks.sweep_name(state, offset) for state in ("up", "down") for offset in (0.0, decks.OFFSET)]
    elapsed = spice.run(folder, "circuit_both",
                        decks.circuit_deck(corner.header, corner.netlist, nodes, states=("both",)), both)
    spice.run(folder, "circuit_alone",
              decks.circuit_deck(corner.header, corner.netlist, nodes, states=("up", "down")), alone)
    tables = {name: spice.read_output(folder, name) for name in both + alone}
    return tables, elapsed


def column(table, node, name):
    if node == "0":
        return np.zeros(len(next(iter(table.values()))))
    key = f"v({node})"
    if key not in table:
        raise MeasureError(f"{name}: no vector {key}")
    return table[key]


def sweep_voltages(tables, probes, nets):
    """Each (cell, net)'s voltage at every point, SENSE at 0 then at 10 mV above REP."""
    zero = decks.sweep_name("both", 0.0)
    offset = decks.sweep_name("both", decks.OFFSET)
    return {key: np.concatenate([column(tables[zero], probes.node(*key), zero),
                                 column(tables[offset], probes.node(*key), offset)]) for key in nets}


def circuit_mismatch(tables, offset):
    """The circuit's eps = (Iup - Idn) / I, with i(vout) the current that the pump drives into OUT."""
    def current(state):
        name = decks.sweep_name(state, offset)
        if "i(vout)" not in tables[name]:
            raise MeasureError(f"{name}: no vector i(vout)")
        return tables[name]["i(vout)"]
    return mismatch.circuit_mismatch(current("both"), current("up"), -current("down"))


def passive_values(corner, blocks):
    ota = blocks.subcircuits["match_ota"]
    bias = blocks.subcircuits["bias_mirrors"]
    buffer = blocks.subcircuits["idle_buffer"]
    loop_filter = netlist.read_subcircuits(LOOP_FILTER)
    if "loop_filter" not in loop_filter:
        raise MeasureError(f"{LOOP_FILTER}: no loop_filter")
    zero = [element for element in ota.of_kind("resistor") if element.model == "rppd" and "pgate" in element.nets[:2]]
    if len(zero) != 1:
        raise MeasureError(f"match_ota: {len(zero)} rppd resistors on PGATE, the model reads one Rz")
    miller = next(net for net in zero[0].nets[:2] if net != "pgate")
    resistors = {
        "sense": (netlist.resistor_chain(ota, "out", "inm"), "out", "inm"),
        "zero": (zero, "pgate", miller),
        "vbn_filter": (netlist.resistor_chain(bias, "iref", "vbn"), "iref", "vbn"),
    }
    capacitors = {
        "miller": (netlist.capacitors_between(ota, miller, "cc"), miller, "cc"),
        "sense": (netlist.capacitors_between(ota, "inm", "vss"), "inm", "vss"),
        "vbn_filter": (netlist.capacitors_between(bias, "vbn", "vss"), "vbn", "vss"),
        "idle": (netlist.capacitors_between(buffer, "idle", "vss"), "idle", "vss"),
        "shunt": (netlist.capacitors_between(loop_filter["loop_filter"], "out", "vssb"), "out", "vssb"),
    }
    spice.run(corner.folder, "passives", decks.passives_deck(corner.header, resistors, capacitors, noise.FREQUENCY),
              ["passives_dc.dat", "passives_ac.dat"])
    dc = spice.read_output(corner.folder, "passives_dc.dat")
    ac = spice.read_output(corner.folder, "passives_ac.dat")
    values = {}
    for name in resistors:
        values[f"r_{name}"] = float(dc[f"r_{name}"][0])
    for name in capacitors:
        values[f"c_{name}"] = float(ac[f"c_{name}"][0])
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"passives deck gave {name} = {value}")
    return values


# MODEL

@dataclass
class Inputs:
    """What the model's equations read, at every point of the sweep."""
    core: dict
    ota: dict
    ota_nodes: dict
    drops: dict
    inm_minus_out: np.ndarray
    offset: np.ndarray


def model_inputs(blocks, table, voltages, offsets):
    core = {role: table.cell("pump_core", group, drain=True) for role, group in core_cells(blocks)}
    ota = {role: table.cell("match_ota", group) for role, group in blocks.ota.items()}
    nets = blocks.core_nets

    def core_voltage(net):
        return voltages[("pump_core", net)]

    out = core_voltage("out")
    rep = core_voltage("rep")
    drops = {"up": core_voltage(nets["p"]) - out, "replica_up": core_voltage(nets["pr"]) - rep,
             "down": out - core_voltage(nets["n"]), "replica_down": rep - core_voltage(nets["nr"])}
    ota_nodes = {name: voltages[("match_ota", net)] for name, net in blocks.ota_nets.items() if name != "inm"}
    inm_minus_out = voltages[("match_ota", blocks.ota_nets["inm"])] - out
    return Inputs(core, ota, ota_nodes, drops, inm_minus_out, offsets)


def core_cells(blocks):
    return [(role, blocks.core[role]) for role in ("source_main", "source_replica", "sink_main", "sink_replica")]


def evaluate(inputs):
    """The model's mismatch: the OTA sets V_REP - V_OUT, the cells' g_ds turn it into eps."""
    v_d, transconductance, gain = mismatch.ota_offset(inputs.ota, inputs.ota_nodes)
    rep_minus_out = inputs.inm_minus_out + v_d - inputs.offset
    return mismatch.cell_mismatch(inputs.core, inputs.drops, rep_minus_out), gain


def time_evaluation(inputs):
    start = time.perf_counter()
    for _ in range(TIMING_RUNS):
        evaluate(inputs)
    return (time.perf_counter() - start) / TIMING_RUNS


def noise_model(blocks, table, passives, corner, probes, points):
    """Output noise at 1 MHz at each point of the zero-offset sweep."""
    index = slice(0, points)
    core = blocks.core
    nets = blocks.core_nets
    pump_core = blocks.subcircuits["pump_core"]
    match_ota = blocks.subcircuits["match_ota"]
    middle = points // 2

    def cell(name, group, drain=False):
        value = table.cell(name, group, drain)
        return mismatch.Cell(value.current[index], value.gm[index], value.gds[index], value.width)

    ota = {role: cell("match_ota", group) for role, group in blocks.ota.items()}
    cells = {role: cell("pump_core", group, drain=True) for role, group in core_cells(blocks)}

    # LOOP NODES
    rep_nets = {"rep", nets["pr"], nets["nr"]}
    gate_capacitance = (table.capacitance("pump_core", [core["source_main"], core["source_replica"]], "pgate", middle)
                        + table.capacitance("match_ota", [blocks.ota["output_up"], blocks.ota["output_down"]],
                                            "pgate", middle)
                        + wire_capacitance(pump_core, "pgate", rep_nets) + wire_capacitance(match_ota, "pgate", {"cc", "inp"})
                        + top_level_load(probes, "pgate"))
    gate_drain = (sum(float(table.value("pump_core", device, "cgdol")[middle])
                      for device in core["source_replica"].devices)
                  + wire_between(pump_core, "pgate", rep_nets) + wire_between(match_ota, "pgate", {"cc", "inp"}))
    replica_groups = [core["source_replica"], core["sink_replica"], core["switch_replica_up"], core["switch_replica_down"]]
    rep_capacitance = sum(table.capacitance("pump_core", replica_groups, net, middle) for net in rep_nets)
    rep_capacitance += table.capacitance("match_ota", [blocks.ota["pair_n_plus"], blocks.ota["pair_p_plus"]], "inp", middle)
    rep_capacitance += sum(wire_capacitance(pump_core, net, {"pgate"}) for net in rep_nets)
    rep_capacitance += wire_capacitance(match_ota, "inp", {"pgate"}) + top_level_load(probes, "rep")

    loop = noise.Loop(
        transconductance=mismatch.ota_transconductance(ota),
        output_conductance=ota["output_up"].gds + ota["output_down"].gds,
        gate_capacitance=gate_capacitance,
        zero_resistance=passives["r_zero"],
        miller_capacitance=passives["c_miller"],
        replica_gm_source=cells["source_replica"].gm,
        replica_gm_sink=cells["sink_replica"].gm,
        rep_conductance=cells["source_replica"].gds + cells["sink_replica"].gds,
        rep_capacitance=rep_capacitance,
        gate_drain_capacitance=gate_drain,
    )

    # SOURCES
    diode = blocks.bias["reference_diode"]
    diode_noise = table.noise("bias_mirrors", diode)[index]
    diode_conductance = (table.total("bias_mirrors", diode, "gm") + table.total("bias_mirrors", diode, "gds"))[index]
    vbn_capacitance = (passives["c_vbn_filter"]
                       + table.capacitance("pump_core", [core["sink_main"], core["sink_replica"]], "vbn", middle)
                       + wire_capacitance(pump_core, "vbn") + top_level_load(probes, "vbn"))
    vbn = ((diode_noise / diode_conductance ** 2 + 4 * noise.BOLTZMANN * noise.kelvin(corner.temperature)
            * passives["r_vbn_filter"]) * noise.low_pass(passives["r_vbn_filter"], vbn_capacitance, noise.FREQUENCY))
    sense = (4 * noise.BOLTZMANN * noise.kelvin(corner.temperature) * passives["r_sense"]
             * noise.low_pass(passives["r_sense"], passives["c_sense"], noise.FREQUENCY))
    ota_densities = {role: table.noise("match_ota", group)[index] for role, group in blocks.ota.items()}
    sources = noise.NoiseSources(
        source_main=table.noise("pump_core", core["source_main"])[index],
        sink_main=table.noise("pump_core", core["sink_main"])[index],
        source_replica=table.noise("pump_core", core["source_replica"])[index],
        sink_replica=table.noise("pump_core", core["sink_replica"])[index],
        ota_output=noise.ota_output_noise(ota, ota_densities),
        zero_resistor=noise.resistor_noise(passives["r_zero"], corner.temperature),
        sense_input=sense,
        vbn=vbn,
    )
    result = noise.output_noise(loop, sources, cells["source_main"].gm, cells["sink_main"].gm)
    return result, loop, {"c_pgate": gate_capacitance, "c_rep": rep_capacitance, "c_vbn": vbn_capacitance}


def unity_gain_frequency(loop, point):
    """Frequency where the loop gain at one point falls through 1, by bisection on a log scale."""
    single = noise.Loop(**{name: (value[point] if isinstance(value, np.ndarray) else value)
                           for name, value in vars(loop).items()})
    low, high = 1e3, 1e9
    if abs(single.loop_gain(low)[0]) < 1 or abs(single.loop_gain(high)[0]) > 1:
        raise MeasureError("the loop gain does not cross 1 between 1 kHz and 1 GHz")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(single.loop_gain(middle)[0]) > 1:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def parameters_file(output_voltage):
    """Name of the charge parameters at one output voltage in the bench's run folder."""
    return f"charge_parameters_{output_voltage:.1f}.json"


def timing_figures(corner, blocks, table, probes, middle, source_node, sink_node, idle, label="1.5"):
    """Reset overlap and the effective widening of each current pulse by the drivers.

    A switch starts to conduct where its gate passes its node's voltage by its threshold,
    the threshold taken from its operating point with both currents on.
    """
    core = blocks.core
    pump_core = blocks.subcircuits["pump_core"]

    def threshold(group):
        return np.mean([abs(float(table.value("pump_core", device, "vth")[middle])) for device in group.devices])

    thresholds = {"su": source_node - threshold(core["switch_up"]),
                  "si": source_node - threshold(core["switch_up_idle"]),
                  "sd": sink_node + threshold(core["switch_down"]),
                  "sn": sink_node + threshold(core["switch_down_idle"])}
    loads = {}
    for net, group in (("su_b", core["switch_up"]), ("si_b", core["switch_up_idle"]), ("sd", core["switch_down"]),
                       ("si", core["switch_down_idle"])):
        loads[net] = (table.capacitance("pump_core", [group], net, middle) + wire_capacitance(pump_core, net)
                      + top_level_load(probes, net))
    name = f"timing_{label}"
    spice.run(corner.folder, name,
              decks.timing_deck(corner.header, corner.netlist, corner.vdd, loads, thresholds, idle, f"{name}.txt"),
              [f"{name}.txt"])
    edges = spice.read_prints(corner.folder / f"{name}.txt", decks.TIMING_NAMES)

    def window(on, idle_off, off, idle_on):
        # A break before make leaves the cell's charge on its node, and the switch that
        # closes next passes it on. While both conduct, the current splits about evenly.
        start = idle_off if on > idle_off else (on + idle_off) / 2
        end = off if idle_on > off else (off + idle_on) / 2
        return end - start

    up_width = edges["up_fall"] - edges["up_rise"]
    down_width = edges["down_fall"] - edges["down_rise"]
    up = window(edges["up_on"], edges["up_idle_off"], edges["up_off"], edges["up_idle_on"])
    down = window(edges["down_on"], edges["down_idle_off"], edges["down_off"], edges["down_idle_on"])
    return {"reset_width": (up_width + down_width) / 2, "up_width_offset": up - up_width,
            "down_width_offset": down - down_width, "thresholds": thresholds, "edges": edges}


@dataclass
class ChargeAtVoltage:
    parameters: charge.ChargeParameters
    source_node: float
    sink_node: float


def output_node_capacitances(corner):
    """Capacitance at OUT besides the loop filter, switches at rest, at each charge voltage.

    It counts the pump bench's join and hold switches, since the charges that the model is
    held to are those that its ammeter sees.
    """
    spice.run(corner.folder, "output_node",
              decks.output_node_deck(corner.header, corner.netlist, CHARGE_VOLTAGES, noise.FREQUENCY),
              ["output_node.txt"])
    names = [f"c_out_{decks.output_label(level)}" for level in CHARGE_VOLTAGES]
    values = spice.read_prints(corner.folder / "output_node.txt", names)
    capacitances = {level: values[name] for level, name in zip(CHARGE_VOLTAGES, names)}
    for level, value in capacitances.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"output node deck gave {value} F at OUT = {level} V")
    return capacitances


def charge_parameters(corner, blocks, table, probes, voltages, result, passives, buffer, point, node_capacitance):
    """The charge model's parameters at one point of the sweep."""
    nets = blocks.core_nets
    core = blocks.core
    pump_core = blocks.subcircuits["pump_core"]
    output_voltage = float(voltages[("pump_core", "out")][point])
    timing = timing_figures(corner, blocks, table, probes, point,
                            float(voltages[("pump_core", nets["p"])][point]),
                            float(voltages[("pump_core", nets["n"])][point]),
                            float(voltages[("pump_core", "idle")][point]), f"{output_voltage:.1f}")
    c_p = switched_node_capacitance(table, pump_core, core, ("source_main",), ("switch_up", "switch_up_idle"),
                                    nets["p"], point)
    c_n = switched_node_capacitance(table, pump_core, core, ("sink_main", "padding"),
                                    ("switch_down", "switch_down_idle"), nets["n"], point)
    idle_offset = (voltages[("pump_core", "idle")] - voltages[("pump_core", "out")])[point]
    parameters = charge.ChargeParameters(
        corner=corner.name,
        output_voltage=output_voltage,
        source_current=float(result.source_current[point]),
        sink_current=float(result.sink_current[point]),
        reset_width=float(timing["reset_width"]),
        up_width_offset=float(timing["up_width_offset"]),
        down_width_offset=float(timing["down_width_offset"]),
        source_node_capacitance=float(c_p),
        sink_node_capacitance=float(c_n),
        idle_capacitance=passives["c_idle"],
        idle_offset=float(idle_offset),
        idle_transconductance=float(mismatch.ota_transconductance(buffer)[point]),
        idle_current_limit=float(mismatch.ota_current_limit(buffer)[point]),
        output_capacitance=passives["c_shunt"],
        output_node_capacitance=float(node_capacitance),
        reference_period=REFERENCE_PERIOD,
    )
    return ChargeAtVoltage(parameters, c_p, c_n)


# MAIN

def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    blocks = Blocks.read(corner.netlist)
    probes = decks.Probes(blocks.subcircuits)

    devices = blocks.devices()
    nets = sorted({(cell, net) for cell, device in devices for net in device.nets})
    nets += [("pump_core", "out"), ("pump_core", "rep"), ("pump_core", "idle"), ("match_ota", blocks.ota_nets["inm"])]
    nets = sorted(set(nets))
    nodes = sorted({probes.node(*key) for key in nets})

    # WHOLE CIRCUIT
    tables, circuit_time = circuit_runs(corner, probes, nodes)
    voltages = sweep_voltages(tables, probes, nets)
    points = len(tables[decks.sweep_name("both", 0.0)]["i(vout)"])
    circuit_zero = circuit_mismatch(tables, 0.0)
    circuit_offset = circuit_mismatch(tables, decks.OFFSET)
    output_voltage = voltages[("pump_core", "out")][:points]
    middle = int(np.argmin(np.abs(output_voltage - OUTPUT_VOLTAGE)))
    if abs(output_voltage[middle] - OUTPUT_VOLTAGE) > 1e-6:
        raise MeasureError(f"the sweep has no point at {OUTPUT_VOLTAGE} V")

    # DEVICES AND PASSIVES ALONE
    device_voltages = {(cell, net): voltages[(cell, net)] for cell, device in devices for net in device.nets}
    spice.run(corner.folder, "devices", decks.devices_deck(corner.header, devices, device_voltages), ["devices.dat"])
    table = DeviceTable(spice.read_output(corner.folder, "devices.dat"), voltages)
    passives = passive_values(corner, blocks)

    # MISMATCH
    offsets = np.concatenate([np.zeros(points), np.full(points, decks.OFFSET)])
    inputs = model_inputs(blocks, table, voltages, offsets)
    result, gain = evaluate(inputs)
    model_time = time_evaluation(inputs)
    model_zero = result.eps[:points]
    model_offset = result.eps[points:]
    rep_circuit = voltages[("pump_core", "rep")] - voltages[("pump_core", "out")]
    rep_error = mismatch.largest_difference(result.rep_minus_out[:points], rep_circuit[:points])

    # NOISE
    output_noise, loop, capacitances = noise_model(blocks, table, passives, corner, probes, points)
    spice.run(corner.folder, "noise", decks.noise_deck(corner.header, corner.netlist), ["noise_circuit.dat"])
    circuit_noise = float(spice.read_output(corner.folder, "noise_circuit.dat")["onoise_spectrum"][0])
    crossover = unity_gain_frequency(loop, middle)
    loop_gain = abs(loop.loop_gain(noise.FREQUENCY)[middle])

    # CHARGE
    buffer = {role: table.cell("idle_buffer", group) for role, group in blocks.buffer.items()}
    charges = {}
    node_capacitances = output_node_capacitances(corner)
    for level in CHARGE_VOLTAGES:
        point = int(np.argmin(np.abs(output_voltage - level)))
        if abs(output_voltage[point] - level) > 1e-6:
            raise MeasureError(f"the sweep has no point at {level} V")
        charges[level] = charge_parameters(corner, blocks, table, probes, voltages, result, passives, buffer, point,
                                           node_capacitances[level])
        charge.save_parameters(charges[level].parameters, corner.folder / parameters_file(level))
    parameters = charges[OUTPUT_VOLTAGE].parameters
    c_p, c_n = charges[OUTPUT_VOLTAGE].source_node, charges[OUTPUT_VOLTAGE].sink_node
    figures = charge.bench_figures(parameters)

    # TABLES
    write_table(corner.folder / TABLE, output_voltage, circuit_zero, model_zero, output_noise.total)
    noise.write_contributions(corner.folder / NOISE_TABLE, noise.group_contributions(output_noise.contributions, middle))

    # FIGURES
    shift_model, shift_circuit, sign_ratio = mismatch.offset_shift(model_zero, model_offset, circuit_zero,
                                                                   circuit_offset)
    sign_least, sign_largest = mismatch.pointwise_ratio(model_zero, model_offset, circuit_zero, circuit_offset)
    lines = {
        "error_pp": 100 * mismatch.largest_difference(model_zero, circuit_zero),
        "worst_pct": 100 * abs(largest_magnitude(model_zero)),
        "worst_signed_pct": 100 * largest_magnitude(model_zero),
        "mid_pct": 100 * abs(model_zero[middle]),
        "mid_signed_pct": 100 * model_zero[middle],
        "circuit_worst_signed_pct": 100 * largest_magnitude(circuit_zero),
        "circuit_mid_signed_pct": 100 * circuit_zero[middle],
        "shift_model_pp": 100 * shift_model,
        "shift_circuit_pp": 100 * shift_circuit,
        "sign_ratio": sign_ratio,
        "sign_ratio_least": sign_least,
        "sign_ratio_largest": sign_largest,
        "rep_error_mv": 1e3 * rep_error,
        "ota_gain_db_min": 20 * np.log10(np.min(gain[:points])),
        "noise_pa": 1e12 * output_noise.total[middle],
        "noise_max_pa": 1e12 * np.max(output_noise.total),
        "noise_circuit_pa": 1e12 * circuit_noise,
        "loop_crossover_mhz": crossover / 1e6,
        "loop_gain_1mhz": loop_gain,
        "inl_pct": figures["inl_pct"],
        "full_scale_fc": figures["full_scale_fc"],
        "history_fc": figures["history_fc"],
        "reset_width_ns": 1e9 * parameters.reset_width,
        "source_width_ratio": blocks.core["source_main"].width / blocks.core["source_replica"].width,
        "sink_width_ratio": blocks.core["sink_main"].width / blocks.core["sink_replica"].width,
        "c_p_ff": 1e15 * c_p,
        "c_n_ff": 1e15 * c_n,
        "c_out_node_ff": 1e15 * parameters.output_node_capacitance,
        "circuit_sweep_s": circuit_time,
        "model_evaluation_ms": 1e3 * model_time,
        "speed_ratio": circuit_time / model_time,
    }
    for name, value in lines.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print_cells(blocks)
    print_contributions(output_noise, middle)
    return 0


def write_table(path, output_voltage, circuit, model, output_noise):
    rows = ["vout_v\tcircuit_mismatch_pct\tmodel_mismatch_pct\tmodel_noise_pa"]
    rows += [f"{v:.4f}\t{100 * c:.6f}\t{100 * m:.6f}\t{1e12 * n:.4f}"
             for v, c, m, n in zip(output_voltage, circuit, model, output_noise)]
    Path(path).write_text("\n".join(rows) + "\n")


def print_cells(blocks):
    print("current cells read from the netlist, fingers and total width:")
    for role in ("source_main", "source_replica", "sink_main", "sink_replica"):
        group = blocks.core[role]
        print(f"  {role:<16} {group.fingers:4d}  {group.width * 1e6:8.1f} um")


def print_contributions(output_noise, index):
    print(f"noise contributions at 1 MHz, {OUTPUT_VOLTAGE} V (pA/rtHz):")
    for name, value in sorted(output_noise.contributions.items(), key=lambda item: -item[1][index]):
        print(f"  {name:<16} {1e12 * value[index]:8.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
