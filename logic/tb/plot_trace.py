#!/usr/bin/env python3
# ==============================================================================
# plot_trace.py  Training trace of the tt case
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["time_us", "estimate_pct", "dcc_code", "common_code", "track_code", "state"]


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trace file {path}")
    lines = path.read_text().split("\n")
    first = lines[0].split()
    if len(first) != 2 or first[0] != "estimate_log2" or not first[1].isdigit():
        raise ValueError(f"{path}: first line is not 'estimate_log2 N'")
    if len(lines) < 2 or lines[1].split() != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = [line.split() for line in lines[2:] if line.strip()]
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise ValueError(f"{path}: rows missing or of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    trace = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    trace["estimate_log2"] = int(first[1])
    return trace


def plot(trace, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    time = trace["time_us"] * 1e-3

    upper.plot(time, trace["estimate_pct"], color="tab:blue")
    upper.axhspan(47, 53, color="tab:green", alpha=0.15, label="47 to 53 %")
    upper.set_ylabel("duty estimate (%)")
    upper.legend(loc="lower right", fontsize=8)

    for name, color in [("dcc_code", "tab:red"), ("common_code", "tab:purple"), ("track_code", "tab:gray")]:
        lower.step(time, trace[name], where="post", color=color, label=name)
    lower.set_ylabel("code")
    lower.set_xlabel("time (ms)")
    lower.set_ylim(-4, 131)
    lower.legend(loc="lower right", fontsize=8)

    figure.suptitle("Training at tt: link logic RTL on the loop model, "
                    f"2^{trace['estimate_log2']} samples per estimate", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_trace.py TRACE PNG", file=sys.stderr)
        sys.exit(2)
    try:
        plot(read_trace(sys.argv[1]), sys.argv[2])
    except ValueError as error:
        print(f"plot_trace: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
