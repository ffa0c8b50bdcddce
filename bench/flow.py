#!/usr/bin/env python3
"""Logic flow bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.sh"
CORNERS = ("slow", "fast")
RESULTS = Path("results/asap7/rx_logic/base")
ROUTE_LOG = Path("logs/asap7/rx_logic/base/5_2_route.log")
FLOORPLAN_LOG = Path("logs/asap7/rx_logic/base/2_1_floorplan.log")
CONFIG = ROOT / "flow" / "config.mk"

FIGURE_LINE = re.compile(r"^timing: corner (\S+) setup_slack_ps (\S+) hold_slack_ps (\S+)$")
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$")
CHECK_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ ")
ROUTE_DONE = "Complete detail routing."
UTILIZATION = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$")
DENSITY = re.compile(r"^export\s+PLACE_DENSITY\s*=\s*(\S+)\s*$")


class FlowError(Exception):
    pass


def log(message):
    print(f"[flow] {message}", flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def timing_figures(text, corner):
    """Setup and hold slack in ps of one corner's timing log."""
    if "timing: checks" not in text:
        raise FlowError(f"{corner}: the timing log holds no constraint checks")
    checks = text.split("timing: checks", 1)[1]
    warnings = [line for line in checks.splitlines() if CHECK_WARNING.match(line)]
    if warnings:
        raise FlowError(f"{corner}: constraint checks failed: {'; '.join(warnings)}")
    found = [FIGURE_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise FlowError(f"{corner}: {len(found)} figure lines in the timing log, one expected")
    match = found[0]
    if match.group(1) != corner:
        raise FlowError(f"{corner}: the timing log is of corner {match.group(1)}")
    return {"setup_ps": number(match.group(2), f"{corner} setup slack"),
            "hold_ps": number(match.group(3), f"{corner} hold slack")}


def worst(per_corner, key):
    """Corner and value of the least slack of one kind."""
    if not per_corner:
        raise FlowError("no corner timed")
    corner = min(per_corner, key=lambda name: per_corner[name][key])
    return corner, per_corner[corner][key]


def route_violations(text):
    """Violations left by the detailed router's last iteration."""
    if ROUTE_DONE not in text:
        raise FlowError("the route log does not show detailed routing completed")
    counts = [VIOLATIONS.search(line.strip()) for line in text.splitlines()]
    counts = [match.group(1) for match in counts if match]
    if not counts:
        raise FlowError("the route log gives no violation count")
    value = number(counts[-1], "route violations")
    if value < 0 or value != int(value):
        raise FlowError(f"route violations: {counts[-1]} is not a count")
    return int(value)


def utilization(text):
    """Core utilization in percent that the floorplan reports last."""
    found = [UTILIZATION.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if not found:
        raise FlowError("the floorplan log gives no design area and utilization")
    value = number(found[-1].group(2), "core utilization")
    if value <= 0:
        raise FlowError(f"core utilization: {value} is not a percentage")
    return value


def place_density(text):
    """Target density of global placement in the flow's settings."""
    found = [DENSITY.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise FlowError(f"{len(found)} PLACE_DENSITY settings in the flow's settings, one expected")
    value = number(found[0].group(1), "placement density")
    if not 0 < value <= 1:
        raise FlowError(f"placement density {value} outside 0 to 1")
    return value


def read(path):
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text(errors="replace")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder; without it, SIGNOFF_DIR")
    parser.add_argument("--reuse", action="store_true", help="read a finished flow in the folder")
    args = parser.parse_args()
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give --dir or run under signoff")
    work = Path(folder).resolve() / "flow"

    # check the floorplan before placement
    # Global placement cannot spread cells that fill more of the core than its
    # target density, so a floorplan past it is reported and not placed.
    if not args.reuse:
        log(f"running {SCRIPT.relative_to(ROOT)} to the floorplan in {work}")
        if subprocess.run(["bash", str(SCRIPT), str(work), "floorplan"], cwd=ROOT).returncode != 0:
            raise FlowError("the flow script failed in synthesis or the floorplan")
    used = utilization(read(work / FLOORPLAN_LOG))
    density = place_density(read(CONFIG))
    print(f"core_utilization_pct = {used:g}")
    if used > 100 * density:
        log(f"the floorplan fills {used:g}% of the core, over the placement density of {100 * density:g}%, "
            "so the layout is not placed, routed or timed")
        print(f"cpu_seconds = {child_cpu():.1f}")
        return 0
    log(f"the floorplan fills {used:g}% of the core, within the placement density of {100 * density:g}%")

    # run the flow and the timing
    if not args.reuse:
        log(f"running {SCRIPT.relative_to(ROOT)} in {work}")
        if subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT).returncode != 0:
            raise FlowError("the flow script failed")

    # read the reports
    per_corner = {corner: timing_figures(read(work / f"timing_{corner}.log"), corner) for corner in CORNERS}
    violations = route_violations(read(work / ROUTE_LOG))
    setup_corner, setup = worst(per_corner, "setup_ps")
    hold_corner, hold = worst(per_corner, "hold_ps")
    log(f"worst setup slack {setup:.1f} ps at {setup_corner}, worst hold slack {hold:.1f} ps at {hold_corner}")

    # print the figures
    print(f"setup_slack_ns = {setup / 1000:.5f}")
    print(f"hold_slack_ns = {hold / 1000:.5f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {per_corner[corner]['setup_ps'] / 1000:.5f}")
        print(f"hold_slack_{corner}_ns = {per_corner[corner]['hold_ps'] / 1000:.5f}")
    print(f"cpu_seconds = {child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        log(f"failed: {error}")
        sys.exit(1)
