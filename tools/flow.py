#!/usr/bin/env python3
"""Run spf_ctrl through the stock OpenROAD flow and time the result at two corners."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "spf_ctrl" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "spf_ctrl"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
EARLY_DERATE = 0.95
LATE_DERATE = 1.05

STA_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_timing_derate -early {early}
set_timing_derate -late {late}
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


# Report parsers

def route_violations(log_text):
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("no 'Number of violations' line in the detailed-route log")
    return int(counts[-1])


def route_violations_json(json_text):
    found = re.findall(r'"detailedroute__route__drc_errors"\s*:\s*(\d+)', json_text)
    if len(found) != 1:
        raise FlowError("detailedroute__route__drc_errors not found once in the route metrics")
    return int(found[0])


def worst_slacks(sta_text):
    if not re.search(r"^\s*time 1ns\s*$", sta_text, re.MULTILINE):
        raise FlowError("STA did not report its time unit as 1ns")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", sta_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable worst slack {kind}: {found[0]}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst slack {kind} is {found[0]}, so nothing was timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


# Flow steps

def run_flow(work, log_path):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=CONFIG.parent, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit {result.returncode}, see {log_path}")


def time_corner(corner, results, out_dir):
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"missing Liberty {liberty}")
    script = out_dir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=results,
                                        early=EARLY_DERATE, late=LATE_DERATE))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                            capture_output=True, text=True)
    (out_dir / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad stopped with exit {result.returncode} at the {corner} corner")
    return worst_slacks(result.stdout)


def main():
    for name in ("SIGNOFF_DIR", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    out_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = out_dir / "flow"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    run_flow(work, out_dir / "flow_make.log")

    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # Route violations
    violations = route_violations((logs / "5_2_route.log").read_text())
    violations_json = route_violations_json((logs / "5_2_route.json").read_text())
    if violations_json != violations:
        raise FlowError(f"route log gives {violations} violations, its metrics {violations_json}")

    # Derated slack at each corner
    setup, hold = [], []
    for corner in LIBERTY:
        worst_max, worst_min = time_corner(corner, results, out_dir)
        print(f"{corner}: setup {worst_max:.4f} ns, hold {worst_min:.4f} ns")
        setup.append(worst_max)
        hold.append(worst_min)

    derate = round((LATE_DERATE - 1.0) * 100)
    if derate != round((1.0 - EARLY_DERATE) * 100):
        raise FlowError("early and late derates differ")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"derate_pct = {derate}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
