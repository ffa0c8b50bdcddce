"""Divider, retime and demultiplexer handoff on the lane's supplies"""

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
LANE_NETLIST = ROOT / "spice" / "lane.sp"
UI = lane.UI
PERIOD = lane.PERIOD
CODE = PERIOD / 64
BLOCKS = ("strongarm", "trim_dac", "clk_buf", "clkdiv", "retime", "demux4")
SLICERS = lane.SLICERS
DEMUXES = {"d0": "xdm_d0", "d1": "xdm_d1", "e0": "xdm_e0", "e1": "xdm_e1"}
RETIMES = {"e0": "xre0", "e1": "xre1"}
TRIM_CENTRE = 32
OFFSETS = (-32, 31)

# slicer input streams
# Each stream is centred on its slicers' clock, taken as the bench phase plus an assumed
# clk_buf delay, so every decision has a known answer. The edge slicers get a stream of their
# own, because the lane's stream would put their samples on its crossings.
BUFFER_DELAY = 25e-12
PHASE_CENTRE = 10e-12
SIDE_LEVEL = 0.075
INPUT_COMMON = "{vdd-0.185}"
SOURCE_RESISTANCE = "{260*rscale}"
DATA_SEED = lane.PRBS_SEED
EDGE_SEED = 0x33

# transients
# The operating point comes from a short transient, because clkdiv's toggles find none with
# dclk at mid-rail. The bumps ring from that start for about a nanosecond, so every figure
# is read after SETTLE.
OPTRAN = "optran 0 0 0 2p 2n 0"
SETTLE = 1.5e-9
MAIN_STOP = 5.0e-9
MAIN_STEP = 2e-12

# edge sweep
# The sweep's edge clock runs one code a period faster than the data clock, so each edge
# decision falls one code later in data offset than the one before, and E0 meets every
# offset from -32 to +31 after SETTLE. E1 meets the half codes between.
SWEEP_FIRST_OFFSET = -32
SWEEP_START_OFFSET = SWEEP_FIRST_OFFSET - round(SETTLE / PERIOD)
SWEEP_DECISIONS = 64
SWEEP_STOP = (SWEEP_DECISIONS - SWEEP_START_OFFSET + SWEEP_FIRST_OFFSET + 3) * PERIOD
SWEEP_STEP = 2e-12
EDGE_PATTERN = (1, 0, 0, 1)

# flop probe
# Data toggles once a period and slides 1.5 ps a period against the clock, from about 30 ps
# after the flops' clock edge to 40 ps before it at tt.
PROBE_LEAD = 14e-12
PROBE_SLIDE = 1.5e-12
PROBE_CYCLES = 48
PROBE_STEP = 2e-12
# Newton iteration has stalled at a 2 ps step at ff, so a stalled transient is taken again
# at the next finer step.
FINER_STEPS = (1e-12, 0.5e-12)
PROBE_FIRST = 4
PROBE_READ = 60e-12


def edge_lag(offset):
    """Delay of the edge clock after the data clock at a data offset, codes of 1/64 period."""
    return (16 - offset) * CODE


def lane_blocks(text, blocks=BLOCKS):
    """Instance lines of the handoff blocks inside the lane subcircuit, and the lane's wire loads on their nets.

    The edge slicers take the nets ep and en in place of the lane's slicer input.
    """
    inside, kept, caps = False, [], []
    for line in cal_leak.logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "lane"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            if nets and nets[-1] in blocks:
                if nets[-1] == "strongarm" and nets[2] in ("clk_e", "clk_eb"):
                    nets[0:2] = ["ep", "en"]
                kept.append((words[0], nets, params))
        elif inside and head.startswith("c"):
            caps.append(words)
    missing = [block for block in blocks if block not in {nets[-1] for _, nets, _ in kept}]
    if missing:
        raise measure.MeasureError(f"the lane netlist has no instance of {', '.join(missing)}")
    for name in list(DEMUXES.values()) + list(RETIMES.values()):
        if name not in {instance for instance, _, _ in kept}:
            raise measure.MeasureError(f"the lane netlist has no instance {name}")
    nets = {net for _, found, _ in kept for net in found[:-1]}
    lines = [" ".join([instance] + found + params) for instance, found, params in kept]
    lines += [" ".join(words) for words in caps if words[1] in nets]
    return lines


def phase_sources(prefix, delay, period=PERIOD):
    """A bench phase and its complement through 50 ohm, 20 ps edges, rising through mid level at 10 ps + delay."""
    lines = []
    for side, extra in (("p", 0.0), ("n", period / 2)):
        phase = lane.clock_phase(delay + extra, period=period)
        lines += [f"b_{prefix}{side} {prefix}{side}_src 0 V={{vdd}}*{phase}",
                  f"r_{prefix}{side} {prefix}{side}_src {prefix}{side} 50"]
    return lines


def stream_points(bits, start, ui, level, edge=15e-12):
    """PWL corners of an NRZ stream of bits of length ui from start, with linear edges on the boundaries."""
    if not ui > edge:
        raise measure.MeasureError("a stream's bit is shorter than its edge")
    previous = level if bits[0] else -level
    points = [(0.0, previous)]
    for index, bit in enumerate(bits):
        value = level if bit else -level
        boundary = start + index * ui
        if value != previous:
            if boundary - edge / 2 <= points[-1][0]:
                raise measure.MeasureError("a stream starts before time zero")
            points += [(boundary - edge / 2, previous), (boundary + edge / 2, value)]
        previous = value
    points.append((start + len(bits) * ui + 1e-9, previous))
    return points


def stream_sources(prefix, bits, delay, ui=UI):
    """A stream at both inputs of a slicer pair, 300 mVppd through the gain stage's load resistance.

    Bit k is centred on the clock edge k halves of a period after that of the given delay.
    """
    start = PHASE_CENTRE + BUFFER_DELAY + delay - ui / 2
    if start < 0:
        start += 2 * ui
        bits = bits[2:]
    points = stream_points(bits, start, ui, SIDE_LEVEL)
    lines = [f"v_{prefix}cm {prefix}cm 0 {INPUT_COMMON}"]
    lines += lane.smooth_source(f"b_{prefix}p", f"{prefix}p_src {prefix}cm", points)
    lines += lane.smooth_source(f"b_{prefix}n", f"{prefix}n_src {prefix}cm", points, scale=-1.0)
    lines += [f"r_{prefix}p {prefix}p_src {prefix}p {SOURCE_RESISTANCE}",
              f"r_{prefix}n {prefix}n_src {prefix}n {SOURCE_RESISTANCE}"]
    return lines


def bit_count(stop, ui=UI):
    return int(np.ceil(stop / ui)) + 4


def edge_bits(count):
    return [EDGE_PATTERN[index % len(EDGE_PATTERN)] for index in range(count)]


def common_lines(title, mismatch, stop):
    """Title, header, supplies with their bumps, the aggressor on vss, and the data clock."""
    body = [title, ".include header.spice", ".include cells.spice", "",
            "* input-pair offsets, the lane bench's draw",
            ".param " + " ".join(f"{name}={value:.6g}" for name, value in mismatch.items()), ""]
    body += lane.supply_network() + [""]
    body += ["* neighbouring lane on the shared ground",
             *lane.smooth_source("b_agg", "0 vss", lane.aggressor_points(0.0, bit_count(stop) + 40), kind="I"), ""]
    body += ["* bench phases into the data clock buffer"] + phase_sources("pd", 0.0) + [""]
    return body


def analysis(vectors, stop, step, table):
    return [".save " + " ".join(vectors), ".options method=gear",
            ".control", OPTRAN, f"tran {step:.3g} {stop:.4e} 0 {step:.3g}", spicerun.EFFORT_CONTROL,
            "set wr_singlescale", "set wr_vecnames", f"wrdata {table} " + " ".join(vectors),
            ".endc", ".end", ""]


def trims():
    lines = ["* trims at the centre code"]
    for slicer in SLICERS:
        lines += lane.ties(f"t{slicer}_", TRIM_CENTRE, "vddd")
    return lines


def main_deck(mismatch, instances, stop=MAIN_STOP, step=MAIN_STEP):
    """Clock buffers, slicers, trims, divider, retimes and demultiplexers as the lane wires them, offset 0."""
    body = common_lines("divider, retime and demultiplexer handoff", mismatch, stop)
    body += ["* bench phases into the edge clock buffer"] + phase_sources("pe", edge_lag(0)) + [""]
    body += ["* slicer input streams"]
    body += stream_sources("s", measure.prbs7(bit_count(stop), seed=DATA_SEED), 0.0)
    body += stream_sources("e", measure.prbs7(bit_count(stop), seed=EDGE_SEED), edge_lag(0)) + [""]
    body += ["* blocks as the lane connects them"] + instances + [""] + trims() + [""]
    body += ["* logic input load on the lines and the word clock"]
    body += [f"cl_{line} {line} vss {{2f+0.15f*wire}}" for line in lane.LINES]
    body += ["cl_c4 c4 vss {5f+0.15f*wire}", "cl_c4b c4b vss {5f+0.15f*wire}", ""]
    return "\n".join(body + analysis(main_vectors(), stop, step, "handoff.dat"))


def clock_loads(node, supply):
    """First clock inverters of clkdiv and two demux4 on one divider driver, merged, with the gates they drive."""
    inner = f"k_{node}"
    return [f"nkp_{node} {inner} {node} {supply} {supply} pmos_lvt l=20n nfin=7 $ clkdiv N1, demux4 N1 twice",
            f"nkn_{node} {inner} {node} vss vss nmos_lvt l=20n nfin=11 $ clkdiv N2, demux4 N2 twice",
            f"nkgp_{node} {supply} {inner} {supply} {supply} pmos_lvt l=20n nfin=9 $ toggle gates, demux4 N3 twice",
            f"nkgn_{node} vss {inner} vss vss nmos_lvt l=20n nfin=9 $ toggle gates, demux4 N4 twice",
            f"cw_{inner} {inner} vss {{3*0.15f*wire}}"]


def slicer_loads(node):
    """Clock pin of one StrongARM: its tail device and its four precharge devices."""
    return [f"nlt_{node} vss {node} vss vss nmos_slvt l=20n nfin=10 $ strongarm Ntail",
            f"nlp_{node} vddd {node} vddd vddd pmos_slvt l=20n nfin=8 $ strongarm Npc1 to Npc4"]


def sweep_deck(mismatch, instances, stop=SWEEP_STOP, step=SWEEP_STEP):
    """Both clock buffers, the edge slicers with their trims and both retimes; the other blocks as their clock loads.

    The edge clock runs one code a period fast, and its stream follows it.
    """
    period = PERIOD - CODE
    lag = edge_lag(SWEEP_START_OFFSET)
    keep = {"xbufd", "xbufe", "xre0", "xre1", "xe0", "xe1", "xte0", "xte1", "cw_e0r", "cw_e1r",
            "cw_trp_e0", "cw_trn_e0", "cw_trp_e1", "cw_trn_e1"}
    chosen = [line for line in instances if line.split()[0] in keep]
    if len(chosen) != len(keep):
        raise measure.MeasureError("the lane netlist lacks a block of the edge sweep")
    body = common_lines("edge slicer into retime, edge clock swept", mismatch, stop)
    body += ["* bench phases into the edge clock buffer, one code a period fast"]
    body += phase_sources("pe", lag, period) + [""]
    body += ["* edge slicer stream on the edge clock"]
    body += stream_sources("e", edge_bits(bit_count(stop)), lag, period / 2) + [""]
    body += ["* edge path as the lane connects it"] + chosen + [""]
    body += lane.ties("te0_", TRIM_CENTRE, "vddd") + lane.ties("te1_", TRIM_CENTRE, "vddd") + [""]
    body += ["* the data slicers, clkdiv and the demux4 clocks as loads"]
    body += slicer_loads("clk_d") + slicer_loads("clk_db")
    body += clock_loads("dclk", "vddd") + clock_loads("dclkb", "vddd")
    body += ["* demux4 input on each retime output",
             "nrp0 k_e0r e0r vddd vddd pmos_lvt l=20n nfin=1 $ demux4 N9",
             "nrn0 k_e0r e0r vss vss nmos_lvt l=20n nfin=1 $ demux4 N10",
             "nrp1 k_e1r e1r vddd vddd pmos_lvt l=20n nfin=1 $ demux4 N9",
             "nrn1 k_e1r e1r vss vss nmos_lvt l=20n nfin=1 $ demux4 N10",
             "cw_k_e0r k_e0r vss {0.15f*wire}", "cw_k_e1r k_e1r vss {0.15f*wire}", ""]
    return "\n".join(body + analysis(sweep_vectors(), stop, step, "sweep.dat"))


def probe_deck(stop=None, step=PROBE_STEP):
    """One shift flop, one load flop and a retime on one clock, with data sliding through the clock edge."""
    stop = stop or (PROBE_CYCLES + PROBE_FIRST + 1) * PERIOD
    flips = []
    for cycle in range(PROBE_CYCLES + PROBE_FIRST + 1):
        flips.append(PHASE_CENTRE + BUFFER_DELAY + cycle * PERIOD + PROBE_LEAD - (cycle - PROBE_FIRST) * PROBE_SLIDE)
    points = [(0.0, 0.0)]
    level = 0.0
    for flip in flips:
        points += [(flip - 5e-12, level), (flip + 5e-12, 1.0 - level)]
        level = 1.0 - level
    body = ["flop probe", ".include header.spice", ".include cells.spice", "",
            "vddd vddd 0 {vdd}", "vss vss 0 0", "",
            "* clock through 50 ohm into a clk_buf divider driver's size",
            *phase_sources("c", 0.0),
            "ncp0 ck0 cp vddd vddd pmos_lvt l=20n nfin=6 $ clk_buf Nsp",
            "ncn0 ck0 cp vss vss nmos_lvt l=20n nfin=6 $ clk_buf Ndp",
            "ncp1 clk ck0 vddd vddd pmos_lvt l=20n nfin=6 $ clk_buf Nsp",
            "ncn1 clk ck0 vss vss nmos_lvt l=20n nfin=6 $ clk_buf Ndp",
            "* the flops' clocks as in demux4 and retime",
            "nsp sckb clk vddd vddd pmos_lvt l=20n nfin=2 $ demux4 N1",
            "nsn sckb clk vss vss nmos_lvt l=20n nfin=4 $ demux4 N2",
            "nsgp sck sckb vddd vddd pmos_lvt l=20n nfin=3 $ demux4 N3",
            "nsgn sck sckb vss vss nmos_lvt l=20n nfin=3 $ demux4 N4",
            "nlp lckb clk vddd vddd pmos_lvt l=20n nfin=3 $ demux4 N5",
            "nln lckb clk vss vss nmos_lvt l=20n nfin=3 $ demux4 N6",
            "nlgp lck lckb vddd vddd pmos_lvt l=20n nfin=3 $ demux4 N7",
            "nlgn lck lckb vss vss nmos_lvt l=20n nfin=3 $ demux4 N8",
            "* data through an inverter as a flop output drives it",
            *lane.smooth_source("b_dt", "dsrc 0", points, scale=1.0),
            "e_dt dscaled 0 dsrc 0 {vdd}", "r_dt dscaled dpre 1k",
            "ndp d dpre vddd vddd pmos_lvt l=20n nfin=2 $ restoring inverter of a flop",
            "ndn d dpre vss vss nmos_lvt l=20n nfin=2 $ restoring inverter of a flop",
            "xshift d sck qs vddd vss demux4_flop", "xload d lck ql vddd vss demux4_flop nf=2",
            "xshift2 d sck qs2 vddd vss demux4_flop", "xshift3 d sck qs3 vddd vss demux4_flop",
            "xre d clk qr vddd vss retime",
            "* the next stages' inputs",
            "cqs qs vss 0.3f", "cql ql vss 0.6f", "cqr qr vss 0.3f",
            "cw_sck sck vss {5*0.15f*wire}", "cw_lck lck vss {2*0.15f*wire}", "cw_d d vss {5*0.15f*wire}",
            "cw_sckb sckb vss {0.15f*wire}", "cw_lckb lckb vss {0.15f*wire}", "cw_ck0 ck0 vss {0.15f*wire}",
            "cw_clk clk vss {0.15f*wire}", "",
            "* trip point of the restoring inverter",
            "vtin tin vss 0", "xtrip tin tout vddd vss demux4_restore", ""]
    vectors = ["v(d)", "v(sck)", "v(lck)", "v(xre.ck)", "v(qs)", "v(ql)", "v(qr)"]
    control = [".options method=gear", ".control", "dc vtin 0 0.75 0.5m",
               "set wr_singlescale", "set wr_vecnames", "wrdata trip.dat v(tout)", "destroy all",
               f"tran {step:.3g} {stop:.4e} 0 {step:.3g}", spicerun.EFFORT_CONTROL,
               "wrdata probe.dat " + " ".join(vectors),
               ".endc", ".end", ""]
    return "\n".join(body + control)


def main_vectors():
    vectors = ["v(dclk)", "v(dclkb)", "v(clk_d)", "v(clk_db)", "v(clk_e)", "v(c4)", "v(c2)"]
    vectors += [f"v({slicer}p)" for slicer in SLICERS] + [f"v({slicer}r)" for slicer in RETIMES]
    vectors += [f"v({line})" for line in lane.LINES]
    for instance in DEMUXES.values():
        vectors += [f"v({instance}.{node})" for node in ("sck", "lck", "dl", "s0", "s1", "s2", "s3")]
        vectors += [f"v({instance}.x{flop}.qb)" for flop in range(8)]
    for instance in RETIMES.values():
        vectors += [f"v({instance}.ck)", f"v({instance}.qb)"]
    return vectors


def sweep_vectors():
    return ["v(dclk)", "v(dclkb)", "v(clk_d)", "v(clk_db)", "v(clk_e)", "v(clk_eb)",
            "v(e0p)", "v(e1p)", "v(e0r)", "v(e1r)", "v(xre0.ck)", "v(xre1.ck)"]


# measurements
def rising(time, wave, level):
    return measure.crossings(time, wave, level, rising=True)


def transitions(time, wave, level):
    """Times at which a wave crosses level either way, in order."""
    both = np.concatenate([measure.crossings(time, wave, level, rising=True),
                           measure.crossings(time, wave, level, rising=False)])
    return np.sort(both)


def divide_check(clock_up, c4_up, c2_up):
    """1 when every c4 period holds four rising clock edges and two of c2, else 0."""
    if len(c4_up) < 3:
        raise measure.MeasureError(f"only {len(c4_up)} rising edges of c4")
    for first, last in zip(c4_up[:-1], c4_up[1:]):
        clocks = np.count_nonzero((clock_up >= first) & (clock_up < last))
        halves = np.count_nonzero((c2_up >= first) & (c2_up < last))
        if clocks != 4 or halves != 2:
            return 0
    return 1


def latest_before(edges, instant):
    """Index of the last edge before instant; the first edge must precede it."""
    index = int(np.searchsorted(edges, instant)) - 1
    if index < 0:
        raise measure.MeasureError(f"no clock edge before {instant * 1e12:.1f} ps")
    return index


def word_errors(time, lines, source, level, shift_up, word_end, strobes):
    """Line errors of one demux4 over its words.

    lines holds q3, q2, q1 and q0. The word loaded at the c4 edge k holds the
    source sampled at the last four shift edges up to word_end[k], q3 the newest.
    Each line is read at the strobe after that edge.
    """
    if len(word_end) != len(strobes):
        raise measure.MeasureError("words and strobes differ in number")
    errors = 0
    for end, strobe in zip(word_end, strobes):
        last = latest_before(shift_up, end)
        if last < 3:
            raise measure.MeasureError("a word starts before the first shift edge")
        want = measure.sample_at(time, source, shift_up[last - 3:last + 1]) > level
        got = np.array([measure.sample_at(time, line, [strobe])[0] > level for line in lines[::-1]])
        errors += int(np.count_nonzero(want != got))
    return errors


def line_delays(time, lines, c4_up, level, window=120e-12):
    """Delays from each c4 rising edge to every line that changes within window after it."""
    delays = []
    for line in lines:
        for change in transitions(time, line, level):
            index = np.searchsorted(c4_up, change) - 1
            if index >= 0 and change - c4_up[index] < window:
                delays.append(change - c4_up[index])
    if not delays:
        raise measure.MeasureError("no line changed after a c4 edge")
    return min(delays), max(delays)


def gaps(clock_up, changes, period=PERIOD):
    """Least time from a data change to the next clock edge (setup) and from a clock edge to the next change (hold).

    Only changes within a period of a clock edge count, and at least one on each side must.
    """
    setups, holds = [], []
    for edge in clock_up:
        before = changes[(changes <= edge) & (changes > edge - period)]
        after = changes[(changes > edge) & (changes < edge + period)]
        if before.size:
            setups.append(edge - before.max())
        if after.size:
            holds.append(after.min() - edge)
    if not setups or not holds:
        raise measure.MeasureError("no data change on one side of the clock edges")
    return min(setups), min(holds)


def dynamic_margin(time, node, clock_up, trip, vdd, settle=0.1):
    """Least distance of a dynamic node from the trip point between clock edges, and its largest droop from a rail.

    A window runs from 5 ps before one rising edge to 5 ps before the next. A node
    that switches in a window counts only once it is within settle of its new rail.
    """
    time, node = measure._check_trace(time, node)
    lowest, highest = vdd, 0.0
    windows = 0
    for start, stop in zip(clock_up[:-1] - 5e-12, clock_up[1:] - 5e-12):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError("a clock window holds fewer than two points")
        values = node[inside]
        high = values[-1] > trip
        if (values[0] > trip) != high:
            settled = values > (1 - settle) * vdd if high else values < settle * vdd
            if not settled.any():
                raise measure.MeasureError("a dynamic node never reaches its rail within a window")
            values = values[np.argmax(settled):]
        if high:
            lowest = min(lowest, values.min())
        else:
            highest = max(highest, values.max())
        windows += 1
    if windows == 0:
        raise measure.MeasureError("no clock window to judge a dynamic node in")
    margin = min(lowest - trip, trip - highest)
    droop = max(vdd - lowest, highest)
    return margin, droop


def trip_point(vin, vout):
    """Input at which a restoring inverter's output equals its input."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    difference = vout - vin
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if index.size != 1:
        raise measure.MeasureError(f"the inverter sweep crosses its input {index.size} times")
    k = index[0]
    return float(vin[k] + difference[k] * (vin[k + 1] - vin[k]) / (difference[k] - difference[k + 1]))


def aperture(leads, captured_new):
    """Setup and hold times of a flop from data changes at leads after its clock edges.

    captured_new[k] is 1 where the flop took the value after the change at
    lead k, 0 where it kept the one before, and -1 where its output was
    undecided. The hold time is the earliest lead from which every later change
    was missed, the setup time the least lead before the edge from which every
    earlier change was taken; both must be seen.
    """
    leads = np.asarray(leads, dtype=float)
    captured = np.asarray(captured_new, dtype=int)
    if leads.size != captured.size or leads.size < 4:
        raise measure.MeasureError("the flop probe needs at least four cycles")
    order = np.argsort(leads)
    leads, captured = leads[order], captured[order]
    kept = captured == 0
    if not kept[-1] or captured[0] != 1:
        raise measure.MeasureError("the flop probe did not reach both sides of the aperture")
    hold_index = len(kept) - np.argmin(kept[::-1]) if not kept.all() else 0
    taken = captured == 1
    setup_index = np.argmin(taken) - 1 if not taken.all() else len(taken) - 1
    return -leads[setup_index], leads[hold_index]


def probe_captures(time, data, clock, output, level, read=PROBE_READ, first=PROBE_FIRST):
    """Lead of each data change against the clock edge nearest it, its direction, and whether the output took it.

    The output follows the data. After edge k it should equal the data read
    just after the change (taken) or just before it (kept). An output within
    20% of the mid level counts as undecided.
    """
    edges = rising(time, clock, level)
    changes = transitions(time, data, level)
    leads, rises, captured = [], [], []
    for edge in edges[first:]:
        near = changes[np.argmin(np.abs(changes - edge))]
        if abs(near - edge) > PERIOD / 2 or edge + read > time[-1]:
            continue
        before = measure.sample_at(time, data, [near - 10e-12])[0] > level
        after = measure.sample_at(time, data, [near + 10e-12])[0] > level
        if before == after:
            raise measure.MeasureError(f"the probe's data change at {near * 1e12:.1f} ps is a glitch")
        value = measure.sample_at(time, output, [edge + read])[0]
        state = -1 if abs(value - level) < 0.2 * level else int((value > level) == after)
        leads.append(near - edge)
        rises.append(after)
        captured.append(state)
    if not leads:
        raise measure.MeasureError("the flop probe saw no data change near a clock edge")
    return np.array(leads), np.array(rises, dtype=bool), np.array(captured)


def apertures(leads, rises, captured):
    """Setup and hold times of a flop for rising and for falling data."""
    return {rise: aperture(leads[rises == rise], captured[rises == rise]) for rise in (True, False)}


def flop_margins(time, clock_up, inputs, level, times, after=0.0, period=PERIOD):
    """Least setup and hold margins of flops on one clock.

    The gaps of each data direction over all the inputs, less that direction's
    setup and hold times; changes before `after` are left out.
    """
    setups, holds = [], []
    for rise in (True, False):
        changes = np.sort(np.concatenate([measure.crossings(time, data, level, rising=rise) for data in inputs]))
        setup, hold = gaps(clock_up, changes[changes > after], period)
        setups.append(setup - times[rise][0])
        holds.append(hold - times[rise][1])
    return min(setups), min(holds)


def edge_filing(time, data_clock, edge_clock, retime_clock, slicer_out, retime_out, level, offset_of, settle=SETTLE):
    """Data pair under which the retime files each edge decision, beside the model's pair.

    For every edge clock edge after settle the record gives the offset,
    the pair of the latest data clock edge before the decision (the model's),
    the pair that the transistors file it under (one before the data clock edge
    that precedes the retime edge which took it), their difference from the pair
    the offset names, and the gaps from the retime edges to the slicer's output
    change. The edge decisions must alternate, so that each retime output
    names the decision it holds.
    """
    data_up = rising(time, data_clock, level)
    edge_up = rising(time, edge_clock, level)
    retime_up = rising(time, retime_clock, level)
    changes = transitions(time, slicer_out, level)
    records = []
    for edge in edge_up[(edge_up > settle) & (edge_up < time[-1] - 2.5 * PERIOD)]:
        offset = offset_of(edge)
        after = changes[(changes > edge) & (changes < edge + PERIOD)]
        if after.size != 1:
            raise measure.MeasureError(f"the edge slicer's output changed {after.size} times after its edge at "
                                       f"{edge * 1e12:.1f} ps")
        change = after[0]
        value = measure.sample_at(time, slicer_out, [change + 10e-12])[0] > level
        first = int(np.searchsorted(retime_up, edge))
        taken = None
        for k in (first, first + 1):
            read = measure.sample_at(time, retime_out, [retime_up[k] + 0.75 * PERIOD])[0]
            if abs(read - level) < 0.2 * level:
                raise measure.MeasureError(f"the retime output is undecided at {retime_up[k] * 1e12:.1f} ps")
            if (read > level) == value:
                taken = k
                break
            if change < retime_up[k]:
                break
        pair_model = latest_before(data_up, edge)
        reference = int(np.argmin(np.abs(data_up - (edge - edge_lag(offset)))))
        record = {"offset": offset, "edge_ps": edge * 1e12, "model": pair_model - reference, "rising": bool(value)}
        if taken is None:
            record.update({"transistor": None, "hold_ps": None, "setup_ps": None})
        else:
            record.update({"transistor": latest_before(data_up, retime_up[taken]) - 1 - reference,
                           "hold_ps": (change - retime_up[taken - 1]) * 1e12,
                           "setup_ps": (retime_up[taken] - change) * 1e12})
        records.append(record)
    if not records:
        raise measure.MeasureError("no edge decision after the settling time")
    return records


def window(records, times, least=10.0):
    """Boundaries of the filing and the retime's margins over swept edge decisions.

    times gives the retime's setup and hold times in ps for rising (True) and
    falling (False) data. Returns the offsets nearest 0 on each side where the
    transistors file a decision under another pair than at offset 0 (None where
    the sweep holds none), the offsets where the model's pair differs from the
    transistors', the least hold and setup margins among decisions filed as at
    offset 0 with their offsets, and the contiguous span around 0 where both
    margins are at least `least` ps.
    """
    ordered = sorted(records, key=lambda record: record["offset"])
    if not any(abs(record["offset"]) < 1 for record in ordered):
        raise measure.MeasureError("the sweep holds no decision near offset 0")
    above = [record["offset"] for record in ordered if record["offset"] > 0 and record["transistor"] != 0]
    below = [record["offset"] for record in ordered if record["offset"] < 0 and record["transistor"] != 0]
    differ = [record["offset"] for record in ordered if record["model"] != record["transistor"]]
    kept = [record for record in ordered if record["transistor"] == 0]

    def hold(record):
        return record["hold_ps"] - times[record["rising"]][1]

    def setup(record):
        return record["setup_ps"] - times[record["rising"]][0]

    def good(record):
        return record["transistor"] == 0 and hold(record) >= least and setup(record) >= least

    least_hold = min(kept, key=hold)
    least_setup = min(kept, key=setup)

    # widen the span from offset 0 while both margins hold
    centre = min(range(len(ordered)), key=lambda index: abs(ordered[index]["offset"]))
    if not good(ordered[centre]):
        span = (None, None)
    else:
        low = high = centre
        while low > 0 and good(ordered[low - 1]):
            low -= 1
        while high < len(ordered) - 1 and good(ordered[high + 1]):
            high += 1
        span = (ordered[low]["offset"], ordered[high]["offset"])
    return {"upper": min(above) if above else None, "lower": max(below) if below else None,
            "differ": differ,
            "hold_margin_ps": hold(least_hold), "hold_offset": least_hold["offset"],
            "setup_margin_ps": setup(least_setup), "setup_offset": least_setup["offset"],
            "span": span}


def sweep_offset(phase_delay, period, start_offset):
    """Offset of an edge decision from its edge clock edge, for the swept phase of the given delay."""
    def offset_of(edge):
        cycle = np.floor((edge - PHASE_CENTRE - phase_delay) / period)
        return start_offset + cycle
    return offset_of


# runs
def run_deck(build, step, work, name, table, names, stop):
    """One transient, built for a maximum step; its table and ngspice's counts."""
    finer = [value for value in FINER_STEPS if value < step]
    while True:
        try:
            _, log_text = spicerun.run(build(step), work, name)
            break
        except spicerun.SimError as error:
            if "timestep too small" not in str(error).lower() or not finer:
                raise
            log(f"{name} stalled at a {step * 1e12:.2g} ps step, rerun at {finer[0] * 1e12:.2g} ps")
            step = finer.pop(0)
    try:
        counts = spicerun.effort(log_text)
    except spicerun.SimError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    columns = lane.read_table(work / table, ["time"] + names, stop)
    counts["step_ps"] = step * 1e12
    log(f"{name}: {counts['timepoints']} time points, {counts['iterations']} iterations, "
        f"{counts['equations']} equations at a {step * 1e12:.2g} ps step")
    return columns, counts


def probe(work, vdd):
    """Setup and hold times of the shift, load and retime flops, and the restoring inverter's trip point."""
    stop = (PROBE_CYCLES + PROBE_FIRST + 1) * PERIOD
    names = ["v(d)", "v(sck)", "v(lck)", "v(xre.ck)", "v(qs)", "v(ql)", "v(qr)"]
    table, counts = run_deck(lambda step: probe_deck(stop, step), PROBE_STEP, work, "probe", "probe.dat",
                             names, stop)
    sweep = np.loadtxt(work / "trip.dat", skiprows=1, ndmin=2)
    if sweep.shape[1] != 2:
        raise measure.MeasureError("the trip sweep table has no two columns")
    times = {"trip_v": trip_point(sweep[:, 0], sweep[:, 1])}
    for flop, clock, output in (("shift", "v(sck)", "v(qs)"), ("load", "v(lck)", "v(ql)"),
                                ("retime", "v(xre.ck)", "v(qr)")):
        leads, rises, captured = probe_captures(table["time"], table["v(d)"], table[clock], table[output], vdd / 2)
        times[flop] = apertures(leads, rises, captured)
    return times, counts


def handoff(work, mismatch, instances, times, vdd):
    """The handoff at offset 0: division, words, pair order, clock-to-output, flop margins and dynamic nodes."""
    level = vdd / 2
    names = main_vectors()
    table, counts = run_deck(lambda step: main_deck(mismatch, instances, step=step), MAIN_STEP, work,
                             "handoff", "handoff.dat", names, MAIN_STOP)
    time = table["time"]
    up = {name: rising(time, table[f"v({name})"], level) for name in ("dclk", "dclkb", "c4", "c2", "clk_d")}
    late = {name: edges[edges > SETTLE] for name, edges in up.items()}
    figures = {"divide_ok": divide_check(late["dclk"], late["c4"], late["c2"])}

    # c4 against the two data clocks
    c4_up = late["c4"][late["c4"] > SETTLE + PERIOD]
    lags = [edge - up["dclk"][latest_before(up["dclk"], edge)] for edge in c4_up]
    after_dclkb = [edge - up["dclkb"][latest_before(up["dclkb"], edge)] for edge in c4_up]
    figures["c4_lag_ps"] = max(lags) * 1e12
    figures["c4_after_dclkb_ps"] = min(after_dclkb) * 1e12

    # words in both pair orders
    # A word on dclk ends at the dclk edge that starts c4. With D1 first, a word on dclkb
    # ends at the dclkb edge before that one, otherwise at the one after it.
    c4_down = measure.crossings(time, table["v(c4)"], level, rising=False)
    words = [(edge, c4_down[c4_down > edge][0]) for edge in c4_up[:-1] if (c4_down > edge).any()]
    starts = np.array([up["dclk"][latest_before(up["dclk"], edge)] for edge, _ in words])
    strobes = [strobe for _, strobe in words]
    ends = {"dclk": starts + UI / 2, "first": starts - UI / 2, "second": starts + UI / 2 + UI}
    sources = {"d0": "v(d0p)", "d1": "v(d1p)", "e0": "v(e0r)", "e1": "v(e1r)"}
    errors = {}
    for slicer in SLICERS:
        lines = [table[f"v({slicer}q{bit})"] for bit in (3, 2, 1, 0)]
        if slicer in ("d0", "e0"):
            errors[slicer] = word_errors(time, lines, table[sources[slicer]], level, up["dclk"], ends["dclk"], strobes)
        else:
            errors[slicer] = word_errors(time, lines, table[sources[slicer]], level, up["dclkb"], ends["first"],
                                         strobes)
            errors[f"{slicer}_second"] = word_errors(time, lines, table[sources[slicer]], level, up["dclkb"],
                                                     ends["second"], strobes)
    figures["demux_errors"] = sum(errors[slicer] for slicer in SLICERS)
    figures["demux_lines_checked"] = 16 * len(words)
    figures["d1_first"] = int(errors["d1"] == 0 and errors["e1"] == 0 and errors["d1_second"] > 0)

    # retime: each output after a clock edge holds the slicer's output at that edge
    retime_errors = 0
    for slicer, instance in RETIMES.items():
        clock = rising(time, table[f"v({instance}.ck)"], level)
        clock = clock[(clock > SETTLE) & (clock < time[-1] - PERIOD)]
        want = measure.sample_at(time, table[f"v({slicer}p)"], clock) > level
        got = measure.sample_at(time, table[f"v({slicer}r)"], clock + 0.75 * PERIOD) > level
        retime_errors += int(np.count_nonzero(want != got))
    figures["retime_errors"] = retime_errors

    # clock-to-output of the lines after c4 at the demux4 pins
    lines = [table[f"v({line})"] for line in lane.LINES]
    low, high = line_delays(time, lines, c4_up, level)
    figures["demux_tco_min_ps"], figures["demux_tco_max_ps"] = low * 1e12, high * 1e12

    # flop margins inside each demux4 and retime
    for slicer, instance in DEMUXES.items():
        sck = rising(time, table[f"v({instance}.sck)"], level)
        lck = rising(time, table[f"v({instance}.lck)"], level)
        sck, lck = sck[sck > SETTLE], lck[lck > SETTLE]
        shifted = [table[f"v({instance}.s{bit})"] for bit in range(4)]
        setup, hold = flop_margins(time, lck, shifted, level, times["load"], SETTLE - PERIOD)
        figures[f"load_setup_margin_ps_{slicer}"] = setup * 1e12
        figures[f"load_hold_margin_ps_{slicer}"] = hold * 1e12
        setup, hold = flop_margins(time, sck, [table[f"v({instance}.dl)"]], level, times["shift"], SETTLE - PERIOD)
        figures[f"first_setup_margin_ps_{slicer}"] = setup * 1e12
        figures[f"first_hold_margin_ps_{slicer}"] = hold * 1e12
    for slicer, instance in RETIMES.items():
        clock = rising(time, table[f"v({instance}.ck)"], level)
        setup, hold = flop_margins(time, clock[clock > SETTLE], [table[f"v({slicer}p)"]], level, times["retime"],
                                   SETTLE - PERIOD)
        figures[f"retime_setup_margin_ps_{slicer}"] = setup * 1e12
        figures[f"retime_hold_margin_ps_{slicer}"] = hold * 1e12
    for kind in ("load_setup", "load_hold", "first_setup", "first_hold"):
        figures[f"{kind}_margin_ps"] = min(figures[f"{kind}_margin_ps_{slicer}"] for slicer in SLICERS)

    # dynamic nodes against the restoring inverter's trip point
    margins, droops = [], []
    nodes = [(f"{instance}.sck" if flop < 4 else f"{instance}.lck", f"{instance}.x{flop}.qb")
             for instance in DEMUXES.values() for flop in range(8)]
    nodes += [(f"{instance}.ck", f"{instance}.qb") for instance in RETIMES.values()]
    for clock_name, node in nodes:
        clock = rising(time, table[f"v({clock_name})"], level)
        margin, droop = dynamic_margin(time, table[f"v({node})"], clock[clock > SETTLE], times["trip_v"], vdd)
        margins.append(margin)
        droops.append(droop)
    figures["dynamic_margin_mv"] = min(margins) * 1e3
    figures["dynamic_droop_mv"] = max(droops) * 1e3
    return figures, counts


def sweep(work, mismatch, instances, times, vdd):
    """Edge decisions over data offsets -32 to +31: their pairs and the retime's margins."""
    names = sweep_vectors()
    table, counts = run_deck(lambda step: sweep_deck(mismatch, instances, step=step), SWEEP_STEP, work,
                             "sweep", "sweep.dat", names, SWEEP_STOP)
    period = PERIOD - CODE
    lag = edge_lag(SWEEP_START_OFFSET)
    results, rows = {}, []
    for slicer, clock, data_clock, half in (("e0", "v(clk_e)", "v(clk_d)", 0.0), ("e1", "v(clk_eb)", "v(clk_db)", 0.5)):
        offset_of = sweep_offset(lag + half * period, period, SWEEP_START_OFFSET + half)
        records = edge_filing(table["time"], table[data_clock], table[clock], table[f"v({RETIMES[slicer]}.ck)"],
                              table[f"v({slicer}p)"], table[f"v({slicer}r)"], vdd / 2, offset_of)
        records = [record for record in records if OFFSETS[0] - 0.5 <= record["offset"] <= OFFSETS[1] + 0.5]
        reached = [record["offset"] for record in records]
        if min(reached) > OFFSETS[0] or max(reached) < OFFSETS[1]:
            raise measure.MeasureError(f"the sweep of {slicer} does not span offsets {OFFSETS[0]} to {OFFSETS[1]}")
        results[slicer] = window(records, {rise: (setup * 1e12, hold * 1e12)
                                           for rise, (setup, hold) in times["retime"].items()})
        rows += [dict(record, slicer=slicer) for record in records]
    return results, rows, counts


def write_rows(path, rows):
    """The sweep's records, one line per edge decision."""
    with open(path, "w") as handle:
        handle.write("slicer offset output edge_ps model_pair transistor_pair hold_ps setup_ps\n")
        for row in rows:
            cells = [row["slicer"], f"{row['offset']:g}", "rise" if row["rising"] else "fall",
                 f"{row['edge_ps']:.2f}", str(row["model"]),
                     "dropped" if row["transistor"] is None else str(row["transistor"])]
            cells += ["" if row[key] is None else f"{row[key]:.2f}" for key in ("hold_ps", "setup_ps")]
            handle.write(" ".join(cells) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder when run outside signoff")
    args = parser.parse_args()

    # run folder, header and cells
    work = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "demux")
    work = spicerun.prepare(work, args.corner, args.wire, blocks=list(BLOCKS)).resolve()
    vdd = header_vdd(work)
    instances = lane_blocks(LANE_NETLIST.read_text())
    mismatch = lane.draw_mismatch()
    log(f"run folder {work}, mismatch seed {lane.MISMATCH_SEED}, trims at code {TRIM_CENTRE}")

    # flop apertures, the handoff at offset 0, then the edge sweep
    log("probing the flops")
    times, probe_counts = probe(work, vdd)
    for flop in ("shift", "load", "retime"):
        values = [value * 1e12 for rise in (True, False) for value in times[flop][rise]]
        log(f"{flop} flop, setup and hold for rising data {values[0]:.1f} and {values[1]:.1f} ps, "
            f"falling {values[2]:.1f} and {values[3]:.1f} ps")
    log("running the handoff")
    figures, main_counts = handoff(work, mismatch, instances, times, vdd)
    log("sweeping the edge clock")
    results, rows, sweep_counts = sweep(work, mismatch, instances, times, vdd)
    write_rows(work / "sweep_records.txt", rows)

    # retime window, both edge slicers together
    if any(found["span"][0] is None for found in results.values()):
        raise measure.MeasureError("the retime has less than 10 ps of margin at offset 0")
    figures["retime_window_low"] = max(results[slicer]["span"][0] for slicer in results)
    figures["retime_window_high"] = min(results[slicer]["span"][1] for slicer in results)
    for slicer, found in results.items():
        log(f"{slicer}: pair changes at offsets {found['lower']} and {found['upper']}, "
            f"model differs at {[float(offset) for offset in found['differ']]}, "
            f"least hold margin {found['hold_margin_ps']:.1f} ps at {found['hold_offset']:g}, "
            f"least setup margin {found['setup_margin_ps']:.1f} ps at {found['setup_offset']:g}")
        if found["upper"] is not None:
            figures[f"retime_pair_change_up_{slicer}"] = found["upper"]
        if found["lower"] is not None:
            figures[f"retime_pair_change_down_{slicer}"] = found["lower"]
        figures[f"retime_model_differs_{slicer}"] = len(found["differ"])
        figures[f"retime_sweep_hold_margin_ps_{slicer}"] = found["hold_margin_ps"]
        figures[f"retime_sweep_hold_offset_{slicer}"] = found["hold_offset"]
        figures[f"retime_sweep_setup_margin_ps_{slicer}"] = found["setup_margin_ps"]
        figures[f"retime_sweep_setup_offset_{slicer}"] = found["setup_offset"]
    for flop in ("shift", "load", "retime"):
        for rise, direction in ((True, "rise"), (False, "fall")):
            figures[f"{flop}_setup_{direction}_ps"] = times[flop][rise][0] * 1e12
            figures[f"{flop}_hold_{direction}_ps"] = times[flop][rise][1] * 1e12
    figures["trip_v"] = times["trip_v"]

    # figures and effort
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, counts in (("probe", probe_counts), ("handoff", main_counts), ("sweep", sweep_counts)):
        for key, value in counts.items():
            print(f"{name}_{key} = {value}")
    print(f"cpu_seconds = {lane.child_cpu():.1f}")
    return 0


def header_vdd(work):
    """The supply of the corner header in the run folder."""
    text = (Path(work) / "header.spice").read_text()
    for line in text.splitlines():
        if line.startswith(".param vdd="):
            try:
                return float(line.split("=", 1)[1].split()[0])
            except (ValueError, IndexError):
                break
    raise measure.MeasureError("the corner header gives no number for vdd")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"demux bench failed: {error}", file=sys.stderr)
        sys.exit(1)
