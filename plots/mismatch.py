#!/usr/bin/env python3
import sys

import matplotlib.pyplot as plt

from runs import COLOURS, CORNERS, column, main, save, table

TABLE = "model_table.tsv"


def draw(spec, run, out):
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for corner in CORNERS:
        data = table(spec, "model", corner, TABLE)
        voltage = column(data, "vout_v", TABLE)
        axis.plot(voltage, column(data, "circuit_mismatch_pct", TABLE), "-", color=COLOURS[corner],
                  label=f"{corner}, circuit")
        axis.plot(voltage, column(data, "model_mismatch_pct", TABLE), "--", color=COLOURS[corner],
                  label=f"{corner}, model")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlabel("OUT (V)")
    axis.set_ylabel("(Iup - Idn) / I (%)")
    axis.set_title("Signed mismatch, extracted core against the model")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(True, alpha=0.3)
    save(figure, out, run)


if __name__ == "__main__":
    sys.exit(main(draw, "Signed mismatch against output voltage, circuit and model"))
