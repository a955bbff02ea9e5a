import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import charge
from model.bench import CHARGE_VOLTAGES, TABLE, parameters_file
from model.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brimatch.limits.toml"
RUNS = ROOT / "build" / "signoff" / "brimatch" / "spec" / "model"
TYPICAL_RUNS = ROOT / "build" / "signoff" / "brimatch.sim.model" / "spec" / "model"
EXPORT = ROOT / "build" / "export"
RANGE = (0.5, 2.5)
STEP = 0.01
COLUMNS = ("vout_v", "circuit_mismatch_pct", "model_mismatch_pct", "model_noise_pa")


class ExportError(ValueError):
    pass


def corners():
    """The corners of the locked limits file, in its order."""
    with LIMITS.open("rb") as handle:
        limits = tomllib.load(handle)
    names = [corner["name"] for corner in limits.get("corner", [])]
    if not names:
        raise MeasureError(f"{LIMITS}: no corners")
    return names


def mismatch_path(folder, corner):
    return Path(folder) / f"brimatch_mismatch_{corner}.tsv"


def parameters_path(folder, corner, output_voltage):
    """The exported charge parameters of a corner at one of the output voltages 0.5, 1.5 and 2.5 V."""
    if isinstance(output_voltage, bool) or not isinstance(output_voltage, (int, float)):
        raise ExportError(f"output voltage {output_voltage!r} is not a number")
    matches = [voltage for voltage in CHARGE_VOLTAGES if abs(voltage - output_voltage) < 1e-9]
    if not matches:
        known = ", ".join(f"{voltage:.1f}" for voltage in CHARGE_VOLTAGES)
        raise ExportError(f"no charge parameters at {output_voltage} V, only at {known} V")
    return Path(folder) / f"brimatch_charge_{corner}_{matches[0]:.1f}.json"


# WRITING

def read_run(folder):
    """The model bench's table of one corner, checked to cover the range in its steps."""
    table = read_table(Path(folder) / TABLE)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasureError(f"{folder / TABLE}: no column {', '.join(missing)}")
    voltage = table["vout_v"]
    expected = np.arange(RANGE[0], RANGE[1] + STEP / 2, STEP)
    if len(voltage) != len(expected) or np.max(np.abs(voltage - expected)) > 1e-6:
        raise MeasureError(f"{folder / TABLE}: vout_v does not run from {RANGE[0]} to {RANGE[1]} V in {STEP} V steps")
    if np.any(table["model_noise_pa"] <= 0):
        raise MeasureError(f"{folder / TABLE}: model_noise_pa is not positive at every point")
    return table


def choose_runs(runs=None):
    """The model bench's run folders and the corners to export from them.

    Without a folder given, the last signoff run is taken at every corner, and
    failing that the corners that the last `make` left.
    """
    if runs is not None:
        return Path(runs), corners()
    if RUNS.is_dir():
        return RUNS, corners()
    found = [corner for corner in corners() if (TYPICAL_RUNS / corner).is_dir()]
    if found:
        return TYPICAL_RUNS, found
    raise MeasureError(f"no run of the model bench in {RUNS} or {TYPICAL_RUNS}: `make signoff` runs it at "
                       f"every corner, `make` at one")


def export(runs, out, chosen=None):
    out = Path(out)
    for corner in chosen or corners():
        if not (Path(runs) / corner).is_dir():
            raise MeasureError(f"{Path(runs) / corner}: no run of the model bench at {corner}")
    out.mkdir(parents=True, exist_ok=True)
    for corner in chosen or corners():
        folder = Path(runs) / corner
        table = read_run(folder)
        charges = {}
        for output_voltage in CHARGE_VOLTAGES:
            path = folder / parameters_file(output_voltage)
            parameters = charge.load_parameters(path)
            if parameters.corner != corner:
                raise MeasureError(f"{path}: parameters of {parameters.corner}, not {corner}")
            if abs(parameters.output_voltage - output_voltage) > 1e-3:
                raise MeasureError(f"{path}: parameters at {parameters.output_voltage} V, not {output_voltage} V")
            charges[output_voltage] = parameters
        rows = ["vout_v\tmismatch_pct\tnoise_pa_rthz"]
        rows += [f"{v:.2f}\t{m:+.6f}\t{n:.4f}" for v, m, n in
                 zip(table["vout_v"], table["model_mismatch_pct"], table["model_noise_pa"])]
        mismatch_path(out, corner).write_text("\n".join(rows) + "\n")
        for output_voltage, parameters in charges.items():
            charge.save_parameters(parameters, parameters_path(out, corner, output_voltage))
        written = ", ".join(parameters_path(out, corner, voltage).name for voltage in charges)
        print(f"{corner}: wrote {mismatch_path(out, corner)} and {written}")


# READING

def mismatch_at(output_voltage, corner, folder=EXPORT):
    """The model's signed mismatch (Iup - Idn) / I as a fraction, at an output voltage and corner."""
    if not isinstance(output_voltage, (int, float)) or not np.isfinite(output_voltage):
        raise ExportError(f"output voltage {output_voltage!r} is not a number")
    if not RANGE[0] <= output_voltage <= RANGE[1]:
        raise ExportError(f"output voltage {output_voltage} V lies outside {RANGE[0]} to {RANGE[1]} V")
    path = mismatch_path(folder, corner)
    if not path.is_file():
        known = sorted(item.stem.removeprefix("brimatch_mismatch_") for item in Path(folder).glob("brimatch_mismatch_*.tsv"))
        raise ExportError(f"no exported mismatch for corner {corner!r} in {folder} (corners: {', '.join(known) or 'none'})")
    table = read_table(path)
    if "vout_v" not in table or "mismatch_pct" not in table:
        raise MeasureError(f"{path}: needs columns vout_v and mismatch_pct")
    return float(np.interp(output_voltage, table["vout_v"], table["mismatch_pct"])) / 100


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the model's mismatch, noise and charge parameters per corner.")
    parser.add_argument("--runs", type=Path, help="the model bench's run folders, one per corner (default: the "
                                                   "last signoff run, or else the last make)")
    parser.add_argument("--out", type=Path, default=EXPORT)
    options = parser.parse_args(arguments)
    try:
        runs, chosen = choose_runs(options.runs)
        print(f"export: from {runs}, {', '.join(chosen)}")
        export(runs, options.out, chosen)
    except MeasureError as error:
        print(f"export: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
