#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/brimatch.toml")
PENDING = Path("signoff/pending")
RUNS = Path("build/signoff")
LOGS = Path("build/typical")
POLL_S = 1.0
ORDER = ["met", "not met", "pending", "met (stretch)", "not met (stretch)", "failed", "not run", "no bench",
         "pending (no bench)"]


class TableError(Exception):
    pass


def listed(value):
    if value is None:
        return []
    return list(value) if isinstance(value, (list, tuple)) else [value]


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    min: float | None = None
    max: float | None = None
    corners: list = field(default_factory=list)
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0] if "." in self.figure else None

    def limit(self):
        if self.min is not None and self.max is not None:
            text = f"{self.min:g} to {self.max:g}"
        elif self.min is not None:
            text = f"at least {self.min:g}"
        elif self.max is not None:
            text = f"at most {self.max:g}"
        else:
            text = "none"
        return text + (f" at {', '.join(self.corners)}" if self.corners else "")

    def within(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclass
class Config:
    name: str
    benches: list
    rows: list
    corners: list = field(default_factory=list)


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_rows(path, table, locked):
    rows = []
    for entry in table.get("spec", []):
        if "name" not in entry:
            raise TableError(f"{path}: a [[spec]] row has no name")
        rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("unit", ""), entry.get("min"),
                        entry.get("max"), listed(entry.get("corners")), bool(entry.get("stretch")), locked))
    return rows


def read_config(path, root=Path(".")):
    """Benches in the configuration's order, then the included (locked) rows ahead of its own."""
    path = Path(path)
    top = read_toml(path)
    locked = []
    corners = [entry.get("name") for entry in top.get("corner", [])]
    for include in listed(top.get("include")):
        included = read_toml(Path(root) / include)
        locked += read_rows(include, included, True)
        corners += [entry.get("name") for entry in included.get("corner", [])]
    benches = [entry.get("name") for entry in top.get("bench", [])]
    if not all(benches):
        raise TableError(f"{path}: a [[bench]] has no name")
    if not benches:
        raise TableError(f"{path}: no [[bench]]")
    if not all(corners):
        raise TableError(f"{path}: a [[corner]] has no name")
    return Config(top.get("name", path.stem), benches, locked + read_rows(path, top, False), corners)


def read_pending(path, name):
    """Patterns of the rows that the pending list holds open for the configuration called name."""
    path = Path(path)
    if not path.is_file():
        return []
    patterns = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if not words:
            continue
        parts = words[0].split(":")
        if len(parts) >= 2 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]):
            patterns.append(parts[2] if len(parts) > 2 else "*")
    return patterns


def is_pending(row, patterns):
    return any(fnmatch.fnmatchcase(row.name, pattern) for pattern in patterns)


# VALUES

def read_values(path, corner):
    """{row: [(at, value)]} from a run folder's spec/values.csv, all at the one corner."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise TableError(f"{path}: file is empty")
        if header[:3] != ["row", "where", "value"]:
            raise TableError(f"{path}: header is {','.join(header)!r}, not row,where,value,...")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise TableError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
            name, where, text = fields[:3]
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}, line {number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}, line {number}: value {text!r} is not finite")
            found = re.match(r"([^\s,]+)[\s,]*(.*)", where)
            if not name or not found:
                raise TableError(f"{path}, line {number}: no row or no corner")
            if found[1] != corner:
                raise TableError(f"{path}, line {number}: {name} is at {found[1]}, not {corner}")
            values.setdefault(name, []).append((found[2], value))
    return values


# VERDICTS

@dataclass
class Outcome:
    code: int
    log: Path
    seconds: float = 0.0


@dataclass
class Line:
    row: Row
    at: str
    value: float | None
    status: str


def judge(row, value, corner, pending):
    if row.corners and corner not in row.corners:
        return f"{', '.join(row.corners)} only"
    if row.within(value):
        return "met (stretch)" if row.stretch else "met"
    if row.stretch:
        return "not met (stretch)"
    return "pending" if pending else "not met"


def bench_lines(rows, outcome, values_path, corner, patterns):
    """The table's lines for one bench's rows, and why its run failed or None."""
    exited = f"signoff sim exited with {outcome.code}"
    try:
        values = read_values(values_path, corner)
    except TableError as error:
        return [Line(row, "", None, "failed") for row in rows], exited if outcome.code not in (0, 1) else str(error)

    lines = []
    empty = []
    missed = False
    for row in rows:
        found = values.get(row.name, [])
        if not found:
            empty.append(row.name)
            lines.append(Line(row, "", None, "failed"))
            continue
        for at, value in found:
            lines.append(Line(row, at, value, judge(row, value, corner, is_pending(row, patterns))))
            missed |= not row.stretch and not row.within(value)

    # signoff sim exits with 1 both for a missed row and for a run that failed, so
    # an exit of 1 with every row met and measured is a failure.
    if outcome.code not in (0, 1):
        return lines, exited
    if empty:
        return lines, f"no value for {', '.join(empty)}"
    if outcome.code == 1 and not missed:
        return lines, f"{exited}, yet every row was measured and met"
    return lines, None


def tabulate(config, corner, outcomes, runs=RUNS, patterns=()):
    """Lines of the table, and {bench: reason} for the benches whose runs failed."""
    lines = []
    failed = {}
    ran = [bench for bench in config.benches if bench in outcomes]
    for bench in ran:
        rows = [row for row in config.rows if row.bench == bench]
        folder = Path(runs) / run_folder(config, bench)
        found, reason = bench_lines(rows, outcomes[bench], folder / "spec/values.csv", corner, patterns)
        lines += found
        if reason:
            failed[bench] = reason

    by_row = {id(line.row): [] for line in lines}
    for line in lines:
        by_row[id(line.row)].append(line)
    ordered = []
    for row in config.rows:
        if id(row) in by_row:
            ordered += by_row[id(row)]
        elif row.locked:
            pending = is_pending(row, patterns)
            if row.bench in config.benches:
                status = "not run"
            else:
                status = "pending (no bench)" if pending else "no bench"
            ordered.append(Line(row, "", None, status))
    return ordered, failed


def run_folder(config, bench):
    return f"{config.name}.sim." + re.sub(r"[^\w+-]", "_", bench)[:80]


# REPORT

def duration(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def value_text(line):
    if line.value is None:
        return ""
    return f"{line.value:.5g} {line.row.unit}".strip()


def report(lines, failed, outcomes, seconds, stream=sys.stdout):
    """Print the table and return the exit status: 1 if a bench failed or a row has no bench."""
    heading = ("Row", "Figure", "At", "Value", "Limit", "Status")
    cells = [(line.row.name, line.row.figure, line.at, value_text(line), line.row.limit(), line.status)
             for line in lines]
    widths = [max(len(text) for text in column) for column in zip(heading, *cells)]
    for texts in [heading, *cells]:
        print("  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip(), file=stream)

    if failed:
        print("\nBenches that failed", file=stream)
        for bench, reason in failed.items():
            print(f"  {bench}: {reason}; see {outcomes[bench].log}", file=stream)

    found = {line.status for line in lines}
    statuses = [status for status in ORDER if status in found] + sorted(found - set(ORDER))
    counts = [f"{sum(line.status == status for line in lines)} {status}" for status in statuses]
    print("\n" + ", ".join(counts), file=stream)
    print(f"Took {duration(seconds)}", file=stream)

    unbuilt = any(line.status == "no bench" for line in lines)
    return int(bool(failed) or unbuilt)


# RUNS

def run_benches(benches, command, logs, jobs, stream=sys.stdout):
    """Run command(bench) for each bench, jobs at a time, each into its own log; {bench: Outcome}."""
    logs = Path(logs)
    logs.mkdir(parents=True, exist_ok=True)
    waiting = list(benches)
    running = {}
    outcomes = {}
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                bench = waiting.pop(0)
                log = logs / f"{bench}.log"
                with open(log, "w") as output:
                    process = subprocess.Popen(command(bench), stdout=output, stderr=subprocess.STDOUT,
                                               stdin=subprocess.DEVNULL)
                running[bench] = (process, log, time.monotonic())
            time.sleep(POLL_S)
            for bench, (process, log, start) in list(running.items()):
                code = process.poll()
                if code is None:
                    continue
                outcomes[bench] = Outcome(code, log, time.monotonic() - start)
                print(f"{bench} done in {duration(outcomes[bench].seconds)}, exit {code}", file=stream, flush=True)
                del running[bench]
    finally:
        for process, _, _ in running.values():
            process.wait()
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/typical.py",
                                     description="Run the benches of a configuration side by side at one "
                                                 "corner and print their figures against their limits.")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=1, help="benches at a time, one core each")
    parser.add_argument("--benches", default="", help="these benches, with spaces between them, in place of all")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--logs", type=Path, default=LOGS)
    parser.add_argument("--started", type=float, help="start time in seconds since the epoch, for the total")
    args = parser.parse_args(argv)
    started = args.started or time.time()

    try:
        config = read_config(args.config)
    except TableError as error:
        print(f"typical: {error}", file=sys.stderr)
        return 2
    chosen = args.benches.split() or config.benches
    unknown = [bench for bench in chosen if bench not in config.benches]
    problem = None
    if args.corner not in config.corners:
        problem = f"there is no corner {args.corner} in {args.config}; its corners are {', '.join(config.corners)}"
    elif unknown:
        problem = f"no bench {', '.join(unknown)} in {args.config}; its benches are {', '.join(config.benches)}"
    elif args.jobs < 1:
        problem = "--jobs must be 1 or more"
    if problem:
        print(f"typical: {problem}", file=sys.stderr)
        return 2
    chosen = [bench for bench in config.benches if bench in chosen]

    # A run that fails before signoff empties its folder must not leave the last
    # run's values in the table.
    for bench in chosen:
        (args.runs / run_folder(config, bench) / "spec/values.csv").unlink(missing_ok=True)

    print(f"{len(chosen)} benches of {args.config} at {args.corner}, {args.jobs} at a time", flush=True)
    outcomes = run_benches(chosen, lambda bench: ["signoff", "sim", str(args.config), bench, "--corner", args.corner,
                                                  "-j", "1"], args.logs, args.jobs)
    lines, failed = tabulate(config, args.corner, outcomes, args.runs, read_pending(args.pending, config.name))
    print()
    return report(lines, failed, outcomes, time.time() - started)


if __name__ == "__main__":
    sys.exit(main())
