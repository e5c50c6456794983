#!/usr/bin/env python3
"""Draws doc/lock_transient.png from the lock bench's runs.

Usage: python3 doc/plots/lock_transient.py BENCH_FOLDER
BENCH_FOLDER holds one folder a corner (tt, ss_hot, ff_cold), each with the
bench's offsets.txt (reference edge, transistor offset, model offset).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_hot", "ff_cold")


def read_offsets(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            sys.exit(f"{path}: expected three columns in {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        sys.exit(f"{path}: no offsets")
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    present = [corner for corner in CORNERS if (folder / corner / "offsets.txt").is_file()]
    if not present:
        sys.exit(f"no offsets.txt under {folder}")

    figure, axes = plt.subplots(len(present), 1, sharex=True, figsize=(6.4, 2.0 + 1.6 * len(present)), dpi=100, squeeze=False)
    for axis, corner in zip(axes[:, 0], present):
        rows = read_offsets(folder / corner / "offsets.txt")
        cycles = range(len(rows))
        axis.plot(cycles, [row[1] * 1e12 for row in rows], ".-", markersize=3, label="transistors")
        axis.plot(cycles, [row[2] * 1e12 for row in rows], "-", linewidth=1, label="model")
        axis.axhline(40, color="grey", linestyle=":")
        axis.axhline(-40, color="grey", linestyle=":")
        axis.set_ylabel(f"{corner}\nfb - ref (ps)")
        axis.grid(True, alpha=0.3)
    axes[0, 0].legend(fontsize=8)
    axes[-1, 0].set_xlabel("reference cycle")
    figure.suptitle("Lock transient, transistors with core and bank extracted, and model (bench lock)", fontsize=10)
    figure.tight_layout()
    output = Path(__file__).resolve().parents[1] / "lock_transient.png"
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main()
