#!/usr/bin/env python3
"""Interpolator bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402
import pi_code  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

PERIOD = 125e-12
CODES = pi_code.CODES
STEP = PERIOD / CODES
I_CROSSING = 10e-12
EDGE_OFFSET = 16
SUPPLY_STEP = 0.03
MISMATCH_SEED = lane.MISMATCH_SEED

# sweep timing
# A code step moves the output edges from about 30 ps after its update, and a step that
# gives an empty pair its first unit only from about 100 ps, because that unit must first
# pull the pair's tail node down. The clock buffer then takes up to three periods at ss
# to recover from the step in the interpolator's output level. Each code is therefore
# held for four periods and read in the last one. Its move from the period before must
# be below HOLD_SETTLED; the recovery shrinks to a sixth each period at ss, so that
# leaves less than 0.1 ps still to come.
START_PERIODS = 8
SWEEP_HOLD = 4 * PERIOD
SIGN_GAP = PERIOD / 4
HOLD_SETTLED = 0.4e-12
GUARD = 6e-12

# supply timing
# Two copies of the data interpolator, at the nominal and at the raised vddc, take the
# same lines, so their edges differ by the supply alone, settled or not, and the sweep
# can step one code a period.
SUPPLY_HOLD = PERIOD + STEP
SUPPLY_PAIRING = PERIOD / 4

# walk timing
# The logic moves one line per word clock (16 periods). The walk moves one line every
# period and a seventh, so updates land at seven points of the output. Each update's
# periods, from the last edge before it to the last before the next, must lie within
# a clock period of the commanded step; a step that has not settled by the next update
# counts in that update's error.
WALK_START_PERIODS = 8
WALK_SPACING = PERIOD + PERIOD / 7
WALK_END_PERIODS = 3
DIVIDE = 4

# ngspice
# Newton iteration stalls now and then on one BSIM-CMG evaluation: in the sweeps at a
# 10 ps step at ff, and in the divider's flops at every step from 6 ps up. A stalled run
# is repeated at the next, finer step.
SWEEP_STEPS = ("10p", "7p", "5p")
WALK_STEPS = ("5p", "4p", "3p")
LINE_EDGE = 3e-12

BLOCKS = ["bias_gen", "pi", "clk_buf", "clkdiv", "retime", "demux4"]
SWEPT = ("clk_d", "clk_db", "clk_e", "clk_eb")
SWEEP_SUPPLIES = ("vpi_d", "vbuf_d", "vdiv_d", "vpi_e", "vbuf_e")


class BenchError(RuntimeError):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# line updates
def step_updates(start, stop):
    """Line states that one code step passes through after its first."""
    return pi_code.walk(start, stop)[1:]


def sweep_plan(hold=SWEEP_HOLD, first_update=START_PERIODS * PERIOD):
    """Update times of both interpolators, and the windows in which every data code is
    read and checked.

    The data code steps up from 0 to 63 and the edge code 16 above it, both at once; a
    boundary step takes its sign line SIGN_GAP after its unit line. Each code is read
    in the last whole period before the next update, or before the end, and checked
    in the period before that.
    """
    updates = {"data": [], "edge": []}
    starts = [first_update + index * hold for index in range(CODES)]
    for code, time in zip(range(CODES - 1), starts):
        data = step_updates(code, code + 1)
        edge = step_updates((code + EDGE_OFFSET) % CODES, (code + 1 + EDGE_OFFSET) % CODES)
        if len(data) != len(edge):
            raise BenchError(f"code {code + 1} takes {len(data)} data and {len(edge)} edge updates")
        for offset, (data_state, edge_state) in enumerate(zip(data, edge)):
            updates["data"].append((time + offset * SIGN_GAP, data_state))
            updates["edge"].append((time + offset * SIGN_GAP, edge_state))
    windows = [(time - GUARD - PERIOD, time - GUARD) for time in starts]
    checks = [(low - PERIOD, high - PERIOD) for low, high in windows]
    return {"updates": updates, "windows": windows, "checks": checks, "stop": starts[-1]}


def supply_plan(hold=SUPPLY_HOLD, first_update=START_PERIODS * PERIOD):
    """Update times of the data code stepping one code a hold, and a window from each
    code's last update, code 0 in the last period before the first and the last code
    held a period more."""
    updates, windows = [], [(first_update - GUARD - PERIOD, first_update - GUARD)]
    for code in range(CODES - 1):
        time = first_update + code * hold
        states = step_updates(code, code + 1)
        updates += [(time + offset * SIGN_GAP, state) for offset, state in enumerate(states)]
        read = time + (len(states) - 1) * SIGN_GAP
        windows.append((read, read + PERIOD))
    windows.append((windows[-1][0] + PERIOD, windows[-1][1] + PERIOD))
    return {"updates": updates, "windows": windows, "stop": windows[-1][1] + GUARD}


def commanded_step(before, after):
    """Phase step that one update asks for: one code up or down, or none for a sign line."""
    moved = (pi_code.code_of(*after) - pi_code.code_of(*before)) % CODES
    if moved == 0:
        return 0.0
    if moved == 1:
        return STEP
    if moved == CODES - 1:
        return -STEP
    raise BenchError(f"an update moves the code by {moved}")


def walk_plan(spacing=WALK_SPACING, first_update=WALK_START_PERIODS * PERIOD):
    """Updates of the walk: up from code 0 through every code and the wrap to 0, then
    back down the same way, one line each, with the step that each commands."""
    states = [pi_code.lines_of(0)]
    for code in range(CODES):
        states += step_updates(code, (code + 1) % CODES)
    for code in range(CODES):
        states += step_updates(-code % CODES, (-code - 1) % CODES)
    updates = []
    for index, (before, after) in enumerate(zip(states, states[1:])):
        pi_code.check_update(before, after)
        updates.append((first_update + index * spacing, after, commanded_step(before, after)))
    end = updates[-1][0] + spacing
    return {"start": states[0], "updates": updates, "end": end, "stop": end + WALK_END_PERIODS * PERIOD}


def line_sources(prefix, start, updates, high):
    """Smooth B-sources for the 18 lines of one interpolator from (time, state) updates.

    The lines stand for register outputs of the logic. A tanh edge adds no
    breakpoint, where a PWL corner would.
    """
    names = pi_code.LINE_NAMES
    levels = dict(zip(names, pi_code.levels(start, 1)))
    terms = {name: [f"{levels[name]}"] for name in names}
    last = {name: -1.0 for name in names}
    for time, state in updates:
        for name, level in zip(names, pi_code.levels(state, 1)):
            if level == levels[name]:
                continue
            if time < last[name] + 4 * LINE_EDGE:
                raise BenchError(f"line {prefix}{name} changes again at {time:.4e} s before its edge ends")
            terms[name].append(f"{'+' if level else '-'}0.5*(1+tanh((time-{time:.5e})/{LINE_EDGE:.3g}))")
            levels[name] = level
            last[name] = time
    lines = []
    for name in names:
        lines.append(f"b{prefix}{name} {prefix}{name} 0 V={high:.6g}*({''.join(terms[name])})")
        lines.append(f"cw_{prefix}{name} {prefix}{name} 0 {{0.15f*wire}}")
    return lines


# circuit
def bench_clocks():
    """Bench quadrature 8 GHz through 50 ohm, 20 ps edges; I rises through mid level at 10 ps."""
    lines = []
    for name, delay in (("ic", 0.0), ("qc", PERIOD / 4), ("icb", PERIOD / 2), ("qcb", 3 * PERIOD / 4)):
        lines += [f"v_{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.5e} 20p 20p 42.5p {PERIOD:.5e})",
                  f"r_{name} {name}_src {name} 50"]
    return lines


def slicer_pin(node):
    """Clock pin of one StrongARM: its tail device and its four precharge devices."""
    return [f"nlt_{node} 0 {node} 0 0 nmos_slvt l=20n nfin=10 $ strongarm Ntail",
            f"nlp_{node} vddd {node} vddd vddd pmos_slvt l=20n nfin=8 $ strongarm Npc1 to Npc4"]


def divider_pin(node):
    """First clock inverters of one retime and two demux4 on a divider driver, merged.

    Each drives the next inverter of its own cell, whose gates load the merged
    output. The cells behind them hold some 200 devices that would not change dclk.
    """
    inner = f"k_{node}"
    return [f"nkp_{node} {inner} {node} vddd vddd pmos_lvt l=20n nfin=5 $ retime N1, demux4 N1 twice",
            f"nkn_{node} {inner} {node} 0 0 nmos_lvt l=20n nfin=11 $ retime N2, demux4 N2 twice",
            f"nkgp_{node} vddd {inner} vddd vddd pmos_lvt l=20n nfin=8 $ retime N3, demux4 N3 twice",
            f"nkgn_{node} 0 {inner} 0 0 nmos_lvt l=20n nfin=8 $ retime N4, demux4 N4 twice",
            f"cw_{inner} {inner} 0 {{3*0.15f*wire}}"]


def real_divider(letter):
    """clkdiv with the load clocks of four demux4 and the logic on its outputs."""
    return [f"xdiv_{letter} dclk_{letter} dclkb_{letter} c4 c4b c2 c2b vdiv_{letter} 0 clkdiv",
            "nlcp lck c4 vddd vddd pmos_lvt l=20n nfin=8 $ N5 of four demux4, two of them at lf=1",
            "nlcn lck c4 0 0 nmos_lvt l=20n nfin=8 $ N6 of four demux4, two of them at lf=1",
            "nlcgp vddd lck vddd vddd pmos_lvt l=20n nfin=12 $ N7 of four demux4",
            "nlcgn 0 lck 0 0 nmos_lvt l=20n nfin=12 $ N8 of four demux4",
            "cw_lck lck 0 {4*0.15f*wire}",
            "cl_c4 c4 0 {5f+0.15f*wire}", "cl_c4b c4b 0 {5f+0.15f*wire}",
            "cw_c2 c2 0 {0.15f*wire}", "cw_c2b c2b 0 {0.15f*wire}"]


def divider_inputs(letter):
    """clkdiv's two clock inverters, with the first toggle flop's pass gates on their outputs."""
    lines = []
    for inner, node in ((f"dkb_{letter}", f"dclk_{letter}"), (f"dk_{letter}", f"dclkb_{letter}")):
        lines += [f"nsp_{inner} {inner} {node} vdiv_{letter} vdiv_{letter} pmos_lvt l=20n nfin=3 $ clkdiv N1, N3",
                  f"nsn_{inner} {inner} {node} 0 0 nmos_lvt l=20n nfin=3 $ clkdiv N2, N4",
                  f"nsgp_{inner} vdiv_{letter} {inner} vdiv_{letter} vdiv_{letter} pmos_lvt l=20n nfin=3 $ toggle N2 N8 N10 N16",
                  f"nsgn_{inner} 0 {inner} 0 0 nmos_lvt l=20n nfin=3 $ toggle N1 N7 N9 N15",
                  f"cw_{inner} {inner} 0 {{0.15f*wire}}"]
    return lines


def channel(letter, lines, mismatch, vddc, divider="inputs"):
    """One interpolator and its clock buffer with the loads of the lane on every output.

    The data channel's divider driver carries clkdiv (the real one, or its clock
    inverters), a retime and two demux4; the edge channel's drives nothing, as in the
    lane, but for 1 fF.
    """
    dvi, dvq = mismatch
    supplies = [f"vpi_{letter}", f"vbuf_{letter}"] + ([f"vdiv_{letter}"] if divider != "none" else [])
    text = [f"* channel {letter}", *[f"{name} {name} 0 {vddc:.6g}" for name in supplies],
            f"xpi_{letter} ic icb qc qcb {' '.join(f'{lines}{name}' for name in pi_code.LINE_NAMES)} "
            f"p_{letter} n_{letter} nb_pi vpi_{letter} 0 pi dvi={dvi:.6g} dvq={dvq:.6g}",
            f"xbuf_{letter} p_{letter} n_{letter} clk_{letter} clk_{letter}b dclk_{letter} dclkb_{letter} "
            f"vbuf_{letter} 0 clk_buf",
            *slicer_pin(f"clk_{letter}"), *slicer_pin(f"clk_{letter}b")]
    if divider == "none":
        # Bare, the divider driver stalls Newton iteration at a 10 ps step; 1 fF does not reach clk.
        text += [f"cl_dclk_{letter} dclk_{letter} 0 1f", f"cl_dclkb_{letter} dclkb_{letter} 0 1f"]
    else:
        text += real_divider(letter) if divider == "real" else divider_inputs(letter)
        text += divider_pin(f"dclk_{letter}") + divider_pin(f"dclkb_{letter}")
    return text + [""]


def deck(title, channels, lines, bias):
    """Channels sharing the bench clocks and nb_pi, as both interpolators do in the lane."""
    return [title, ".include header.spice", ".include cells.spice", "",
            "* supplies and bias",
            "vddd vddd 0 {vdd}", "vdda vdda 0 {vdd}",
            "* bias_gen's current at this corner, from its operating point, into the diode that",
            "* it mirrors from. Its servo stalls the transient, and nb_pi carries no signal.",
            f"ibias vdda nb_pi {bias:.6g}",
            "nbias nb_pi nb_pi 0 0 nmos_lvt l=40n nfin=4 $ bias_gen N9",
            "cw_nb_pi nb_pi 0 {0.15f*wire}", "",
            "* bench quadrature clocks",
            "* The phases are ports of the lane, driven and loaded as the lane bench does.",
            *bench_clocks(), "", *channels, "* lines", *lines, ""]


def analysis(name, stop, vectors, optran=False):
    control = [".control"]
    if optran:
        # Take the operating point from a short transient. The divider's toggle flops
        # sit at mid-rail with dclk there, and the Newton iteration fails.
        control.append("optran 0 0 0 1p 0.3n 0")
    return control + [f"tran 1p {stop:.5e} 0 {{max_step}}", spicerun.EFFORT_CONTROL,
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {' '.join(vectors)}",
                      ".endc", ".end", ""]


def mismatch_of(mismatch, which):
    prefix = "dv_pd" if which == "data" else "dv_pe"
    return mismatch[f"{prefix}i"], mismatch[f"{prefix}q"]


def sweep_deck(mismatch, bias, vdd):
    """Both interpolators stepping through every code.

    clkdiv's clock inverters stand in for it here, because its toggle flops stall
    Newton iteration at the sweep's 10 ps step, and only those inverters load dclk.
    """
    plan = sweep_plan()
    lines = (line_sources("pd", pi_code.lines_of(0), plan["updates"]["data"], vdd)
             + line_sources("pe", pi_code.lines_of(EDGE_OFFSET), plan["updates"]["edge"], vdd))
    channels = (channel("d", "pd", mismatch_of(mismatch, "data"), vdd)
                + channel("e", "pe", mismatch_of(mismatch, "edge"), vdd, divider="none"))
    vectors = [f"v({node})" for node in SWEPT] + [f"i({name})" for name in SWEEP_SUPPLIES]
    text = deck("interpolator sweep", channels, lines, bias)
    return "\n".join(text + analysis("sweep", plan["stop"], vectors)), plan


def supply_deck(mismatch, bias, vdd):
    """The data interpolator twice on the same lines, at the nominal and at the raised vddc."""
    plan = supply_plan()
    lines = line_sources("pd", pi_code.lines_of(0), plan["updates"], vdd)
    lines += line_sources("pr", pi_code.lines_of(0), plan["updates"], vdd + SUPPLY_STEP)
    channels = (channel("d", "pd", mismatch_of(mismatch, "data"), vdd)
                + channel("r", "pr", mismatch_of(mismatch, "data"), vdd + SUPPLY_STEP))
    vectors = ["v(clk_d)", "v(clk_db)", "v(clk_r)", "v(clk_rb)"]
    text = deck(f"interpolator at vddc and {SUPPLY_STEP * 1e3:.0f} mV above", channels, lines, bias)
    return "\n".join(text + analysis("supply", plan["stop"], vectors)), plan


def walk_deck(mismatch, bias, vdd):
    """The data interpolator walking its code with the real clkdiv."""
    plan = walk_plan()
    lines = line_sources("pd", plan["start"], [(time, state) for time, state, _ in plan["updates"]], vdd)
    channels = channel("d", "pd", mismatch_of(mismatch, "data"), vdd, divider="real")
    text = deck("interpolator code walk", channels, lines, bias)
    return "\n".join(text + analysis("walk", plan["stop"], ["v(clk_d)", "v(clk_db)", "v(c4)"], True)), plan


def bias_deck():
    return "\n".join(["bias generator", ".include header.spice", ".include cells.spice",
                      "vdda vdda 0 {vdd}", "xbias nb_fe nb_pi vdda 0 bias_gen",
                      "* a copy of the nb_pi diode at the same gate voltage carries its current",
                      "erep rep_in 0 nb_pi 0 1", "vrep rep_in rep 0",
                      "nrep rep rep 0 0 nmos_lvt l=40n nfin=4 $ as bias_gen N9",
                      ".control", "op", "let bias_pi = i(vrep)", "print bias_pi", ".endc", ".end", ""])


def run_transient(text, work, name, steps):
    """Run a deck whose maximum step is {max_step}, and return its counts and the step used."""
    _, log_text, step = spicerun.run_stepped(text, work, name, steps)
    counts = spicerun.effort(log_text)
    counts["step"] = step
    return counts


# edges
def read_waves(path, names, stop):
    try:
        table = lane.read_table(path, ["time"] + names, stop)
    except (measure.MeasureError, ValueError, OSError) as error:
        raise BenchError(str(error)) from None
    for name in names:
        if not np.all(np.isfinite(table[name.lower()])):
            raise BenchError(f"{path}: {name} holds a non-finite value")
    return table


def crossings(time, value, level, rising):
    """Times at which a wave crosses a level in one direction.

    A clock edge spans only two or three time points at a 10 ps step, and a line
    through the two points around the crossing missed it by up to 0.9 ps in the high
    time, so each crossing is taken from the cubic through the four points around it,
    solved by bisection inside the bracketing step. Where the cubic stays within
    CURVED of the line at the linear crossing, the line is kept, so rounding noise on
    a straight edge cannot move the result.
    """
    linear = measure.crossings(time, value, level, rising)
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    refined = linear.copy()
    for count, (point, guess) in enumerate(zip(index, linear)):
        if point < 1 or point + 2 >= time.size:
            continue
        near = slice(point - 1, point + 3)
        refined[count] = cubic_crossing(time[near], value[near] - level, guess)
    return refined


# largest departure of the cubic from the line, as a fraction of the step's swing
CURVED = 1e-6
BISECTIONS = 60


def cubic_crossing(times, values, guess):
    """Zero of the cubic through four points, inside the step between the middle two.

    The cubic is written in Lagrange form on times in picoseconds from the first
    point. It passes through the middle two samples exactly, which bracket the
    zero, so bisection cannot leave the step.
    """
    nodes = (np.asarray(times, dtype=float) - times[0]) * 1e12
    values = np.asarray(values, dtype=float)

    def cubic(at):
        total = 0.0
        for k in range(4):
            others = np.delete(nodes, k)
            total += values[k] * np.prod((at - others) / (nodes[k] - others))
        return total

    low, high = nodes[1], nodes[2]
    at_low, at_high = values[1], values[2]
    if at_low == 0.0:
        return float(times[1])
    line = (guess - times[0]) * 1e12
    if abs(cubic(line)) <= CURVED * abs(at_high - at_low):
        return float(guess)

    # keep the end whose sign matches the lower end
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        at_middle = cubic(middle)
        if at_middle == 0.0:
            low = high = middle
            break
        if (at_middle < 0.0) == (at_low < 0.0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return float(times[0] + 0.5 * (low + high) * 1e-12)


def edges_of(table, node, level):
    wave = table[f"v({node})"]
    return (crossings(table["time"], wave, level, rising=True),
            crossings(table["time"], wave, level, rising=False))


def one_edge(edges, low, high, what, reach=GUARD):
    """The first edge from a window's start, which must come before its end.

    An edge on the window's start can fall just before it, or a second one can
    fall just inside its end, so the search starts reach early and takes the first.
    Either edge is settled, and a table of phases modulo one period takes both
    alike. Two edges closer than half a period would be a glitch.
    """
    edges = np.asarray(edges)
    inside = edges[(edges >= low) & (edges < high)]
    if inside.size > 2 or (inside.size == 2 and inside[1] - inside[0] < PERIOD / 2):
        raise BenchError(f"{what}: {inside.size} edges within the period from {low:.4e} s")
    found = edges[edges >= low - reach]
    if found.size == 0 or found[0] >= high + reach:
        raise BenchError(f"{what}: no edge between {low:.4e} and {high:.4e} s")
    return float(found[0])


def phase_delay(edge):
    """Delay of an edge after the preceding I rise, folded into one period."""
    return (np.asarray(edge) - I_CROSSING) % PERIOD


def folded(value):
    """A time difference folded into half a period each way."""
    return (np.asarray(value) + PERIOD / 2) % PERIOD - PERIOD / 2


def unwrap(delays):
    """Unfold delays that wrap past one period as the code advances."""
    out = [float(delays[0])]
    for value in delays[1:]:
        out.append(out[-1] + float(folded(value - out[-1])))
    return np.array(out)


def outside(value, low, high):
    """Distance of a value outside the range between low and high, zero within."""
    low, high = min(low, high), max(low, high)
    return max(0.0, low - value, value - high)


# sweep
def sweep_edges(edges, plan, what):
    """One edge of one sense at every held code, which must have settled.

    Each code's edge is read in its window, and its move from the edge a period
    earlier must be below HOLD_SETTLED.
    """
    swept = np.array([one_edge(edges, low, high, what) for low, high in plan["windows"]])
    before = np.array([one_edge(edges, low, high, what) for low, high in plan["checks"]])
    moves = folded(swept - before - PERIOD)
    worst = int(np.argmax(np.abs(moves)))
    if abs(moves[worst]) > HOLD_SETTLED:
        raise BenchError(f"{what} still moves {moves[worst] * 1e12:.3f} ps a period at the end of code {worst}'s hold")
    return swept, float(moves[worst])


def sweep_tables(table, plan, level, nodes):
    """Rising-edge phase and high time of each output at every code, and the largest move
    left in the last period of a hold."""
    result = {}
    for node in nodes:
        rises, falls = edges_of(table, node, level)
        rise, rise_move = sweep_edges(rises, plan, f"{node} rise")
        fall, fall_move = sweep_edges(falls, plan, f"{node} fall")
        result[node] = {"phase": unwrap(phase_delay(rise)), "high": (fall - rise) % PERIOD,
                        "move": max(abs(rise_move), abs(fall_move))}
    return result


def phase_figures(phase):
    """INL against the ideal slope of 360/64 degrees per code with a least-squares offset,
    and the steps between adjacent codes, the wrap from the last code to code 0 included."""
    phase = np.asarray(phase, dtype=float)
    if phase.shape != (CODES,) or not np.all(np.isfinite(phase)):
        raise BenchError(f"a phase table needs {CODES} finite codes")
    degrees = phase / PERIOD * 360.0
    residue = degrees - np.arange(CODES) * 360.0 / CODES
    residue -= residue.mean()
    steps = np.diff(np.append(degrees, degrees[0] + 360.0))
    return {"inl_deg": float(np.max(np.abs(residue))), "inl_code": int(np.argmax(np.abs(residue))),
            "min_step_deg": float(np.min(steps)), "min_step_code": int(np.argmin(steps)),
            "max_step_deg": float(np.max(steps))}


def duty_figures(high):
    """Largest distance of the high time from half a period, and its code."""
    error = np.abs(np.asarray(high, dtype=float) - PERIOD / 2)
    if error.shape != (CODES,) or not np.all(np.isfinite(error)):
        raise BenchError(f"a high-time table needs {CODES} finite codes")
    return {"duty_error_ps": float(np.max(error)) * 1e12, "duty_code": int(np.argmax(error))}


def worst(per_output, key, pick=max):
    """The worst figure over the outputs, and the output that gives it."""
    if not per_output:
        raise BenchError(f"no output to take the worst {key} from")
    node = pick(per_output, key=lambda name: per_output[name][key])
    return per_output[node][key], node


def supply_figures(table, plan, level, pairs, offset=SUPPLY_STEP):
    """Delay per mV of the raised copy against the nominal one at every code of the
    sweep, and the largest, sign kept, with its output and code.

    Each code's edge is the nominal copy's first rising edge from its window, paired
    with the raised copy's nearest edge; the last window reads the last code again.
    """
    best = None
    for nominal, raised in pairs:
        ours, _ = edges_of(table, nominal, level)
        theirs, _ = edges_of(table, raised, level)
        if theirs.size == 0:
            raise BenchError(f"{raised} never rises in the supply sweep")
        for index, (low, high) in enumerate(plan["windows"]):
            edge = one_edge(ours, low, high, f"{nominal} rise")
            nearest = theirs[np.argmin(np.abs(theirs - edge))]
            if abs(nearest - edge) > SUPPLY_PAIRING:
                raise BenchError(f"{raised} has no edge within {SUPPLY_PAIRING * 1e12:.0f} ps of {edge:.4e} s")
            value = (nearest - edge) * 1e12 / (offset * 1e3)
            if best is None or abs(value) > abs(best[0]):
                best = (float(value), nominal, min(index, CODES - 1))
    return best


def average_current(table, supply, window):
    """Mean current drawn from a supply over one window."""
    time = table["time"]
    grid = np.linspace(window[0], window[1], 501)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise BenchError(f"no current of {supply} over the window")
    return -float(np.mean(np.interp(grid, time, table[f"i({supply})"])))


# walk
def code_step_errors(edges, updates, end):
    """Period error of one sense of a clock beyond the commanded step at each update.

    The periods of an update run from the last edge before it to the last edge before
    the next update, or before end, and each must lie within one clock period plus the
    range from zero to the update's commanded step.
    """
    edges = np.sort(np.asarray(edges))
    times = [time for time, _ in updates] + [end]
    errors = []
    for (time, step), later in zip(updates, times[1:]):
        earlier = edges[edges < time]
        inside = edges[(edges >= time) & (edges < later)]
        if earlier.size == 0 or inside.size == 0:
            raise BenchError(f"no clock edge around the update at {time:.4e} s")
        periods = np.diff(np.append(earlier[-1], inside)) - PERIOD
        errors.append(max(outside(period, 0.0, step) for period in periods))
    return np.array(errors)


def walk_errors(rises, falls, plan):
    """Worst period error of rising and falling edges over the walk, and its update."""
    updates = [(time, step) for time, _, step in plan["updates"]]
    errors = np.maximum(code_step_errors(rises, updates, plan["end"]),
                        code_step_errors(falls, updates, plan["end"]))
    worst_update = int(np.argmax(errors))
    return float(errors[worst_update]), worst_update


def shortest_pulse(rises, falls, start, stop):
    """Shortest high or low time that ends between start and stop."""
    edges = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    for earlier, later in zip(edges, edges[1:]):
        if earlier[1] == later[1]:
            raise BenchError(f"two clock edges of one sense in a row at {later[0]:.4e} s")
    widths = [later[0] - earlier[0] for earlier, later in zip(edges, edges[1:]) if start <= later[0] < stop]
    if not widths:
        raise BenchError(f"no clock pulse ends between {start:.4e} and {stop:.4e} s")
    return min(widths)


def divider_slips(divided, clock, start, stop, ratio=DIVIDE):
    """Periods of the divided clock ending between start and stop that hold other than
    ratio rising edges of the clock that it divides.

    Counting clock edges, not placing the divided edges on a fixed grid, keeps the
    count right while the clock's phase walks a whole period.
    """
    divided, clock = np.sort(np.asarray(divided)), np.sort(np.asarray(clock))
    if not np.any(divided < start):
        raise BenchError(f"the divided clock has not risen by {start:.4e} s")
    if divided[-1] < stop - (ratio + 1) * PERIOD:
        raise BenchError(f"the divided clock stops at {divided[-1]:.4e} s, before {stop:.4e} s")
    slips = 0
    for earlier, later in zip(divided, divided[1:]):
        if start <= later < stop:
            count = int(np.sum((clock > earlier) & (clock <= later)))
            slips += int(count != ratio)
    return slips


# run
def header_vdd(work):
    for line in (Path(work) / "header.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("vdd="):
            return float(words[1].split("=", 1)[1])
    raise BenchError("the corner header sets no vdd")


def report(name, counts):
    log(f"{name}: {counts['timepoints']} time points, {counts['iterations']} iterations, "
        f"{counts['equations']} equations at a {counts['step']} maximum step, {child_cpu():.1f} CPU s so far")


def bias_current(work):
    values, _ = spicerun.run(bias_deck(), work, "bias")
    bias = values.get("bias_pi")
    if bias is None or not 1e-6 < bias < 1e-3:
        raise BenchError(f"bias_gen gives no plausible current into nb_pi ({bias})")
    log(f"bias_gen gives {bias * 1e6:.2f} uA into nb_pi")
    return bias


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a locked or crossed corner; without it, the sign-off header")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder; without it, SIGNOFF_DIR")
    args = parser.parse_args()
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("give --dir or run under signoff")
    work = spicerun.prepare(folder, args.corner, args.wire, None, None, BLOCKS)
    vdd = header_vdd(work)
    # The edges are read at the nominal mid level in every run, where the slicers on vddd switch.
    level = vdd / 2
    mismatch = lane.draw_mismatch(MISMATCH_SEED)
    bias = bias_current(work)
    effort, result = {}, {}

    # sweep both interpolators
    text, plan = sweep_deck(mismatch, bias, vdd)
    effort["sweep"] = run_transient(text, work, "sweep", SWEEP_STEPS)
    report("sweep", effort["sweep"])
    vectors = [f"v({node})" for node in SWEPT] + [f"i({name})" for name in SWEEP_SUPPLIES]
    table = read_waves(work / "sweep.dat", vectors, plan["stop"])
    tables = sweep_tables(table, plan, level, SWEPT)
    currents = {name: average_current(table, name, plan["windows"][-1]) for name in SWEEP_SUPPLIES}

    # data interpolator at vddc and above it
    text, supply_plan = supply_deck(mismatch, bias, vdd)
    effort["supply"] = run_transient(text, work, "supply", SWEEP_STEPS)
    report("supply", effort["supply"])
    table = read_waves(work / "supply.dat", ["v(clk_d)", "v(clk_db)", "v(clk_r)", "v(clk_rb)"],
                       supply_plan["stop"])
    supply, supply_node, supply_code = supply_figures(table, supply_plan, level,
                                                      [("clk_d", "clk_r"), ("clk_db", "clk_rb")])

    # walk the data code with the divider
    text, walk = walk_deck(mismatch, bias, vdd)
    effort["walk"] = run_transient(text, work, "walk", WALK_STEPS)
    report("walk", effort["walk"])
    table = read_waves(work / "walk.dat", ["v(clk_d)", "v(clk_db)", "v(c4)"], walk["stop"])
    rises, falls = edges_of(table, "clk_d", level)
    c4_rises, _ = edges_of(table, "c4", level)
    first = walk["updates"][0][0]
    step_error, step_update = walk_errors(rises, falls, walk)

    # figures
    phases = {node: phase_figures(tables[node]["phase"]) for node in SWEPT}
    duties = {node: duty_figures(tables[node]["high"]) for node in SWEPT}
    inl, inl_node = worst(phases, "inl_deg")
    step, step_node = worst(phases, "min_step_deg", min)
    duty, duty_node = worst(duties, "duty_error_ps")
    result["inl_deg"] = inl
    result["min_step_deg"] = step
    result["supply_ps_per_mv"] = supply
    result["code_step_error_ps"] = step_error * 1e12
    result["divider_slips"] = divider_slips(c4_rises, rises, first, walk["end"])
    result["duty_error_ps"] = duty
    log(f"INL {inl:.2f} deg at {inl_node} code {phases[inl_node]['inl_code']}; smallest step "
        f"{step:.2f} deg at {step_node} from code {phases[step_node]['min_step_code']}; duty error "
        f"{duty:.2f} ps at {duty_node} code {duties[duty_node]['duty_code']}; {supply:.4f} ps/mV at "
        f"{supply_node} code {supply_code}; code step error {step_error * 1e12:.2f} ps after walk "
        f"update {step_update}")
    result["inl_code"] = phases[inl_node]["inl_code"]
    result["min_step_code"] = phases[step_node]["min_step_code"]
    result["duty_code"] = duties[duty_node]["duty_code"]
    result["supply_code"] = supply_code
    result["code_step_update"] = step_update
    for node in SWEPT:
        result[f"inl_deg_{node}"] = phases[node]["inl_deg"]
        result[f"min_step_deg_{node}"] = phases[node]["min_step_deg"]
        result[f"duty_error_ps_{node}"] = duties[node]["duty_error_ps"]
        result[f"settle_move_ps_{node}"] = tables[node]["move"] * 1e12
    result["walk_min_pulse_ps"] = shortest_pulse(rises, falls, first, walk["end"]) * 1e12
    result["bias_ua"] = bias * 1e6
    for name, current in currents.items():
        result[f"{name}_ma"] = current * 1e3
    for name, counts in effort.items():
        for key in ("timepoints", "iterations", "equations"):
            result[f"{name}_{key}"] = counts[key]
    result["cpu_seconds"] = child_cpu()
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spicerun.SimError, measure.MeasureError) as error:
        log(f"failed: {error}")
        sys.exit(1)
