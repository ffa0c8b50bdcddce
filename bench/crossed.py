#!/usr/bin/env python3
"""Block benches at the crossed corners"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
CONFIG = ROOT / "signoff" / "lane.toml"
PYTHON = ROOT / ".venv" / "bin" / "python"
WHOLE_LANE = ("lane", "model", "logic")
VALUE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class CrossedError(RuntimeError):
    pass


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def block_benches(config):
    """The block benches of the configuration, the whole-lane ones and those without corners left out."""
    benches = [entry for entry in config.get("bench", [])
               if entry["name"] not in WHOLE_LANE and "no_corners" not in entry]
    if not benches:
        raise CrossedError("the configuration holds no block bench")
    return benches


def rows_by_figure(config, limits):
    """Limit of every specification row, by the figure it reads."""
    rows = {}
    for entry in limits.get("spec", []) + config.get("spec", []):
        bound = ("max", entry["max"]) if "max" in entry else ("min", entry["min"]) if "min" in entry else None
        rows[entry["figure"]] = {"row": entry["name"], "bound": bound, "stretch": entry.get("stretch", False)}
    return rows


def printed_values(text):
    """Figures printed as 'name = number'; a garbled number raises."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise CrossedError(f"garbled figure line {line!r}") from error
    return values


def judge(value, bound):
    """Margin to a bound (positive inside it) and 'met' or 'missed'; no bound is only reported."""
    if bound is None:
        return None, "reported"
    kind, limit = bound
    if kind not in ("min", "max"):
        raise CrossedError(f"unknown bound {kind}")
    margin = limit - value if kind == "max" else value - limit
    return margin, "met" if margin >= 0 else "missed"


def command_line(bench, corner, folder):
    if "command" in bench:
        script = bench["command"].split()[-1]
        return [str(PYTHON), str(ROOT / script), "--corner", corner, "--wire", "1", "--dir", str(folder)]
    return [str(PYTHON), str(ROOT / "bench" / "run_deck.py"), str(ROOT / bench["deck"]), "--corner", corner,
            "--wire", "1", "--dir", str(folder), "--blocks", ",".join(bench["cell"])]


def run_one(bench, corner, base):
    folder = base / corner / bench["name"]
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.log(f"{bench['name']} at {corner}")
    done = subprocess.run(command_line(bench, corner, folder), cwd=ROOT, capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stderr.strip().splitlines() or ["no message"])[-1]
        return {"failed": f"exit code {done.returncode}: {tail}", "folder": folder}
    return {"values": printed_values(done.stdout), "folder": folder}


def table_rows(bench, corner, outcome, rows):
    """One line per figure that a row reads."""
    if "failed" in outcome:
        return [[corner, bench["name"], "", "", "", "", f"failed: {outcome['failed']}"]]
    lines = []
    values = outcome["values"]
    wanted = {name: (found["row"], found["bound"]) for name in values
              for figure, found in rows.items() if figure == f"{bench['name']}.{name}"}
    if not wanted:
        raise CrossedError(f"{bench['name']} at {corner} printed no figure that a row reads")
    for name, (row, bound) in wanted.items():
        if name not in values:
            lines.append([corner, bench["name"], row, "", "", "", f"failed: {name} not printed"])
            continue
        margin, status = judge(values[name], bound)
        limit = "" if bound is None else f"{'at most' if bound[0] == 'max' else 'at least'} {bound[1]:g}"
        lines.append([corner, bench["name"], row, f"{values[name]:.4g}", limit,
                      "" if margin is None else f"{margin:.4g}", status])
    return lines


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossed"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--only", help="comma-separated bench names")
    parser.add_argument("--rst", help="write the table as reStructuredText here")
    parser.add_argument("--run", default="working tree", help="name of the run for the table's caption")
    args = parser.parse_args()

    # benches and corners
    config = load(CONFIG)
    limits = load(ROOT / config["include"])
    rows = rows_by_figure(config, limits)
    benches = block_benches(config)
    if args.only:
        chosen = args.only.split(",")
        benches = [bench for bench in benches if bench["name"] in chosen]
    corners = [entry["name"] for entry in load(spicerun.CROSSINGS)["corner"]]
    base = Path(args.dir)

    # run every bench at every crossing
    jobs = [(bench, corner) for corner in corners for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda job: run_one(job[0], job[1], base), jobs))

    # tabulate
    header = ["corner", "bench", "row", "figure", "limit", "margin", "status"]
    lines = []
    for (bench, corner), outcome in zip(jobs, outcomes):
        lines += table_rows(bench, corner, outcome, rows)
    with open(base / "crossed.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([header] + lines)
    spicerun.log(f"table in {base / 'crossed.csv'}")
    if args.rst:
        caption = (f".. Generated by bench/crossed.py from the runs in build/crossed of the {args.run}.\n"
                   ".. Rerun `make crossed` to renew it.\n\n")
        Path(args.rst).write_text(caption + rst_table(header, lines) + "\n")
    for line in lines:
        print("  ".join(line))
    missed = [line for line in lines if line[-1] != "met" and line[-1] != "reported"]
    print(f"crossed_misses = {len(missed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossedError, spicerun.SimError, OSError) as error:
        print(f"crossed corners failed: {error}", file=sys.stderr)
        sys.exit(1)
