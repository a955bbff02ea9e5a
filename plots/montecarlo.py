#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from runs import main, save
from model.measure import MeasureError

VOUTS = ("0.5", "1.0", "1.5", "2.0", "2.5")
FIGURE = re.compile(r"^mismatch_pct = (\S+)$", re.MULTILINE)


def samples(spec, vout):
    """Signed mismatch of every sample of the spread bench at one output voltage, in %."""
    folders = sorted(Path(spec, "spread").glob(f"tt_vout_{vout}_sample_*"))
    if not folders:
        raise MeasureError(f"{spec}/spread: no samples at OUT = {vout} V")
    values = []
    for folder in folders:
        log = folder / "run.log"
        found = FIGURE.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            raise MeasureError(f"{log}: {len(found)} lines of mismatch_pct where one is expected")
        values.append(float(found[0]))
    return np.array(values)


def draw(spec, run, out):
    figure, axis = plt.subplots(figsize=(7, 3.8))
    every = {vout: samples(spec, vout) for vout in VOUTS}
    edges = np.linspace(-3, 3, 61)
    for vout, values in every.items():
        axis.hist(values, bins=edges, histtype="step",
                  label=f"OUT {vout} V: mean {values.mean():+.3f}%, sigma {values.std(ddof=1):.3f}%")
    axis.axvline(-3, color="0.5", linewidth=0.6)
    axis.axvline(3, color="0.5", linewidth=0.6)
    count = {len(values) for values in every.values()}
    axis.set_title(f"Signed mismatch, {'/'.join(map(str, sorted(count)))} fixed-seed samples at tt")
    axis.set_xlabel("(Iup - Idn) / I (%)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    save(figure, out, run)


if __name__ == "__main__":
    sys.exit(main(draw, "Histogram of the signed mismatch over the Monte Carlo samples"))
