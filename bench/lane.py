"""Lane bench: block characterisation, then the whole transistor lane"""

import argparse
import os
import sys
import resource
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

ROOT = spicerun.ROOT
UI = 62.5e-12
PERIOD = 2 * UI
MISMATCH_SIGMA = 0.012
MISMATCH_SEED = 1
PRBS_SEED = 0x5A
SETTLE_BITS = 64
COMPARE_BITS = 254
TAIL_BITS = 8
DATA_START = 400e-12
CTLE_CODES = (3, 3)
EDGE_LAG_BITS = 2

MISMATCH_NAMES = [
    "dv_c1p", "dv_c1n", "dv_c2p", "dv_c2n", "dv_gp", "dv_gn", "dv_ip", "dv_in",
    "dv_d0p", "dv_d0n", "dv_d0tp", "dv_d0tn", "dv_d1p", "dv_d1n", "dv_d1tp", "dv_d1tn",
    "dv_e0p", "dv_e0n", "dv_e0tp", "dv_e0tn", "dv_e1p", "dv_e1n", "dv_e1tp", "dv_e1tn",
    "dv_pdi", "dv_pdq", "dv_pei", "dv_peq",
]
SLICERS = ["d0", "d1", "e0", "e1"]
LINES = [f"{slicer}q{bit}" for slicer in SLICERS for bit in range(4)]


def child_cpu():
    """CPU seconds used by finished ngspice runs of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def draw_mismatch(seed=MISMATCH_SEED):
    """Threshold offsets for every input-pair device, 12 mV sigma."""
    values = np.random.default_rng(seed).normal(0.0, MISMATCH_SIGMA, len(MISMATCH_NAMES))
    return dict(zip(MISMATCH_NAMES, values))


def bits_of(code, width=6):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def ties(prefix, code, supply, width=6):
    """Tie resistors that hold a static code on control pins, MSB first."""
    lines = []
    for index, bit in enumerate(bits_of(code, width)):
        pin = f"{prefix}{width - 1 - index}"
        lines.append(f"rtie_{pin} {pin} {supply if bit else 'vss'} 1k")
    return lines


def pwl(points):
    body = " ".join(f"{t:.4e} {v:.6g}" for t, v in points)
    return f"PWL({body})"


def nrz_points(bits, start, level, edge=15e-12, rest=0.0):
    """PWL corners of an NRZ pattern with linear edges centred on the boundaries."""
    points = [(0.0, rest)]
    previous = rest
    for index, bit in enumerate(bits):
        value = level if bit else -level
        boundary = start + index * UI
        if value != previous:
            points.append((boundary - edge / 2, previous))
            points.append((boundary + edge / 2, value))
        previous = value
    points.append((start + len(bits) * UI + 1e-9, previous))
    return points


def aggressor_points(start, count, edge=15e-12):
    """6 mA mean into vss: 2 mApp square at 8 GHz plus 4 mApp on PRBS9 at 16 Gb/s."""
    prbs = measure.prbs9(count, seed=0x1F3)
    points = [(0.0, 6e-3)]
    previous = 6e-3
    offset = start + 0.37 * UI
    for index in range(count):
        square = 1e-3 if index % 2 == 0 else -1e-3
        value = 6e-3 + square + (2e-3 if prbs[index] else -2e-3)
        boundary = offset + index * UI
        points.append((boundary - edge / 2, previous))
        points.append((boundary + edge / 2, value))
        previous = value
    return points


def supply_network(currents=None):
    """Bumps and damped decoupling; currents sets the bump inductors' starting current."""
    currents = currents or {}
    lines = ["* supplies, bumps and damped decoupling"]
    for domain in ("vdda", "vddc", "vddd"):
        start = f" ic={currents[domain]:.6g}" if domain in currents else ""
        lines += [f"vs_{domain} {domain}_board 0 {{vdd}}",
                  f"lb_{domain} {domain}_board {domain}_bump 100p{start}",
                  f"rb_{domain} {domain}_bump {domain} 0.1",
                  f"cd_{domain} {domain} {domain}_esr {{100p*cscale}}",
                  f"rd_{domain} {domain}_esr vss {{0.5*rscale}}"]
    lines += ["lb_vss vss vss_bump 100p", "rb_vss vss_bump 0 0.1"]
    return lines


def clock_sources():
    """Bench quadrature 8 GHz through 50 ohm, 20 ps edges; I rises through mid level at 10 ps."""
    lines = ["* bench quadrature clocks"]
    for name, delay in (("ic", 0.0), ("qc", UI / 2), ("icb", UI), ("qcb", 1.5 * UI)):
        lines.append(f"v_{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.5e} 20p 20p 42.5p 125p)")
        lines.append(f"r_{name} {name}_src {name} 50")
    return lines


def driver(bits, start):
    """450 mVppd into a matched load: 225 mV open-circuit per side behind 50 ohm."""
    points = nrz_points(bits, start, 0.225)
    return ["* bench driver",
            f"v_drvp drvp_src 0 {pwl(points)}",
            f"v_drvn drvn_src 0 {pwl([(t, -v) for t, v in points])}",
            "r_drvp drvp_src drvp 50",
            "r_drvn drvn_src drvn 50"]


def lane_instance(codes, mismatch, cal=0):
    pins = ["padp padn ic icb qc qcb", "ctle1_1 ctle1_0 ctle2_1 ctle2_0 cal",
            " ".join(f"pd{bit}" for bit in range(5, -1, -1)),
            " ".join(f"pe{bit}" for bit in range(5, -1, -1)) + " load"]
    for slicer in SLICERS:
        pins.append(" ".join(f"t{slicer}_{bit}" for bit in range(5, -1, -1)))
    pins.append(" ".join(f"{slicer}q{bit}" for slicer in SLICERS for bit in (3, 2, 1, 0)))
    pins.append("c4 c4b vdda vddc vddd vss lane")
    params = " ".join(f"{name}={value:.6g}" for name, value in mismatch.items())
    lines = ["* lane", "xlane " + pins[0]] + [f"+ {pin}" for pin in pins[1:]] + [f"+ {params}"]
    ctle1, ctle2 = codes["ctle"]
    lines += ["* static controls"]
    lines += ties("ctle1_", ctle1, "vdda", 2) + ties("ctle2_", ctle2, "vdda", 2)
    lines.append(f"rtie_cal cal {'vdda' if cal else 'vss'} 1k")
    lines += ties("pd", codes["data"], "vddc") + ties("pe", codes["edge"], "vddc")
    lines.append("rtie_load load vddc 1k")
    for slicer in SLICERS:
        lines += ties(f"t{slicer}_", codes["trim"][slicer], "vddd")
    lines += ["* logic input load on the lines and the word clock"]
    lines += [f"cl_{line} {line} vss {{2f+0.15f*wire}}" for line in LINES]
    lines += ["cl_c4 c4 vss {5f+0.15f*wire}", "cl_c4b c4b vss {5f+0.15f*wire}"]
    return lines


def deck(title, body, analysis, control):
    channel = ROOT / "channel" / "channel_14db.sp"
    text = [title, ".include header.spice", ".include cells.spice",
            f".include {ROOT / 'spice' / 'lane.sp'}", f".include {channel}", ""]
    text += body + ["", ".options method=gear", analysis, ".control", *control, ".endc", ".end", ""]
    return "\n".join(text)


def read_table(path, names, stop=None):
    """Read a wrdata table written with a single scale and vector names.

    With stop given, a table that ends early (an aborted transient) raises.
    """
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"missing simulation table {path}")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise measure.MeasureError(f"{path}: header and columns differ")
    if header[0].lower() != "time":
        raise measure.MeasureError(f"{path}: first column is not time")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise measure.MeasureError(f"{path}: time runs backwards")
    # drop the repeated points that ngspice writes at breakpoints
    data = data[np.concatenate([[True], step > 0])]
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise measure.MeasureError(f"{path}: no column for {missing}")
    # allow for the stop time's rounding in the deck
    if stop is not None and columns["time"][-1] < stop - 1e-12:
        raise measure.MeasureError(f"{path}: transient ends at {columns['time'][-1]:.4e} s, before {stop:.4e} s")
    return columns


def frontend(codes, mismatch):
    """Termination, bias, both CTLE stages and the gain stage, loaded by four idle slicers."""
    m = mismatch
    ctle1, ctle2 = codes["ctle"]
    lines = ["* front end",
             "xterm padp padn inp inn vcm vdda vss rx_term",
             "xbias nb_fe nb_pi vdda vss bias_gen",
             f"xctle1 inp inn a1p a1n ctle1_1 ctle1_0 nb_fe vdda vss ctle dvp={m['dv_c1p']:.6g} dvn={m['dv_c1n']:.6g}",
             f"xctle2 a1p a1n a2p a2n ctle2_1 ctle2_0 nb_fe vdda vss ctle dvp={m['dv_c2p']:.6g} dvn={m['dv_c2n']:.6g}",
             f"xgain a2p a2n sp sn cal nb_fe vdda vss cml_gain dvp={m['dv_gp']:.6g} dvn={m['dv_gn']:.6g} "
             f"dvip={m['dv_ip']:.6g} dvin={m['dv_in']:.6g}",
             "rtie_cal cal vss 1k"]
    lines += ties("ctle1_", ctle1, "vdda", 2) + ties("ctle2_", ctle2, "vdda", 2)
    for slicer in SLICERS:
        lines.append(f"x{slicer} sp sn vss trp_{slicer} trn_{slicer} {slicer}p {slicer}n vddd vss strongarm")
        lines.append(f"xt{slicer} " + " ".join(f"t{slicer}_{bit}" for bit in range(5, -1, -1))
                     + f" trp_{slicer} trn_{slicer} vddd vss trim_dac")
        lines += ties(f"t{slicer}_", codes["trim"][slicer], "vddd")
    return lines


# front-end pulse
def frontend_delay(work, codes, mismatch, stop_bits=50):
    """Time from a one-UI pulse's launch centre to its centre at the slicer input.

    Also returns the slicer input common mode before the pulse.
    """
    pattern = [0] * 24 + [1] + [0] * (stop_bits - 25)
    start = DATA_START
    body = supply_network() + driver(pattern, start)
    body += ["xch drvp drvn padp padn channel"] + frontend(codes, mismatch)
    stop = start + stop_bits * UI + 0.5e-9
    control = ["run", "set wr_singlescale", "set wr_vecnames", "wrdata pulse.dat v(sp) v(sn)"]
    text = deck("lane front-end pulse", body, f".tran 1p {stop:.4e} 0 1p", control)
    spicerun.run(text, work, "pulse")
    table = read_table(work / "pulse.dat", ["time", "v(sp)", "v(sn)"], stop)
    time, diff = table["time"], table["v(sp)"] - table["v(sn)"]
    settled = (time > start / 2) & (time < start)
    common = float(np.mean(table["v(sp)"][settled] + table["v(sn)"][settled]) / 2)
    window = time > start + 20 * UI
    time, diff = time[window], diff[window]
    base = np.median(diff[time < start + 24 * UI])
    peak = diff.max()
    if peak - base < 0.02:
        raise measure.MeasureError("no pulse reaches the slicer input")
    # take the midpoint of the half-level crossings, because a limited pulse has a flat top
    rise = measure.crossings(time, diff, (base + peak) / 2, rising=True)
    fall = measure.crossings(time, diff, (base + peak) / 2, rising=False)
    if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
        raise measure.MeasureError("pulse at the slicer input is not a single clean pulse")
    return (rise[0] + fall[0]) / 2 - (start + 24.5 * UI), common


# Newton iteration finds no operating point once flip-flops hang on the
# AC-coupled clock buffers, whose outputs sit at mid level without a clock.
# Those decks take their operating point from a 2 ns transient instead,
# starting from the front end's own operating point.
OPTRAN = "optran 0 0 0 1p 2n 0"
TOP_LEVEL = ("vdd", "vss", "drv", "xch.", "pad", "ctle1_", "ctle2_", "cal", "td0_", "td1_", "te0_", "te1_")


def frontend_state(work, codes, mismatch):
    """Operating point of the channel, supplies and front end, as starting values for the lane.

    Returns node voltages under the lane's names and the bump currents.
    """
    sent = measure.prbs7(8, seed=PRBS_SEED)
    body = supply_network() + driver(sent, DATA_START) + ["xch drvp drvn padp padn channel"]
    body += frontend(codes, mismatch)
    text = deck("lane front-end operating point", body, "", ["op", "print all"])
    values, _ = spicerun.run(text, work, "frontend_op")
    state, currents = {}, {}
    for name, value in values.items():
        if name.endswith("#branch"):
            for domain in ("vdda", "vddc", "vddd"):
                if name == f"lb_{domain}#branch":
                    currents[domain] = value
            continue
        # skip the devices' own internal nodes
        if "#" in name or name.startswith(("v(", "@", "i(")) or name in ("stack",):
            continue
        lane_name = name if name.startswith(TOP_LEVEL) else f"xlane.{name}"
        state[lane_name] = value
    for node in ("padp", "xlane.vcm", "xlane.sp", "xlane.sn", "vdda"):
        if node not in state:
            raise measure.MeasureError(f"front-end operating point has no value for {node}")
    return state, currents


def slicer_clock():
    return ["v_sclk sclk_src 0 PULSE(0 {vdd} 100p 15p 15p 47.5p 125p)", "r_sclk sclk_src sclk 50"]


def slicer_bench(inputs, trims, mismatch, common):
    """Four slicers with their DACs, differential inputs around the gain stage's common mode."""
    lines = ["* slicers under test", f"v_cm cm 0 {common:.4f}"]
    for slicer in SLICERS:
        m = {key: mismatch[f"dv_{slicer}{key}"] for key in ("p", "n", "tp", "tn")}
        half = inputs[slicer] / 2
        lines += [f"v_{slicer}p {slicer}_inp cm {half:.6g}",
                  f"v_{slicer}n cm {slicer}_inn {half:.6g}",
                  f"x{slicer} {slicer}_inp {slicer}_inn sclk trp_{slicer} trn_{slicer} {slicer}p {slicer}n "
                  f"vddd vss strongarm dvp={m['p']:.6g} dvn={m['n']:.6g} dvtp={m['tp']:.6g} dvtn={m['tn']:.6g}",
                  f"xt{slicer} " + " ".join(f"t{slicer}_{bit}" for bit in range(5, -1, -1))
                  + f" trp_{slicer} trn_{slicer} vddd vss trim_dac",
                  f"cl_{slicer} {slicer}p vss 2f"]
        lines += ties(f"t{slicer}_", trims[slicer], "vddd")
    return lines


def slicer_decisions(work, inputs, trims, mismatch, common, name):
    """Latched decision of each slicer after three clock cycles."""
    stop = 520e-12
    body = supply_network() + slicer_clock() + slicer_bench(inputs, trims, mismatch, common)
    control = ["run"]
    for slicer in SLICERS:
        control += [f"let decision_{slicer} = v({slicer}p)[length(time)-1]", f"print decision_{slicer}"]
    text = deck(f"slicer decisions {name}", body, f".tran 1p {stop:.4e} 0 1p", control)
    values, log_text = spicerun.run(text, work, name)
    result = {}
    for slicer in SLICERS:
        key = f"decision_{slicer}"
        if key not in values:
            raise measure.MeasureError(f"no decision printed for {slicer}")
        result[slicer] = values[key]
    return result


def slicer_offsets(work, trims, mismatch, common, steps=9, span=0.12):
    """Input-referred offset of each slicer by bisection at the given trims."""
    low = {slicer: -span for slicer in SLICERS}
    high = {slicer: span for slicer in SLICERS}
    for step in range(steps):
        middle = {slicer: (low[slicer] + high[slicer]) / 2 for slicer in SLICERS}
        decisions = slicer_decisions(work, middle, trims, mismatch, common, f"offset_{trims['d0']}_{step}")
        for slicer in SLICERS:
            if decisions[slicer] > 0.35:
                high[slicer] = middle[slicer]
            else:
                low[slicer] = middle[slicer]
    offsets = {slicer: (low[slicer] + high[slicer]) / 2 for slicer in SLICERS}
    for slicer in SLICERS:
        if abs(offsets[slicer]) > span * 0.99:
            raise measure.MeasureError(f"slicer {slicer} offset outside the search span")
    return offsets


def aperture(work, mismatch, common, steps=9):
    """Data step time, relative to the clock's mid-level crossing, at which D0's decision flips."""
    clock_mid = 100e-12 + 125e-12 + 7.5e-12
    low, high = -40e-12, 40e-12
    for step in range(steps):
        middle = (low + high) / 2
        arrive = clock_mid + middle
        body = supply_network() + slicer_clock() + slicer_bench(
            {slicer: 0.0 for slicer in SLICERS}, {slicer: 32 for slicer in SLICERS},
            {name: 0.0 for name in mismatch}, common)
        body = [line for line in body if not line.startswith(("v_d0p", "v_d0n"))]
        body += [f"v_d0p d0_inp cm PWL(0 -0.05 {arrive - 7.5e-12:.5e} -0.05 {arrive + 7.5e-12:.5e} 0.05)",
                 f"v_d0n cm d0_inn PWL(0 -0.05 {arrive - 7.5e-12:.5e} -0.05 {arrive + 7.5e-12:.5e} 0.05)"]
        stop = clock_mid + 80e-12
        control = ["run", "let decision = v(d0p)[length(time)-1]", "print decision"]
        text = deck("slicer aperture", body, f".tran 0.5p {stop:.4e} 0 0.5p", control)
        values, _ = spicerun.run(text, work, f"aperture_{step}")
        if "decision" not in values:
            raise measure.MeasureError("no aperture decision printed")
        decided_one = values["decision"] > 0.35
        if decided_one:
            low = middle
        else:
            high = middle
    result = (low + high) / 2
    if abs(result) > 39e-12:
        raise measure.MeasureError("aperture outside the search span")
    return -result


def clock_body(code, mismatch, common, bias_state):
    m = mismatch
    lines = supply_network() + clock_sources() + [f".ic v({node})={value:.6g}" for node, value in bias_state.items()] + [
        "* data clock path with its own loads",
        "xbias nb_fe nb_pi vdda vss bias_gen",
        f"xpid ic icb qc qcb pd5 pd4 pd3 pd2 pd1 pd0 load pdp pdn nb_pi vddc vss pi dvi={m['dv_pdi']:.6g} dvq={m['dv_pdq']:.6g}",
        "xbufd pdp pdn clk_d clk_db dclk dclkb vddc vss clk_buf",
        f"v_cm cm 0 {common:.4f}",
        "xd0 cm cm clk_d trp trn d0p d0n vddd vss strongarm",
        "xd1 cm cm clk_db trp trn d1p d1n vddd vss strongarm",
        "xtd t5 t4 t3 t2 t1 t0 trp trn vddd vss trim_dac",
        "xdiv dclk dclkb c4 c4b c2 c2b vddc vss clkdiv",
        "* Half of the divider driver's flip-flops are placed to keep this run short.",
        "* They load dclk and dclkb, which reach clk_d only through clk_buf's input.",
        "xre0 d0p dclk e0r vddd vss retime",
        "xre1 d1p dclkb e1r vddd vss retime",
        "xdm0 d0p dclk c4 c2 a3 a2 a1 a0 vddd vss demux4",
        "xdm1 d1p dclkb c4 c2 b3 b2 b1 b0 vddd vss demux4",
        "rtie_load load vddc 1k",
    ]
    lines += ties("pd", code, "vddc") + ties("t", 32, "vddd")
    return lines


def clock_delay(work, code, mismatch, common, bias_state, cycles=12):
    """Delay from the bench I phase's mid-level crossing to clk_d and clk_db rising, mod one period."""
    stop = cycles * PERIOD
    body = clock_body(code, mismatch, common, bias_state)
    control = [OPTRAN, "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata clock_{code}.dat v(clk_d) v(clk_db) v(ic_src)"]
    text = deck(f"clock delay code {code}", body, f".tran 0.5p {stop:.4e} 0 0.5p", control)
    spicerun.run(text, work, f"clock_{code}")
    table = read_table(work / f"clock_{code}.dat", ["time", "v(clk_d)", "v(clk_db)", "v(ic_src)"], stop)
    vdd_level = table["v(ic_src)"].max()
    result = {}
    for name in ("clk_d", "clk_db"):
        edges = measure.crossings(table["time"], table[f"v({name})"], vdd_level / 2, rising=True)
        edges = edges[edges > stop - 3.5 * PERIOD]
        if edges.size < 3:
            raise measure.MeasureError(f"{name} does not toggle at code {code}")
        if np.ptp(np.diff(edges)) > 2e-12:
            raise measure.MeasureError(f"{name} period is not settled at code {code}")
        phase = np.angle(np.mean(np.exp(2j * np.pi * (edges - 10e-12) / PERIOD)))
        result[name] = (phase % (2 * np.pi)) / (2 * np.pi) * PERIOD
    return result


def pick_data_code(work, mismatch, common, bias_state, target, tries=4):
    """Data code whose D0 sampling instant lands on the eye centre (target, mod one UI).

    The code is first predicted from the delay at code 0 and the nominal
    step of one 64th of the period, then measured and moved one code at a
    time while that brings the instant closer.
    """
    def error(delay):
        return ((delay - target + UI / 2) % UI) - UI / 2

    step = PERIOD / 64
    table = {0: clock_delay(work, 0, mismatch, common, bias_state)["clk_d"]}
    log(f"code 0: clk_d {table[0] * 1e12:.2f} ps after the I phase")
    best = min(range(64), key=lambda code: abs(error(table[0] + code * step)))
    for _ in range(tries):
        if best not in table:
            table[best] = clock_delay(work, best, mismatch, common, bias_state)["clk_d"]
            log(f"code {best}: clk_d {table[best] * 1e12:.2f} ps after the I phase")
        miss = error(table[best])
        if abs(miss) <= step / 2:
            break
        neighbour = (best - 1) % 64 if miss > 0 else (best + 1) % 64
        if neighbour in table:
            break
        table[neighbour] = clock_delay(work, neighbour, mismatch, common, bias_state)["clk_d"]
        log(f"code {neighbour}: clk_d {table[neighbour] * 1e12:.2f} ps after the I phase")
        if abs(error(table[neighbour])) >= abs(miss):
            break
        best = neighbour
    best = min(table, key=lambda code: abs(error(table[code])))
    return best, table, error(table[best])


def run_lane(work, codes, mismatch, aperture_time):
    """The whole lane: driver, channel, supplies, aggressor, clocks and every block."""
    total = SETTLE_BITS + COMPARE_BITS + TAIL_BITS
    sent = measure.prbs7(total, seed=PRBS_SEED)
    state, currents = frontend_state(work, codes, mismatch)
    body = supply_network(currents) + clock_sources() + driver(sent, DATA_START)
    body += ["xch drvp drvn padp padn channel"]
    body += ["* front end from its own operating point"]
    body += [f".ic v({node})={value:.6g}" for node, value in sorted(state.items())]
    body += ["* neighbouring lane on the shared ground",
             f"i_agg 0 vss {pwl(aggressor_points(DATA_START, total + 40))}"]
    body += lane_instance(codes, mismatch)
    stop = DATA_START + total * UI + codes["frontend_delay"] + 1.0e-9
    vectors = (["v(xlane.sp)", "v(xlane.sn)", "v(xlane.clk_d)", "v(xlane.clk_db)", "v(c4)"]
               + [f"v({line})" for line in LINES]
               + ["i(vs_vdda)", "i(vs_vddc)", "i(vs_vddd)"])
    control = [OPTRAN, "run", "set wr_singlescale", "set wr_vecnames", "wrdata lane.dat " + " ".join(vectors)]
    text = deck("pigeon-latch lane, PRBS7 through the channel", body,
                f".tran 1p {stop:.4e} 0 1p", control)
    cpu, wall = child_cpu(), clock.time()
    spicerun.run(text, work, "lane")
    log(f"lane transient done in {clock.time() - wall:.0f} s, {child_cpu() - cpu:.0f} CPU s")
    table = read_table(work / "lane.dat", ["time"] + vectors, stop)
    return sent, table, stop


def evaluate(sent, table, codes, aperture_time, vdd):
    time = table["time"]
    level = vdd / 2
    strobes = measure.crossings(time, table["v(c4)"], level, rising=False)
    strobes = strobes[strobes < time[-1] - 10e-12]
    streams = {}
    for slicer in SLICERS:
        lines = [table[f"v({slicer}q{bit})"] for bit in range(4)]
        streams[slicer] = measure.words_to_stream(lines, level, time, strobes)

    # data bits in both interleaving orders
    results = {}
    for order in (("d0", "d1"), ("d1", "d0")):
        received = measure.interleave(streams[order[0]], streams[order[1]])
        results[order] = measure.align(sent, received, SETTLE_BITS, COMPARE_BITS)
    order = min(results, key=lambda key: results[key][0])
    errors, bits, latency = results[order]
    edge_order = ("e0", "e1") if order == ("d0", "d1") else ("e1", "e0")
    edges = measure.interleave(streams[edge_order[0]], streams[edge_order[1]])
    edge_errors, edge_checked, _ = measure.edge_check(
        sent, edges, SETTLE_BITS, COMPARE_BITS - 1, latency=latency + EDGE_LAG_BITS)
    _, _, edge_best = measure.edge_check(sent, edges, SETTLE_BITS, COMPARE_BITS - 1)

    # eye at the slicer input
    diff = table["v(xlane.sp)"] - table["v(xlane.sn)"]
    first = DATA_START + SETTLE_BITS * UI
    window = sent[SETTLE_BITS:SETTLE_BITS + COMPARE_BITS]
    guess = codes["frontend_delay"]
    delays = np.arange(guess - 1.5 * UI, guess + 1.5 * UI, 0.25e-12)
    height, width, centre = measure.eye(time, diff, window, first, UI, delays)
    centres = first + np.arange(COMPARE_BITS) * UI + centre

    # sampling instants of the data slicers
    stop = first + COMPARE_BITS * UI + centre
    offsets = {}
    for name in ("clk_d", "clk_db"):
        edges_at = measure.crossings(time, table[f"v(xlane.{name})"], level, rising=True)
        edges_at = edges_at[(edges_at > first) & (edges_at < stop)] + aperture_time
        offsets[name] = measure.sampling_offset(edges_at, centres, UI)
    worst_clock, worst_offset = measure.worst(offsets)

    # energy of the three IP supplies
    start_energy = first + centre
    currents = [-table[f"i(vs_{domain})"] for domain in ("vdda", "vddc", "vddd")]
    energy = measure.energy_per_bit(time, currents, [vdd] * 3, start_energy,
                                    start_energy + COMPARE_BITS * UI, COMPARE_BITS)
    return {
        "errors": errors, "bits": bits, "latency_bits": latency,
        "data_first": 0 if order == ("d0", "d1") else 1,
        "edge_errors": edge_errors, "edge_checked": edge_checked,
        "edge_lag_found": edge_best - latency,
        "eye_height_mv": height * 1e3, "eye_width_ui": width,
        "eye_centre_ps": centre * 1e12,
        "sampling_offset_ui": worst_offset,
        "sampling_offset_d0_ui": offsets["clk_d"], "sampling_offset_d1_ui": offsets["clk_db"],
        "energy_pj_bit": energy * 1e12,
    }


def mixed_cells(stand_ins):
    """Transistor blocks, with the named blocks taken from the behavioural stand-ins."""
    text = (ROOT / "bench" / "behave" / "stand_ins.sp").read_text()
    shared, blocks, current = [], {}, None
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            current = line.split()[1]
            blocks[current] = [line]
        elif current:
            blocks[current].append(line)
            if word == ".ends":
                current = None
        elif word == ".model":
            shared.append(line)
    unknown = [name for name in stand_ins if name not in blocks]
    if unknown:
        raise spicerun.SimError(f"no stand-in for {unknown}")
    parts = ["\n".join(shared)]
    for block in spicerun.LEAF_BLOCKS:
        if block in stand_ins:
            parts.append("\n".join(blocks[block]))
        else:
            parts.append((ROOT / "spice" / f"{block}.sp").read_text())
    return "\n\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lane", action="store_true", help="run the whole lane after characterisation")
    parser.add_argument("--behave", action="store_true", help="behavioural stand-ins in place of the blocks")
    parser.add_argument("--stand-in", help="comma-separated blocks to replace by stand-ins")
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder when run outside signoff")
    args = parser.parse_args()
    started = clock.time()

    # run folder, header and cells
    work = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "lane")
    work = spicerun.prepare(work, args.corner, args.wire)
    if args.behave or args.stand_in:
        chosen = spicerun.LEAF_BLOCKS if args.behave else args.stand_in.split(",")
        (work / "cells.spice").write_text(mixed_cells(chosen))
        log(f"behavioural stand-ins for {', '.join(chosen)}")
    header = (work / "header.spice").read_text()
    vdd = float([line for line in header.splitlines() if line.startswith(".param vdd=")][0].split("=")[1])
    log(f"run folder {work}, vdd {vdd} V")

    # mismatch draw
    mismatch = draw_mismatch()
    log(f"mismatch seed {MISMATCH_SEED}, {MISMATCH_SIGMA * 1e3:.0f} mV sigma on {len(mismatch)} devices")
    codes = {"ctle": CTLE_CODES}

    # front-end operating point and delay
    codes["trim"] = {slicer: 32 for slicer in SLICERS}
    state, _ = frontend_state(work, codes, mismatch)
    common = (state["xlane.sp"] + state["xlane.sn"]) / 2
    residual = state["xlane.sp"] - state["xlane.sn"]
    bias_state = {node[len("xlane."):]: value for node, value in state.items()
                  if node.startswith(("xlane.xbias.", "xlane.nb_"))}
    bias_state.update({node: value for node, value in state.items() if node.startswith(("vdd", "vss"))})
    codes["frontend_delay"], _ = frontend_delay(work, codes, mismatch)
    log(f"pulse centre {codes['frontend_delay'] * 1e12:.1f} ps after launch at CTLE codes {CTLE_CODES}, "
        f"slicer input common mode {common:.3f} V, offset {residual * 1e3:+.2f} mV")

    log(f"front end done, {child_cpu():.0f} CPU s so far")

    # slicer offsets and trims
    mid = {slicer: 32 for slicer in SLICERS}
    raw = slicer_offsets(work, mid, mismatch, common)
    shifted = slicer_offsets(work, {slicer: 40 for slicer in SLICERS}, mismatch, common)
    steps = {slicer: (shifted[slicer] - raw[slicer]) / 8 for slicer in SLICERS}
    trims = {}
    for slicer in SLICERS:
        if abs(steps[slicer]) < 1e-4:
            trims[slicer] = 32
        else:
            # move each threshold onto the front end's residual offset
            trims[slicer] = int(np.clip(32 + round((residual - raw[slicer]) / steps[slicer]), 0, 63))
        log(f"slicer {slicer}: raw offset {raw[slicer] * 1e3:+.2f} mV, step {steps[slicer] * 1e3:.2f} mV, trim {trims[slicer]}")
    codes["trim"] = trims
    aperture_time = aperture(work, mismatch, common)
    log(f"sampling instant {aperture_time * 1e12:+.2f} ps from the clock's mid-level crossing")

    log(f"slicers done, {child_cpu():.0f} CPU s so far")

    # interpolator code
    target = (DATA_START + UI / 2 + codes["frontend_delay"] - aperture_time - 10e-12) % UI
    data_code, _, miss = pick_data_code(work, mismatch, common, bias_state, target)
    codes["data"] = data_code
    codes["edge"] = (data_code + 16) % 64
    log(f"data code {data_code}, edge code {codes['edge']}, alignment residual {miss * 1e12:+.2f} ps")

    # characterisation figures
    print(f"char_seconds = {clock.time() - started:.1f}")
    print(f"char_cpu_s = {child_cpu():.1f}")
    for slicer in SLICERS:
        print(f"raw_offset_{slicer}_mv = {raw[slicer] * 1e3:.3f}")
        print(f"trim_step_{slicer}_mv = {steps[slicer] * 1e3:.3f}")
        print(f"trim_{slicer} = {trims[slicer]}")
    print(f"aperture_ps = {aperture_time * 1e12:.3f}")
    print(f"frontend_delay_ps = {codes['frontend_delay'] * 1e12:.2f}")
    print(f"slicer_common_mode_v = {common:.4f}")
    print(f"frontend_offset_mv = {residual * 1e3:.3f}")
    print(f"code_data = {codes['data']}")
    print(f"code_edge = {codes['edge']}")
    if not args.lane:
        return 0

    # whole lane
    sent, table_lane, _ = run_lane(work, codes, mismatch, aperture_time)
    figures = evaluate(sent, table_lane, codes, aperture_time, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"lane_seconds = {clock.time() - started:.1f}")
    print(f"lane_cpu_s = {child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
