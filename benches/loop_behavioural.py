#!/usr/bin/env python3
"""Runs the behavioural loop deck and prints its settled phase error."""

import subprocess
import sys
from pathlib import Path

from edges import MeasurementError, crossings, edge_offsets, read_table, worst_magnitude

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 5e-9


def main():
    folder = ROOT / "build/sim/loop_behavioural_tt"
    result = subprocess.run([str(ROOT / "benches/ngspice.sh"), str(ROOT / "benches/loop_behavioural.sp")])
    if result.returncode != 0:
        sys.exit("loop_behavioural: ngspice failed")
    times, columns = read_table(folder / "loop_behavioural.dat", ["ref", "fb", "vctrl"])
    reference = [moment for moment in crossings(times, columns["ref"], 0.6, "rise") if moment > 1.05e-9]
    offsets = edge_offsets(reference, crossings(times, columns["fb"], 0.6, "rise"), PERIOD)
    print(f"start_error_ps = {abs(offsets[0]) * 1e12:.1f}")
    print(f"phase_error_ps = {abs(worst_magnitude(offsets[-20:])) * 1e12:.2f}")
    print(f"vctrl_end_v = {columns['vctrl'][-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"loop_behavioural: {error}")
