#!/usr/bin/env python3
import sys

import matplotlib.pyplot as plt

from runs import COLOURS, CORNERS, column, main, save, table


def draw(spec, run, out):
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for corner in CORNERS:
        data = table(spec, "startup", corner, "startup.dat")
        time = column(data, "time", "startup.dat") * 1e6
        axis.plot(time, column(data, "v(vdd)", "startup.dat"), ":", color=COLOURS[corner])
        axis.plot(time, column(data, "v(xfilter.zero)", "startup.dat"), "-", color=COLOURS[corner],
                  label=f"{corner}, 470 pF node")
        axis.plot(time, column(data, "v(out)", "startup.dat"), "--", color=COLOURS[corner], linewidth=0.8)
    axis.axhline(0.5, color="0.5", linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Start-up with UP held high: VDD dotted, OUT dashed, 470 pF node solid")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    save(figure, out, run)


if __name__ == "__main__":
    sys.exit(main(draw, "Start-up of the whole circuit from the supply ramp"))
