#!/usr/bin/env python3
import math
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, run_folder

DATA_FILE = "noise_sources.txt"
FREQUENCY = 1e6
OUTPUT = "onoise_spectrum"
SOURCE_PREFIX = "onoise_"
TOLERANCE = 0.01
TABLE_FLOOR = 0.01e-12


def read_vectors(path):
    """(name, value) for each line of an ngspice "print all", repeated names kept."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, value = line.rpartition(" = ")
        if not separator or not name.strip() or len(value.split()) != 1:
            raise MeasureError(f"{path}, line {number}: not 'name = value': {line.strip()!r}")
        try:
            entries.append((name.strip(), float(value)))
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number: {line.strip()!r}") from None
    if not entries:
        raise MeasureError(f"{path}: file is empty")
    return entries


def check_density(name, value):
    if math.isnan(value) or math.isinf(value) or value < 0:
        raise MeasureError(f"{name} is {value}, a noise density must be finite and not negative")


# SOURCES

def element_parts(sources):
    """Values of each element's noise sources, checked against the element's total.

    Every element prints its total under its own name and each source under that name,
    "_" and the source name. PSP103 names both its channel and its edge flicker source
    "flicker", so a source may be printed twice, and both copies count.
    """
    names = {name for name, _ in sources}
    totals = {}
    parts = defaultdict(list)
    for name, value in sources:
        owners = [name[:index] for index, letter in enumerate(name) if letter == "_" and name[:index] in names]
        if owners:
            parts[max(owners, key=len)].append(value)
        elif name in totals:
            raise MeasureError(f"{SOURCE_PREFIX}{name} is printed twice")
        else:
            totals[name] = value

    orphans = sorted(set(parts) - set(totals))
    if orphans:
        raise MeasureError(f"{SOURCE_PREFIX}{orphans[0]} is both an element and a source of another")

    elements = {}
    for name, total in totals.items():
        values = parts.get(name, [total])
        combined = root_sum_square(values)
        if abs(combined - total) > TOLERANCE * max(combined, total):
            raise MeasureError(
                f"{SOURCE_PREFIX}{name} is {total:.6g}, but its {len(values)} sources give {combined:.6g}")
        elements[name] = values
    return elements


def device(element):
    """Our instance that holds a kit element, n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos -> xdut.xopen.xcore.xmn1."""
    if "." not in element:
        return element
    fields = element.split(".")
    if len(fields) < 3 or len(fields[0]) != 1:
        raise MeasureError(f"{SOURCE_PREFIX}{element}: no instance path between the element letter and name")
    return ".".join(fields[1:-1])


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# FIGURES

def analyse(entries):
    """Output noise, root-sum-square of the sources and each device's contribution, in A/rtHz."""
    scalars = {}
    sources = []
    for name, value in entries:
        if name.startswith(SOURCE_PREFIX) and name != OUTPUT:
            check_density(name, value)
            sources.append((name[len(SOURCE_PREFIX):], value))
        elif name in scalars:
            raise MeasureError(f"{name} is printed twice")
        else:
            scalars[name] = value

    if "frequency" not in scalars:
        raise MeasureError("no frequency")
    if abs(scalars["frequency"] - FREQUENCY) > 1e-6 * FREQUENCY:
        raise MeasureError(f"frequency is {scalars['frequency']:.6g} Hz, the figure is taken at {FREQUENCY:.6g} Hz")
    if OUTPUT not in scalars:
        raise MeasureError(f"no {OUTPUT}")
    output = scalars[OUTPUT]
    check_density(OUTPUT, output)
    if output == 0:
        raise MeasureError(f"{OUTPUT} is zero")
    if not sources:
        raise MeasureError(f"no {SOURCE_PREFIX}<element> sources")

    grouped = defaultdict(list)
    for element, values in element_parts(sources).items():
        grouped[device(element)] += values
    devices = {name: root_sum_square(values) for name, values in grouped.items()}

    # The values are densities in V/rtHz, not their squares, and ngspice adds their squares into the output.
    total = root_sum_square(value for values in grouped.values() for value in values)
    if abs(total - output) > TOLERANCE * output:
        raise MeasureError(f"the sources add up to {total:.6g} A/rtHz, {OUTPUT} is {output:.6g} A/rtHz")
    return output, total, devices


def report(output, total, devices):
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    listed = [(name, value) for name, value in ranked if value > TABLE_FLOOR]
    width = max((len(name) for name, _ in listed), default=0)
    lines = [f"out_pa = {output * 1e12:.6g}",
             f"sources_rss_pa = {total * 1e12:.6g}",
             f"largest_device_pa = {ranked[0][1] * 1e12:.6g}",
             f"devices above {TABLE_FLOOR * 1e12:g} pA/rtHz, largest first:"]
    lines += [f"  {name:<{width}}  {value * 1e12:8.3f} pA/rtHz" for name, value in listed]
    return lines


def main():
    try:
        lines = report(*analyse(read_vectors(run_folder() / DATA_FILE)))
    except MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
