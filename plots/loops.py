#!/usr/bin/env python3
import sys

import matplotlib.pyplot as plt

from runs import COLOURS, CORNERS, column, main, save, table

VOUTS = ("0.5", "1.5", "2.5")
STYLES = {"0.5": ":", "1.5": "-", "2.5": "--"}
LOOPS = (("loop", "loop_gain.dat", "Matching loop"), ("buffer", "buffer_gain.dat", "Idle buffer"))


def draw(spec, run, out):
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex=True)
    for row, (bench, file_name, title) in enumerate(LOOPS):
        gain_axis, phase_axis = axes[0, row], axes[1, row]
        for corner in CORNERS:
            for vout in VOUTS:
                data = table(spec, bench, corner, file_name, vout=vout)
                frequency = column(data, "frequency", file_name)
                label = f"{corner}, OUT {vout} V"
                gain_axis.semilogx(frequency, column(data, "gain_db", file_name), STYLES[vout],
                                   color=COLOURS[corner], label=label)
                phase_axis.semilogx(frequency, 180 + column(data, "phase", file_name), STYLES[vout],
                                    color=COLOURS[corner])
        gain_axis.set_title(title)
        gain_axis.axhline(0, color="0.5", linewidth=0.6)
        gain_axis.set_ylabel("loop gain (dB)")
        phase_axis.axhline(55, color="0.5", linewidth=0.6)
        phase_axis.set_ylim(-100, 200)
        phase_axis.set_ylabel("phase + 180 (deg)")
        phase_axis.set_xlabel("frequency (Hz)")
        gain_axis.grid(True, which="both", alpha=0.3)
        phase_axis.grid(True, which="both", alpha=0.3)
    axes[0, 0].legend(fontsize=6, ncol=1)
    save(figure, out, run)


if __name__ == "__main__":
    sys.exit(main(draw, "Gain and phase of the matching loop and the idle buffer"))
