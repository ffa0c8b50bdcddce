"""Lane bench: block characterisation, then the whole transistor lane"""

import argparse
import os
import sys
import re
import resource
import shutil
import subprocess
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pi_code  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

ROOT = spicerun.ROOT
UI = 62.5e-12
PERIOD = 2 * UI
MISMATCH_SIGMA = 0.012
MISMATCH_SEED = 1
PRBS_SEED = 0x5A
SETTLE_BITS = 16
COMPARE_BITS = 254
TAIL_BITS = 8
DATA_START = 100e-12
TAIL_TIME = 0.7e-9
EDGE_LAG_BITS = 2
# maximum step of the lane transient, and the finer steps taken in turn if it stalls
LANE_STEP = 2e-12
FALLBACK_STEPS = (1.5e-12, 1e-12)
CHANNEL = ROOT / "channel" / "channel_14db.sp"
# data against the bench clocks, so that the loop tracks a frequency offset
DATA_PPM = 200.0
DATA_UI = UI / (1 + DATA_PPM * 1e-6)
CODE_STEP = PERIOD / 64
RESET_RELEASE = 20e-12
LOGIC_SOURCES = ["reset_sync", "rx_capture", "bbpd", "cdr_loop", "pi_encode", "prbs7_check"]
# INVx1_ASAP7_75t_R drives every interpolator line in the routed logic. Its
# Liberty tables (RVT, 10 ps input slew) give the drive as the mean of the
# rise and fall delay slopes between 5.76 and 11.52 fF over ln 2, and the
# edge as the mean 10-90% transition at 0.72 fF, here as a 0-100% ramp. The
# lines change one clock-to-output of DFFHQNx1_ASAP7_75t_R (5 ps slew, 0.72 fF)
# after the word clock.
LINE_DRIVE = {"tt": (5.17e3, 11.0e-12, 47e-12), "ss": (8.09e3, 15.5e-12, 69e-12),
              "ff": (3.55e3, 8.8e-12, 34e-12)}
TRACE_NAME = "loop_trace.txt"
LANE_VECTORS = (["v(xlane.sp)", "v(xlane.sn)", "v(xlane.a2p)", "v(xlane.a2n)", "v(xlane.clk_d)", "v(xlane.clk_db)",
                 "v(c4)", "v(vddc)", "v(vss)"]
                + [f"v({slicer}q{bit})" for slicer in ("d0", "d1", "e0", "e1") for bit in range(4)]
                + ["i(vs_vdda)", "i(vs_vddc)", "i(vs_vddd)"])
TRACE_COLUMNS = ["word", "time_ps", "code_d", "code_e", "up", "down", "early", "late", "lock", "errors", "freq"]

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


def pi_pins(prefix):
    return " ".join([f"{prefix}t{k}" for k in range(pi_code.UNITS - 1, -1, -1)] + [f"{prefix}si", f"{prefix}sq"])


def ties(prefix, code, supply, width=6):
    """Tie resistors that hold a static code on control pins, MSB first."""
    lines = []
    for index, bit in enumerate(bits_of(code, width)):
        pin = f"{prefix}{width - 1 - index}"
        lines.append(f"rtie_{pin} {pin} {supply if bit else 'vss'} 1k")
    return lines


def nrz_points(bits, start, level, edge=15e-12, rest=0.0, ui=UI):
    """PWL corners of an NRZ pattern with linear edges centred on the boundaries."""
    points = [(0.0, rest)]
    previous = rest
    for index, bit in enumerate(bits):
        value = level if bit else -level
        boundary = start + index * ui
        if value != previous:
            points.append((boundary - edge / 2, previous))
            points.append((boundary + edge / 2, value))
        previous = value
    points.append((start + len(bits) * ui + 1e-9, previous))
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


# Bench sources are behavioural expressions of time with smooth edges. A PWL or
# PULSE corner is a breakpoint, and ngspice cuts the step to a tenth at every
# one; with eleven of them per UI the transient spent most of its points
# recovering. Stepping over a linear corner instead stalled Newton iteration
# once both the supply and the ground bumps were in place, so every edge is a
# tanh, whose 10-90% time equals that of the linear ramp it replaces.
def ramp_terms(points):
    """Start value and (step, centre, tau) terms of a piecewise-linear waveform's ramps."""
    terms = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 < t0:
            raise ValueError("waveform corners run backwards")
        if v1 != v0:
            if t1 == t0:
                raise ValueError("waveform has a vertical step")
            terms.append((v1 - v0, (t0 + t1) / 2, 0.8 * (t1 - t0) / 2.2))
    return points[0][1], terms


def smooth_value(points, time):
    """The smoothed waveform at the given times, as the source expression computes it."""
    start, terms = ramp_terms(points)
    time = np.asarray(time, dtype=float)
    value = np.full(time.shape, float(start))
    for step, centre, tau in terms:
        value += step / 2 * (1 + np.tanh((time - centre) / tau))
    return value


def smooth_source(name, nodes, points, kind="V", scale=1.0):
    """A B-source line, with continuation lines, that follows smooth_value(points)."""
    start, terms = ramp_terms(points)
    parts = [f"{start * scale:.6g}"]
    parts += [f"{step * scale / 2:.6g}*(1+tanh((time-{centre:.6e})/{tau:.4e}))" for step, centre, tau in terms]
    lines = [f"{name} {nodes} {kind}={parts[0]}"]
    lines += [f"+ +{part}" for part in parts[1:]]
    return lines


def clock_phase(delay, period=PERIOD, rise=20e-12, high=42.5e-12):
    """Periodic clock from 0 to 1 with smooth edges, as an expression of time.

    The period wraps in the middle of the low level, and both levels lie
    within 4e-4 of the swing of the rails.
    """
    tau = 0.8 * rise / 2.2
    rise_centre = rise / 2
    fall_centre = rise + high + rise / 2
    wrap = (rise_centre + period + fall_centre) / 2 - period
    shifted = f"(time-{delay + wrap:.6e})"
    phase = f"({shifted}-floor({shifted}/{period:.6e})*{period:.6e})"
    return (f"0.25*(1+tanh(({phase}-{rise_centre - wrap:.6e})/{tau:.4e}))"
            f"*(1-tanh(({phase}-{fall_centre - wrap:.6e})/{tau:.4e}))")


def clock_sources():
    """Bench quadrature 8 GHz through 50 ohm, 20 ps edges; I rises through mid level at 10 ps."""
    lines = ["* bench quadrature clocks"]
    for name, delay in (("ic", 0.0), ("qc", UI / 2), ("icb", UI), ("qcb", 1.5 * UI)):
        lines.append(f"b_{name} {name}_src 0 V={{vdd}}*{clock_phase(delay)}")
        lines.append(f"r_{name} {name}_src {name} 50")
    return lines


def driver(bits, start, ui=UI):
    """450 mVppd into a matched load: 225 mV open-circuit per side behind 50 ohm."""
    points = nrz_points(bits, start, 0.225, ui=ui)
    return ["* bench driver",
            *smooth_source("b_drvp", "drvp_src 0", points),
            *smooth_source("b_drvn", "drvn_src 0", points, scale=-1.0),
            "r_drvp drvp_src drvp 50",
            "r_drvn drvn_src drvn 50"]


def logic_process(header):
    """tt, ss or ff from the model card that a deck header includes."""
    match = re.search(r"^\.include\s+\S*7nm_(TT|SS|FF)\.pm\s*$", header, flags=re.M | re.I)
    if not match:
        raise measure.MeasureError("the deck header includes no tt, ss or ff model card")
    return match.group(1).lower()


def loop_start(codes):
    """Both interpolators' start codes and the line levels of those codes, in the loop's output order."""
    data = (codes["edge"] - 16 + codes["data_offset"]) % 64
    if data != codes["data"]:
        raise measure.MeasureError(f"data code {codes['data']} is not edge code {codes['edge']} less 16 plus "
                                   f"the data offset {codes['data_offset']}")
    levels = []
    for code in (codes["data"], codes["edge"]):
        units, signs = pi_code.lines_of(code)
        levels += list(units) + list(signs)
    return levels


def build_loop(work, codes):
    """Compile the co-simulation top with the trained codes into the run folder."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise measure.MeasureError("no iverilog on the path for the loop logic")
    levels = loop_start(codes)
    start_lines = "".join(str(level) for level in levels)
    params = {"EDGE_START": codes["edge"], "DATA_START": codes["data"], "DATA_OFFSET": codes["data_offset"],
              "PAIR_SWAP": codes["pair_swap"], "START_LINES": f"36'b{start_lines}"}
    command = [iverilog, "-g2012", "-s", "lane_loop", "-o", str(work / "lane_loop")]
    command += [f"-Plane_loop.{name}={value}" for name, value in params.items()]
    command += [str(ROOT / "tb" / "lane_loop.sv")] + [str(ROOT / "rtl" / f"{name}.sv") for name in LOGIC_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed on the loop logic: {result.stderr.strip()[:400]}")
    return levels


def loop_logic(levels, vdd, process):
    """The loop logic in the deck: input bridges, the co-simulated logic, and line drivers.

    The lines start at the trained codes' levels and the logic sends each
    line's change from them, so that the operating point, which the logic
    does not take part in, already has the interpolators at their codes.
    """
    if process not in LINE_DRIVE:
        raise measure.MeasureError(f"no line drive for process {process}")
    drive, ramp, delay = LINE_DRIVE[process]
    inputs = ["rst_n", "c4"] + [f"{slicer}q{bit}" for slicer in reversed(SLICERS) for bit in (3, 2, 1, 0)]
    outputs = pi_pins("pd").split() + pi_pins("pe").split()
    if len(outputs) != len(levels):
        raise measure.MeasureError("line levels and interpolator pins differ in number")
    lines = ["* loop logic through d_cosim, reset released at the start",
             *smooth_source("b_rst", "rst_n 0", [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + 10e-12, vdd)]),
             "a_loop_in [" + " ".join(inputs) + "] [" + " ".join(f"dg_{name}" for name in inputs) + "] loop_in",
             f".model loop_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 "
             "fall_delay=1e-12)",
             "a_loop [" + " ".join(f"dg_{name}" for name in inputs) + "] ["
             + " ".join(f"dg_{name}" for name in outputs) + "] loop",
             f'.model loop d_cosim simulation="ivlng" sim_args=["lane_loop"] delay={delay:.3g}',
             "a_loop_out [" + " ".join(f"dg_{name}" for name in outputs) + "] ["
             + " ".join(f"lv_{name}" for name in outputs) + "] loop_out",
             f".model loop_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={ramp:.3g} t_fall={ramp:.3g})",
             f"* line drivers, INVx1_ASAP7_75t_R at {process}: {drive / 1e3:.2f} kohm, {ramp * 1e12:.1f} ps ramp, "
             f"{delay * 1e12:.0f} ps after the word clock"]
    for name, level in zip(outputs, levels):
        swing = f"(1-v(lv_{name}))" if level else f"v(lv_{name})"
        lines += [f"b_line_{name} {name}_drv vss V=(v(vddc)-v(vss))*{swing}",
                  f"r_line_{name} {name}_drv {name} {drive:.4g}",
                  f"c_line_{name} {name} vss {{0.15f*wire}}"]
    return lines


def lane_instance(codes, mismatch, loop, cal=0):
    pins = ["padp padn ic icb qc qcb", "ctle1_1 ctle1_0 ctle2_1 ctle2_0 cal",
            pi_pins("pd"), pi_pins("pe")]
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
    lines += loop
    for slicer in SLICERS:
        lines += ties(f"t{slicer}_", codes["trim"][slicer], "vddd")
    lines += ["* logic input load on the lines and the word clock"]
    lines += [f"cl_{line} {line} vss {{2f+0.15f*wire}}" for line in LINES]
    lines += ["cl_c4 c4 vss {5f+0.15f*wire}", "cl_c4b c4b vss {5f+0.15f*wire}"]
    return lines


def deck(title, body, analysis, control, channel=CHANNEL):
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
             f"xctle1 inp inn a1p a1n ctle1_1 ctle1_0 cal nb_fe vdda vss ctle dvp={m['dv_c1p']:.6g} dvn={m['dv_c1n']:.6g}",
             f"xctle2 a1p a1n a2p a2n ctle2_1 ctle2_0 vss nb_fe vdda vss ctle dvp={m['dv_c2p']:.6g} dvn={m['dv_c2n']:.6g}",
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


# Newton iteration finds no operating point once flip-flops hang on the
# AC-coupled clock buffers, whose outputs sit at mid level without a clock.
# Those decks take their operating point from a 2 ns transient instead,
# starting from the front end's own operating point.
OPTRAN = "optran 0 0 0 2p 2n 0"
TOP_LEVEL = ("vdd", "vss", "drv", "xch.", "pad", "ctle1_", "ctle2_", "cal", "td0_", "td1_", "te0_", "te1_")


def frontend_state(work, codes, mismatch, channel=CHANNEL):
    """Operating point of the channel, supplies and front end, as starting values for the lane.

    Returns node voltages under the lane's names and the bump currents.
    """
    sent = measure.prbs7(8, seed=PRBS_SEED)
    body = supply_network() + driver(sent, DATA_START) + [f"xch drvp drvn padp padn {channel_subckt(channel)}"]
    body += frontend(codes, mismatch)
    text = deck("lane front-end operating point", body, "", ["op", "print all"], channel)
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


def channel_subckt(path):
    """Name of the channel netlist's top subcircuit, the last one it defines."""
    names = [line.split()[1] for line in Path(path).read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) >= 6]
    if not names:
        raise measure.MeasureError(f"{path}: no four-port channel subcircuit")
    return names[-1]


def trained_codes(found, trained):
    """The transistor lane's codes from the logic trained on the model.

    found is the characterisation, trained the model run's figures: both CTLE
    codes, the four trims and the final data and edge interpolator codes.
    """
    codes = {}
    for name, top in (("ctle1", 3), ("ctle2", 3), ("code_d", 63), ("code_e", 63),
                      *((f"trim_{slicer}", 63) for slicer in SLICERS)):
        value = trained.get(name)
        if value is None or not np.isfinite(value) or value != int(value) or not 0 <= value <= top:
            raise measure.MeasureError(f"trained model gives no valid {name}: {value}")
        codes[name] = int(value)
    for name, low, high in (("data_offset", -32, 31), ("pair_swap", 0, 1), ("code_d_mode", 0, 63)):
        value = trained.get(name)
        if value is None or not np.isfinite(value) or value != int(value) or not low <= value <= high:
            raise measure.MeasureError(f"trained model gives no valid {name}: {value}")
        codes[name] = int(value)
    pair = (codes["ctle1"] << 2) | codes["ctle2"]
    return {"ctle": (codes["ctle1"], codes["ctle2"]), "pair": pair, "data": codes["code_d"],
            "data_offset": codes["data_offset"], "pair_swap": codes["pair_swap"],
            "model_data": codes["code_d_mode"],
            "edge": codes["code_e"], "trim": {slicer: codes[f"trim_{slicer}"] for slicer in SLICERS},
            "frontend_delay": found["frontend"]["pairs"][pair]["delay"]}


def run_lane(work, codes, mismatch, vdd, process, max_step=LANE_STEP, channel=CHANNEL, compare_bits=COMPARE_BITS,
             vectors=None):
    """The whole lane: driver, channel, supplies, aggressor, clocks, every block and the loop logic.

    codes hold the interpolators' start codes, and vectors what is written
    back, by default every vector that evaluate reads.
    """
    total = SETTLE_BITS + compare_bits + TAIL_BITS
    sent = measure.prbs7(total, seed=PRBS_SEED)
    state, currents = frontend_state(work, codes, mismatch, channel)
    levels = build_loop(work, codes)
    body = supply_network(currents) + clock_sources() + driver(sent, DATA_START, DATA_UI)
    body += [f"xch drvp drvn padp padn {channel_subckt(channel)}"]
    body += ["* front end from its own operating point"]
    body += [f".ic v({node})={value:.6g}" for node, value in sorted(state.items())]
    body += ["* neighbouring lane on the shared ground",
             *smooth_source("b_agg", "0 vss", aggressor_points(DATA_START, total + 40), kind="I")]
    body += lane_instance(codes, mismatch, loop=loop_logic(levels, vdd, process))
    # take the operating point in one pass
    # The bridges' outputs change once the analog solution is in, and the
    # second pass that follows from the last solution finds no operating point
    # with the flip-flops at mid level. The logic takes its reset at time 0.
    body += [".options noopalter"]
    stop = DATA_START + total * DATA_UI + codes["frontend_delay"] + TAIL_TIME
    vectors = vectors or LANE_VECTORS
    # keep the default truncation tolerance, which ngspice lowers to 1 for
    # XSPICE devices unless xtrtol is set
    control = ["set xtrtol=7", OPTRAN, "run", spicerun.EFFORT_CONTROL,
               "set wr_singlescale", "set wr_vecnames", "wrdata lane.dat " + " ".join(vectors)]
    # keep only what is read back, not every node at every point
    body += [".save " + " ".join(vectors)]
    cpu, wall = child_cpu(), clock.time()
    finer = [step for step in FALLBACK_STEPS if step < max_step]
    while True:
        (work / TRACE_NAME).unlink(missing_ok=True)
        text = deck("pigeon-latch lane, PRBS7 through the channel", body,
                    f".tran {max_step:.3g} {stop:.4e} 0 {max_step:.3g}", control, channel)
        try:
            # keep each step's deck and log apart, so that a stall can be read after the retry
            name = "lane" if max_step == LANE_STEP else f"lane_{max_step * 1e12:.2g}ps".replace(".", "p")
            _, log_text = spicerun.run(text, work, name)
            break
        except spicerun.SimError as error:
            # Newton iteration has stalled ("time step too small") at a few
            # points with coarse steps (lane failure notes); a finer step has
            # carried them through, so take the next one, and no step twice.
            if "timestep too small" not in str(error).lower() or not finer:
                raise
            log(f"lane transient stalled at a {max_step * 1e12:.2g} ps step, rerun at {finer[0] * 1e12:.2g} ps")
            max_step = finer.pop(0)
    log(f"lane transient done in {clock.time() - wall:.0f} s, {child_cpu() - cpu:.0f} CPU s")
    table = read_table(work / "lane.dat", ["time"] + vectors, stop)
    try:
        effort = spicerun.effort(log_text)
    except spicerun.SimError as error:
        raise measure.MeasureError(f"lane log: {error}") from None
    effort["step_ps"] = max_step * 1e12
    trace = read_trace(work / TRACE_NAME)
    return sent, table, stop, effort, trace


def read_trace(path):
    """The loop logic's trace: one row per word clock, as arrays under TRACE_COLUMNS.

    A missing file, a start mismatch, a garbled row or a trace without rows raises.
    """
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"missing loop trace {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("lane_loop trace") or lines[1].split() != TRACE_COLUMNS:
        raise measure.MeasureError(f"{path}: no loop trace header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if line.startswith("start mismatch"):
            raise measure.MeasureError(f"{path}: the logic did not start at the trained codes ({line})")
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(TRACE_COLUMNS) or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{path}: line {number} is not a trace row: {line!r}")
        rows.append(values)
    if not rows:
        raise measure.MeasureError(f"{path}: the logic traced no word clock")
    data = np.array(rows)
    trace = {name: data[:, index] for index, name in enumerate(TRACE_COLUMNS)}
    if np.any(np.diff(trace["word"]) != 1) or np.any(np.diff(trace["time_ps"]) <= 0):
        raise measure.MeasureError(f"{path}: word clocks are not in order")
    for name in ("code_d", "code_e"):
        if np.any((trace[name] < 0) | (trace[name] > 63)):
            raise measure.MeasureError(f"{path}: {name} outside 0..63")
    return trace


def loop_figures(trace, codes, data_instants, window, model_code):
    """Codes, updates and votes of the loop over the compared bits, and the model's agreement.

    data_instants are the data clock edges that sample the compared bits, and
    window the first and last of them. The data code is referred back to the
    data's phase at its start, since at DATA_PPM the data moves earlier
    against the bench clocks. The model trained at 0 ppm.
    """
    time = trace["time_ps"] * 1e-12
    data = measure.unwrap_codes(measure.code_in_force(time, trace["code_d"], codes["data"], data_instants),
                                codes["data"])
    first, last = window
    inside = (time >= first) & (time <= last)
    edge = measure.unwrap_codes(np.concatenate([[codes["edge"]], trace["code_e"]]), codes["edge"])
    edge_in = measure.unwrap_codes(measure.code_in_force(time, trace["code_e"], codes["edge"],
                                                         np.concatenate([[first], time[inside]])), codes["edge"])
    referred = data + (data_instants - DATA_START) * DATA_PPM * 1e-6 / CODE_STEP
    early, late = trace["early"][inside].sum(), trace["late"][inside].sum()
    if early + late == 0:
        raise measure.MeasureError("the phase detector voted on no crossing over the compared bits")
    agreement = float(measure.unwrap_codes(referred.mean(), model_code) - model_code)
    return {"loop_words": int(inside.sum()),
            "loop_updates": int(np.count_nonzero(np.diff(edge)[inside])),
            "code_data_mean": float(data.mean()), "code_data_low": float(data.min()),
            "code_data_high": float(data.max()),
            "code_edge_low": float(edge_in.min()), "code_edge_high": float(edge_in.max()),
            "code_data_referred_mean": float(referred.mean()),
            "model_code_data": float(model_code), "model_phase_error_codes": abs(agreement),
            "model_phase_signed_codes": agreement,
            "votes_early": int(early), "votes_late": int(late), "votes_early_share": float(early / (early + late)),
            "loop_freq_end": float(trace["freq"][-1]), "prbs_lock_end": int(trace["lock"][-1])}


def clock_supply_ripple(table, start, model):
    """vddc less vss away from the clock's harmonics over the compare window, beside the model's figure.

    What moves the clock edges is the ripple between the clock blocks' rails
    away from the clock's harmonics. The window of 254 bits is 127 clock
    periods, so the harmonics fall on FFT bins.
    """
    for name in ("pp", "peak", "frequency"):
        if name not in model or not np.isfinite(model[name]):
            raise measure.MeasureError(f"the characterisation gives no vddc ripple {name}")
    missing = [name for name in ("time", "v(vddc)", "v(vss)") if name not in table]
    if missing:
        raise measure.MeasureError(f"the lane table has no {', '.join(missing)}")
    away = measure.off_harmonic_ripple(table["time"], table["v(vddc)"] - table["v(vss)"], start,
                                       start + COMPARE_BITS * UI, PERIOD)
    return {"vddc_ripple_off_harmonic_mvpp": away["pp"] * 1e3, "vddc_ripple_off_harmonic_mv": away["peak"] * 1e3,
            "vddc_ripple_off_harmonic_ghz": away["frequency"] * 1e-9,
            "model_vddc_ripple_off_harmonic_mvpp": model["pp"] * 1e3,
            "model_vddc_ripple_off_harmonic_mv": model["peak"] * 1e3,
            "model_vddc_ripple_off_harmonic_ghz": model["frequency"] * 1e-9}


def slicer_streams(table, vdd, slicers=SLICERS):
    """Each slicer's decisions in time order, from its four lines at every falling c4 edge."""
    time = table["time"]
    strobes = measure.crossings(time, table["v(c4)"], vdd / 2, rising=False)
    strobes = strobes[strobes < time[-1] - 10e-12]
    return {slicer: measure.words_to_stream([table[f"v({slicer}q{bit})"] for bit in range(4)], vdd / 2, time,
                                            strobes) for slicer in slicers}


def evaluate(sent, table, codes, aperture_time, vdd, model_ripple, trace, thresholds):
    time = table["time"]
    level = vdd / 2
    streams = slicer_streams(table, vdd)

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

    # eye at the slicer input, about 0 V and about each data slicer's trimmed threshold
    diff = table["v(xlane.sp)"] - table["v(xlane.sn)"]
    first = DATA_START + SETTLE_BITS * DATA_UI
    window = sent[SETTLE_BITS:SETTLE_BITS + COMPARE_BITS]
    guess = codes["frontend_delay"]
    delays = np.arange(guess - 1.5 * UI, guess + 1.5 * UI, 0.25e-12)
    height, width, centre = measure.eye(time, diff, window, first, DATA_UI, delays)
    centres = first + np.arange(COMPARE_BITS) * DATA_UI + centre
    trimmed = {}
    for slicer in ("d0", "d1"):
        trimmed[slicer] = measure.eye(time, diff, window, first, DATA_UI, delays, threshold=thresholds[slicer])

    # eye at the second CTLE's output, still linear
    linear = table["v(xlane.a2p)"] - table["v(xlane.a2n)"]
    ctle_height, ctle_width, _ = measure.eye(time, linear, window, first, DATA_UI, delays)

    # sampling instants of the data slicers against the eye centres
    instants, positions = [], {}
    for name in ("clk_d", "clk_db"):
        edges_at = measure.crossings(time, table[f"v(xlane.{name})"], level, rising=True) + aperture_time
        edges_at = edges_at[(edges_at > centres[0] - DATA_UI / 2) & (edges_at < centres[-1] + DATA_UI / 2)]
        positions[name] = measure.sampling_positions(edges_at, centres, DATA_UI)
        instants.append(edges_at)
    offsets = {name: float(np.mean(value)) for name, value in positions.items()}
    _, worst_mean = measure.worst(offsets)
    _, worst_edge = measure.worst({name: value[np.argmax(np.abs(value))] for name, value in positions.items()})
    instants = np.sort(np.concatenate(instants))
    loop = loop_figures(trace, codes, instants, (instants[0], instants[-1]), codes["model_data"])

    # energy of the three IP supplies
    start_energy = first + centre
    currents = [-table[f"i(vs_{domain})"] for domain in ("vdda", "vddc", "vddd")]
    energy = measure.energy_per_bit(time, currents, [vdd] * 3, start_energy,
                                    start_energy + COMPARE_BITS * DATA_UI, COMPARE_BITS)

    # ripple on the clock supply at the blocks
    ripple, ripple_hz = measure.ripple(time, table["v(vddc)"], start_energy, start_energy + COMPARE_BITS * UI)
    away = clock_supply_ripple(table, start_energy, model_ripple)
    return {
        "errors": errors, "bits": bits, "latency_bits": latency,
        "data_first": 0 if order == ("d0", "d1") else 1,
        "edge_errors": edge_errors, "edge_checked": edge_checked,
        "edge_lag_found": edge_best - latency,
        "eye_height_mv": height * 1e3, "eye_width_ui": width,
        "eye_centre_ps": centre * 1e12,
        "ctle_eye_height_mv": ctle_height * 1e3, "ctle_eye_width_ui": ctle_width,
        "eye_height_d0_trimmed_mv": trimmed["d0"][0] * 1e3, "eye_width_d0_trimmed_ui": trimmed["d0"][1],
        "eye_height_d1_trimmed_mv": trimmed["d1"][0] * 1e3, "eye_width_d1_trimmed_ui": trimmed["d1"][1],
        "threshold_d0_mv": thresholds["d0"] * 1e3, "threshold_d1_mv": thresholds["d1"] * 1e3,
        "sampling_offset_ui": abs(worst_mean), "sampling_mean_worst_ui": worst_mean,
        "sampling_mean_d0_ui": offsets["clk_d"], "sampling_mean_d1_ui": offsets["clk_db"],
        "sampling_edge_worst_ui": worst_edge, **loop,
        "energy_pj_bit": energy * 1e12,
        "vddc_ripple_mv": ripple * 1e3, "vddc_ripple_ghz": ripple_hz * 1e-9,
        **away,
    }


def characterisation(work, mismatch, vdd, channel=CHANNEL, label="the lane bench's corner"):
    """The model's block characterisation, and its parameter file written into the run folder."""
    sys.path.insert(0, str(ROOT / "model"))
    import characterise

    found = characterise.characterise(work, mismatch, vdd, channel=channel)
    slicers = found["slicers"]
    params = work / characterise.PARAMS_NAME
    params.write_text(characterise.params_text(label, found["frontend"], slicers, found["sampling"], found["supply"]))
    found.update({"params": params, "common": found["frontend"]["common"], "i_crossing": characterise.I_CROSSING,
                  "thresholds": {slicer: slicers[slicer]["table"] for slicer in SLICERS},
                  "aperture": float(np.mean([slicers[slicer]["aperture"] for slicer in ("d0", "d1")]))})
    return found


def train_model(work, params):
    """Build the model around the logic on the corner's parameters, and train it."""
    sys.path.insert(0, str(ROOT / "model"))
    import run_model

    try:
        executable = run_model.model_executable(work)
        return run_model.train(executable, work, params)
    except run_model.ModelError as error:
        raise measure.MeasureError(f"model run failed: {error}") from error


def pair_order_mismatch(data_first, d1_first):
    """1 where the lane's pair order (data_first, 1 for D1 first) differs from the model's, else 0."""
    orders = (data_first, d1_first)
    if any(value not in (0, 1) for value in orders):
        raise measure.MeasureError(f"pair orders {orders} are not 0 or 1")
    return int(int(data_first) != int(d1_first))


def error_pct(model, transistors):
    """Model error against the transistors, in percent of the transistors' figure."""
    if not np.isfinite(model) or not np.isfinite(transistors) or transistors <= 0:
        raise measure.MeasureError(f"no model error for {model} against {transistors}")
    return 100 * abs(model - transistors) / transistors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lane", action="store_true", help="run the whole lane after characterisation")
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--channel", type=Path, default=CHANNEL, help="channel netlist")
    parser.add_argument("--max-step", type=float, default=LANE_STEP, help="lane transient's maximum step, s")
    parser.add_argument("--seed", type=int, default=MISMATCH_SEED, help="mismatch draw")
    args = parser.parse_args()
    started = clock.time()
    channel = args.channel.resolve()
    if not channel.is_file():
        raise measure.MeasureError(f"no channel netlist {channel}")

    # run folder, header and cells
    work = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "lane")
    work = spicerun.prepare(work, args.corner, args.wire).resolve()
    header = (work / "header.spice").read_text()
    vdd = float([line for line in header.splitlines() if line.startswith(".param vdd=")][0].split("=")[1])
    corner = f"corner {args.corner}, wire {args.wire or 1:g}" if args.corner else "the sign-off corner"
    log(f"run folder {work}, vdd {vdd} V, channel {channel.name}")

    # mismatch draw
    mismatch = draw_mismatch(args.seed)
    log(f"mismatch seed {args.seed}, {MISMATCH_SIGMA * 1e3:.0f} mV sigma on {len(mismatch)} devices")
    print(f"mismatch_seed = {args.seed}")

    # characterisation
    found = characterisation(work, mismatch, vdd, channel, f"{corner} by bench/lane.py")
    char_cpu = child_cpu()
    print(f"char_seconds = {clock.time() - started:.1f}")
    print(f"char_cpu_s = {char_cpu:.1f}")
    for slicer in SLICERS:
        print(f"raw_offset_{slicer}_mv = {found['thresholds'][slicer][32] * 1e3:.3f}")
        print(f"trim_step_{slicer}_mv = {np.mean(np.diff(found['thresholds'][slicer][28:37])) * 1e3:.3f}")
    print(f"aperture_ps = {found['aperture'] * 1e12:.3f}")
    print(f"slicer_common_mode_v = {found['common']:.4f}")
    print(f"supply_ps_per_mv = {found['supply'] * 1e12:.5f}")

    # codes from the logic trained on the model
    trained = train_model(work, found["params"])
    codes = trained_codes(found, trained)
    log(f"logic on the model: CTLE {codes['ctle']}, data code {codes['data']}, edge code {codes['edge']}, "
        f"trims {codes['trim']}, {child_cpu() - char_cpu:.0f} CPU s")
    print(f"ctle1 = {codes['ctle'][0]}")
    print(f"ctle2 = {codes['ctle'][1]}")
    print(f"code_data = {codes['data']}")
    print(f"code_edge = {codes['edge']}")
    print(f"data_offset = {codes['data_offset']}")
    print(f"pair_swap = {codes['pair_swap']}")
    print(f"model_code_data_mode = {codes['model_data']}")
    print(f"model_d1_first = {trained['d1_first']:.0f}")
    for slicer in SLICERS:
        print(f"trim_{slicer} = {codes['trim'][slicer]}")
    print(f"frontend_delay_ps = {codes['frontend_delay'] * 1e12:.2f}")
    print(f"frontend_offset_mv = {found['frontend']['pairs'][codes['pair']]['output'] * 1e3:.3f}")
    for name in ("ready_words", "lock_words", "eye_slicer_height_mv", "eye_slicer_width_ui",
                 "eye_ctle_height_mv", "eye_ctle_width_ui"):
        print(f"model_{name} = {trained[name]:.6g}")
    print(f"model_cpu_s = {child_cpu() - char_cpu:.1f}")
    if not args.lane:
        return 0

    # whole lane
    sent, table_lane, _, effort, trace = run_lane(work, codes, mismatch, vdd, logic_process(header),
                                                  args.max_step, channel)
    thresholds = {slicer: float(found["thresholds"][slicer][codes["trim"][slicer]]) for slicer in ("d0", "d1")}
    figures = evaluate(sent, table_lane, codes, found["aperture"], vdd, found["ripple"], trace, thresholds)
    figures["pair_order_mismatch"] = pair_order_mismatch(figures["data_first"], trained["d1_first"])
    figures["model_height_error_pct"] = error_pct(trained["eye_slicer_height_mv"], figures["eye_height_mv"])
    figures["model_width_error_pct"] = error_pct(trained["eye_slicer_width_ui"], figures["eye_width_ui"])
    figures["model_ctle_height_error_pct"] = error_pct(trained["eye_ctle_height_mv"], figures["ctle_eye_height_mv"])
    figures["model_ctle_width_error_pct"] = error_pct(trained["eye_ctle_width_ui"], figures["ctle_eye_width_ui"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"lane_iterations = {effort['iterations']}")
    print(f"lane_timepoints = {effort['timepoints']}")
    print(f"lane_equations = {effort['equations']}")
    print(f"lane_step_ps = {effort['step_ps']:.3g}")
    print(f"lane_seconds = {clock.time() - started:.1f}")
    print(f"lane_cpu_s = {child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
