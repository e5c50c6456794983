#!/usr/bin/env python3
"""Draws doc/lock_transient.png from the tt run of bench lock.

Usage: python3 doc/plots/lock_transient.py RUN_FOLDER
RUN_FOLDER is the bench's folder for the corner, holding loop.dat and offsets.txt.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from edges import read_table  # noqa: E402


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    times, columns = read_table(folder / "loop.dat", ["ref", "fb", "vctrl", "supply", "clk_out"])
    offsets = [line.split() for line in (folder / "offsets.txt").read_text().splitlines()]
    if not offsets:
        sys.exit("no offsets in the run")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot([float(edge) * 1e9 for edge, _ in offsets], [float(offset) * 1e12 for _, offset in offsets], ".-", markersize=3)
    upper.axhline(40, color="grey", linestyle=":")
    upper.axhline(-40, color="grey", linestyle=":")
    upper.set_ylabel("fb - ref (ps)")
    upper.grid(True, alpha=0.3)
    stride = max(1, len(times) // 4000)
    lower.plot([moment * 1e9 for moment in times[::stride]], columns["vctrl"][::stride], linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.suptitle("Lock transient at tt, transistor schematic (bench lock)", fontsize=10)
    figure.tight_layout()
    output = Path(__file__).resolve().parents[1] / "lock_transient.png"
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main()
