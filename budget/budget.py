#!/usr/bin/env python3
"""Loss, boost and timing budget"""

import argparse
import math
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import spicerun  # noqa: E402

TABLE = ROOT / "budget" / "budget.toml"
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CHANNELS = {"14": ROOT / "channel" / "channel_14db.sp", "17": ROOT / "channel" / "channel_17db.sp"}
CTLE_DECK = ROOT / "bench" / "ctle_ac.sp"
RUN_DECK = ROOT / "bench" / "run_deck.py"

UI_PS = 62.5
PERIOD_PS = 2 * UI_PS
CODES = 64
NYQUIST = 8e9
REFERENCE = 100.0
FREQ_STEP = 100e6
FREQ_POINTS = 160
FREQ_SLACK = 1e3
# The open/short ABCD route and the terminated run must give the same S21.
CROSS_CHECK_DB = 0.01
CHANNEL_TOLERANCE_DB = 0.5

CTLE_FIGURES = ("boost_top_db", "boost_low_db", "gain_ctle1_8g", "gain_ctle2_8g", "gain_cml_8g")
TIMING_ITEMS = ("inl_difference", "duty_and_skew", "cdr_dither", "supply_induced")
UNITS_UI = {"UI": 1.0, "ps": 1 / UI_PS, "code": 2.0 / CODES, "deg": 2.0 / 360.0}
SOURCES = ("schematic", "model")
SLICERS = ("d0", "d1", "e0", "e1")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BudgetError(RuntimeError):
    pass


def log(message):
    print(f"[budget] {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# channel deck
def channel_subckt(path):
    """Name of the channel subcircuit with ports inp inn outp outn."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"missing channel netlist {path}")
    names = re.findall(r"^\.subckt\s+(\S+)\s+inp\s+inn\s+outp\s+outn\s*$", path.read_text(), re.M | re.I)
    if len(names) != 1:
        raise BudgetError(f"{path}: expected one channel subcircuit with ports inp inn outp outn, found {len(names)}")
    return names[0]


def channel_deck(path):
    """Channel open and shorted at its far end for ABCD, and terminated 50 ohm per side at both ends."""
    channel_subckt(path)
    return characterise.channel_deck(Path(path).resolve(), "channel", FREQ_POINTS, terminated=True)


CHANNEL_COLUMNS = ["frequency"] + [f"{name}_{part}" for name in ("a", "b", "c", "d", "t21")
                                   for part in ("re", "im")]


def read_table(path, names, rows=None):
    """Columns of a wrdata table whose first line names them; anything else is an error."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"missing simulation table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BudgetError(f"{path}: empty table")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise BudgetError(f"{path}: no column for {missing}")
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BudgetError(f"{path}, line {number}: {len(fields)} fields under {len(header)} names")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise BudgetError(f"{path}, line {number}: unparsed line '{line.strip()}'") from None
    data = np.array(data)
    if data.size == 0:
        raise BudgetError(f"{path}: no rows")
    if rows is not None and len(data) != rows:
        raise BudgetError(f"{path}: {len(data)} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: table holds a non-finite value")
    return {name: data[:, header.index(name)] for name in names}


# S-parameters
def abcd_network(freq, abcd, reference=REFERENCE):
    """scikit-rf network of a two-port from its ABCD parameters (shape N x 2 x 2)."""
    abcd = np.asarray(abcd, dtype=complex)
    freq = np.asarray(freq, dtype=float)
    if abcd.shape != (len(freq), 2, 2):
        raise BudgetError(f"ABCD array of shape {abcd.shape} for {len(freq)} frequencies")
    if not np.all(np.isfinite(abcd)):
        raise BudgetError("ABCD parameters hold a non-finite value")
    s = skrf.network.a2s(abcd, z0=reference)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=reference)


def point(freq, at, slack=FREQ_SLACK):
    index = int(np.argmin(np.abs(np.asarray(freq) - at)))
    if abs(freq[index] - at) > slack:
        raise BudgetError(f"no sweep point at {at / 1e9:g} GHz (nearest {freq[index] / 1e9:.6g} GHz)")
    return index


def insertion_loss_db(network, at=NYQUIST):
    """Loss in dB, positive for a lossy two-port, at the sweep point at the given frequency."""
    index = point(network.f, at)
    magnitude = abs(network.s[index, 1, 0])
    if not magnitude > 0:
        raise BudgetError(f"S21 is zero at {at / 1e9:g} GHz")
    return float(-20 * np.log10(magnitude))


def channel_network(table):
    freq = table["frequency"]
    abcd = np.empty((len(freq), 2, 2), dtype=complex)
    for (row, column), name in zip(((0, 0), (0, 1), (1, 0), (1, 1)), "abcd"):
        abcd[:, row, column] = table[f"{name}_re"] + 1j * table[f"{name}_im"]
    return abcd_network(freq, abcd)


def channel_figures(table):
    """Insertion loss at 8 GHz, checked against the terminated run at every frequency."""
    network = channel_network(table)
    direct = table["t21_re"] + 1j * table["t21_im"]
    if np.any(np.abs(direct) <= 0):
        raise BudgetError("terminated run gives a zero S21")
    difference = np.max(np.abs(network.s_db[:, 1, 0] - 20 * np.log10(np.abs(direct))))
    if difference > CROSS_CHECK_DB:
        raise BudgetError(f"S21 from ABCD and from the terminated run differ by {difference:.3f} dB")
    index = point(network.f, NYQUIST)
    return {"loss_db": insertion_loss_db(network), "return_loss_db": float(network.s_db[index, 0, 0]),
            "cross_check_db": float(difference)}


def run_channel(path, work):
    deck = channel_deck(path)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "channel.dat").unlink(missing_ok=True)
    try:
        spicerun.run(deck, work, "channel")
    except spicerun.SimError as error:
        raise BudgetError(f"channel run failed: {error}") from None
    except FileNotFoundError:
        raise BudgetError("ngspice is not installed") from None
    return channel_figures(read_table(work / "channel.dat", CHANNEL_COLUMNS, FREQ_POINTS))


# CTLE deck
def parse_figures(text, names):
    """'name = number' lines of a bench's output; any other line is an error."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise BudgetError(f"unparsed bench line '{line.strip()}'")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BudgetError(f"{match.group(1)} is not finite")
        values[match.group(1).lower()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BudgetError(f"the bench printed no value for {missing}")
    return values


def run_ctle(corner, wire, work):
    command = [sys.executable, str(RUN_DECK), str(CTLE_DECK), "--corner", corner, "--wire", f"{wire:g}",
               "--dir", str(work)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BudgetError(f"CTLE deck failed (exit {result.returncode}): "
                          f"{(result.stdout + result.stderr).strip()[-400:]}")
    return parse_figures(result.stdout, CTLE_FIGURES)


# limits and table
def row_limit(limits, name):
    """Bound of one specification row as (sense, value, corners)."""
    for row in limits.get("spec", []):
        if row.get("name") == name:
            for sense in ("min", "max"):
                if sense in row:
                    return sense, float(row[sense]), row.get("corners")
            raise BudgetError(f"row {name} holds no min or max")
    raise BudgetError(f"no row named {name} in the limits")


def held(sense, value, bound):
    return value >= bound if sense == "min" else value <= bound


def margin(sense, value, bound):
    """Distance from a bound, positive on the good side."""
    return value - bound if sense == "min" else bound - value


def number(entry, key, where):
    if key not in entry:
        raise BudgetError(f"{where}: no {key}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where}: {key} is not a number")
    return float(value)


def text_field(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value.strip():
        raise BudgetError(f"{where}: no {key}")
    return value


def load_table(path=TABLE):
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"missing budget table {path}")
    try:
        with open(path, "rb") as handle:
            return check_table(tomllib.load(handle))
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None


def check_table(table):
    """Validate the budget table; every field that the budget reads must be there and well formed."""
    boost = table.get("boost")
    if not isinstance(boost, dict):
        raise BudgetError("budget table has no [boost] section")
    for key in ("top_db", "low_db", "gain_ctle1", "gain_ctle2", "gain_cml"):
        number(boost, key, "[boost]")
    if "ripple" in table:
        raise BudgetError("budget table has a [ripple] section; each delay per mV carries its own ripple_mvpp")
    items = {}
    for entry in table.get("item", []):
        name = text_field(entry, "name", "[[item]]")
        if name not in TIMING_ITEMS:
            raise BudgetError(f"[[item]] {name}: not a timing item")
        if name in items:
            raise BudgetError(f"[[item]] {name}: given twice")
        text_field(entry, "title", f"[[item]] {name}")
        number(entry, "allocation_ui", f"[[item]] {name}")
        items[name] = entry
    absent = [name for name in TIMING_ITEMS if name not in items]
    if absent:
        raise BudgetError(f"budget table has no [[item]] for {absent}")
    for index, run in enumerate(table.get("run", [])):
        where = f"[[run]] {index + 1}"
        text_field(run, "run", where)
        corner = text_field(run, "corner", where)
        if corner != "any":
            number(run, "wire", where)
        if run.get("source") not in SOURCES:
            raise BudgetError(f"{where}: source must be one of {SOURCES}")
        extra = [key for key in run if key not in ("run", "corner", "wire", "source", "note") + TIMING_ITEMS]
        if extra:
            raise BudgetError(f"{where}: unknown fields {extra}")
        figures = [key for key in run if key in TIMING_ITEMS]
        if not figures:
            raise BudgetError(f"{where}: no figure")
        for key in figures:
            figure_ui(run[key], f"{where} {key}")
    return table


def figure_values(figure, where):
    """Each value of a figure in UI, with its text as recorded.

    A delay per mV of supply is taken over the peak-to-peak ripple that the
    figure carries, the vddc ripple away from the clock's harmonics of the
    same run.
    """
    if not isinstance(figure, dict):
        raise BudgetError(f"{where}: expected {{value = ..., unit = ...}}")
    unit = figure.get("unit")
    values = figure.get("value")
    values = values if isinstance(values, list) else [values]
    if not values:
        raise BudgetError(f"{where}: no value")
    checked = [number({"value": value}, "value", where) for value in values]
    extra = [key for key in figure if key not in ("value", "unit") + (("ripple_mvpp",) if unit == "ps/mV" else ())]
    if extra:
        raise BudgetError(f"{where}: unknown fields {extra}")
    if unit == "ps/mV":
        ripple = number(figure, "ripple_mvpp", where)
        if ripple <= 0:
            raise BudgetError(f"{where}: ripple_mvpp must be positive")
        return [(abs(value) * ripple / UI_PS, f"{abs(value):.4g} ps/mV over {ripple:g} mVpp") for value in checked]
    if unit not in UNITS_UI:
        raise BudgetError(f"{where}: unit {unit!r} is none of {sorted(UNITS_UI) + ['ps/mV']}")
    if any(value < 0 for value in checked):
        raise BudgetError(f"{where}: a timing loss is never negative")
    name = "codes" if unit == "code" else unit
    return [(value * UNITS_UI[unit], f"{value:.4g} {name}") for value in checked]


def figure_ui(figure, where):
    """Worst of a figure's values in UI."""
    return worst([value for value, _ in figure_values(figure, where)])


def worst(values):
    if not values:
        raise BudgetError("no value to pick from")
    return max(values)


def matches(run, corner, wire):
    return run["corner"] == "any" or (run["corner"] == corner and float(run["wire"]) == float(wire))


def timing_items(table, corner, wire):
    """One row per timing item: the worst measured figure at the corner, or the allocation."""
    rows = []
    for item in table["item"]:
        name = item["name"]
        found = []
        for run in table["run"]:
            if name in run and matches(run, corner, wire):
                found += [(value, text, run) for value, text in figure_values(run[name], name)]
        row = {"name": name, "title": item["title"], "allocation": float(item["allocation_ui"])}
        if found:
            pick = worst([value for value, _, _ in found])
            value, text, run = next(entry for entry in found if entry[0] == pick)
            label = "no corner" if run["corner"] == "any" else f"{run['corner']}, wire {float(run['wire']):g}"
            row.update(value=value, measured=True, source=run["source"], run=run["run"], corner=label,
                       figure=text)
        else:
            row.update(value=float(item["allocation_ui"]), measured=False, source="allocation",
                       run="no measured figure in the table", corner=f"{corner}, wire {float(wire):g}",
                       figure="allocation")
        row["margin"] = row["allocation"] - row["value"]
        rows.append(row)
    return rows


def timing_total(rows, eye_width_ui):
    total = sum(row["value"] for row in rows)
    allocation = sum(row["allocation"] for row in rows)
    return {"total": total, "allocation": allocation, "margin": eye_width_ui - total}


# sampling tables of the characterisation
def sampling_tables(path):
    """Sampling delays (ps) of D0, D1, E0 and E1 per code, and the delay per mV, from a parameter file."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"missing parameter file {path}")
    lines = path.read_text().splitlines()
    header = [index for index, line in enumerate(lines) if line.split()[:1] == ["sampling_delay"]]
    supply = [line.split() for line in lines if line.split()[:1] == ["SUPPLY_PS_PER_MV"]]
    if len(header) != 1 or len(supply) != 1:
        raise BudgetError(f"{path}: no sampling_delay table or SUPPLY_PS_PER_MV")
    if lines[header[0]].split()[1:] != [str(len(SLICERS)), str(CODES)]:
        raise BudgetError(f"{path}: sampling_delay is not {len(SLICERS)} by {CODES}")
    rows = lines[header[0] + 1:header[0] + 1 + len(SLICERS)]
    if len(rows) != len(SLICERS):
        raise BudgetError(f"{path}: {len(rows)} sampling rows, expected {len(SLICERS)}")
    tables = {}
    for slicer, row in zip(SLICERS, rows):
        try:
            values = np.array([float(field) for field in row.split()])
        except ValueError:
            raise BudgetError(f"{path}: unparsed sampling row of {slicer}") from None
        if values.size != CODES or not np.all(np.isfinite(values)):
            raise BudgetError(f"{path}: sampling row of {slicer} holds {values.size} finite codes, not {CODES}")
        tables[slicer] = values
    try:
        if len(supply[0]) != 2:
            raise ValueError
        slope = float(supply[0][1])
    except ValueError:
        raise BudgetError(f"{path}: unparsed SUPPLY_PS_PER_MV") from None
    return tables, slope


def wrap(delay):
    return (np.asarray(delay) + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def sampling_figures(tables):
    """Placement of each data slicer against the loop's edge reference, over the data code.

    The edge code is the data code plus 16. The loop balances the votes of E0 and E1,
    so its reference is their mean after E1 is moved back by a UI. D0 belongs half a UI
    before the reference and D1 half a UI after it. The INL difference of a slicer is
    the peak-to-peak of its placement, and duty and skew is the gap between the two
    slicers' mean placements, which one data offset cannot centre.
    """
    edge0 = np.roll(tables["e0"], -CODES // 4)
    edge1 = np.roll(tables["e1"], -CODES // 4)
    reference = edge0 + wrap(edge1 - UI_PS - edge0) / 2
    place0 = wrap(tables["d0"] - reference + UI_PS / 2)
    place1 = wrap(tables["d1"] - reference - UI_PS / 2)
    return {"inl_difference_d0_ps": float(np.ptp(place0)), "inl_difference_d1_ps": float(np.ptp(place1)),
            "duty_and_skew_ps": float(abs(place0.mean() - place1.mean()))}


# report
def report_boost(channel, ctle, table, limits, corner, wire, nominal_db=14.0, channel_path=CHANNELS["14"]):
    boost = table["boost"]
    top = row_limit(limits, "ctle_boost_top")
    low = row_limit(limits, "ctle_boost_low")
    deck = f"bench/ctle_ac.sp at {corner}, wire {wire:g}"
    rows = [
        (f"channel loss, {nominal_db:g} dB board", channel["loss_db"], "dB", ("nominal", nominal_db), None,
         f"board model, ngspice .ac of {channel_path.relative_to(ROOT)} at {REFERENCE:g} ohm"),
        ("CTLE boost, both stages, code 3", ctle["boost_top_db"], "dB", ("min", boost["top_db"]), top,
         f"schematic, {deck}"),
        ("CTLE boost, both stages, code 0", ctle["boost_low_db"], "dB", ("max", boost["low_db"]), low,
         f"schematic, {deck}"),
        ("CTLE 1 gain at 8 GHz, code 3", ctle["gain_ctle1_8g"], "", ("min", boost["gain_ctle1"]), None,
         f"schematic, {deck}"),
        ("CTLE 2 gain at 8 GHz, code 3", ctle["gain_ctle2_8g"], "", ("min", boost["gain_ctle2"]), None,
         f"schematic, {deck}"),
        ("gain stage gain at 8 GHz", ctle["gain_cml_8g"], "", ("min", boost["gain_cml"]), None,
         f"schematic, {deck}"),
    ]
    print(f"Loss and boost at 8 GHz, {corner}, wire {wire:g}")
    print(f"  {'item':34} {'value':>9} {'allocation':>11} {'row':>16} {'margin':>8}  run")
    misses = []
    for title, value, unit, (sense, allocation), row, run in rows:
        sign = {"min": ">=", "max": "<=", "nominal": "="}[sense]
        if row is None:
            row_text = "none"
        else:
            row_sense, row_value, row_corners = row
            row_text = f"{'>=' if row_sense == 'min' else '<='} {row_value:g} {unit}".strip()
            if row_corners and corner not in row_corners:
                row_text += " (n/a)"
            elif not held(row_sense, value, row_value):
                row_text += " MISS"
                misses.append(title)
        if sense == "nominal":
            flag = "" if abs(value - allocation) <= CHANNEL_TOLERANCE_DB else " off nominal"
            sense = "max"
        else:
            flag = "" if held(sense, value, allocation) else " over"
        print(f"  {title:34} {value:7.2f} {unit:2} {sign} {allocation:5.2f} {unit:2} {row_text:>16} "
              f"{margin(sense, value, allocation):+8.2f}  {run}{flag}")
    residual = channel["loss_db"] - ctle["boost_top_db"]
    print(f"  loss less boost at 8 GHz: {residual:+.2f} dB "
          f"({'boost short of the loss' if residual > 0 else 'boost covers the loss'})")
    return residual, misses


def report_timing(rows, total, eye_row, corner, wire):
    _, eye_width, eye_corners = eye_row
    print(f"Timing losses inside the eye, {corner}, wire {wire:g}")
    print(f"  {'item':34} {'value':>8} {'allocation':>11} {'row':>16} {'margin':>8}  run")
    for row in rows:
        if row["measured"]:
            run = f"{row['source']}, {row['corner']}, {row['figure']}, {row['run']}"
        else:
            run = f"ALLOCATION, no measured figure at {row['corner']}"
        flag = "" if row["value"] <= row["allocation"] + 1e-12 else " over"
        print(f"  {row['title']:34} {row['value']:5.3f} UI {row['allocation']:8.3f} UI "
              f"{'in ' + format(eye_width, 'g') + ' UI eye':>16} {row['margin']:+8.3f}  "
              f"{run}{flag}")
    applies = not eye_corners or corner in eye_corners
    verdict = "meets" if total["margin"] >= 0 else "MISSES"
    if not applies:
        verdict += " (row not held at this corner)"
    print(f"  total {total['total']:.3f} UI against {total['allocation']:.3f} UI allocated and the "
          f"specification's eye width of {eye_width:g} UI: margin {total['margin']:+.3f} UI, {verdict}")
    return total["margin"] >= 0 or not applies


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="14", help="channel loss in dB")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--sampling", metavar="PARAMS",
                        help="print the timing figures of a characterisation parameter file and stop")
    args = parser.parse_args()

    # derive table figures from a characterisation
    if args.sampling:
        tables, slope = sampling_tables(args.sampling)
        figures = sampling_figures(tables)
        figures["supply_ps_per_mv"] = slope
        figures["cpu_seconds"] = cpu_seconds()
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        return 0

    # read the table and the rows
    work = Path(args.dir or ROOT / "build" / f"budget_{args.corner}_w{args.wire:g}")
    log(f"budget at {args.corner}, wire {args.wire:g}, run folder {work}")
    table = load_table(args.table)
    if not LIMITS.exists():
        raise BudgetError(f"missing limits {LIMITS}")
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    eye_row = row_limit(limits, "eye_width")
    if eye_row[0] != "min":
        raise BudgetError("the eye width row holds no minimum")
    log(f"timing table {Path(args.table).name}: {len(table['run'])} runs")

    # run the channel
    log(f"channel .ac of {CHANNELS[args.channel].name} with {REFERENCE:g} ohm reference")
    channel = run_channel(CHANNELS[args.channel], work / "channel")
    log(f"channel loss {channel['loss_db']:.2f} dB at 8 GHz, ABCD and terminated runs within "
        f"{channel['cross_check_db']:.4f} dB")

    # run the CTLE deck
    log(f"CTLE deck at {args.corner}, wire {args.wire:g}")
    ctle = run_ctle(args.corner, args.wire, work / "ctle")
    log(f"CTLE boost {ctle['boost_top_db']:.2f} dB at code 3, {ctle['boost_low_db']:.2f} dB at code 0")

    # pick the timing figures
    log("timing items")
    rows = timing_items(table, args.corner, args.wire)
    total = timing_total(rows, eye_row[1])

    # print the budget
    print()
    residual, misses = report_boost(channel, ctle, table, limits, args.corner, args.wire, float(args.channel),
                                    CHANNELS[args.channel])
    print()
    timing_ok = report_timing(rows, total, eye_row, args.corner, args.wire)
    print()
    figures = {"channel_loss_db": channel["loss_db"], "channel_s11_db": channel["return_loss_db"],
               "boost_top_db": ctle["boost_top_db"], "boost_low_db": ctle["boost_low_db"],
               "loss_less_boost_db": residual, "timing_loss_ui": total["total"],
               "timing_margin_ui": total["margin"],
               "allocated_items": sum(1 for row in rows if not row["measured"]), "cpu_seconds": cpu_seconds()}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0 if timing_ok and not misses else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BudgetError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(2)
