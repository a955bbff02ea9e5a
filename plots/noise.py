#!/usr/bin/env python3
import csv
import re
import sys

import matplotlib.pyplot as plt
import numpy as np

from runs import COLOURS, CORNERS, main, run_folder, save
from model.measure import MeasureError

TABLE = "noise_contributions.tsv"
CIRCUIT = re.compile(r"^noise_circuit_pa = (\S+)$", re.MULTILINE)
LABELS = {"main_sink": "main sink", "main_source": "main source", "replica_sink": "replica sink",
          "replica_source": "replica source", "vbn": "VBN", "ota": "OTA", "sense_resistors": "sense R",
          "others": "others"}


def contributions(folder):
    """{group: pA/rtHz} of the model, and the circuit's own .noise total, at one corner."""
    path = folder / TABLE
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with path.open() as stream:
        rows = list(csv.reader(stream, delimiter="\t"))
    if not rows or rows[0] != ["group", "noise_a_rthz"]:
        raise MeasureError(f"{path}: header is not group, noise_a_rthz")
    try:
        groups = {name: float(value) * 1e12 for name, value in rows[1:]}
    except ValueError:
        raise MeasureError(f"{path}: a row is not a group and a number") from None
    missing = [name for name in list(LABELS) + ["total"] if name not in groups]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    log = folder / "command.log"
    found = CIRCUIT.findall(log.read_text()) if log.is_file() else []
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines of noise_circuit_pa where one is expected")
    return groups, float(found[0])


def draw(spec, run, out):
    figure, axis = plt.subplots(figsize=(8, 3.8))
    positions = np.arange(len(LABELS) + 1)
    width = 0.27
    for index, corner in enumerate(CORNERS):
        groups, circuit = contributions(run_folder(spec, "model", corner))
        heights = [groups[name] for name in LABELS] + [groups["total"]]
        axis.bar(positions + (index - 1) * width, heights, width, color=COLOURS[corner],
                 label=f"{corner} (circuit .noise {circuit:.2f})")
    axis.set_xticks(positions, list(LABELS.values()) + ["total"], fontsize=8)
    axis.set_ylabel("pA/rtHz at OUT")
    axis.set_title("Output current noise at 1 MHz and 1.5 V by source, model (power sum gives the total)")
    axis.legend(fontsize=7)
    axis.grid(True, axis="y", alpha=0.3)
    save(figure, out, run)


if __name__ == "__main__":
    sys.exit(main(draw, "Output noise contributions at 1 MHz from the model"))
