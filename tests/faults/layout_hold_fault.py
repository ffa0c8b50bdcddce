#!/usr/bin/env python3
"""Hold-multicycle slip through the flow"""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PATCH = ROOT / "tests" / "faults" / "layout_hold_multicycle.patch"
LEFT_OUT_AT_ROOT = ("build", ".venv", ".git", ".pytest_cache")
LOGS = Path("flow/logs/asap7/rx_logic/base")
HOLD_REPAIR_STAGES = ("4_1_cts", "5_1_grt")

HOLD_LINE = re.compile(r"^hold_slack_ns = (\S+)$", re.MULTILINE)
STOPPED = re.compile(r"\*\*\* \[[^\]]*?(\d_\d_\w+)\.\w+\] Error")
RESIZER_ERROR = re.compile(r"^\[ERROR RSZ-\d+\].*$", re.MULTILINE)


class FaultError(Exception):
    pass


def log(message):
    print(f"[layout_hold_fault] {message}", flush=True)


def hold_slack(output):
    """The flow bench's worst hold slack in ns."""
    values = HOLD_LINE.findall(output)
    if len(values) != 1:
        raise FaultError(f"{len(values)} hold_slack_ns lines in the bench's output, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise FaultError(f"hold_slack_ns: '{values[0]}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FaultError(f"hold_slack_ns: '{values[0]}' is not a finite number")
    return value


def stopped_stage(flow_log):
    """The flow stage whose make rule failed."""
    stages = STOPPED.findall(flow_log)
    if not stages:
        raise FaultError("the flow log names no failed stage")
    return stages[0]


def verdict(returncode, output, run):
    """Whether the slip was caught, by which rule, and what was seen."""
    if returncode == 0:
        hold = hold_slack(output)
        if hold < 0:
            return True, "flow_hold below 0", f"hold_slack_ns = {hold:.5f}"
        return False, "flow_hold at or above 0", f"hold_slack_ns = {hold:.5f}"

    # find where the flow stopped
    flow_log = run / "flow" / "flow.log"
    if not flow_log.is_file():
        raise FaultError(f"the bench failed and left no {flow_log}")
    stage = stopped_stage(flow_log.read_text(errors="replace"))
    if stage not in HOLD_REPAIR_STAGES:
        raise FaultError(f"the flow stopped in {stage}, a stage without hold repair")
    stage_log = run / LOGS / f"{stage}.log"
    if not stage_log.is_file():
        raise FaultError(f"the flow stopped in {stage} and left no {stage_log}")
    errors = RESIZER_ERROR.findall(stage_log.read_text(errors="replace"))
    if not errors:
        raise FaultError(f"the flow stopped in {stage} without a resizer error")
    return True, "the flow stopped on hold repair", f"{stage}: {errors[-1]}"


def copy_tree(target):
    """Working tree without its build products, with the environment linked."""
    def left_out(folder, names):
        if Path(folder) == ROOT:
            return [name for name in names if name in LEFT_OUT_AT_ROOT or name == "__pycache__"]
        return [name for name in names if name == "__pycache__"]

    shutil.copytree(ROOT, target, ignore=left_out, symlinks=True)
    (target / ".venv").symlink_to(ROOT / ".venv")


def source_commit():
    """Commit of the working tree, marked when it differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"working tree of {commit}" if changed else commit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", required=True, help="folder for the patched copy and its flow")
    args = parser.parse_args()
    folder = Path(args.dir).resolve()
    tree = folder / "tree"
    run = folder / "run"

    # copy the tree and plant the slip
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log(f"copying {source_commit()} to {tree}")
    copy_tree(tree)
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "--input", str(PATCH)],
                             cwd=tree, capture_output=True, text=True)
    if applied.returncode != 0:
        raise FaultError(f"the patch does not apply: {applied.stdout.strip()} {applied.stderr.strip()}")

    # run the flow bench on the copy
    log(f"running the flow bench in {run}")
    start = time.monotonic()
    lines = []
    with subprocess.Popen([sys.executable, "bench/flow.py", "--dir", str(run)], cwd=tree, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as bench:
        for line in bench.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"flow bench exit {bench.returncode}, {usage.ru_utime + usage.ru_stime:.0f} CPU s, {wall / 60:.1f} min wall")

    # judge the run
    caught, rule, seen = verdict(bench.returncode, "".join(lines), run)
    log(f"{seen}")
    if not caught:
        log(f"not caught: {rule}")
        return 1
    log(f"caught: {rule}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FaultError as error:
        log(f"cannot judge: {error}")
        sys.exit(2)
