#!/usr/bin/env python3
"""Four-state reset test of pll_ctrl in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("unknown_outputs", "cycles_checked")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/work/logic/reset")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"reset: {tool} is not installed")

    sources = [ROOT / "benches/reset_tb.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"reset: iverilog failed\n{build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"reset: vvp failed with code {run.returncode}\n{run.stderr}")

    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", run.stdout, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"reset: the testbench printed {name} {len(found)} times")
        values[name] = int(found[0])
    if values["cycles_checked"] == 0:
        sys.exit("reset: no clock edge was checked")

    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
