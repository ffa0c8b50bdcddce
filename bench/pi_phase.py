#!/usr/bin/env python3
"""Interpolator phase sweep"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

BENCH = Path(__file__).resolve().parent / "pi_phase.sp"
PERIOD = 125e-12
I_RISE = 10e-12
CODES = 64
SUPPLY_STEP = 0.01


def circuit_text():
    """Return the testbench circuit of pi_phase.sp without its analysis."""
    text = BENCH.read_text()
    title, _, body = text.partition("\n")
    text = f"{title}\n.include header.spice\n.include cells.spice\n{body}"
    return text[:text.index("* Analysis")]


def change_time(start, hold, code):
    """Code changes follow the output phase, so each one is taken by the register the
    same time after it arrives, and the measured edge never sits at a window boundary."""
    return start + code * hold + code * PERIOD / CODES


def code_sources(start, hold, vdd):
    """Code sources that count up one code per hold time."""
    lines = []
    for bit in range(6):
        points = []
        level = 0
        for code in range(CODES):
            value = (code >> bit) & 1
            if code == 0:
                points.append(f"0 {vdd * value:g}")
            elif value != level:
                time = change_time(start, hold, code)
                points.append(f"{time:.4e} {vdd * level:g} {time + 10e-12:.4e} {vdd * value:g}")
            level = value
        lines.append(f"Vc{bit} c{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def sweep_deck(start, hold, step, vdd):
    text = circuit_text()
    head, tail = text.split("* Code and load")
    static, rest = tail.split("Vload", 1)
    stop = change_time(start, hold, CODES) + PERIOD
    return (f"{head}* Code and load\n{code_sources(start, hold, vdd)}\nVload{rest}"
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
