#!/usr/bin/env python3
"""Margin table at both wire loads"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lane.toml"
WIRE = re.compile(r"\bwire=(\d+)\b")
NO_CORNER = "one run at no SPICE corner"


class MarginError(RuntimeError):
    pass


def source(figure):
    """Where a row's figure comes from."""
    bench, _, name = figure.partition(".")
    if bench == "model":
        return "model"
    if bench == "logic":
        return "logic on the model"
    if bench == "flow":
        return "layout of the logic"
    if bench == "lane" and name.startswith("model_"):
        return "model against schematic"
    return "schematic"


def read_values(path):
    """Rows of a sign-off values.csv: {row: [(where, value)]}; a missing column or a garbled value raises."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise MarginError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["value"] == "":
                continue
            try:
                value = float(line["value"])
            except ValueError as error:
                raise MarginError(f"{path}: garbled value {line['value']!r} for {line['row']}") from error
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise MarginError(f"{path} holds no figures")
    return values


def worst(points, bound):
    """The worst (where, value) of a row's points: the highest under a maximum, the lowest over a
    minimum, the largest magnitude where the row has no bound."""
    if not points:
        raise MarginError("no points to pick a worst from")
    if bound is None:
        return max(points, key=lambda point: abs(point[1]))
    kind, _ = bound
    return max(points, key=lambda point: point[1]) if kind == "max" else min(points, key=lambda point: point[1])


def margin(value, bound):
    if bound is None:
        return None
    kind, limit = bound
    return limit - value if kind == "max" else value - limit


def by_wire(points):
    """Points split by wire load; points with no wire load go under None."""
    split = {}
    for where, value in points:
        match = WIRE.search(where)
        split.setdefault(int(match.group(1)) if match else None, []).append((where, value))
    return split


def corner_of(where):
    return where.split()[0] if where else ""


def table(rows, values):
    lines = []
    for row in rows:
        points = values.get(row["name"])
        bound = ("max", row["max"]) if "max" in row else ("min", row["min"]) if "min" in row else None
        limit = "reported" if bound is None else f"{'at most' if bound[0] == 'max' else 'at least'} {bound[1]:g}"
        if row.get("stretch"):
            limit += " (stretch)"
        if not points:
            lines.append([row["name"], limit, "not measured", "not measured", "", "", source(row["figure"])])
            continue
        split = by_wire(points)
        cells, worst_points = [], []
        for wire in (1, 2):
            if wire in split:
                where, value = worst(split[wire], bound)
                cells.append(f"{value:.4g} ({corner_of(where)})")
                worst_points.append((where, value))
            else:
                cells.append("no wire load" if None in split else "not measured")
        if not worst_points:
            _, value = worst(split[None], bound)
            worst_points.append((NO_CORNER, value))
            cells[0] = f"{value:.4g}"
        where, value = worst(worst_points, bound)
        left = margin(value, bound)
        lines.append([row["name"], limit, cells[0], cells[1], "" if left is None else f"{left:.4g}",
                      where, source(row["figure"])])
    return lines


def rst(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="values.csv of a sign-off run (build/signoff/lane/spec/values.csv)")
    parser.add_argument("--run", required=True, help="name of the run, for the caption")
    parser.add_argument("--out", help="write the table here rather than to stdout")
    args = parser.parse_args()

    # rows of the specification and of the project
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    rows = limits.get("spec", []) + config.get("spec", [])

    # tabulate
    print(f"[margins] reading {args.values}", file=sys.stderr)
    lines = table(rows, read_values(args.values))
    header = ["row", "limit", "wire 1 (corner)", "wire 2 (corner)", "margin", "worst case", "from"]
    text = (f".. Generated by doc/margins.py from values.csv of the {args.run}.\n\n" + rst(header, lines))
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MarginError as error:
        print(f"margins failed: {error}", file=sys.stderr)
        sys.exit(1)
