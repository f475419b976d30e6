#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py  Generates doc/eye_tt.png from a lane run
# ==============================================================================

import sys
from pathlib import Path

import numpy as np


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py LANE_RUN_FOLDER OUTPUT.png")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = np.load(Path(sys.argv[1]) / "eye.npz")
    ui = float(run["ui"])
    time, value = run["time"], run["slicer_input"]
    keep = (time >= float(run["start"])) & (time <= float(run["stop"]))
    time, value = time[keep], value[keep]

    # two UI around the eye centre
    grid = np.arange(time[0], time[-1], ui / 100)
    trace = np.interp(grid, time, value)
    phase = (grid - float(run["centre"]) + ui) % (2 * ui) - ui

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    order = np.argsort(grid)
    breaks = np.where(np.diff(phase[order]) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(phase[order], breaks),
                                       np.split(trace[order], breaks)):
        axes.plot(piece_time * 1e12, piece_value, color="tab:blue", linewidth=0.4,
                  alpha=0.5)
    axes.axhline(float(run["vref"]), color="tab:red", linewidth=0.8, label="vref")
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title("Slicer input, PRBS7 at 2 Gb/s, schematic, tt", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
