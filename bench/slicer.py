"""Slicer offset before and after trim"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal_leak  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

ROOT = spicerun.ROOT
PERIOD = lane.PERIOD
SLICERS = lane.SLICERS
SEEDS = (1, 2, 3)
FRONT_END = ["rx_term", "bias_gen", "ctle", "cml_gain"]
BLOCKS = FRONT_END + ["strongarm", "trim_dac"]
CODES = 64
MIDDLE = 32
ENDS = (0, CODES - 1)
NOMINAL_STEP = 3.5e-3

# The inputs sit at the gain stage's own output common mode, from an operating point of
# the front end with cal asserted at the calibration codes. Take it from the front end
# rather than from the supply, because it lies 0.160 V (ss) to 0.206 V (ff) below the
# supply and at ss the trim range falls by about 0.5 mV for every millivolt it rises.
CAL_CODES = (2, 2)
SOURCE_OHMS = 260
TIE_OHMS = 1000

# clock and update window
# Both are smooth expressions of time. A PULSE or PWL corner is a breakpoint, after
# which ngspice cuts its step to a tenth, and ten corners per period set most of the
# time points. Each period starts 15 ps after the clock's fall, so the operating point
# sees the clock low and the latch holding.
CLOCK_EDGE = 15e-12
CLOCK_RISE = 47.5e-12
CLOCK_HIGH = PERIOD / 2 - CLOCK_EDGE
GATE_EDGE = 5e-12
GATE_RISE = 10e-12
GATE_FALL = 35e-12
GATE_AREA = GATE_FALL - GATE_RISE
READ_AFTER = 44e-12
# With smooth sources nearly every step is the maximum step. At 2.5 ps the thresholds
# at code 32 matched a 1 ps run to the search's resolution (tt), at 3 ps those at the
# ends moved by up to 0.5 mV, and at 4 ps Newton iteration stalled in the latch. The
# finer steps are taken in turn after a stall.
MAX_STEPS = ("2.5p", "2p", "1.5p")
# Each decision that is on the rails moves the accumulator by its whole step.
STEP_TOLERANCE = 0.05


class Search:
    """A binary search of the input threshold, run in every instance of a transient at once.

    The decision of period k moves the input in the update window of period
    k + 1, by `first_step` after the first decision and by half as much after
    each later one, for `cycles` decisions.
    """

    def __init__(self, first_step, cycles):
        if not first_step > 0 or cycles < 2:
            raise measure.MeasureError("a search needs a positive step and two cycles")
        self.first_step = float(first_step)
        self.cycles = int(cycles)

    def step(self, index):
        return self.first_step / 2 ** index

    @property
    def last_step(self):
        return self.step(self.cycles - 1)

    @property
    def reach(self):
        return 2 * self.first_step - self.last_step

    def read_times(self):
        """Just after each update window, from the one before the first step to the last."""
        return np.array([index * PERIOD + READ_AFTER for index in range(self.cycles + 1)])

    @property
    def stop(self):
        return float(self.read_times()[-1]) + 2e-12

    def step_expression(self):
        period = f"floor(time/{PERIOD:.4e})"
        return (f"{self.first_step:.6g}*pow(0.5,{period}-1)"
                f"*u({period}-0.5)*u({self.cycles + 0.5}-{period})")


# searches
# At code 32 the offsets reach about 50 mV, and the ends lie up to 80 mV from their
# nominal start over the step's spread. A search near the flip starts from the transfer
# interpolated between the codes measured so far, which missed by 0.63 mV at most
# (ss_rc), and has 3.9 mV of reach.
ENDS_SEARCH = Search(0.064, 9)
FLIP_SEARCH = Search(0.002, 5)
ROUNDS = 4


def window_expression(rise, fall, edge, period=PERIOD):
    """A smooth periodic window from 0 to 1 between two mid-level times of each period."""
    tau = 0.8 * edge / 2.2
    phase = f"(time-{period:.4e}*floor(time/{period:.4e}))"
    return (f"0.25*(1+tanh(({phase}-{rise:.4e})/{tau:.4e}))"
            f"*(1-tanh(({phase}-{fall:.4e})/{tau:.4e}))")


def instance_name(seed, slicer, code):
    return f"s{seed}{slicer}c{code:02d}"


def instance_lines(seed, slicer, code, preset, mismatch, common):
    """One slicer with its own trim DAC at a static code, its input source and its next stage's gates."""
    if not 0 <= code < CODES:
        raise measure.MeasureError(f"no trim code {code}")
    name = instance_name(seed, slicer, code)
    m = {key: mismatch[f"dv_{slicer}{key}"] for key in ("p", "n", "tp", "tn")}
    bits = range(5, -1, -1)
    lines = [f"* seed {seed} {slicer} at code {code}",
             f"rclk_{name} clk_src clk_{name} 50",
             f"cacc_{name} acc_{name} 0 1p", f"racc_{name} acc_{name} 0 1e12",
             f"bacc_{name} 0 acc_{name} I=1p/{GATE_AREA * 1e12:g}p*v(step)*v(gate)"
             f"*tanh(20*(v(outn_{name})-v(outp_{name})))",
             f"bp_{name} inp_src_{name} 0 V={common:.5f}+0.5*({preset:.6g}+v(acc_{name}))",
             f"bn_{name} inn_src_{name} 0 V={common:.5f}-0.5*({preset:.6g}+v(acc_{name}))",
             f"rp_{name} inp_src_{name} inp_{name} {{{SOURCE_OHMS}*rscale}}",
             f"rn_{name} inn_src_{name} inn_{name} {{{SOURCE_OHMS}*rscale}}"]
    lines += [f"rtie_t{bit}_{name} t{bit}_{name} {'vddd' if (code >> bit) & 1 else '0'} {TIE_OHMS}" for bit in bits]
    lines += [f"xt_{name} " + " ".join(f"t{bit}_{name}" for bit in bits) + f" trp_{name} trn_{name} vddd 0 trim_dac",
              f"x_{name} inp_{name} inn_{name} clk_{name} trp_{name} trn_{name} outp_{name} outn_{name} vddd 0 "
              f"strongarm dvp={m['p']:.6g} dvn={m['n']:.6g} dvtp={m['tp']:.6g} dvtn={m['tn']:.6g}"]

    # Load the output with the next stage's input gates only. demux4 (D slicers) and
    # retime (E slicers) both take the line on one pmos_lvt and one nmos_lvt fin, and the
    # cells behind those gates would more than double the deck.
    lines += [f"nlp_{name} load_{name} outp_{name} vddd vddd pmos_lvt l=20n nfin=1 $ next stage's input gate",
              f"nln_{name} load_{name} outp_{name} 0 0 nmos_lvt l=20n nfin=1 $ next stage's input gate"]
    nets = ["clk", "inp", "inn", "trp", "trn", "load"] + [f"t{bit}" for bit in bits]
    lines += [f"cw_{net}_{name} {net}_{name} 0 {{0.15f*wire}}" for net in nets]

    # Hold the latch at a decision through the operating point. Left alone, the operating
    # point balances it, and the first decision would start from a metastable latch.
    lines.append(f".ic v(outp_{name})={{vdd}} v(outn_{name})=0")
    return lines


def deck(title, instances, mismatches, common, search, table):
    """Every instance of one transient on one clock and one search schedule.

    instances holds (seed, slicer, code, preset) entries. The maximum step is
    left as the placeholder {max_step}.
    """
    clock = lane.clock_phase(CLOCK_RISE - CLOCK_EDGE / 2, PERIOD, CLOCK_EDGE, CLOCK_HIGH)
    lines = [title, ".include header.spice", ".include cells.spice", "",
             "vddd vddd 0 {vdd}",
             "* clock, 15 ps edges through 50 ohm, mid-level rise at 47.5 ps in each period",
             f"bclk clk_src 0 V={{vdd}}*{clock}",
             "* update window in the precharge phase, and the step of each period",
             f"bgate gate 0 V={window_expression(GATE_RISE, GATE_FALL, GATE_EDGE)}",
             f"bstep step 0 V={search.step_expression()}", ""]
    for seed, slicer, code, preset in instances:
        lines += instance_lines(seed, slicer, code, preset, mismatches[seed], common) + [""]
    vectors = " ".join(f"v(acc_{instance_name(seed, slicer, code)})" for seed, slicer, code, _ in instances)
    lines += [".options method=gear", ".control", f"tran 1p {search.stop:.4e} 0 {{max_step}}",
              spicerun.EFFORT_CONTROL, "set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_transient(text, work, name, steps=MAX_STEPS):
    """Run a deck at its first maximum step, and at the next if ngspice stalls."""
    values, log_text, _ = spicerun.run_stepped(text, work, name, steps)
    return values, log_text


# read-back
def thresholds(table, instances, search):
    """Input threshold of every instance: its preset plus the accumulator after the last update.

    Every update must move the accumulator by its whole step, which a latch
    that holds a rail-to-rail decision does, and the search must end inside
    its reach.
    """
    time = table["time"]
    reads = search.read_times()
    steps = np.array([search.step(index) for index in range(search.cycles)])
    found = {}
    for seed, slicer, code, preset in instances:
        name = instance_name(seed, slicer, code)
        key = f"v(acc_{name})"
        if key not in table:
            raise measure.MeasureError(f"no accumulator for seed {seed} {slicer} at code {code}")
        levels = measure.sample_at(time, table[key], reads)
        moves = np.diff(levels)
        if np.any(np.abs(np.abs(moves) - steps) > STEP_TOLERANCE * steps):
            raise measure.MeasureError(f"seed {seed} {slicer} at code {code}: an update moved the input "
                                       "by other than its step, so a decision was not on the rails")
        if abs(levels[-1] - levels[0]) > 0.99 * search.reach:
            raise measure.MeasureError(f"seed {seed} {slicer} at code {code}: the search ends at the edge "
                                       f"of its {search.reach * 1e3:.1f} mV reach")
        found[(seed, slicer, code)] = preset + float(levels[-1])
    return found


# trim
def predicted(measured):
    """Threshold at every code, on straight lines between the measured codes.

    The DAC is linear and the trim pair bends its transfer little.
    """
    codes = sorted(measured)
    values = np.array([measured[code] for code in codes], dtype=float)
    if len(codes) < 2 or codes[0] < 0 or codes[-1] >= CODES or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a transfer needs finite thresholds at two codes or more")
    if codes[0] != ENDS[0] or codes[-1] != ENDS[1]:
        raise measure.MeasureError("a transfer needs thresholds at both end codes")
    return np.interp(np.arange(CODES), codes, values)


def flip_codes(measured):
    """Highest measured code whose threshold lies at or below zero, and lowest above it."""
    codes = sorted(measured)
    values = np.array([measured[code] for code in codes])
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a threshold is not finite")
    if np.any(np.diff(values) <= 0):
        raise measure.MeasureError("the threshold does not rise with the trim code")
    below = [code for code in codes if measured[code] <= 0]
    above = [code for code in codes if measured[code] > 0]
    if not below or not above:
        raise measure.MeasureError("zero lies beyond the trim range")
    return below[-1], above[0]


def next_code(measured):
    """Code to measure next and its predicted threshold, or None once two adjacent codes bracket zero."""
    below, above = flip_codes(measured)
    if above == below + 1:
        return None
    guess = predicted(measured)
    code = min(range(below + 1, above), key=lambda candidate: abs(guess[candidate]))
    return code, float(guess[code])


def trimmed(measured):
    """Code that calibration keeps, and its threshold.

    Calibration steps from code 32 until the decision under zero input
    reverses and keeps the closer of the last two codes, which for a rising
    threshold are the two codes around zero.
    """
    below, above = flip_codes(measured)
    if above != below + 1:
        raise measure.MeasureError(f"codes {below} and {above} around zero are not adjacent")
    return (below, measured[below]) if abs(measured[below]) <= abs(measured[above]) else (above, measured[above])


def trim_range(samples):
    """Smallest threshold shift from code 32 to either end over samples, with its sample and end.

    A shift against the code's direction counts as negative.
    """
    if not samples:
        raise measure.MeasureError("no samples for the trim range")
    shifts = {}
    for key, measured in samples.items():
        if any(code not in measured for code in (ENDS[0], MIDDLE, ENDS[1])):
            raise measure.MeasureError(f"sample {key} lacks a threshold at code 0, 32 or 63")
        shifts[(key, ENDS[0])] = measured[MIDDLE] - measured[ENDS[0]]
        shifts[(key, ENDS[1])] = measured[ENDS[1]] - measured[MIDDLE]
    if not np.all(np.isfinite(list(shifts.values()))):
        raise measure.MeasureError("a trim shift is not finite")
    smallest = min(shifts, key=shifts.get)
    return float(shifts[smallest]), smallest


def middle_step(measured, codes):
    """Mean step per code from code 32 to the farther of the given codes."""
    far = max(codes, key=lambda code: abs(code - MIDDLE))
    if far == MIDDLE or MIDDLE not in measured or far not in measured:
        raise measure.MeasureError("no step from code 32")
    return (measured[far] - measured[MIDDLE]) / (far - MIDDLE)


def header_value(text, name):
    """A .param value of the corner header."""
    for line in text.splitlines():
        if line.startswith(f".param {name}="):
            try:
                return float(line.split("=", 1)[1].split()[0])
            except (ValueError, IndexError):
                break
    raise measure.MeasureError(f"the corner header gives no number for {name}")


# runs
def common_deck(mismatch):
    """Front end as the lane connects it, cal asserted at the calibration codes, four slicer gates per output."""
    lines = ["slicer input common mode", ".include header.spice", ".include cells.spice", "",
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in mismatch.items()),
             "vdda vdda 0 {vdd}", "vvss vss 0 0"]
    lines += cal_leak.frontend_lines(cal_leak.LANE_NETLIST.read_text())
    lines += lane.ties("ctle1_", CAL_CODES[0], "vdda", 2) + lane.ties("ctle2_", CAL_CODES[1], "vdda", 2)
    lines += ["rtie_cal cal vdda 1k"]
    lines += [f"ng{side}{index} vss s{side} vss vss nmos_slvt l=20n nfin=8" for side in "pn" for index in range(4)]
    lines += [".control", "option noopiter", "op", spicerun.EFFORT_CONTROL,
              "let common = (v(sp)+v(sn))/2", "print common", ".endc", ".end", ""]
    return "\n".join(lines)


def run_common(work, mismatch, vdd):
    values, log_text = spicerun.run(common_deck(mismatch), work, "common")
    common = values.get("common")
    if common is None or not 0.3 * vdd < common < vdd:
        raise measure.MeasureError(f"the front end gives no slicer input common mode ({common})")
    try:
        counts = spicerun.effort(log_text)
    except spicerun.SimError as error:
        raise measure.MeasureError(f"common: {error}") from None
    log(f"front end at the calibration codes with cal asserted: slicer inputs at {common:.4f} V, "
        f"{counts['iterations']} iterations, {counts['equations']} equations")
    return common, counts


def run_search(work, name, instances, mismatches, common, search):
    text = deck(f"slicer thresholds, {name}", instances, mismatches, common, search, f"{name}.dat")
    _, log_text = run_transient(text, work, name)
    try:
        counts = spicerun.effort(log_text)
    except spicerun.SimError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    names = ["time"] + [f"v(acc_{instance_name(seed, slicer, code)})" for seed, slicer, code, _ in instances]
    table = lane.read_table(work / f"{name}.dat", names, search.stop)
    found = thresholds(table, instances, search)
    distance = max(abs(found[entry[:3]] - entry[3]) for entry in instances)
    log(f"{name}: {len(instances)} slicers, {counts['timepoints']} time points, {counts['iterations']} iterations, "
        f"{counts['equations']} equations, thresholds within {distance * 1e3:.2f} mV of their starts, "
        f"{lane.child_cpu():.0f} CPU s so far")
    return found, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--common", type=float, help="input common mode in volts, instead of the gain stage's")
    args = parser.parse_args()

    # run folder, header and cells
    work = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "slicer")
    work = spicerun.prepare(work, args.corner, args.wire, blocks=BLOCKS).resolve()
    header = (work / "header.spice").read_text()
    vdd = header_value(header, "vdd")
    mismatches = {seed: lane.draw_mismatch(seed) for seed in SEEDS}
    efforts = {}
    if args.common is None:
        common, efforts["common"] = run_common(work, mismatches[lane.MISMATCH_SEED], vdd)
    else:
        common = args.common
        log(f"input common mode {common:.4f} V as given, not the front end's")
    samples = [(seed, slicer) for seed in SEEDS for slicer in SLICERS]
    log(f"run folder {work}, vdd {vdd} V, wire {header_value(header, 'wire'):g}, inputs at {common:.3f} V")
    log(f"mismatch seeds {', '.join(str(seed) for seed in SEEDS)} at {lane.MISMATCH_SIGMA * 1e3:g} mV sigma, "
        f"{len(samples)} slicer samples")

    # thresholds at code 32 and at both ends
    instances = [(seed, slicer, code, (code - MIDDLE) * NOMINAL_STEP)
                 for code in (MIDDLE,) + ENDS for seed, slicer in samples]
    found, efforts["ends"] = run_search(work, "ends", instances, mismatches, common, ENDS_SEARCH)
    measured = {sample: {code: found[sample + (code,)] for code in (MIDDLE,) + ENDS} for sample in samples}

    # codes near the flip until two adjacent codes bracket zero
    for index in range(ROUNDS):
        instances = []
        for sample in samples:
            pending = next_code(measured[sample])
            if pending:
                instances.append(sample + pending)
        if not instances:
            break
        name = f"flip{index + 1}"
        found, efforts[name] = run_search(work, name, instances, mismatches, common, FLIP_SEARCH)
        for seed, slicer, code, _ in instances:
            measured[(seed, slicer)][code] = found[(seed, slicer, code)]
    left = [sample for sample in samples if next_code(measured[sample])]
    if left:
        raise measure.MeasureError(f"{len(left)} samples have no two adjacent codes around zero "
                                   f"after {ROUNDS} rounds")

    # each sample's raw and trimmed offset
    raw, after, steps = {}, {}, {}
    for sample in samples:
        seed, slicer = sample
        code, value = trimmed(measured[sample])
        below, above = flip_codes(measured[sample])
        raw[sample], after[sample] = measured[sample][MIDDLE], value
        steps[sample] = middle_step(measured[sample], (below, above))
        log(f"seed {seed} {slicer}: raw {raw[sample] * 1e3:+.3f} mV, code {code}, "
            f"trimmed {value * 1e3:+.3f} mV, step {steps[sample] * 1e3:.3f} mV, "
            f"codes {ENDS[0]} and {ENDS[1]} at {measured[sample][ENDS[0]] * 1e3:+.2f} and "
            f"{measured[sample][ENDS[1]] * 1e3:+.2f} mV")

    # figures
    raw_worst, raw_value = measure.worst(raw)
    trimmed_worst, trimmed_value = measure.worst(after)
    span, ((span_seed, span_slicer), span_code) = trim_range(measured)
    log(f"worst raw offset at seed {raw_worst[0]} {raw_worst[1]}, worst trimmed offset at seed "
        f"{trimmed_worst[0]} {trimmed_worst[1]}, smallest trim shift at seed {span_seed} {span_slicer} "
        f"towards code {span_code}")
    print(f"samples = {len(samples)}")
    print(f"raw_offset_mv = {abs(raw_value) * 1e3:.4f}")
    print(f"trimmed_offset_mv = {abs(trimmed_value) * 1e3:.4f}")
    print(f"trim_range_mv = {span * 1e3:.4f}")
    print(f"step_min_mv = {min(steps.values()) * 1e3:.4f}")
    print(f"step_max_mv = {max(steps.values()) * 1e3:.4f}")
    for name, counts in efforts.items():
        for key, value in counts.items():
            print(f"{name}_{key} = {value}")
    print(f"cpu_seconds = {lane.child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
