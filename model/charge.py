import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from model.measure import MeasureError, best_line_inl

# Phase errors of the pump bench's sweep, in seconds.
BENCH_PHASES = tuple(sorted(sign * step * 1e-9 for step in (0.25, 0.5, 1, 2, 3, 4, 5) for sign in (-1, 1))) + (0.0,)
FULL_SCALE_PHASE = 5e-9
STEADY_CYCLES = 200


@dataclass
class ChargeParameters:
    """One corner's charge model at one output voltage, in SI units."""
    corner: str
    output_voltage: float             # V_OUT
    source_current: float             # Iup
    sink_current: float               # Idn
    reset_width: float                # t_r, the phase detector's reset overlap of UP and DN
    up_width_offset: float            # the drivers' widening of the UP current pulse
    down_width_offset: float          # the same for DN
    source_node_capacitance: float    # C_P
    sink_node_capacitance: float      # C_N
    idle_capacitance: float           # C_IDLE
    idle_offset: float                # V_IDLE - V_OUT at rest
    idle_transconductance: float      # G_m of the idle buffer
    idle_current_limit: float         # largest current the idle buffer drives into IDLE
    output_capacitance: float         # the loop filter's shunt, C_OUT
    output_node_capacitance: float    # everything else at OUT, C_NODE
    reference_period: float

    def __post_init__(self):
        for item in fields(self):
            if item.name == "corner":
                continue
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"charge parameter {item.name} is {value!r}, not a finite number")
        positive = ("source_current", "sink_current", "reset_width", "source_node_capacitance",
                    "sink_node_capacitance", "idle_capacitance", "idle_transconductance",
                    "idle_current_limit", "output_capacitance", "reference_period")
        for name in positive:
            if not getattr(self, name) > 0:
                raise MeasureError(f"charge parameter {name} must be positive, got {getattr(self, name)!r}")
        if self.output_node_capacitance < 0:
            raise MeasureError(f"charge parameter output_node_capacitance is negative: {self.output_node_capacitance!r}")


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=2) + "\n")


def load_parameters(path):
    """A ChargeParameters from the JSON file that the model bench writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from None
    if not isinstance(values, dict):
        raise MeasureError(f"{path}: not a table of parameters")
    names = {item.name for item in fields(ChargeParameters)}
    missing = sorted(names - set(values))
    unknown = sorted(set(values) - names)
    if missing or unknown:
        raise MeasureError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
    return ChargeParameters(**values)


# IDLE BUFFER

def idle_error(error, drive, duration, parameters):
    """IDLE - OUT, less its rest offset, after duration.

    drive is the rate at which the pump pulls IDLE below OUT (V/s). The buffer restores
    G_m times the error, up to its current limit:

        de/dt = -drive - min(G_m |e|, I_max) sign(e) / C_IDLE
    """
    tau = parameters.idle_capacitance / parameters.idle_transconductance
    bound = parameters.idle_current_limit / parameters.idle_transconductance
    slew = parameters.idle_current_limit / parameters.idle_capacitance
    remaining = duration
    for _ in range(4):
        if remaining <= 0:
            break
        if abs(error) > bound:
            # Slewing: straight towards the bound, or away from it if the drive wins.
            rate = -drive - math.copysign(slew, error)
            if rate == 0 or (rate > 0) == (error > 0):
                return error + rate * remaining
            time = min(remaining, (abs(error) - bound) / abs(rate))
            error += rate * time
            remaining -= time
            if remaining > 0:
                error = math.copysign(bound, error)
            continue
        target = -drive * tau
        if abs(target) <= bound:
            return target + (error - target) * math.exp(-remaining / tau)
        # The drive outruns the buffer: it leaves the linear region at the bound.
        edge = math.copysign(bound, target)
        ratio = (edge - target) / (error - target)
        time = -tau * math.log(ratio) if 0 < ratio < 1 else 0.0
        if time >= remaining:
            return target + (error - target) * math.exp(-remaining / tau)
        # Just past the bound, so that the next pass slews.
        error = edge * (1 + 1e-12)
        remaining -= time
    return error


# ONE CYCLE

def cycle(parameters, phase, error):
    """Charge into OUT over one reference cycle and IDLE's error at the next cycle's start.

    For phase > 0 UP rises first and DN follows after phase, and both fall together a reset
    width later. While only UP is on, the sink still draws from IDLE and the source charges
    OUT, so IDLE - OUT falls. Each switch that joins its node to OUT moves C (V_IDLE - V_OUT)
    into OUT. phase < 0 swaps the roles. The loop filter's shunt takes its share of the
    charge, C_OUT / (C_OUT + C_NODE); the rest stays on OUT's own capacitance.
    """
    p = parameters
    i_up, i_down = p.source_current, p.sink_current
    rest = p.idle_offset
    lead = abs(phase)
    c_out = p.output_capacitance + p.output_node_capacitance

    if phase >= 0:
        first, second = p.source_node_capacitance, p.sink_node_capacitance
        drive = i_down / p.idle_capacitance + i_up / c_out
        up_width, down_width = lead + p.reset_width, p.reset_width
    else:
        first, second = p.sink_node_capacitance, p.source_node_capacitance
        drive = -(i_up / p.idle_capacitance + i_down / c_out)
        up_width, down_width = p.reset_width, lead + p.reset_width

    charge = i_up * (up_width + p.up_width_offset) - i_down * (down_width + p.down_width_offset)
    charge += first * (rest + error)
    error = idle_error(error, drive, lead, p)
    charge += second * (rest + error)

    # Both on OUT, then both back on IDLE until the next cycle.
    error = idle_error(error, (i_up - i_down) / c_out, p.reset_width, p)
    error = idle_error(error, (i_down - i_up) / p.idle_capacitance, p.reference_period - lead - p.reset_width, p)
    return filter_share(charge, p), error


def filter_share(charge, parameters):
    """The part of a charge into OUT that reaches the loop filter, Q C_OUT / (C_OUT + C_NODE)."""
    c_out = parameters.output_capacitance
    return charge * c_out / (c_out + parameters.output_node_capacitance)


def steady_error(parameters):
    """IDLE's error at the start of a cycle after many zero-error cycles."""
    error = 0.0
    for _ in range(STEADY_CYCLES):
        _, following = cycle(parameters, 0.0, error)
        if abs(following - error) < 1e-12:
            return following
        error = following
    return error


def delivered_charge(parameters, phase, previous_phase=0.0):
    """Charge in coulombs that one cycle with this phase error (s, REF ahead > 0) delivers into
    OUT, after one cycle of previous_phase that follows steady zero-error cycles."""
    for name, value in (("phase", phase), ("previous_phase", previous_phase)):
        if not math.isfinite(value) or abs(value) >= parameters.reference_period - parameters.reset_width:
            raise MeasureError(f"{name} {value!r} s does not fit in a reference cycle")
    _, error = cycle(parameters, previous_phase, steady_error(parameters))
    charge, _ = cycle(parameters, phase, error)
    return charge


def charge_record(parameters, phases):
    """Charge of each cycle of a long sequence of phase errors, IDLE's state carried along."""
    error = steady_error(parameters)
    charges = np.empty(len(phases))
    for index, phase in enumerate(phases):
        charges[index], error = cycle(parameters, float(phase), error)
    return charges


# FIGURES

def bench_figures(parameters):
    """INL in % of full scale, full scale and the history term, as the pump bench takes them."""
    zero = delivered_charge(parameters, 0.0)
    phases = np.array(BENCH_PHASES)
    charges = np.array([delivered_charge(parameters, phase) - zero for phase in phases])
    full_scale = delivered_charge(parameters, FULL_SCALE_PHASE) - zero
    inl, _, _ = best_line_inl(phases, charges, full_scale)
    history = (delivered_charge(parameters, FULL_SCALE_PHASE, FULL_SCALE_PHASE)
               - delivered_charge(parameters, FULL_SCALE_PHASE, -FULL_SCALE_PHASE))
    return {"inl_pct": inl, "full_scale_fc": full_scale * 1e15, "history_fc": history * 1e15}
