#!/usr/bin/env python3
"""Command bench flow: pll_ctrl through the kit's stock OpenROAD flow, then its slack at the slow and fast corners.

Usage: python3 benches/flow.py [WORK_FOLDER]
The folder defaults to $SIGNOFF_DIR, or build/flow outside signoff.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/pll_ctrl.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_ctrl"
# the slack rows take each corner's Liberty alone; area and power are read at typical
LIBERTY_LISTS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typ": "TYP_LIB_FILES"}
NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


class FlowError(Exception):
    pass


def route_violations(log_text, report_text):
    """Violations left by the detailed router: its last count in the log, which the DRC report must agree with."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log gives no count of violations")
    if "DRT-0198" not in log_text:
        raise FlowError("the detailed-route log does not say that routing completed")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations but its DRC report lists {listed}")
    return count


def corner_figures(text):
    """Slack, derates, area and power from one run of flow/slack.tcl."""
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "late_derate_pct", "early_derate_pct"):
        found = re.findall(rf"^{name} = {NUMBER}$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"slack.tcl printed {name} {len(found)} times")
        figures[name] = float(found[0])

    area = re.findall(rf"^Design area {NUMBER} um\^2 ", text, re.MULTILINE)
    if len(area) != 1:
        raise FlowError("no design area in the openroad report")
    figures["area_um2"] = float(area[0])

    # Total, then internal, switching, leakage and total power in W
    power = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", text, re.MULTILINE)
    if len(power) != 1:
        raise FlowError("no total power in the openroad report")
    internal, switching, leakage, total = map(float, power[0])
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"the power report's parts do not add up to its total {total} W")
    figures["power_w"] = total
    return figures


def summarise(violations, corners):
    """The bench's figures from the route count and the slow, fast and typical runs of slack.tcl."""
    for needed in ("slow", "fast", "typ"):
        if needed not in corners:
            raise FlowError(f"no slack run at the {needed} corner")
    figures = {"route_violations": violations}
    for corner in ("slow", "fast"):
        figures[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    figures["derate_pct"] = min(min(corners[corner]["late_derate_pct"], corners[corner]["early_derate_pct"])
                                for corner in ("slow", "fast"))
    figures["logic_area_um2"] = corners["typ"]["area_um2"]
    figures["logic_power_mw"] = corners["typ"]["power_w"] * 1e3
    return figures


def flow_variable(name):
    """A variable as the flow sets it for this configuration, such as the platform's Liberty lists."""
    result = subprocess.run(["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                             f"print-{name}"], capture_output=True, text=True, cwd=ROOT)
    found = re.findall(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow gives no {name}: {result.stderr.strip()}")
    return found[0].split()


def run(work):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        flow = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if flow.returncode != 0:
        raise FlowError(f"the flow stopped with code {flow.returncode}; see {work / 'flow.log'}")
    flow_seconds = time.monotonic() - started

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    route_log, drc_report = logs / "5_2_route.log", reports / "5_route_drc.rpt"
    for path in (route_log, drc_report, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    violations = route_violations(route_log.read_text(), drc_report.read_text())

    corners = {}
    for corner, variable in LIBERTY_LISTS.items():
        liberty = [path for path in flow_variable(variable) if "stdcell" in Path(path).name]
        if len(liberty) != 1:
            raise FlowError(f"{variable} holds {len(liberty)} standard-cell Liberty files")
        environment = dict(os.environ, ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"),
                           SDC=str(SDC), LIBERTY=liberty[0])
        sta = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/slack.tcl")],
                             capture_output=True, text=True, env=environment, cwd=work)
        (work / f"slack_{corner}.log").write_text(sta.stdout + sta.stderr)
        if sta.returncode != 0 or re.search(r"^\[?ERROR|^Error", sta.stdout + sta.stderr, re.MULTILINE):
            raise FlowError(f"slack.tcl failed at {corner}; see {work / f'slack_{corner}.log'}")
        corners[corner] = corner_figures(sta.stdout)

    figures = summarise(violations, corners)
    figures["flow_wall_s"] = flow_seconds
    return figures


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: flow.py [WORK_FOLDER]")
    work = Path(sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print("# logic power at typical with OpenSTA's default switching activity, fb at the SDC's 222 MHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
