#!/usr/bin/env python3
"""Self-checking bench of pll_ctrl: cocotb on Icarus around the loop model."""

import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        sys.exit("logic: Icarus (iverilog, vvp) is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        sys.exit("logic: cocotb is not installed")

    summary = folder / "logic_summary.jsonl"
    summary.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=sorted((ROOT / "rtl").glob("*.sv")),
            hdl_toplevel="pll_ctrl",
            build_dir=folder / "sim_build",
            timescale=("1ns", "1fs"),
            always=True,
            log_file=folder / "build.log",
        )
        environment = {
            "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)]),
            "LOGIC_SUMMARY": str(summary),
        }
        runner.test(
            test_module="logic_cases",
            hdl_toplevel="pll_ctrl",
            build_dir=folder / "sim_build",
            test_dir=folder,
            extra_env=environment,
            results_xml=str(folder / "results.xml"),
            log_file=folder / "sim.log",
        )
    except Exception as error:
        sys.exit(f"logic: simulation failed: {error} (see {folder / 'sim.log'})")
    return summary


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/work/logic")
    folder.mkdir(parents=True, exist_ok=True)
    summary = run(folder)
    if not summary.exists():
        sys.exit(f"logic: the simulation wrote no results (see {folder / 'sim.log'})")

    lines = summary.read_text().splitlines()
    try:
        listed = json.loads(lines[0])["cases"]
        records = {record["case"]: record for record in map(json.loads, lines[1:])}
    except (IndexError, KeyError, ValueError) as error:
        sys.exit(f"logic: unreadable results in {summary}: {error}")

    failures = 0
    missing = 0
    for name in listed:
        record = records.get(name)
        if record is None:
            print(f"{name}: fail, no result (the simulation stopped first)")
            failures += 1
            missing += 1
        elif record["pass"]:
            print(f"{name}: pass, {record['note']}")
        else:
            print(f"{name}: fail, {'; '.join(record['failures'])}")
            failures += 1

    print(f"failures = {failures}")
    print(f"cases = {len(listed)}")
    if missing:
        sys.exit(f"logic: {missing} cases have no result")


if __name__ == "__main__":
    main()
