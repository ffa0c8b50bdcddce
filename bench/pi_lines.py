#!/usr/bin/env python3
"""Interpolator line updates"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pi
import pi_code
import spicerun
from measure import crossings

PERIOD = pi.PERIOD
LINE_EDGE = 20e-12
SKEW = 20e-12
SLOTS = 4
HOLD = 3 * PERIOD
START = 12 * PERIOD
PASSAGES = {"b16": ("15_16", "16_15"), "b32": ("31_32", "32_31"),
            "b48": ("47_48", "48_47"), "b0": ("63_0", "0_63")}
SIGN_SLOTS = {"b16": "16", "b32": "32", "b48": "48", "b0": "0"}


def line_sources(updates, high, suffix=""):
    """PWL sources of the 18 lines from (time, state) updates, each change a ramp of
    LINE_EDGE. A line may change again as soon as its last ramp ends."""
    names = pi_code.LINE_NAMES
    levels = dict(zip(names, pi_code.levels(updates[0][1], 1)))
    points = {name: [(0.0, levels[name])] for name in names}
    for time, state in updates[1:]:
        for name, level in zip(names, pi_code.levels(state, 1)):
            if level == levels[name]:
                continue
            last = points[name][-1][0]
            if time < last - 1e-15:
                raise ValueError(f"line {name} changes at {time:.4e} before its last ramp ends")
            if time > last + 1e-15:
                points[name].append((time, levels[name]))
            points[name].append((time + LINE_EDGE, level))
            levels[name] = level
    lines = []
    for name in names:
        body = " ".join(f"{time:.5e} {high * level:.6g}" for time, level in points[name])
        lines.append(f"V{name}{suffix} {name}{suffix}s 0 pwl({body})")
    return lines


def update_figures(rises, falls, start, stop):
    """Phase step and transient of a clock around one update at start, the next at stop.

    For rising and falling edges apart, the phase before is that of the last edge
    before start and the phase after that of the last edge before stop. The
    excursion is the largest distance of an edge in between outside the range of
    those two phases. The period error is the largest distance of a period, from
    the last edge before start on, outside one clock period plus the range
    between zero and the measured step, and a period off by more than half a clock
    period counts as a lost or extra cycle. The shortest pulse is the shortest high
    or low time that ends after start.
    """
    result = {"excursion": 0.0, "period_error": 0.0, "bad_cycles": 0}
    for sense, edges in (("rise", rises), ("fall", falls)):
        edges = np.asarray(edges)
        earlier = edges[edges < start]
        inside = edges[(edges >= start) & (edges < stop)]
        if len(earlier) == 0 or len(inside) < 2:
            raise pi.BenchError(f"too few clock edges around the update at {start:.4e}")
        before = float(pi.phase_delay(earlier[-1]))
        after = before + float(pi.folded(pi.phase_delay(inside[-1]) - before))
        shifts = [before + float(pi.folded(pi.phase_delay(edge) - before)) for edge in inside]
        periods = np.diff(np.append(earlier[-1], inside)) - PERIOD
        result["excursion"] = max(result["excursion"], max(pi.outside(shift, before, after) for shift in shifts))
        result["period_error"] = max(result["period_error"],
                                     max(pi.outside(period, 0.0, after - before) for period in periods))
        if sense == "rise":
            result["step"] = after - before
            result["bad_cycles"] = int(np.sum(np.abs(periods) > PERIOD / 2))
    result["min_pulse"] = pi.shortest_pulse(rises, falls, start, stop)
    return result


def boundary(last):
    """Updates up across the boundary after code last and back down, one line each."""
    up = pi_code.walk(last, (last + 1) % 64)[1:]
    down = pi_code.walk((last + 1) % 64, last)[1:]
    return last, [[(0.0, state)] for state in up + down]


def binary_path(start, stop):
    """Codes that a 6-bit code passes through when its bits change MSB first."""
    codes, code = [], start
    for bit in range(5, -1, -1):
        if (code ^ stop) >> bit & 1:
            code ^= 1 << bit
            codes.append(code)
    return codes


def skewed(codes):
    """One update whose line states follow the codes SKEW apart."""
    return [(index * SKEW, pi_code.lines_of(code)) for index, code in enumerate(codes)]


def cases():
    """Each case is an interpolator with its own lines, clock buffer and divider.

    A case holds its start code and four update slots, and an empty slot leaves the
    lines alone. The one-line cases keep the rules of the logic, and the skewed
    cases break them.
    """
    units_15 = pi_code.lines_of(15)[0]
    units_16, signs_16 = pi_code.lines_of(16)
    return {
        "b16": boundary(15),
        "b32": boundary(31),
        "b48": boundary(47),
        "b0": boundary(63),
        "unit": (8, [[(0.0, pi_code.lines_of(code))] for code in (9, 10, 9, 8)]),

        # lines decoded from a 6-bit code whose bits change MSB first, 31 to 32 and back
        "skew_binary": (31, [skewed(binary_path(31, 32)), [], skewed(binary_path(32, 31)), []]),

        # sign and unit in one update, the sign ahead going up and the unit going down
        "skew_sign": (15, [[(0.0, (units_15, signs_16)), (SKEW, (units_16, signs_16))], [],
                           [(0.0, (units_15, signs_16)), (SKEW, pi_code.lines_of(15))], []]),
    }


def update_times(phases):
    """Each update comes a hold time and a fraction of a period after the last, so
    that over SLOTS * phases updates every slot meets every phase of the output."""
    if np.gcd(SLOTS, phases) != 1:
        raise ValueError(f"{phases} phases and {SLOTS} slots share a factor")
    return [START + index * (HOLD + PERIOD / phases) for index in range(SLOTS * phases)]


def case_updates(case, times):
    start, slots = case
    updates = [(0.0, pi_code.lines_of(start))]
    for index, time in enumerate(times):
        updates += [(time + offset, state) for offset, state in slots[index % SLOTS]]
    return updates


def instance(name, updates, vdd):
    lines = [f"* case {name}"]
    for phase, node in (("isrc", "ip"), ("qsrc", "qp"), ("ibsrc", "in"), ("qbsrc", "qn")):
        lines.append(f"R{node}_{name} {phase} {node}_{name} 50")
    lines += [f"Ibias_{name} vdda nb_{name} {{50u/rscale}}",
              f"Nbias_{name} nb_{name} nb_{name} 0 0 nmos_lvt l=40n nfin=4"]
    lines += line_sources(updates, vdd, f"_{name}")
    for line in pi_code.LINE_NAMES:
        lines.append(f"R{line}_{name} {line}_{name}s {line}_{name} 1k")
        lines.append(f"Cw_{line}_{name} {line}_{name} 0 {{0.15f*wire}}")
    ports = " ".join(f"{line}_{name}" for line in pi_code.LINE_NAMES)
    lines += [f"Xpi_{name} ip_{name} in_{name} qp_{name} qn_{name} {ports} "
              f"outp_{name} outn_{name} nb_{name} vddpi 0 pi",
              f"Xbuf_{name} outp_{name} outn_{name} clk_{name} clkb_{name} dclk_{name} "
              f"dclkb_{name} vddbuf 0 clk_buf",
              f"Xdiv_{name} dclk_{name} dclkb_{name} c4_{name} c4b_{name} c2_{name} c2b_{name} "
              f"vddbuf 0 clkdiv"]
    for clock in (f"clk_{name}", f"clkb_{name}"):
        lines += [f"C{clock} {clock} 0 2f",
                  f"Nl{clock} 0 {clock} 0 0 nmos_lvt l=20n nfin=16",
                  f"Nl{clock}p vddd {clock} vddd vddd pmos_lvt l=20n nfin=8"]
    lines += [f"Cdclk_{name} dclk_{name} 0 6f", f"Cdclkb_{name} dclkb_{name} 0 6f",
              f"Cc4_{name} c4_{name} 0 {{5f+0.15f*wire}}",
              f"Cc4b_{name} c4b_{name} 0 {{5f+0.15f*wire}}",
              f"Cc2_{name} c2_{name} 0 {{0.15f*wire}}", ""]
    return lines


def lines_deck(case_list, times, stop, step, vdd):
    text = ["Interpolator line updates", ".include header.spice", ".include cells.spice", "",
            "* Supplies",
            "Vpi vddpi 0 {vdd}", "Vbuf vddbuf 0 {vdd}", "Vvddd vddd 0 {vdd}", "Vvdda vdda 0 {vdd}",
            "",
            "* Quadrature phases",
            "* Each case takes them through its own 50 ohm. The I source crosses 50% rising",
            "* at 10 ps plus whole periods.",
            "Vi isrc 0 pulse(0 {vdd} 0 20p 20p 42.5p 125p)",
            "Vq qsrc 0 pulse(0 {vdd} 31.25p 20p 20p 42.5p 125p)",
            "Vib ibsrc 0 pulse(0 {vdd} 62.5p 20p 20p 42.5p 125p)",
            "Vqb qbsrc 0 pulse(0 {vdd} 93.75p 20p 20p 42.5p 125p)", ""]
    for name, case in case_list.items():
        text += instance(name, case_updates(case, times), vdd)
    vectors = []
    for name in case_list:
        vectors += [f"v(clk_{name})", f"v(c4_{name})", f"v(outp_{name},outn_{name})"]
    # Take the operating point from a short transient, because the Newton iteration,
    # gmin stepping and source stepping all fail with seven cases.
    text += [".control", "optran 0 0 0 1p 0.5n 0", f"tran 1p {stop:.4e} 0 {step}",
             f"wrdata lines.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(text)


def read_lines(path, names):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6 * len(names):
        raise RuntimeError(f"{path} does not hold three waveforms for each case")
    waves = {}
    for index, name in enumerate(names):
        column = 6 * index
        waves[name] = (data[:, 1 + column], data[:, 3 + column], data[:, 5 + column])
    return data[:, 0], waves


def nearest_crossing(time, differential, moment):
    """Signed time from a moment to the nearest zero crossing of the output."""
    found = np.concatenate([crossings(time, differential, 0.0, True),
                            crossings(time, differential, 0.0, False)])
    if len(found) == 0:
        raise RuntimeError("the interpolator output never crosses")
    return found[np.argmin(np.abs(found - moment))] - moment


def measure(time, waves, times, stop, level):
    """Figures of every update of every case."""
    bounds = list(times) + [stop]
    rows = []
    for name, (clk, c4, differential) in waves.items():
        rises = crossings(time, clk, level, True)
        falls = crossings(time, clk, level, False)
        c4_rises = crossings(time, c4, level, True)
        if len(c4_rises) == 0 or c4_rises[-1] < stop - 5 * PERIOD:
            raise RuntimeError(f"the divider of case {name} stops toggling")
        for index, moment in enumerate(times):
            row = update_figures(rises, falls, moment, bounds[index + 1])
            row.update(case=name, slot=index % SLOTS, time=moment,
                       slips=pi.divider_slips(c4_rises, rises, moment, bounds[index + 1]),
                       alignment=nearest_crossing(time, differential, moment + LINE_EDGE / 2))
            rows.append(row)
    return rows


def summary(rows):
    """Worst figures of each group of updates, in picoseconds."""
    def worst(selected, key, pick=max):
        values = [row[key] for row in selected]
        if not values:
            raise RuntimeError(f"no update selected for {key}")
        return pick(values) * 1e12

    def total(selected, key):
        if not selected:
            raise RuntimeError(f"no update selected for {key}")
        return sum(row[key] for row in selected)

    # Take the idle slots of the skewed cases too, because a slip shows at the
    # divider's next edge, which may come after the next update.
    result = {}
    one_line = [row for row in rows if row["case"] in PASSAGES or row["case"] == "unit"]
    for prefix, selected in (("lines", one_line),
                             ("skew_binary", [row for row in rows if row["case"] == "skew_binary"]),
                             ("skew_sign", [row for row in rows if row["case"] == "skew_sign"])):
        result[f"{prefix}_excursion_ps"] = worst(selected, "excursion")
        result[f"{prefix}_period_error_ps"] = worst(selected, "period_error")
        result[f"{prefix}_min_pulse_ps"] = worst(selected, "min_pulse", min)
        result[f"{prefix}_bad_cycles"] = total(selected, "bad_cycles")
        result[f"{prefix}_slips"] = total(selected, "slips")
    for case, (up, down) in PASSAGES.items():
        for name, slots in ((up, (0, 1)), (down, (2, 3))):
            selected = [row for row in rows if row["case"] == case and row["slot"] in slots]
            result[f"passage_{name}_excursion_ps"] = worst(selected, "excursion")
    result["unit_excursion_ps"] = worst([row for row in rows if row["case"] == "unit"], "excursion")

    # sign changes on an empty pair
    for case, code in SIGN_SLOTS.items():
        selected = [row for row in rows if row["case"] == case and row["slot"] in (1, 2)]
        aligned = min(selected, key=lambda row: abs(row["alignment"]))
        result[f"sign{code}_step_ps"] = worst(selected, "step", lambda v: max(v, key=abs))
        result[f"sign{code}_excursion_ps"] = worst(selected, "excursion")
        result[f"sign{code}_aligned_excursion_ps"] = aligned["excursion"] * 1e12
        result[f"sign{code}_aligned_offset_ps"] = aligned["alignment"] * 1e12
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--phases", type=int, default=7, help="update phases over one period")
    parser.add_argument("--step", default="1p", help="largest time step")
    args = parser.parse_args()

    # prepare the run folder
    work = spicerun.prepare(args.dir, args.corner, args.wire, None, None, ["pi", "clk_buf", "clkdiv"])
    header = (work / "header.spice").read_text()
    vdd = float(header.split(".param vdd=")[1].split()[0])
    level = vdd / 2
    case_list = cases()
    times = update_times(args.phases)
    stop = times[-1] + HOLD + PERIOD / args.phases

    # every case in one run
    spicerun.log(f"{len(case_list)} cases, {len(times)} updates each, in {work}")
    spicerun.run(lines_deck(case_list, times, stop, args.step, vdd), work, "pi_lines")
    time, waves = read_lines(work / "lines.txt", list(case_list))
    if time[-1] < stop - 2e-12:
        raise RuntimeError(f"run stopped at {time[-1]:.4e} s")

    # measure each update
    rows = measure(time, waves, times, stop, level)

    # write the update table
    table = work / "pi_lines.csv"
    with open(table, "w") as handle:
        handle.write("case,slot,time_ps,alignment_ps,step_ps,excursion_ps,period_error_ps,"
                     "min_pulse_ps,bad_cycles,slips\n")
        for row in rows:
            handle.write(f"{row['case']},{row['slot']},{row['time'] * 1e12:.2f},"
                         f"{row['alignment'] * 1e12:.2f},{row['step'] * 1e12:.3f},"
                         f"{row['excursion'] * 1e12:.3f},{row['period_error'] * 1e12:.3f},"
                         f"{row['min_pulse'] * 1e12:.2f},{row['bad_cycles']},{row['slips']}\n")
    spicerun.log(f"update table in {table}")

    # report
    result = summary(rows)
    result["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
