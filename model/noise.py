from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.measure import MeasureError
from model.mismatch import mirror_ratios

BOLTZMANN = 1.380649e-23
FREQUENCY = 1e6


def kelvin(celsius):
    return celsius + 273.15


def drain_noise(sid, sfl, frequency=FREQUENCY):
    """Drain current noise density in A^2/Hz, white plus flicker (PSP's 1/f at 1 Hz)."""
    sid = np.asarray(sid, dtype=float)
    sfl = np.asarray(sfl, dtype=float)
    if np.any(sid < 0) or np.any(sfl < 0) or not np.all(np.isfinite(sid + sfl)):
        raise MeasureError("a device's noise density is negative or not finite")
    return sid + sfl / frequency


def resistor_noise(resistance, celsius):
    """Thermal current noise density of a resistor, 4kT/R in A^2/Hz."""
    if not resistance > 0:
        raise MeasureError(f"resistance must be positive, got {resistance!r}")
    return 4 * BOLTZMANN * kelvin(celsius) / resistance


@dataclass
class Loop:
    """Small-signal matching loop at PGATE (g), the Miller node (x) and REP (r).

    The OTA drives G_m (v_r - v_INM) into g, where G_o and C_g load it. Rz runs from g to x and
    Cc from x to r. The replica source draws -g_m,p v_g into r, the replica sink g_m,n v_VBN out
    of it, and G_r and C_r load r. C_gr is the replica source's gate-drain overlap.
    """
    transconductance: np.ndarray     # G_m of the OTA
    output_conductance: np.ndarray   # G_o at PGATE
    gate_capacitance: np.ndarray     # C_g
    zero_resistance: float           # Rz
    miller_capacitance: float        # Cc
    replica_gm_source: np.ndarray    # g_m,p of the replica source
    replica_gm_sink: np.ndarray      # g_m,n of the replica sink
    rep_conductance: np.ndarray      # G_r
    rep_capacitance: np.ndarray      # C_r
    gate_drain_capacitance: np.ndarray  # C_gr

    def matrix(self, frequency, open_loop=False):
        """Nodal admittance matrix, one for each point; open_loop leaves out the OTA's G_m v_r."""
        s = 2j * np.pi * frequency
        size = np.broadcast(self.transconductance, self.rep_conductance, self.output_conductance).size

        def full(value):
            return np.broadcast_to(np.asarray(value, dtype=complex), (size,))

        g_z = 1 / self.zero_resistance
        c_gr = full(self.gate_drain_capacitance)
        matrix = np.zeros((size, 3, 3), dtype=complex)
        matrix[:, 0, 0] = full(self.output_conductance) + s * full(self.gate_capacitance) + g_z + s * c_gr
        matrix[:, 0, 1] = -g_z
        matrix[:, 0, 2] = -s * c_gr - (0 if open_loop else full(self.transconductance))
        matrix[:, 1, 0] = -g_z
        matrix[:, 1, 1] = g_z + s * self.miller_capacitance
        matrix[:, 1, 2] = -s * self.miller_capacitance
        matrix[:, 2, 0] = full(self.replica_gm_source) - s * c_gr
        matrix[:, 2, 1] = -s * self.miller_capacitance
        matrix[:, 2, 2] = (full(self.rep_conductance) + s * full(self.rep_capacitance)
                           + s * self.miller_capacitance + s * c_gr)
        return matrix, full

    def solve(self, frequency, inject_g=0.0, inject_x=0.0, inject_r=0.0, v_inm=0.0, v_vbn=0.0):
        """Node voltages (v_g, v_x, v_r) for currents injected into each node and the two inputs."""
        matrix, full = self.matrix(frequency)
        currents = np.zeros(matrix.shape[:2], dtype=complex)
        currents[:, 0] = full(inject_g) - full(self.transconductance) * full(v_inm)
        currents[:, 1] = full(inject_x)
        currents[:, 2] = full(inject_r) - full(self.replica_gm_sink) * full(v_vbn)
        return np.linalg.solve(matrix, currents[..., None])[..., 0].T

    def loop_gain(self, frequency):
        """Return ratio of the loop broken at the OTA's input: -v_r for a unit input there."""
        matrix, full = self.matrix(frequency, open_loop=True)
        currents = np.zeros(matrix.shape[:2], dtype=complex)
        currents[:, 0] = full(self.transconductance)
        return -np.linalg.solve(matrix, currents[..., None])[:, 2, 0]


@dataclass
class NoiseSources:
    """Noise densities in A^2/Hz (currents) or V^2/Hz (voltages) at one or more points."""
    source_main: np.ndarray
    sink_main: np.ndarray
    source_replica: np.ndarray
    sink_replica: np.ndarray
    ota_output: np.ndarray       # current noise that the OTA delivers into PGATE
    zero_resistor: np.ndarray    # Rz, as a current across it
    sense_input: np.ndarray      # voltage at INM from the sense low-pass
    vbn: np.ndarray              # voltage at VBN after its filter


def ota_output_noise(ota, densities):
    """Current noise of the OTA's devices at its output, each through its mirror ratios.

    Tails split equally into both sides of their pair and cancel at the output.
    """
    k_9, k_12, k_13, k_14 = mirror_ratios(ota)
    side_a = densities["pair_n_plus"] + densities["diode_a"] + densities["mirror_d_to_a"] \
        + k_12 ** 2 * (densities["pair_p_minus"] + densities["diode_d"])
    side_b = densities["pair_p_plus"] + densities["diode_b"] + densities["mirror_c_to_b"] \
        + k_9 ** 2 * (densities["pair_n_minus"] + densities["diode_c"])
    return k_13 ** 2 * side_a + k_14 ** 2 * side_b + densities["output_up"] + densities["output_down"]


def low_pass(resistance, capacitance, frequency):
    return 1 / np.abs(1 + 2j * np.pi * frequency * resistance * capacitance) ** 2


@dataclass
class OutputNoise:
    total: np.ndarray                 # A/rtHz at OUT
    contributions: dict               # name -> A/rtHz at OUT
    loop_transfer: np.ndarray         # |T|, replica current to OUT current


def output_noise(loop, sources, main_gm_source, main_gm_sink, frequency=FREQUENCY):
    """Current noise at OUT, both currents on.

    The main source and main sink reach OUT directly. The replica cells' currents reach OUT
    through the loop as T = -g_m,p,main v_g per unit injected at REP. VBN moves both sinks and
    the loop copies only the replica's share onto the source, so VBN reaches OUT as
    g_m,n,main (1 - T).
    """
    v_g, v_x, v_r = loop.solve(frequency, inject_r=1.0)
    transfer = -main_gm_source * v_g
    contributions = {
        "source_main": sources.source_main,
        "sink_main": sources.sink_main,
        "source_replica": np.abs(transfer) ** 2 * sources.source_replica,
        "sink_replica": np.abs(transfer) ** 2 * sources.sink_replica,
    }

    v_g, _, _ = loop.solve(frequency, v_vbn=1.0)
    contributions["vbn"] = np.abs(-main_gm_source * v_g - main_gm_sink) ** 2 * sources.vbn

    v_g, _, _ = loop.solve(frequency, inject_g=1.0)
    contributions["ota"] = np.abs(main_gm_source * v_g) ** 2 * sources.ota_output

    v_g, _, _ = loop.solve(frequency, inject_g=1.0, inject_x=-1.0)
    contributions["zero_resistor"] = np.abs(main_gm_source * v_g) ** 2 * sources.zero_resistor

    v_g, _, _ = loop.solve(frequency, v_inm=1.0)
    contributions["sense"] = np.abs(main_gm_source * v_g) ** 2 * sources.sense_input

    total = np.sqrt(sum(contributions.values()))
    return OutputNoise(total, {name: np.sqrt(value) for name, value in contributions.items()}, np.abs(transfer))


# CONTRIBUTIONS BY GROUP

# The zero resistor Rz is the one source outside the named groups.
GROUPS = {
    "main_sink": ("sink_main",),
    "main_source": ("source_main",),
    "replica_sink": ("sink_replica",),
    "replica_source": ("source_replica",),
    "vbn": ("vbn",),
    "ota": ("ota",),
    "sense_resistors": ("sense",),
    "others": ("zero_resistor",),
}


def group_contributions(contributions, index):
    """Output noise in A/rtHz of each group at one point, its members added in power."""
    members = [name for names in GROUPS.values() for name in names]
    unknown = sorted(set(contributions) - set(members))
    missing = sorted(set(members) - set(contributions))
    if unknown or missing:
        raise MeasureError(f"noise contributions: unknown {unknown or 'none'}, missing {missing or 'none'}")
    groups = {}
    for group, names in GROUPS.items():
        power = sum(float(np.asarray(contributions[name])[index]) ** 2 for name in names)
        if not np.isfinite(power) or power < 0:
            raise MeasureError(f"noise contribution of {group} is not a finite density")
        groups[group] = np.sqrt(power)
    return groups


def write_contributions(path, groups):
    rows = ["group\tnoise_a_rthz"]
    rows += [f"{group}\t{value:.6e}" for group, value in groups.items()]
    rows.append(f"total\t{np.sqrt(sum(value ** 2 for value in groups.values())):.6e}")
    Path(path).write_text("\n".join(rows) + "\n")
