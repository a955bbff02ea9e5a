#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError

# BENCH LOOP FILTER AND REFERENCE
REFERENCE_HZ = 40e6
SERIES_R = 10e3
SERIES_C = 470e-12
SHUNT_C = 47e-12

LEAKAGE_FIGURES = {0.5: "leak_low_na", 1.5: "leak_mid_na", 2.5: "leak_high_na"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def filter_impedance(frequency):
    """Impedance of the loop filter at OUT, in Ohm."""
    omega = 2 * math.pi * frequency
    series = SERIES_R + 1 / (1j * omega * SERIES_C)
    shunt = 1 / (1j * omega * SHUNT_C)
    return series * shunt / (series + shunt)


def cycle_charge(leak, zero_charge):
    """Charge that the loop must balance in each cycle, both terms counted at full size, in C."""
    return abs(leak) / REFERENCE_HZ + abs(zero_charge)


def ripple(charge):
    """Peak-to-peak and fundamental amplitude of OUT's ripple, in V.

    The charge arrives at each reference edge and leaves evenly over the
    cycle. The shunt capacitor carries the whole ripple, since R times the
    shunt capacitance is 19 reference periods.
    """
    peak_to_peak = abs(charge) / SHUNT_C
    fundamental = 2 * abs(charge) * REFERENCE_HZ * abs(filter_impedance(REFERENCE_HZ))
    return peak_to_peak, fundamental


def spur_dbc(fundamental, gain_hz_per_v=1e6):
    """Reference spur beside the carrier for a VCO gain, narrow-band FM."""
    if not fundamental > 0:
        raise MeasureError(f"ripple amplitude {fundamental!r} V gives no spur")
    return 20 * math.log10(gain_hz_per_v * fundamental / (2 * REFERENCE_HZ))


# RUN FOLDERS

def printed_figures(path):
    """The figures that a run printed, from its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: not a number: {line.strip()!r}") from None
    return figures


def figure(path, name):
    figures = printed_figures(path)
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def first_log(specs, *parts):
    """The first of the spec folders' logs at this path, or None."""
    return next((path for path in (Path(spec).joinpath(*parts) for spec in specs) if path.is_file()), None)


def zero_charge_log(specs, corner, vout):
    """Post script's log of the run that gives the zero-error charge at vout, or None."""
    log = first_log(specs, "charge", f"{corner}_vout_{vout}", "post.log")
    if log is None and vout == 1.5:
        log = first_log(specs, "pump", corner, "post.log")
    return log


def rows(specs, corner):
    """Leakage, zero-error charge, ripple and spur at each output voltage of a corner."""
    leakage_log = first_log(specs, "leakage", corner, "run.log")
    if leakage_log is None:
        raise MeasureError(f"no run of the leakage bench at {corner} in {', '.join(map(str, specs))}")
    table = []
    for vout, name in LEAKAGE_FIGURES.items():
        leak = figure(leakage_log, name) * 1e-9
        log = zero_charge_log(specs, corner, vout)
        zero = figure(log, "zero_fc") * 1e-15 if log else None
        charge = cycle_charge(leak, zero or 0.0)
        peak_to_peak, fundamental = ripple(charge)
        table.append((vout, leak, zero, peak_to_peak, fundamental, spur_dbc(fundamental)))
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Reference spur from OUT's leakage and the zero-error charge, with the bench loop filter.")
    parser.add_argument("specs", type=Path, nargs="+",
                        help="spec folders of runs of the leakage, charge and pump benches, searched in order")
    parser.add_argument("--corner", default="fast_hot")
    options = parser.parse_args(arguments)
    try:
        table = rows(options.specs, options.corner)
    except MeasureError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    print(f"| OUT (V) | leakage (nA) | zero-error charge (fC) | ripple p-p (uV) | ripple at 40 MHz (uV) "
          f"| spur at 1 MHz/V (dBc) |")
    print("|---|---|---|---|---|---|")
    for vout, leak, zero, peak_to_peak, fundamental, spur in table:
        zero_text = f"{zero * 1e15:.3f}" if zero is not None else "not run"
        print(f"| {vout} | {leak * 1e9:.4g} | {zero_text} | {peak_to_peak * 1e6:.3g} | {fundamental * 1e6:.3g} "
              f"| {spur:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
