#!/usr/bin/env python3
# ==============================================================================
# plot_loss.py  Generates doc/channel_loss.png from an ac sweep
# ==============================================================================

import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import sweep  # noqa: E402

OUTPUT   = ROOT / "doc" / "channel_loss.png"
STOP_HZ  = 10e9
POINTS   = 501              # 20 MHz steps
MARK_HZ  = 1e9


def decibels(transfer):
    return 20 * np.log10(np.abs(2 * transfer))


def main():
    with tempfile.TemporaryDirectory() as folder:
        result = sweep.ac(folder, POINTS, STOP_HZ)

    # DC has no crosstalk, so it is left off the log scale
    frequency = result["frequency"][1:]
    gigahertz = frequency / 1e9
    insertion = -decibels(result["victim"][1:])
    near = decibels(result["neighbour_near"][1:])
    far = decibels(result["neighbour_far"][1:])
    mark = int(np.argmin(np.abs(frequency - MARK_HZ)))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.8), sharex=True)

    # insertion loss
    upper.plot(gigahertz, insertion, color="tab:blue")
    upper.plot(gigahertz[mark], insertion[mark], "o", color="tab:blue")
    upper.annotate(f"{insertion[mark]:.2f} dB at 1 GHz", (gigahertz[mark], insertion[mark]),
                   xytext=(12, -4), textcoords="offset points", fontsize=8)
    upper.set_ylabel("Insertion loss (dB)")
    upper.set_ylim(0, None)
    upper.grid(True, alpha=0.4)

    # crosstalk
    lower.plot(gigahertz, near, color="tab:red", label="near end")
    lower.plot(gigahertz, far, color="tab:green", label="far end")
    lower.set_xlabel("Frequency (GHz)")
    lower.set_ylabel("Crosstalk (dB)")
    lower.set_xlim(0, STOP_HZ / 1e9)
    lower.grid(True, alpha=0.4)
    lower.legend(fontsize=8, loc="lower right")

    figure.suptitle("2 mm interposer trace, 50 ohm ports, pads excluded", fontsize=9)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=90)
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {insertion[mark]:.3f} dB at 1 GHz")


if __name__ == "__main__":
    main()
