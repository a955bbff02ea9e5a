#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from runs import COLOURS, CORNERS, ROOT, run_folder, save

sys.path.insert(0, str(ROOT / "benches"))

import pump_post
from model import records
from model.measure import MeasureError, best_line_inl, find_vectors, read_wrdata

OUTPUT_VOLTAGE = 1.5


def bench_curve(spec, corner):
    path = run_folder(spec, "pump", corner) / pump_post.DATA_FILE
    vectors = find_vectors(read_wrdata(path), path, pump_post.VECTORS)
    return pump_post.sweep_charges(vectors)


def deviation(phase, charge, full_scale):
    _, slope, intercept = best_line_inl(phase, charge, full_scale)
    return 100 * (charge - (slope * phase + intercept)) / full_scale


def draw(spec, run, parameters, out):
    figure, (charge_axis, inl_axis) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    grid = np.linspace(-records.FULL_SCALE_PHASE, records.FULL_SCALE_PHASE, 201)
    for corner in CORNERS:
        phase, charge = bench_curve(spec, corner)
        full_scale = charge[np.argmax(phase)]
        model = records.net_curve(records.parameters(parameters, corner, OUTPUT_VOLTAGE), grid)
        model_full_scale = model[-1]
        charge_axis.plot(phase * 1e9, charge * 1e15, "o", color=COLOURS[corner], markersize=4,
                         label=f"{corner}, pump bench")
        charge_axis.plot(grid * 1e9, model * 1e15, "-", color=COLOURS[corner], linewidth=0.8,
                         label=f"{corner}, model")
        inl_axis.plot(phase * 1e9, deviation(phase, charge, full_scale), "o-", color=COLOURS[corner],
                      markersize=4)
        inl_axis.plot(grid * 1e9, deviation(grid, model, model_full_scale), "-", color=COLOURS[corner],
                      linewidth=0.8, alpha=0.6)
    charge_axis.set_ylabel("net charge (fC)")
    charge_axis.set_title(f"Charge against phase error at OUT {OUTPUT_VOLTAGE} V")
    charge_axis.legend(fontsize=7, ncol=2)
    charge_axis.grid(True, alpha=0.3)
    inl_axis.axhline(0, color="0.5", linewidth=0.6)
    inl_axis.set_xlabel("phase error, REF ahead of DIV (ns)")
    inl_axis.set_ylabel("distance from best line (% of full scale)")
    inl_axis.grid(True, alpha=0.3)
    save(figure, out, run)


def main():
    parser = argparse.ArgumentParser(description="Charge and its distance from a best line against phase error")
    parser.add_argument("spec", type=Path)
    parser.add_argument("--run", required=True)
    parser.add_argument("--parameters", type=Path, required=True, help="exported charge parameters of the model")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()
    try:
        draw(options.spec, options.run, options.parameters, options.out)
    except MeasureError as error:
        print(f"charge.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
