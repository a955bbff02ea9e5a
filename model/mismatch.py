from dataclasses import dataclass

import numpy as np

from model.measure import MeasureError


@dataclass
class Cell:
    """One group of devices at its operating points: I_D, g_m and g_ds summed, and its width."""
    current: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    width: float

    def __post_init__(self):
        self.current = np.asarray(self.current, dtype=float)
        self.gm = np.asarray(self.gm, dtype=float)
        self.gds = np.asarray(self.gds, dtype=float)
        if not self.width > 0:
            raise MeasureError(f"a cell needs a positive width, got {self.width!r}")
        for name in ("current", "gm", "gds"):
            values = getattr(self, name)
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"cell {name} holds a value that is not finite")
        if np.any(self.gds < 0):
            raise MeasureError("cell g_ds is negative")


# MATCHING OTA

def ota_offset(ota, nodes):
    """V_INP - V_INM at which the OTA's output current is zero, and the OTA's G_m and A_OTA.

    Pairs 1/2 (NMOS, drains A and C) and 3/4 (PMOS, drains B and D) feed mirror 8-9 from C
    into B, mirror 11-12 from D into A, and the output mirrors 7-13 (A) and 10-14 (B) at the
    output node. Each mirror passes its input current in its width ratio plus g_ds times its
    drain voltage difference, so with v_d = 0

        I_out,0 = k_13 (I_1 + I_12) + g_13 (V_A - V_PGATE) - k_14 (I_3 + I_9) - g_14 (V_PGATE - V_B)

    and v_d = -I_out,0 / G_m. The g_13 and g_14 terms give V_PGATE / A_OTA.
    """
    pair_n = ota["pair_n_plus"], ota["pair_n_minus"]
    pair_p = ota["pair_p_plus"], ota["pair_p_minus"]
    v_a, v_b, v_c, v_d = nodes["a"], nodes["b"], nodes["c"], nodes["d"]
    v_out = nodes["out"]

    i_tn = ota["tail_n"].current
    i_tp = ota["tail_p"].current
    g_pair_n = pair_n[0].gds + pair_n[1].gds
    g_pair_p = pair_p[0].gds + pair_p[1].gds
    i_1 = i_tn / 2 + g_pair_n * (v_a - v_c) / 4
    i_2 = i_tn / 2 - g_pair_n * (v_a - v_c) / 4
    i_3 = i_tp / 2 + g_pair_p * (v_d - v_b) / 4
    i_4 = i_tp / 2 - g_pair_p * (v_d - v_b) / 4

    k_9, k_12, k_13, k_14 = mirror_ratios(ota)
    i_9 = k_9 * i_2 + ota["mirror_c_to_b"].gds * (v_c - v_b)
    i_12 = k_12 * i_4 + ota["mirror_d_to_a"].gds * (v_a - v_d)
    g_13 = ota["output_up"].gds
    g_14 = ota["output_down"].gds
    i_up = k_13 * (i_1 + i_12) + g_13 * (v_a - v_out)
    i_down = k_14 * (i_3 + i_9) + g_14 * (v_out - v_b)
    i_out = i_up - i_down

    transconductance = ota_transconductance(ota)
    if np.any(g_13 + g_14 <= 0):
        raise MeasureError("the OTA's output conductance is not positive at every point")
    gain = transconductance / (g_13 + g_14)
    return -i_out / transconductance, transconductance, gain


def mirror_ratios(ota):
    """k_9, k_12, k_13 and k_14: each mirror's output width over its diode's."""
    return (ota["mirror_c_to_b"].width / ota["diode_c"].width,
            ota["mirror_d_to_a"].width / ota["diode_d"].width,
            ota["output_up"].width / ota["diode_a"].width,
            ota["output_down"].width / ota["diode_b"].width)


def ota_transconductance(ota):
    """G_m = (k_13 (g_m1 + k_12 g_m4) + k_14 (g_m3 + k_9 g_m2)) / 2, each pair device taking v_d / 2."""
    k_9, k_12, k_13, k_14 = mirror_ratios(ota)
    transconductance = (k_13 * (ota["pair_n_plus"].gm + k_12 * ota["pair_p_minus"].gm)
                        + k_14 * (ota["pair_p_plus"].gm + k_9 * ota["pair_n_minus"].gm)) / 2
    if np.any(transconductance <= 0):
        raise MeasureError("the OTA's G_m is not positive at every point")
    return transconductance


def ota_current_limit(ota):
    """Largest output current either way, all of both pairs' current on one side."""
    k_9, k_12, k_13, k_14 = mirror_ratios(ota)
    i_n = ota["pair_n_plus"].current + ota["pair_n_minus"].current
    i_p = ota["pair_p_plus"].current + ota["pair_p_minus"].current
    return np.minimum(k_13 * (i_n + k_12 * i_p), k_14 * (i_p + k_9 * i_n))


# CURRENT CELLS

@dataclass
class Mismatch:
    eps: np.ndarray                  # (Iup - Idn) / I
    source_current: np.ndarray       # Iup
    sink_current: np.ndarray         # Idn
    rep_minus_out: np.ndarray        # V_REP - V_OUT
    source_difference: np.ndarray    # V_PR - V_P
    sink_difference: np.ndarray      # V_NR - V_N


def cell_mismatch(core, drops, rep_minus_out):
    """Iup and Idn from the replica branch's current and the main cells' drain voltage differences.

        V_PR - V_P = (V_REP - V_OUT) + (drop_RSP - drop_SU)
        V_NR - V_N = (V_REP - V_OUT) - (drop_RSN - drop_SD)
        Iup = k_p (I_R + g_ds,p (V_PR - V_P)),   Idn = k_n (I_R - g_ds,n (V_NR - V_N))

    The matching loop holds the replica source at the replica sink's current I_R, and k_p and
    k_n are the main cells' widths over their replicas'.
    """
    source_difference = rep_minus_out + (drops["replica_up"] - drops["up"])
    sink_difference = rep_minus_out - (drops["replica_down"] - drops["down"])

    k_p = core["source_main"].width / core["source_replica"].width
    k_n = core["sink_main"].width / core["sink_replica"].width
    i_replica = core["sink_replica"].current
    g_ds_p = core["source_replica"].gds
    g_ds_n = core["sink_replica"].gds

    i_up = k_p * (i_replica + g_ds_p * source_difference)
    i_down = k_n * (i_replica - g_ds_n * sink_difference)
    eps = relative_difference(i_up, i_down)
    return Mismatch(eps, i_up, i_down, np.asarray(rep_minus_out, dtype=float), source_difference,
                    sink_difference)


def relative_difference(i_up, i_down):
    """(Iup - Idn) over their mean, as the mismatch bench normalises."""
    i_up = np.asarray(i_up, dtype=float)
    i_down = np.asarray(i_down, dtype=float)
    mean = (i_up + i_down) / 2
    if np.any(mean <= 0):
        raise MeasureError("the mean of Iup and Idn is not positive")
    return (i_up - i_down) / mean


def circuit_mismatch(both, up_alone, down_alone):
    """The circuit's signed mismatch from OUT's current with both on and with each alone."""
    both = np.asarray(both, dtype=float)
    mean = (np.asarray(up_alone, dtype=float) + np.asarray(down_alone, dtype=float)) / 2
    if np.any(mean <= 0):
        raise MeasureError("the mean of the source and sink currents alone is not positive")
    return both / mean


# FIGURES

def largest_difference(model, circuit):
    """max |model - circuit| over the points, the model's error against the circuit."""
    model = np.asarray(model, dtype=float)
    circuit = np.asarray(circuit, dtype=float)
    if model.shape != circuit.shape or model.size == 0:
        raise MeasureError(f"model has {model.size} points and the circuit {circuit.size}")
    return float(np.max(np.abs(model - circuit)))


def offset_shift(model_zero, model_offset, circuit_zero, circuit_offset):
    """Mean change of eps that the model and the circuit give for the OTA offset, and their ratio."""
    model_shift = float(np.mean(np.asarray(model_offset) - np.asarray(model_zero)))
    circuit_shift = float(np.mean(np.asarray(circuit_offset) - np.asarray(circuit_zero)))
    if circuit_shift == 0 or not np.isfinite(circuit_shift):
        raise MeasureError(f"the circuit's mismatch moved by {circuit_shift} with the OTA offset")
    return model_shift, circuit_shift, model_shift / circuit_shift


def pointwise_ratio(model_zero, model_offset, circuit_zero, circuit_offset):
    """Least and largest ratio of the model's change of eps to the circuit's, point by point."""
    model_change = np.asarray(model_offset, dtype=float) - np.asarray(model_zero, dtype=float)
    circuit_change = np.asarray(circuit_offset, dtype=float) - np.asarray(circuit_zero, dtype=float)
    if model_change.shape != circuit_change.shape or model_change.size == 0:
        raise MeasureError(f"model has {model_change.size} changes and the circuit {circuit_change.size}")
    if np.any(circuit_change == 0) or not np.all(np.isfinite(circuit_change)):
        raise MeasureError("the circuit's mismatch did not move with the OTA offset at every point")
    ratio = model_change / circuit_change
    return float(np.min(ratio)), float(np.max(ratio))

