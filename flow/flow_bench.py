#!/usr/bin/env python3
"""Loop logic through the OpenROAD flow."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
DESIGN_PATH = Path("ihp-sg13g2") / "loopctl" / "base"
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
CORNER_LINE = re.compile(r"^corner (\S+)$")
SLACK_LINE = re.compile(rf"^worst slack (max|min) {NUMBER}$")
DERATE_LINE = re.compile(rf"^set_timing_derate((?: -[a-z_]+)*) {NUMBER}$")
VIOLATION_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
AREA_LINE = re.compile(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.$")
CELL_LINE = re.compile(rf"^  (\S.*?)\s+(\d+)\s+{NUMBER}$")
STAGE_LINE = re.compile(r"^Running \S+, stage (\S+)$|^\S+/synth\.sh \S+ \S+/(\S+)\.log$")
ELAPSED_LINE = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\.")


class FlowError(Exception):
    """A flow run or report that can't be judged."""


def to_number(text, what):
    """Finite float from a report field."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def parse_corner_slacks(text, corners=CORNERS):
    """Worst setup (max) and hold (min) slack of each corner, from the corner script's log."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise FlowError(f"corner slack: corner {corner} appears twice (line {number})")
            slacks[corner] = {}
            continue
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"corner slack: line {number} does not read as a slack: '{line}'")
        if corner is None:
            raise FlowError(f"corner slack: line {number} comes before any corner")
        check = match.group(1)
        if check in slacks[corner]:
            raise FlowError(f"corner slack: {check} slack of {corner} appears twice")
        slacks[corner][check] = to_number(match.group(2), f"corner slack, line {number}")
    for corner in corners:
        for check in ("max", "min"):
            if check not in slacks.get(corner, {}):
                raise FlowError(f"corner slack: no {check} slack for corner {corner}")
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack over the corners."""
    setup = min(slacks[corner]["max"] for corner in corners)
    hold = min(slacks[corner]["min"] for corner in corners)
    return setup, hold


def parse_derate(text):
    """Smaller of the early and late derates in the written SDC, in percent."""
    early, late = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.match(line)
        if not match:
            raise FlowError(f"final SDC: line {number} does not read as a derate: '{line}'")
        options = match.group(1).split()
        value = to_number(match.group(2), f"final SDC, line {number}")
        if "-early" in options and value < 1:
            early.append((1 - value) * 100)
        elif "-late" in options and value > 1:
            late.append((value - 1) * 100)
        else:
            raise FlowError(f"final SDC: line {number} is neither an early derate below 1 "
                            f"nor a late one above 1: '{line}'")
    if not early:
        raise FlowError("final SDC: no early derate")
    if not late:
        raise FlowError("final SDC: no late derate")
    return round(min(early + late), 6)


def parse_route_violations(text):
    """Violations left after the last detailed-route iteration."""
    count = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if "Number of violations" not in line:
            continue
        match = VIOLATION_LINE.match(line)
        if not match:
            raise FlowError(f"route log: line {number} does not read as a count: '{line}'")
        count = int(match.group(1))
    if count is None:
        raise FlowError("route log: no violation count")
    return count


def parse_design_area(text):
    """Standard-cell area from the final report, fill excluded."""
    area = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("Design area"):
            continue
        match = AREA_LINE.match(line)
        if not match:
            raise FlowError(f"final report: line {number} does not read as an area: '{line}'")
        area = to_number(match.group(1), f"final report, line {number}")
    if area is None:
        raise FlowError("final report: no design area")
    return area


def parse_cell_count(text):
    """Cells of the final report's cell type table, fill cells excluded."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise FlowError("final report: no cell type report")
    counts = {}
    for number, line in enumerate(lines[starts[-1] + 1:], starts[-1] + 2):
        match = CELL_LINE.match(line)
        if not match:
            raise FlowError(f"final report: line {number} does not read as a cell count: '{line}'")
        counts[match.group(1)] = int(match.group(2))
        if match.group(1) == "Total":
            break
    else:
        raise FlowError("final report: the cell type report has no total")
    listed = sum(count for name, count in counts.items() if name != "Total")
    if listed != counts["Total"]:
        raise FlowError(f"final report: cell counts add up to {listed}, not {counts['Total']}")
    return counts["Total"] - counts.get("Fill cell", 0)


def read_report(path):
    """Text of a report the flow must have written."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def work_folder():
    """Work folder of this run, emptied."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        folder = ROOT / "build" / "flow"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_make(work, targets, log_path):
    """Run the installed flow on our design; stream its stages."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an OpenROAD flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", *targets]

    # Keep an outer make's jobs and flags out of the flow.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", env=environment)
        stage = None
        for line in process.stdout:
            log.write(line)
            match = STAGE_LINE.match(line.strip())
            if match:
                stage = match.group(1) or match.group(2)
                print(f"flow: stage {stage}", flush=True)
            match = ELAPSED_LINE.match(line.strip())
            if match and stage:
                print(f"flow: stage {stage} took {match.group(1)}", flush=True)
                stage = None
        status = process.wait()
    if status != 0:
        raise FlowError(f"make {' '.join(targets) or 'all'} failed with status {status}, see {log_path}")


def main():
    work = work_folder()
    results = work / "results" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    print(f"flow: work folder {work}", flush=True)

    # flow and corner timing
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_make(work, [], work / "make_flow.log")
    print("flow: timing each corner on the routed design", flush=True)
    run_make(work, ["run", f"RUN_SCRIPT={CORNER_SCRIPT}", "RUN_LOG_NAME_STEM=7_corner_slack"],
             work / "make_corner_slack.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # figures from the flow's own files
    slacks = parse_corner_slacks(read_report(logs / "7_corner_slack.log"))
    for corner in CORNERS:
        print(f"flow: corner {corner} setup slack {slacks[corner]['max']:.4f} ns, "
              f"hold slack {slacks[corner]['min']:.4f} ns", flush=True)
    setup, hold = worst_slacks(slacks)
    derate = parse_derate(read_report(results / "6_final.sdc"))
    violations = parse_route_violations(read_report(logs / "5_2_route.log"))
    final_report = read_report(logs / "6_report.log")
    cells = parse_cell_count(final_report)
    area = parse_design_area(final_report)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:g}")
    print(f"cpu_flow_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
