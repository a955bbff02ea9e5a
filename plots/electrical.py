#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import typical


class TableError(Exception):
    pass


def read_about(config):
    """{row: about} of a configuration and its include."""
    top = typical.read_toml(ROOT / config)
    about = {}
    for path in typical.listed(top.get("include")) + [config]:
        for entry in typical.read_toml(ROOT / path).get("spec", []):
            about[entry["name"]] = entry.get("about", entry["name"]).replace("|", "\\|")
    return about


def read_values(path):
    """{row: [(where, value)]} of a whole run's values.csv, every corner."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    values = {}
    with path.open(newline="") as stream:
        for number, record in enumerate(csv.DictReader(stream), start=2):
            try:
                value = float(record["value"])
                values.setdefault(record["row"], []).append((record["where"], value))
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}, line {number}: no row, where and number") from None
    if not values:
        raise TableError(f"{path}: no values")
    return values


def spread(entries):
    """Least, typical and largest value, the typical being the tt ones."""
    every = [value for _, value in entries]
    typical_values = [value for where, value in entries if where.split()[0].rstrip(",") == "tt"]
    if not typical_values:
        typical_text = ""
    elif min(typical_values) == max(typical_values):
        typical_text = f"{typical_values[0]:.4g}"
    else:
        typical_text = f"{min(typical_values):.4g} to {max(typical_values):.4g}"
    return f"{min(every):.4g}", typical_text, f"{max(every):.4g}"


def table(config, values_path, source):
    parsed = typical.read_config(ROOT / config, ROOT)
    about = read_about(config)
    patterns = typical.read_pending(ROOT / "signoff/pending", parsed.name)
    values = read_values(values_path)
    lines = []
    for row in parsed.rows:
        entries = values.get(row.name)
        if not entries:
            lines.append(f"| {about[row.name]} | {row.limit()} | | not run | | {row.unit} | {source} |")
            continue
        least, typical_text, largest = spread(entries)
        status = "met" if all(row.within(value) for _, value in entries) else (
            "pending" if typical.is_pending(row, patterns) else "not met")
        lines.append(f"| {about[row.name]} | {row.limit()} | {least} | {typical_text} | {largest} "
                     f"| {row.unit} | {source}, {status} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Least, typical and largest value of every row of a whole run")
    parser.add_argument("config", help="e.g. signoff/brimatch.toml")
    parser.add_argument("values", type=Path, help="the run's spec/values.csv")
    parser.add_argument("--source", required=True, help="e.g. 'extracted, run P'")
    options = parser.parse_args()
    try:
        lines = table(options.config, options.values, options.source)
    except (TableError, typical.TableError) as error:
        print(f"electrical.py: {error}", file=sys.stderr)
        return 1
    print("| Parameter | Limit | Min | Typ | Max | Unit | Source |")
    print("|---|---|---|---|---|---|---|")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
