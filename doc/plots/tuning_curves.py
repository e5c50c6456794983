#!/usr/bin/env python3
"""Draws doc/tuning_curves.png from the vco bench's runs.

Usage: python3 doc/plots/tuning_curves.py BENCH_FOLDER
BENCH_FOLDER holds one folder a corner (tt, ss_hot, ff_cold), each with the
bench's tuning.csv (code, vctrl_v, frequency_hz over the measured pump window).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_hot", "ff_cold")


def read_curves(path):
    curves = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            try:
                code, voltage, frequency = int(row["code"]), float(row["vctrl_v"]), float(row["frequency_hz"])
            except (KeyError, TypeError, ValueError):
                sys.exit(f"{path}: garbled row {row}")
            curves.setdefault(code, []).append((voltage, frequency))
    if not curves:
        sys.exit(f"{path}: no curves")
    return curves


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    present = [corner for corner in CORNERS if (folder / corner / "tuning.csv").is_file()]
    if not present:
        sys.exit(f"no tuning.csv under {folder}")

    figure, axes = plt.subplots(1, len(present), sharey=True, figsize=(3.0 * len(present) + 1, 4.2), dpi=100, squeeze=False)
    for axis, corner in zip(axes[0], present):
        for code, points in sorted(read_curves(folder / corner / "tuning.csv").items()):
            axis.plot([v for v, _ in points], [f / 1e9 for _, f in points], linewidth=0.9, color=plt.cm.viridis(code / 15))
        for limit in (6.24, 6.56):
            axis.axhline(limit, color="grey", linestyle=":")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("frequency (GHz), bands 0 (top) to 15")
    figure.suptitle("Tuning curves over the pump window, core and bank extracted (bench vco)", fontsize=10)
    figure.tight_layout()
    output = Path(__file__).resolve().parents[1] / "tuning_curves.png"
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main()
