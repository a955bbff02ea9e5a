import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import charge, export, folding
from model.measure import MeasureError, best_line_inl, find_vectors, read_wrdata

CORNERS = ("tt", "slow_cold", "fast_hot")
OUTPUT_VOLTAGES = (0.5, 1.5, 2.5)
FULL_SCALE_PHASE = 5e-9

# LINEARITY RECORD
PHASE_STEP = 0.05e-9
CHECK_PHASES = (-5e-9, 1e-9, 5e-9)
CHECK_LIMIT_PCT = 0.5
PUMP_RUN = ROOT / "build/signoff/brimatch.sim.pump/spec/pump/tt"

# FOLDING RECORD
# An 868.3 MHz channel from the 40 MHz reference, and an in-band range up to
# a loop bandwidth of 100 kHz, typical of a sub-GHz synthesizer.
VCO_HZ = 868.3e6
BAND = (10e3, 100e3)
CYCLES = 1 << 18
SEED = 1


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("git rev-parse failed: the record must name the commit it ran on")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write(out, text, failures):
    """Write a record with its failures listed last, and return the exit status."""
    text += ["", "## Failures", "", *([f"- {item}" for item in failures] or ["None."]), ""]
    out.write_text("\n".join(text))
    print(f"wrote {out}")
    return 1 if failures else 0


def parameters(folder, corner, output_voltage):
    return charge.load_parameters(export.parameters_path(folder, corner, output_voltage))


# LINEARITY

def net_curve(values, phases, previous_phase=0.0):
    """Net charge of each phase error, less that of a zero-error cycle, in C."""
    zero = charge.delivered_charge(values, 0.0, previous_phase)
    return np.array([charge.delivered_charge(values, phase, previous_phase) - zero for phase in phases])


def linearity_figures(values, phases):
    curve = net_curve(values, phases)
    full_scale = charge.delivered_charge(values, FULL_SCALE_PHASE) - charge.delivered_charge(values, 0.0)
    inl, _, _ = best_line_inl(phases, curve, full_scale)
    history = (charge.delivered_charge(values, FULL_SCALE_PHASE, FULL_SCALE_PHASE)
               - charge.delivered_charge(values, FULL_SCALE_PHASE, -FULL_SCALE_PHASE))
    return {"curve": curve, "full_scale": full_scale, "inl_pct": inl, "history": history}


def bench_points(run):
    """Net charges of the transistor pump bench at the check phases."""
    import pump_post

    path = Path(run) / pump_post.DATA_FILE
    vectors = find_vectors(read_wrdata(path), path, pump_post.VECTORS)
    phases, charges = pump_post.sweep_charges(vectors)
    points = {}
    for phase in CHECK_PHASES:
        match = np.flatnonzero(np.isclose(phases, phase, atol=1e-13))
        if match.size != 1:
            raise MeasureError(f"{path}: the pump bench's sweep has no point at {phase * 1e9:+g} ns")
        points[phase] = charges[match[0]]
    return points


def linearity(folder, pump_run, out):
    phases = np.round(np.arange(-FULL_SCALE_PHASE, FULL_SCALE_PHASE + PHASE_STEP / 2, PHASE_STEP), 15)
    rows, failures = [], []
    curves = {}
    for corner in CORNERS:
        for output_voltage in OUTPUT_VOLTAGES:
            try:
                figures = linearity_figures(parameters(folder, corner, output_voltage), phases)
            except MeasureError as error:
                failures.append(f"{corner}, OUT {output_voltage} V: {error}")
                continue
            curves[corner, output_voltage] = figures["curve"]
            rows.append(f"| {corner} | {output_voltage:.1f} | {figures['full_scale'] * 1e15:.1f} "
                        f"| {figures['inl_pct']:.3f} | {figures['history'] * 1e15:+.2f} |")

    checks = []
    try:
        bench = bench_points(pump_run)
        model = dict(zip(phases, curves["tt", 1.5])) if ("tt", 1.5) in curves else None
        if model is None:
            raise MeasureError("no model curve at tt and 1.5 V to check")
        full_scale = bench[FULL_SCALE_PHASE]
        for phase, measured in bench.items():
            predicted = model[min(model, key=lambda p: abs(p - phase))]
            error_pct = (predicted - measured) / full_scale * 100
            verdict = "within" if abs(error_pct) <= CHECK_LIMIT_PCT else "outside"
            checks.append(f"| {phase * 1e9:+.0f} | {measured * 1e15:.2f} | {predicted * 1e15:.2f} "
                          f"| {error_pct:+.3f} | {verdict} |")
            if verdict == "outside":
                failures.append(f"model against the pump bench at {phase * 1e9:+.0f} ns: {error_pct:+.3f}% "
                                f"of full scale, more than {CHECK_LIMIT_PCT}%")
    except MeasureError as error:
        failures.append(f"check against the pump bench: {error}")

    text = [
        "# Charge linearity record",
        "",
        f"Written by `make linearity` (model/records.py) on commit {commit()}, from the model's charge "
        f"parameters in {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}. "
        "Do not edit by hand.",
        "",
        f"The model's charge is taken over +-5 ns in {PHASE_STEP * 1e9:.2f} ns steps, each cycle after "
        "steady zero-error cycles and less a zero-error cycle's charge, as the pump bench measures it. "
        "INL is the largest distance from a least-squares line through all points, in % of the charge "
        "at +5 ns. The history term is the charge of a +5 ns cycle after a +5 ns cycle less that after a "
        "-5 ns cycle, as the pump bench takes it. All figures in the first table come from the model.",
        "",
        "| Corner | OUT (V) | full scale (fC) | INL (% of full scale) | history (fC) |",
        "|---|---|---|---|---|",
        *rows,
        "",
        "## Check against the transistor pump bench",
        "",
        f"The whole circuit with the extracted core, `signoff sim signoff/brimatch.toml pump --corner tt` "
        f"({pump_run.relative_to(ROOT) if pump_run.is_relative_to(ROOT) else pump_run}), against the model "
        f"at tt and 1.5 V. A point passes within {CHECK_LIMIT_PCT}% of the bench's full scale.",
        "",
        "| Phase (ns) | bench (fC) | model (fC) | difference (% of full scale) | |",
        "|---|---|---|---|---|",
        *checks,
    ]
    return write(out, text, failures), curves, phases


# FOLDING

def folding_record(folder, out):
    divider = VCO_HZ / folding.REFERENCE_HZ
    integer = int(divider)
    offsets, fraction = folding.mash111(divider - integer, CYCLES, SEED)
    errors = folding.phase_errors(offsets, fraction, 1 / VCO_HZ)

    rows, failures = [], []
    started = time.process_time()
    for corner in CORNERS:
        for output_voltage in OUTPUT_VOLTAGES:
            try:
                values = parameters(folder, corner, output_voltage)
                current = (values.source_current + values.sink_current) / 2
                ideal, _ = folding.folded_noise(lambda phase: current * phase, errors, BAND)

                # The lock point comes from the static curve; the record then carries
                # IDLE's state from cycle to cycle.
                grid = np.linspace(-FULL_SCALE_PHASE, FULL_SCALE_PHASE, 401)
                static = net_curve(values, grid)
                offset = folding.locked_offset(lambda phase: np.interp(phase, grid, static), errors)
                charges = charge.charge_record(values, errors + offset)
                charges -= charge.delivered_charge(values, 0.0)
                frequency, density = folding.welch(charges * folding.REFERENCE_HZ, folding.REFERENCE_HZ)
                folded = folding.band_mean(frequency, density, *BAND)
            except MeasureError as error:
                failures.append(f"{corner}, OUT {output_voltage} V: {error}")
                continue
            rows.append(
                f"| {corner} | {output_voltage:.1f} | {np.sqrt(ideal) * 1e12:.3f} | {np.sqrt(folded) * 1e12:.3f} "
                f"| {10 * np.log10(folded / ideal):.1f} | {offset * 1e12:+.1f} "
                f"| {folding.input_phase_noise_dbc(folded, current, divider):.1f} |")
    seconds = time.process_time() - started

    text = [
        "# Noise folding record",
        "",
        f"Written by `make folding` (model/records.py) on commit {commit()}, from the model's charge "
        f"parameters in {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}. "
        "Do not edit by hand.",
        "",
        f"A third-order MASH 1-1-1 modulator ({folding.ACCUMULATOR_BITS}-bit accumulators, differenced "
        f"one-LSB dither, seed {SEED}) divides an {VCO_HZ / 1e6:.1f} MHz VCO by {divider:.4f} against the "
        f"{folding.REFERENCE_HZ / 1e6:.0f} MHz reference for {CYCLES} cycles. Its phase errors drive "
        "the model's charge curve, cycle by cycle with IDLE's state carried along, at the static offset "
        "where the mean charge is zero, as a locked loop holds it. The ideal pump delivers I times the "
        "phase error. The table gives the mean output current noise density over "
        f"{BAND[0] / 1e3:.0f} to {BAND[1] / 1e3:.0f} kHz (Hann-windowed averaged periodograms), the "
        "penalty of the model pump over the ideal one, and the phase noise that the model pump's folded "
        "noise alone gives at the VCO output. Every figure comes from the model.",
        "",
        "| Corner | OUT (V) | ideal pump (pA/rtHz) | model pump (pA/rtHz) | penalty (dB) | lock offset (ps) "
        "| phase noise (dBc/Hz) |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"The record took {seconds:.0f} s of processor time.",
    ]
    return write(out, text, failures)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Records that use the model: charge linearity and noise folding.")
    parser.add_argument("record", choices=("linearity", "folding"))
    parser.add_argument("--parameters", type=Path, default=export.EXPORT, help="exported charge parameters")
    parser.add_argument("--pump-run", type=Path, default=PUMP_RUN, help="a run folder of the pump bench at tt")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        if options.record == "linearity":
            status, _, _ = linearity(options.parameters.resolve(), options.pump_run.resolve(), options.out)
        else:
            status = folding_record(options.parameters.resolve(), options.out)
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
