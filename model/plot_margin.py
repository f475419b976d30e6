#!/usr/bin/env python3
# ==============================================================================
# plot_margin.py  Bathtub and margin-scan width from a parameter set
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bathtub, budget, parameters  # noqa: E402

FLOOR = 1e-18            # lowest rate drawn


def plot(path, output, ber=1e-12):
    corner = parameters.load(path)
    phase, rate = bathtub.bathtub(corner)
    width = bathtub.scan_width_ui(corner, ber)
    sigma, sine = bathtub.jitter(corner)
    try:
        source = Path(path).resolve().relative_to(ROOT)
    except ValueError:
        source = Path(path).name

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(phase / bathtub.UI_PS, np.maximum(rate, FLOOR), color="tab:blue")
    axes.axhline(ber, color="tab:red", linestyle="--", linewidth=1)
    passing = phase[rate <= ber] / bathtub.UI_PS
    if passing.size:
        axes.axvspan(passing[0], passing[-1], color="tab:green", alpha=0.15)
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(f"{corner.name}: scan width {width:.3f} UI at {ber:g} (model)", fontsize=10)
    axes.text(0.02, 0.03,
              f"eye {corner.eye_width_ui:.3f} UI, random jitter {sigma:g} ps rms, "
              f"supply sine {sine:.1f} ps peak, aperture {2 * budget.APERTURE_HALF_PS:g} ps",
              transform=axes.transAxes, fontsize=7)
    axes.grid(True, which="major", linewidth=0.5)
    figure.text(0.01, 0.01, f"model/plot_margin.py from {source}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, metadata={"Software": "model/plot_margin.py",
                                     "Source": str(source)})
    plt.close(figure)
    return width


def main():
    parser = argparse.ArgumentParser(description="Bathtub of the margin scan")
    parser.add_argument("parameters", help="parameter set (TOML)")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "margin_scan.png"))
    arguments = parser.parse_args()
    try:
        width = plot(arguments.parameters, arguments.output)
    except (parameters.ParameterError, budget.BudgetError, bathtub.BathtubError) as error:
        print(f"plot_margin: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"scan_width_ui = {width:.4f}")


if __name__ == "__main__":
    main()
