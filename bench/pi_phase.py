#!/usr/bin/env python3
"""Interpolator phase sweep"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pi_code
import spicerun

BENCH = Path(__file__).resolve().parent / "pi_phase.sp"
PERIOD = 125e-12
I_RISE = 10e-12
CODES = 64
SUPPLY_STEP = 0.01
LINE_EDGE = 20e-12


def circuit_text():
    """Return the testbench circuit of pi_phase.sp without its analysis."""
    text = BENCH.read_text()
    title, _, body = text.partition("\n")
    text = f"{title}\n.include header.spice\n.include cells.spice\n{body}"
    return text[:text.index("* Analysis")]


def change_time(start, hold, code):
    """Updates follow the output phase, so each one arrives at the same point of the
    output period and the measured edge never sits at a window boundary."""
    return start + code * hold + code * PERIOD / CODES


def sweep_updates(start, hold):
    """Times and line states that count up one code per hold time.

    A quadrant boundary takes two updates, the second one period after the first.
    """
    updates = [(0.0, pi_code.lines_of(0))]
    for code in range(1, CODES):
        for index, state in enumerate(pi_code.walk(code - 1, code)[1:]):
            updates.append((change_time(start, hold, code) + index * PERIOD, state))
    return updates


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


def replace_line_sources(text, sources):
    """Put PWL line sources in place of the static ones of the deck."""
    pattern = re.compile(r"^V(t\d+|si|sq) \S+ 0 \{.*\}$", re.M)
    if len(pattern.findall(text)) != len(pi_code.LINE_NAMES):
        raise RuntimeError("the deck does not hold one static source for each line")
    by_name = {line.split()[0]: line for line in sources}
    return pattern.sub(lambda match: by_name[match.group(0).split()[0]], text)


def sweep_deck(start, hold, step, vdd):
    text = replace_line_sources(circuit_text(), line_sources(sweep_updates(start, hold), vdd))
    stop = change_time(start, hold, CODES) + PERIOD
    return (f"{text}"
            f".meas tran ipi avg i(Vpi) from={start - 2 * PERIOD:.4e} to={start:.4e}\n"
            f".meas tran ibuf avg i(Vbuf) from={start - 2 * PERIOD:.4e} to={start:.4e}\n"
            f".control\ntran 1p {stop:.4e} 0 {step}\nwrdata sweep.txt v(clk) v(clkb)\n.endc\n.end\n")


def supply_deck(code, offset, stop, step):
    text = circuit_text().replace(".param code=37", f".param code={code}")
    text = text.replace(".param vddcv={vdd}", f".param vddcv={{vdd+{offset}}}")
    return (f"{text}.control\ntran 1p {stop:.4e} 0 {step}\nwrdata supply.txt v(clk) v(clkb)\n"
            ".endc\n.end\n")


def crossings(time, value, level, rising):
    above = value >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_in(edges, low, high):
    found = edges[(edges >= low) & (edges < high)]
    if len(found) != 1:
        raise RuntimeError(f"expected one edge between {low:.4e} and {high:.4e}, found {len(found)}")
    return found[0]


def phase_delay(edge):
    """Delay of an edge after the preceding I rise, folded into one period."""
    return (edge - I_RISE) % PERIOD


def load_waves(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise RuntimeError(f"{path} holds no waveforms")
    return data[:, 0], data[:, 1], data[:, 3]


def measure_window(time, clk, clkb, level, low, high):
    """Rising delays and high times of clk and clkb in one window of a period."""
    result = {}
    for name, wave in (("clk", clk), ("clkb", clkb)):
        rises = crossings(time, wave, level, True)
        falls = crossings(time, wave, level, False)
        rise = edge_in(rises, low, high)
        fall = falls[falls > rise]
        if len(fall) == 0:
            raise RuntimeError(f"{name} has no falling edge after {rise:.4e}")
        result[name] = (rise, fall[0] - rise)
    return result


def unwrap(delays):
    """Unfold delays that wrap past one period as the code advances."""
    out = [delays[0]]
    for value in delays[1:]:
        step = (value - out[-1] + PERIOD / 2) % PERIOD - PERIOD / 2
        out.append(out[-1] + step)
    return np.array(out)


def folded(value):
    """A time difference folded into half a period each way."""
    return (value + PERIOD / 2) % PERIOD - PERIOD / 2


def outside(value, low, high):
    """Distance of a value outside the range between low and high, zero within."""
    low, high = min(low, high), max(low, high)
    return max(0.0, low - value, value - high)


def update_figures(rises, falls, start, stop):
    """Phase step and transient of a clock around one update at start, the next at stop.

    For rising and falling edges apart, the phase before is that of the last edge
    before start and the phase after that of the last edge before stop. The
    excursion is the largest distance of an edge in between outside the range of
    those two phases. The period error is the largest distance of a period, from
    the last edge before start on, outside one clock period plus the range
    between zero and the step, and a period off by more than half a clock period
    counts as a lost or extra cycle. The shortest pulse is the shortest high or
    low time that ends after start.
    """
    result = {"excursion": 0.0, "period_error": 0.0, "bad_cycles": 0}
    for sense, edges in (("rise", rises), ("fall", falls)):
        edges = np.asarray(edges)
        earlier = edges[edges < start]
        inside = edges[(edges >= start) & (edges < stop)]
        if len(earlier) == 0 or len(inside) < 2:
            raise RuntimeError(f"too few clock edges around the update at {start:.4e}")
        before = phase_delay(earlier[-1])
        after = before + folded(phase_delay(inside[-1]) - before)
        shifts = [before + folded(phase_delay(edge) - before) for edge in inside]
        periods = np.diff(np.append(earlier[-1], inside)) - PERIOD
        result["excursion"] = max(result["excursion"],
                                  max(outside(shift, before, after) for shift in shifts))
        result["period_error"] = max(result["period_error"],
                                     max(outside(period, 0.0, after - before) for period in periods))
        if sense == "rise":
            result["step"] = after - before
            result["bad_cycles"] = int(np.sum(np.abs(periods) > PERIOD / 2))
    result["min_pulse"] = shortest_pulse(rises, falls, start, stop)
    return result


def shortest_pulse(rises, falls, start, stop):
    """Shortest high or low time that ends between start and stop."""
    edges = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    widths = [later[0] - earlier[0] for earlier, later in zip(edges, edges[1:])
              if start <= later[0] < stop]
    if not widths:
        raise RuntimeError(f"no clock pulse ends between {start:.4e} and {stop:.4e}")
    for earlier, later in zip(edges, edges[1:]):
        if earlier[1] == later[1]:
            raise RuntimeError(f"two clock edges of one sense in a row at {later[0]:.4e}")
    return min(widths)


def divider_slips(rises, start, stop, ratio=4):
    """Phase slips of a divided clock between start and stop.

    Each rising edge is placed in whole clock periods after the first one,
    modulo ratio, and a slip is a rising edge whose place differs from that of
    the edge before it.
    """
    rises = np.asarray(rises)
    if not np.any(rises < start):
        raise RuntimeError(f"the divided clock has not risen by {start:.4e}")
    places = np.round((rises - rises[0]) / PERIOD) % ratio
    ends = rises[1:]
    moved = (places[1:] != places[:-1]) & (ends >= start) & (ends < stop)
    return int(np.sum(moved))


def figures(clk_delay, duty_errors):
    """INL is the largest distance of the clk phase from a line of the ideal slope
    (360/64 degrees per code, which the wrap fixes) whose offset is fitted by least
    squares. The smallest step includes the wrap from code 63 to code 0."""
    phase = clk_delay / PERIOD * 360.0
    ideal = np.arange(CODES) * 360.0 / CODES
    residue = phase - ideal
    residue -= residue.mean()
    steps = np.diff(np.append(phase, phase[0] + 360.0))
    return {"inl_deg": float(np.max(np.abs(residue))),
            "min_step_deg": float(np.min(steps)),
            "max_step_deg": float(np.max(steps)),
            "duty_error_ps": float(np.max(np.abs(duty_errors))) * 1e12}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--hold", type=int, default=3, help="periods per code")
    parser.add_argument("--step", default="1p", help="largest time step")
    parser.add_argument("--supply-code", type=int, default=0)
    args = parser.parse_args()

    # prepare the run folder
    work = spicerun.prepare(args.dir, args.corner, args.wire, None, None, ["pi", "clk_buf"])
    header = (work / "header.spice").read_text()
    vdd = float(header.split(".param vdd=")[1].split()[0])
    level = vdd / 2
    start = 8 * PERIOD
    hold = args.hold * PERIOD

    # sweep every code in one run
    spicerun.log(f"sweep of {CODES} codes, {args.hold} periods each, in {work}")
    values, _ = spicerun.run(sweep_deck(start, hold, args.step, vdd), work, "pi_sweep")
    time, clk, clkb = load_waves(work / "sweep.txt")
    if time[-1] < change_time(start, hold, CODES) + PERIOD - 2e-12:
        raise RuntimeError(f"sweep stopped at {time[-1]:.4e} s")
    rows = []
    for code in range(CODES):
        low = change_time(start, hold, code) + hold - PERIOD
        rows.append(measure_window(time, clk, clkb, level, low, low + PERIOD))
    clk_delay = unwrap([phase_delay(row["clk"][0]) for row in rows])
    clkb_delay = unwrap([phase_delay(row["clkb"][0]) for row in rows])
    if clkb_delay[0] < clk_delay[0]:
        clkb_delay += PERIOD
    duty = [row[name][1] - PERIOD / 2 for row in rows for name in ("clk", "clkb")]

    # write the delay table
    table = work / "pi_phase.csv"
    with open(table, "w") as handle:
        handle.write("code,clk_delay_ps,clkb_delay_ps\n")
        for code in range(CODES):
            handle.write(f"{code},{clk_delay[code] * 1e12:.3f},{clkb_delay[code] * 1e12:.3f}\n")
    spicerun.log(f"delay table in {table}")

    # move vddc by 10 mV each way at one code
    supply = {}
    stop = 9 * PERIOD
    for offset in (SUPPLY_STEP, -SUPPLY_STEP):
        spicerun.log(f"vddc {offset * 1e3:+.0f} mV at code {args.supply_code}")
        name = "pi_supply_up" if offset > 0 else "pi_supply_down"
        spicerun.run(supply_deck(args.supply_code, offset, stop, args.step), work, name)
        stime, sclk, sclkb = load_waves(work / "supply.txt")
        if stime[-1] < stop - 2e-12:
            raise RuntimeError(f"supply run stopped at {stime[-1]:.4e} s")
        row = measure_window(stime, sclk, sclkb, level, stop - 2 * PERIOD, stop - PERIOD)
        supply[offset] = phase_delay(row["clk"][0])
    shift = (supply[SUPPLY_STEP] - supply[-SUPPLY_STEP] + PERIOD / 2) % PERIOD - PERIOD / 2

    # report
    result = figures(clk_delay, duty)
    result["insertion_ps"] = clk_delay[0] * 1e12
    result["supply_ps_per_mv"] = shift * 1e12 / (2 * SUPPLY_STEP * 1e3)
    result["ipi_ma"] = -values["ipi"] * 1e3
    result["ibuf_ma"] = -values["ibuf"] * 1e3
    result["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
