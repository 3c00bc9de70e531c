#!/usr/bin/env python3
"""Takes rtl/window_counter.sv through the sky130hd OpenROAD-flow-scripts flow
(flow/config.mk, flow/constraint.sdc) in $SIGNOFF_DIR/orfs, or a temporary folder,
so that nothing is written into $FLOW_HOME or the sources. Then times the routed
design at each corner of CORNERS with the SDC's 5% derate and prints

    setup_slack_ns, hold_slack_ns    worst over the corners
    route_violations                 detailed-route DRC violations
    std_cells, cell_area_um2, core_area_um2

Exits non-zero if a tool is missing, the flow fails, or a report can't be read.

    python3 flow/run.py
"""
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(HERE, "config.mk")
STAGE = "sky130hd/window_counter/base"
CORNERS = ("slow", "fast")
DERATE = (r"set_timing_derate\s+-early\s+0\.95", r"set_timing_derate\s+-late\s+1\.05")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# each corner's worst slacks on the routed design, with the flow's parasitics
SLACK_TCL = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set out [open $::env(REPORTS_DIR)/7_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $out "corner $corner setup [sta::worst_slack -corner $corner -max] hold [sta::worst_slack -corner $corner -min]"
}
close $out
"""


class FlowError(Exception):
    pass


def read_slacks(text):
    """{corner: (setup, hold)} from lines 'corner NAME setup S hold H' (ns)."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"corner (\w+) setup ({NUMBER}) hold ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        if match[1] in slacks:
            raise FlowError(f"corner {match[1]} reported twice")
        slacks[match[1]] = (float(match[2]), float(match[3]))
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return slacks


def worst(slacks):
    """The worst setup and hold slack over the corners."""
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read_violations(metrics_text, drc_text):
    """Detailed-route violations: the route step's last drc_errors metric, which its
    DRC report must agree with (one 'violation type' entry a violation)."""
    found = re.findall(rf'"detailedroute__route__drc_errors"\s*:\s*({NUMBER})\s*[,}}]', metrics_text)
    if not found:
        raise FlowError("no detailedroute__route__drc_errors in the route metrics")
    count = float(found[-1])
    if count != int(count) or count < 0:
        raise FlowError(f"drc_errors is not a count: {found[-1]}")
    listed = len(re.findall(r"(?im)^\s*violation type:", drc_text))
    if listed != int(count):
        raise FlowError(f"route metrics say {int(count)} violations, the DRC report lists {listed}")
    return int(count)


def read_area(metrics_text):
    """Standard cells (taps and buffers in, fill out), their area and the core area
    from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
        cells = metrics["finish__design__instance__count__stdcell"]
        area = float(metrics["finish__design__instance__area__stdcell"])
        core = float(metrics["finish__design__core__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics unreadable: {error!r}") from None
    if not (isinstance(cells, int) and cells > 0 and 0 < area <= core):
        raise FlowError(f"final metrics implausible: {cells} cells, {area} um2 in a core of {core} um2")
    return cells, area, core


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def make(work, log, *targets, **variables):
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"FLOW_HOME={os.environ['FLOW_HOME']}", f"WORK_HOME={work}", f"DESIGN_CONFIG={CONFIG}",
               f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}",
               *(f"{key}={value}" for key, value in variables.items()), *targets]
    with open(os.path.join(work, log), "w") as out:
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = read(os.path.join(work, log)).splitlines()[-30:]
        raise FlowError(f"make {' '.join(targets)} exited with {done.returncode}; see {os.path.join(work, log)}:\n"
                        + "\n".join(tail))


def main():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    if not os.path.isfile(os.path.join(os.environ.get("FLOW_HOME", ""), "Makefile")):
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts' Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    base = os.environ.get("SIGNOFF_DIR")
    work = os.path.join(base, "orfs") if base else tempfile.mkdtemp(prefix="flow_")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)

    make(work, "flow.log", "finish")
    script = os.path.join(work, "corner_slack.tcl")
    with open(script, "w") as f:
        f.write(SLACK_TCL)
    make(work, "slack.log", "run", RUN_SCRIPT=script, RUN_LOG_NAME_STEM="7_corner_slack")

    results, reports, logs = (os.path.join(work, kind, STAGE) for kind in ("results", "reports", "logs"))
    sdc = read(os.path.join(results, "6_final.sdc"))
    if not all(re.search(pattern, sdc) for pattern in DERATE):
        raise FlowError("the final SDC lacks the 5% derate (set_timing_derate -early 0.95, -late 1.05)")
    slacks = read_slacks(read(os.path.join(reports, "7_corner_slack.rpt")))
    setup, hold = worst(slacks)
    violations = read_violations(read(os.path.join(logs, "5_2_route.json")),
                                 read(os.path.join(reports, "5_route_drc.rpt")))
    cells, area, core = read_area(read(os.path.join(logs, "6_report.json")))

    for corner, (s, h) in slacks.items():
        print(f"corner {corner}: setup {s:.3f} ns, hold {h:.3f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"std_cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"core_area_um2 = {core:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
