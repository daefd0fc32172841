#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_bench.py : stock OpenROAD flow of the logic on sky130hd
# ---------------------------------------------------------------------------
"""Command bench flow: prints route_violations, setup_slack_ns, hold_slack_ns and cpu_s.

The flow's settings and the RTL are copied into SIGNOFF_DIR, where the
flow also writes all that it makes. A missing tool, a failed step or an
unread report exits with 1.
"""

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tobkick import flowreport  # noqa: E402
from tobkick.flowreport import FlowReportError  # noqa: E402
from tobkick.logicbench import BenchError, cpu_seconds, environment, require, run, run_folder  # noqa: E402

FLOW_FILES = ["config.mk", "tobkick_ctrl.sdc", "post_cts.tcl", "corner_slack.tcl"]
RTL_FILES = ["tobkick_ctrl.sv", "tobkick_qual.sv"]
DESIGN = "sky130hd/tobkick_ctrl/base"

# The corner reports carry four decimals.
AGREEMENT_NS = 0.0006


def prepare(folder):
    flow = folder / "flow"
    if flow.exists():
        shutil.rmtree(flow)
    (flow / "rtl").mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, flow / name)
    for name in RTL_FILES:
        shutil.copy(ROOT / "rtl" / name, flow / "rtl" / name)
    return flow


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error


def flow_run(folder):
    require("make", "yosys", "openroad", "klayout")
    home = environment("FLOW_HOME")
    environment("PDK_ROOT")
    flow = prepare(folder)
    work = folder / "orfs"

    # The flow runs from SIGNOFF_DIR, because some of its steps write
    # into the working folder.
    run(["make", "-f", f"{home}/Makefile", f"FLOW_HOME={home}",
         f"DESIGN_CONFIG={flow}/config.mk", f"TOBKICK_FLOW={flow}",
         f"WORK_HOME={work}", "NUM_CORES=1", "finish"],
        folder / "flow.log", cwd=folder, env=dict(os.environ))

    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    violations = flowreport.route_violations(read(logs / "5_2_route.json"))
    slacks = flowreport.corner_slacks(read(reports / "6_corner_slack.rpt"))
    setup = flowreport.worst_slack(slacks, "max")
    hold = flowreport.worst_slack(slacks, "min")

    finish = flowreport.finish_slacks(read(logs / "6_report.json"))
    for name, ours, theirs in (("setup", setup, finish["max"]), ("hold", hold, finish["min"])):
        if abs(ours - theirs) > AGREEMENT_NS:
            raise BenchError(f"{name} slack {ours:.4f} ns over the corners, "
                             f"{theirs:.4f} ns in the final metrics")

    for corner in flowreport.CORNERS:
        print(f"flow: corner {corner}, setup slack {slacks[(corner, 'max')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'min')]:.4f} ns")
    return violations, setup, hold


def main():
    status = 0
    try:
        violations, setup, hold = flow_run(run_folder())
        print(f"route_violations = {violations}")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
    except (BenchError, FlowReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
