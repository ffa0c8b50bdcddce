#!/usr/bin/env python3
"""Block characterisation for the real-number model"""

import argparse
import os
import resource
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402
from estimate import CHAIN_DROOP, longest_run, prbs7_bits, prbs7_levels  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

ROOT = spicerun.ROOT
CHANNEL = ROOT / "channel" / "channel_14db.sp"
UI = lane.UI
PERIOD = lane.PERIOD
CODES = 64
PAIRS = 16
SLICERS = lane.SLICERS
I_CROSSING = 10e-12
PARAMS_NAME = "rx_params.txt"

# driver and pulse
DRIVER_SWING = 0.45
DRIVER_EDGE = 15e-12
FREQ_STEP = 100e6
FREQ_POINTS = 400
PULSE_STEP = 1e-12
PULSE_FLOOR = 2e-3
PULSE_BEFORE = 2 * UI

# front end
LOOP_SWEEP = "dec 10 1e4 1e9"
NOISE_LOW = 10e6
NOISE_SWEEP = f"dec 10 {NOISE_LOW:g} 1e11"
REFERENCE_PAIR = 0
LOOP_PAIR = PAIRS - 1
# bring-up calibrates at the CTLE register's reset pair, codes 2 and 2
CAL_PAIR = 10
# Past a muted first stage the leak takes capacitive paths that rise with frequency, and
# its spectrum still stood at 0.8% of its peak at the top of the sweep (tt). What lies
# beyond moves the leak by about that fraction, which a small error term can bear.
LEAK_FALL_OFF = 0.02
# The chain sweeps drive 12 mA into the 100 ohm termination, 0.96 to 1.44 V of pad
# differential over rscale, far beyond the 450 mVppd driver, because the linear CTLE
# chain is still within 1 dB at 800 mVppd at ss. The model holds a chain table's end
# value for larger levels. The transfer sweep drives 3 mA more, so that its reach lies
# past those end values by the chain's remaining slope (0.6 to 11 mV at tt, ss and ff).
# With equal sweeps the held end value fell up to 83 uV beyond the reach (ss, mismatch seed 3).
PAD_SWEEP = 15e-3
PAD_STEP = 50e-6
HOLD_STEP = 2e-3
# The offset loop can settle the stage's input about 50 mV off the middle of the
# chain's range, and the far side then reached 326 mV (ff).
TRANSFER_SPAN = 0.4
TRANSFER_POINTS = 121
LIMIT_WIDTH = 10e-3
LIMIT_SLOPE = 0.1
CHAIN_SWEEP = 12e-3
# The chain sweeps take twice the transfer sweep's step, which moved their tables by
# 0.07 mV at most at tt, ss and ff. The gain stage's transfer limits more sharply and
# moved by 0.2 mV at ff at that step, so its sweep keeps 50 uA.
CHAIN_STEP = 100e-6
CHAIN_PROBE = 2e-3
CHAIN_SPAN = 1.5
CHAIN_POINTS = 241
CHAIN_OFFSET_MATCH = 1e-3
# The codes switch only capacitance, so the static chain is the same at every pair (16
# sweeps agreed to 2 nV at ss and ff). It is swept at both ends of the codes, and the other
# pairs take the reference pair's sweep against their own settled offsets. The two sweeps
# must agree to about ngspice's own tolerance on these nodes.
CHAIN_PAIRS = (REFERENCE_PAIR, LOOP_PAIR)
CHAIN_CODE_MATCH = 0.5e-3

# slicers
TRIM_POINTS = (0, 16, 48, 63, 32)
TRIM_NOMINAL_STEP = 3.5e-3
FIRST_STEP = 0.032
FIRST_CYCLES = 10
# Each later search starts from the previous threshold plus the nominal step per code.
# The step runs from 2.7 mV at ss to 4.5 mV at ff, so a 32-code move can start 32 mV
# from its threshold. Each later search reaches 64 mV either side and still ends on a
# 31 uV step.
NEXT_STEP = 0.032
NEXT_CYCLES = 11
INTEGRATION_EDGES = 8
TIME_STEP = 16e-12
TIME_CYCLES = 10
SETTLE_CYCLES = 2
DATA_STEP = 0.05
DATA_EDGE = 7e-12
CLOCK_RISE = PERIOD / 2
TIME_START = CLOCK_RISE + 8e-12
SLICER_TRAN_STEPS = ("1p", "0.9p", "0.8p")
SLICER_NOISE_SWEEP = "dec 10 1e6 1e12"
X_HOLD_DROP = 0.05
# The update window ends 2 ps before the clock starts to rise; a window corner on the
# clock's own corner gave ngspice two breakpoints 1e-23 s apart.
GATE_FLAT = 29e-12
GATE_AREA = GATE_FLAT + 5e-12

# data eye per pair
EYE_SIGMAS = 1.0
EYE_STEP = 0.25e-12

# interpolators
# Hold code 0 and the last code until the clock buffer's coupling has settled. After
# 3 periods D1's code-0 edge still lay 3.9 ps (tt) to 11.5 ps (ss, wire 2) from its place.
START_PERIODS = 12
END_PERIODS = 8
HOLD_SETTLED = 0.1e-12
# The raised supply sweep reads each code's delay to about 0.2 ps, so a 10 mV raise
# left 0.02 ps/mV of noise in the worst code, a quarter to a half of the figure.
SUPPLY_STEP = 0.03
TRAN_STEPS = ("10p", "9p", "7p")

# supply ripple
# The aggressor's PRBS9 repeats every 511 UI and its square wave every 2 UI, so
# together they repeat every 1022 UI, which is exactly 511 clock periods.
RIPPLE_UI = 1022
RIPPLE_POINTS_PER_UI = 16
INTERPOLATORS = 2


def child_cpu():
    """CPU seconds of this process and of every finished ngspice run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def pair_codes(pair):
    """CTLE codes of a pair index, first stage in the upper two bits."""
    if not 0 <= pair < PAIRS:
        raise measure.MeasureError(f"no CTLE pair {pair}")
    return pair >> 2, pair & 3


def read_columns(path, names):
    """Read a wrdata table with vector names; the first column is the scale."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"missing simulation table {path}")
    with open(path) as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: unreadable table ({error})") from None
    if data.size == 0 or data.shape[1] != len(header):
        raise measure.MeasureError(f"{path}: header and columns differ")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: table holds a non-finite value")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise measure.MeasureError(f"{path}: no column for {missing}")
    return columns


def run_transient(text, work, name, steps):
    """Run a transient deck at its first maximum step, and at the next after a stall."""
    values, log_text, _ = spicerun.run_stepped(text, work, name, steps)
    return values, log_text


def printed(values, name):
    """A value that a deck printed, or an error naming it."""
    key = name.lower()
    if key not in values:
        raise measure.MeasureError(f"the deck printed no value for {name}")
    value = values[key]
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


# pulse response
def source_pulse_spectrum(freq, ui=UI, edge=DRIVER_EDGE, swing=DRIVER_SWING):
    """Spectrum of one driver bit: a UI-wide pulse with linear edges centred on its boundaries."""
    freq = np.asarray(freq, dtype=float)
    return swing * ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * ui)


def pulse_from_spectrum(freq, response, step=PULSE_STEP, fall_off=1e-3):
    """Pulse response on a time grid from a transfer function sampled on 0, df, 2 df, ...

    response is the transfer from the driver's open-circuit voltage; time zero is
    the start of the bit. The grid spans one over df. The spectrum must have
    fallen to fall_off times its peak at the top of the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.size < 16 or response.shape != freq.shape:
        raise measure.MeasureError("transfer function needs matching frequency and response arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise measure.MeasureError("transfer function holds a non-finite value")
    df = freq[1] - freq[0]
    if freq[0] != 0 or df <= 0 or not np.allclose(np.diff(freq), df, rtol=1e-6):
        raise measure.MeasureError("transfer function must start at 0 Hz on an even grid")
    spectrum = response * source_pulse_spectrum(freq)
    peak = np.abs(spectrum).max()
    if peak <= 0 or np.abs(spectrum[-1]) > fall_off * peak:
        raise measure.MeasureError("pulse spectrum has not fallen off at the top of the sweep")
    points = int(round(1 / (df * step)))
    if points // 2 + 1 < freq.size:
        raise measure.MeasureError("time step too coarse for the sweep")
    padded = np.zeros(points // 2 + 1, dtype=complex)
    padded[:freq.size] = spectrum
    pulse = np.fft.irfft(padded, n=points) * points * df
    return np.arange(points) * step, pulse


def pulse_span(pulses, floor=PULSE_FLOOR, before=PULSE_BEFORE, step=PULSE_STEP):
    """First and last sample that matter over a set of pulses on one grid.

    The span runs from `before` ahead of the first sample above floor times the
    pulse's peak to the last such sample, over every pulse.
    """
    first, last = None, None
    for pulse in pulses:
        pulse = np.asarray(pulse, dtype=float)
        peak = np.abs(pulse).max()
        if peak <= 0:
            raise measure.MeasureError("empty pulse")
        above = np.nonzero(np.abs(pulse) > floor * peak)[0]
        start, stop = above[0], above[-1]
        first = start if first is None else min(first, start)
        last = stop if last is None else max(last, stop)
    first = max(0, first - int(round(before / step)))
    return first, last + 1


def lone_pulse_delay(time, pulse, transfer=None):
    """Delay from a lone one's launch centre to the midpoint of its half-level crossings.

    The lone one sits among zeros, so the waveform is the zero level plus twice
    the pulse. transfer, when given, maps that waveform through a limiter. As
    less of the lone one reaches into the limiter's range, its crossings close
    in on its peak. At the lowest CTLE pair the zero level can lie so far below
    that range that nothing of the lone one reaches it (ff), and then the delay
    is taken at the lone one's peak, found by a parabola through the highest
    sample and its neighbours. Returns the delay and "crossings" or "peak".
    """
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.size < 4 or pulse.shape != time.shape:
        raise measure.MeasureError("the lone pulse needs matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse)) and np.all(np.diff(time) > 0)):
        raise measure.MeasureError("the lone pulse is not finite on an increasing time grid")
    level = -pulse.sum() * (time[1] - time[0]) / UI
    wave = level + 2 * pulse
    if wave.max() - np.median(wave) <= 0:
        raise measure.MeasureError("lone pulse has no peak")
    if transfer is not None:
        limited = transfer(wave)
        if limited.max() - np.median(limited) > 0:
            wave = limited
        else:
            return pulse_peak(time, wave) - UI / 2, "peak"
    base, peak = np.median(wave), wave.max()
    half = (base + peak) / 2
    rise = measure.crossings(time, wave, half, rising=True)
    fall = measure.crossings(time, wave, half, rising=False)
    if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
        raise measure.MeasureError("lone pulse is not a single clean pulse")
    return (rise[0] + fall[0]) / 2 - UI / 2, "crossings"


def pulse_peak(time, wave):
    """Instant of a waveform's maximum, from a parabola through its highest sample and both neighbours."""
    highest = np.flatnonzero(wave == wave.max())
    if highest[-1] - highest[0] > 1:
        raise measure.MeasureError("the pulse has no single highest sample")
    index = int(highest[0])
    if index == 0 or index == wave.size - 1:
        raise measure.MeasureError("the pulse peaks at the end of its window")
    before, at, after = wave[index - 1:index + 2]
    curvature = before - 2 * at + after
    if curvature >= 0:
        raise measure.MeasureError("the pulse has a flat peak")
    return time[index] + 0.5 * (before - after) / curvature * (time[index + 1] - time[index])


# loop corner and noise
def first_order_corner(freq, magnitude, low=0.15, high=0.9):
    """Corner of a first-order high pass from its magnitude, normalised at the top of the sweep.

    Every point whose normalised magnitude r lies between low and high gives
    fc = f sqrt(1/r^2 - 1); the median of those is returned.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(magnitude, dtype=float))
    if freq.ndim != 1 or freq.size < 8 or magnitude.shape != freq.shape:
        raise measure.MeasureError("loop sweep needs matching frequency and magnitude arrays")
    if not (np.all(np.isfinite(magnitude)) and np.all(np.diff(freq) > 0)):
        raise measure.MeasureError("loop sweep is not finite and increasing in frequency")
    top = magnitude[-1]
    if top <= 0:
        raise measure.MeasureError("loop sweep has no response at its top")
    ratio = magnitude / top
    chosen = (ratio > low) & (ratio < high)
    if np.count_nonzero(chosen) < 3:
        raise measure.MeasureError("loop sweep does not show a high-pass corner")
    corners = freq[chosen] * np.sqrt(1 / ratio[chosen] ** 2 - 1)
    spread = corners.max() / corners.min()
    if spread > 1.5:
        raise measure.MeasureError(f"loop response is not first order (corner spread {spread:.2f})")
    return float(np.median(corners))


def slowest_time_constant(corners):
    """Time constant of the slowest of several first-order corners."""
    corners = list(corners)
    if not corners or min(corners) <= 0:
        raise measure.MeasureError("no loop corner to take a time constant from")
    return 1 / (2 * np.pi * min(corners))


def integrated_noise(freq, density, window=None, low=NOISE_LOW):
    """RMS of a noise density (V/sqrt(Hz)) above low, optionally through a boxcar of length window."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 4 or density.shape != freq.shape:
        raise measure.MeasureError("noise needs matching frequency and density arrays")
    if not (np.all(np.isfinite(density)) and np.all(np.diff(freq) > 0) and np.all(density >= 0)):
        raise measure.MeasureError("noise density is not finite, positive and increasing in frequency")
    if freq[0] > low or freq[-1] <= low:
        raise measure.MeasureError("noise sweep does not cover its lower limit")
    # integrate on a fine logarithmic grid, because the boxcar's nulls are narrow
    grid = np.geomspace(low, freq[-1], 20001)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    if window is not None:
        if window <= 0:
            raise measure.MeasureError("noise window must be positive")
        power = power * np.sinc(grid * window) ** 2
    return float(np.sqrt(np.trapezoid(power, grid)))


# front end deck
def slicer_loads():
    """Gate loads of four slicer input pairs, each side as one device with their 32 fins.

    The project's CTLE bench places four devices of 8 fins per output. One device of
    32 fins carries the same gate charge at a quarter of the device evaluations.
    """
    return ["* four slicer input devices per output",
            "nlp 0 sp 0 0 nmos_lvt l=20n nfin=32 $ four slicer inputs of 8 fins",
            "nln 0 sn 0 0 nmos_lvt l=20n nfin=32 $ same as nlp"]


def channel_subckt(channel):
    """Name of a channel netlist's top subcircuit, the last one with four ports."""
    path = Path(channel)
    if not path.is_file():
        raise measure.MeasureError(f"no board channel netlist {path}")
    names = []
    for line in path.read_text().splitlines():
        words = line.split()
        ports = [word for word in words[2:] if "=" not in word]
        if len(words) > 1 and words[0].lower() == ".subckt" and len(ports) == 4:
            names.append(words[1])
    if not names:
        raise measure.MeasureError(f"{path}: no four-port channel subcircuit")
    return names[-1]


def channel_deck(channel=CHANNEL, name="channel", points=FREQ_POINTS, terminated=False):
    """The board channel alone, open and shorted at its far end, for its ABCD parameters.

    terminated adds a copy between 50 ohm per side at both ends and writes its
    transmission, twice the far-end voltage, as t21.
    """
    subckt = channel_subckt(channel)
    lines = ["board channel two-port", f".include {channel}", "",
             "* far end open", "vap sap 0 dc 0 ac 0.5", "van san 0 dc 0 ac 0.5 180",
             "vaip sap aip 0", "vain san ain 0",
             f"xcha aip ain aop aon {subckt}", "rap aop 0 1e12", "ran aon 0 1e12", "",
             "* far end shorted", "vbp sbp 0 dc 0 ac 0.5", "vbn sbn 0 dc 0 ac 0.5 180",
             "vbip sbp bip 0", "vbin sbn bin 0",
             f"xchb bip bin bop bon {subckt}", "vshort bop bon 0", "rbn bon 0 1e12", ""]
    written = "a_re a_im b_re b_im c_re c_im d_re d_im"
    if terminated:
        lines += ["* 50 ohm per side at both ends", "vcp scp 0 dc 0 ac 0.5", "vcn scn 0 dc 0 ac 0.5 180",
                  "rcp scp cip 50", "rcn scn cin 50",
                  f"xchc cip cin cop con {subckt}", "rlp cop 0 50", "rln con 0 50", ""]
        written += " t21_re t21_im"
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {points} {FREQ_STEP:g} {FREQ_STEP * points:g}",
              "let a_re = real(1/(v(aop)-v(aon)))", "let a_im = imag(1/(v(aop)-v(aon)))",
              "let c_re = real(i(vaip)/(v(aop)-v(aon)))", "let c_im = imag(i(vaip)/(v(aop)-v(aon)))",
              "let b_re = real(1/i(vshort))", "let b_im = imag(1/i(vshort))",
              "let d_re = real(i(vbip)/i(vshort))", "let d_im = imag(i(vbip)/i(vshort))"]
    if terminated:
        lines += ["let t21_re = real(2*(v(cop)-v(con)))", "let t21_im = imag(2*(v(cop)-v(con)))"]
    lines += [f"wrdata {name}.dat {written}", ".endc", ".end", ""]
    return "\n".join(lines)


def frontend_deck(mismatch, vdd):
    m = mismatch
    body = ["front end characterisation", ".include header.spice", ".include cells.spice", "",
            "* supplies", "vdda vdda 0 {vdd}", "",
            "* 50 ohm per side, AC coupled; the channel is composed with the pad load later",
            "vdrvp drvp_src 0 dc 0 ac 0.5", "vdrvn drvn_src 0 dc 0 ac 0.5 180",
            "rdrvp drvp_src drvp 50", "rdrvn drvn_src drvn 50",
            "cdrvp drvp padp 10n", "cdrvn drvn padn 10n", "",
            "* front end",
            "xterm padp padn inp inn vcm vdda 0 rx_term",
            "xbias nb_fe nb_pi vdda 0 bias_gen",
            f"xctle1 inp inn a1p a1n k1b1 k1b0 cal nb_fe vdda 0 ctle dvp={m['dv_c1p']:.6g} dvn={m['dv_c1n']:.6g}",
            f"xctle2 a1p a1n a2p a2n k2b1 k2b0 0 nb_fe vdda 0 ctle dvp={m['dv_c2p']:.6g} dvn={m['dv_c2n']:.6g}",
            f"xgain a2p a2n sp sn cal nb_fe vdda 0 cml_gain dvp={m['dv_gp']:.6g} dvn={m['dv_gn']:.6g} "
            f"dvip={m['dv_ip']:.6g} dvin={m['dv_in']:.6g}", ""]
    body += slicer_loads()
    # Each code pin is tied through 1 kohm, as the lane ties it for the logic's output
    # cells, and each source sets its tie's level.
    body += ["", "* controls", "vk1b1 k1s1 0 0", "vk1b0 k1s0 0 0", "vk2b1 k2s1 0 0", "vk2b0 k2s0 0 0",
             "rk1b1 k1s1 k1b1 1k", "rk1b0 k1s0 k1b0 1k", "rk2b1 k2s1 k2b1 1k", "rk2b0 k2s0 k2b0 1k",
             "vcal cal 0 0", "",
             "* pad current for the transfer sweep, output current for the loop corner",
             "ipad padp padn dc 0", "iout sp sn dc 0 ac 0", "",
             "* The loop is frozen by holding the integrator output through rhold, whose",
             "* value switches between open (1e12) and a short.",
             "vhold hold 0 dc 0", "rhold hold xgain.vo 1e12", ""]
    # Every operating point goes straight to source stepping. Newton never converges on
    # this deck from nothing, and the gmin stepping after it took 280 to 8,700 iterations
    # per operating point at ss, where source stepping takes 100 to 440 at tt, ss and ff.
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option noopiter gminsteps=0"]
    control += frontend_reference_control(vdd)
    for pair in range(PAIRS):
        control += frontend_pair_control(pair, vdd)
    control += [spicerun.EFFORT_CONTROL, ".endc", ".end", ""]
    return "\n".join(body + control)


def dc_sweep(source, start, stop, step):
    """A dc sweep that starts from Newton and steps on from each point to the next.

    While noopiter is set, ngspice steps up every point of a dc sweep from nothing (each
    of 21 points in a trial at ss), so each sweep turns it off.
    """
    return ["option noopiter=0", f"dc {source} {start} {stop} {step}", "option noopiter"]


def set_pair(pair, vdd):
    first, second = pair_codes(pair)
    return [f"alter vk1b1 dc = {vdd * (first >> 1):g}", f"alter vk1b0 dc = {vdd * (first & 1):g}",
            f"alter vk2b1 dc = {vdd * (second >> 1):g}", f"alter vk2b0 dc = {vdd * (second & 1):g}"]


def operating_point(name):
    return ["op", f"let {name}_vo = v(xgain.vo)", f"let {name}_x = v(a2p)-v(a2n)",
            f"let {name}_y = v(sp)-v(sn)", f"let {name}_cm = (v(sp)+v(sn))/2",
            f"print {name}_vo {name}_x {name}_y {name}_cm", f'set {name}_hold = "$&{name}_vo"']


def loop_sweep(name):
    return ["alter vdrvp ac = 0", "alter vdrvn ac = 0", "alter iout ac = 1u",
            f"ac {LOOP_SWEEP}", "let loop_z = mag(v(sp)-v(sn))", f"wrdata loop_{name}.dat loop_z",
            "alter iout ac = 0", "alter vdrvp ac = 0.5", "alter vdrvn ac = 0.5"]


def response_columns(name):
    """Pad voltage, pad current and the CTLE and slicer differentials of an AC run, written to name.dat."""
    return ["let pad_re = real(v(padp)-v(padn))", "let pad_im = imag(v(padp)-v(padn))",
            "let load_re = real(-i(vdrvp))", "let load_im = imag(-i(vdrvp))",
            "let ctle_re = real(v(a2p)-v(a2n))", "let ctle_im = imag(v(a2p)-v(a2n))",
            "let slicer_re = real(v(sp)-v(sn))", "let slicer_im = imag(v(sp)-v(sn))",
            f"wrdata {name}.dat pad_re pad_im load_re load_im ctle_re ctle_im slicer_re slicer_im"]


def frontend_pair_control(pair, vdd):
    tag = f"p{pair:02d}"
    lines = [f"* CTLE pair {pair}"] + set_pair(pair, vdd) + ["alter vcal dc = 0", "alter rhold = 1e12"]

    # settle the loop
    lines += operating_point(tag)
    if pair == LOOP_PAIR:
        lines += loop_sweep(tag)

    # freeze the loop for the pulse and the noise
    lines += [f"alter vhold dc = ${tag}_hold", "alter rhold = 1e-3",
              f"ac lin {FREQ_POINTS} {FREQ_STEP:g} {FREQ_STEP * FREQ_POINTS:g}"]
    lines += response_columns(f"pulse_{tag}")
    lines += [f"noise v(sp,sn) vdrvp {NOISE_SWEEP}", "setplot previous",
              f"wrdata noise_{tag}.dat onoise_spectrum"]

    # sweep the CTLE chain with the loop held
    # The gain stage's input-side pair draws the loop's correction through the second
    # CTLE's loads, so the chain is swept with the integrator held at its settled value.
    if pair in CHAIN_PAIRS:
        lines += dc_sweep("ipad", f"{-CHAIN_SWEEP:g}", f"{CHAIN_SWEEP:g}", f"{CHAIN_STEP:g}")
        lines += ["let chain_x = v(padp)-v(padn)", "let chain_y = v(a2p)-v(a2n)",
                  f"wrdata chain_{tag}.dat chain_x chain_y"]
    return lines + ["alter rhold = 1e12"]


def frontend_reference_control(vdd):
    # data that reaches the slicers with cal asserted at the calibration pair, loop frozen
    lines = ["* pad to slicer transfer with cal asserted"] + set_pair(CAL_PAIR, vdd)
    lines += [f"alter vcal dc = {vdd:g}", "alter rhold = 1e12"] + operating_point("cal")
    lines += ["alter vhold dc = $cal_hold", "alter rhold = 1e-3",
              f"ac lin {FREQ_POINTS} {FREQ_STEP:g} {FREQ_STEP * FREQ_POINTS:g}"] + response_columns("pulse_cal")
    lines += ["alter vcal dc = 0", "alter rhold = 1e12"]

    lines += ["* gain stage transfer and loop sensitivity at the reference pair"]
    lines += set_pair(REFERENCE_PAIR, vdd)
    for cal in (0, 1):
        name = f"ref_c{cal}"
        lines += [f"alter vcal dc = {vdd * cal:g}", "alter rhold = 1e12"]
        lines += operating_point(name) + loop_sweep(name)

        # output offset against the frozen integrator output
        lines += [f"let hold_low = ${name}_hold - {HOLD_STEP:g}", f"let hold_high = ${name}_hold + {HOLD_STEP:g}",
                  "let hold_step = hold_high - hold_low", 'set hold_step = "$&hold_step"',
                  "alter rhold = 1e-3"] + dc_sweep("vhold", "$&hold_low", "$&hold_high", "$&hold_step")
        lines += ["let offset_y = v(sp)-v(sn)", f"let {name}_dydvo = (offset_y[1]-offset_y[0])/$hold_step",
                  f"print {name}_dydvo"]

    # sweep the transfer with the loop frozen
    lines += ["alter vcal dc = 0", "alter vdrvp ac = 0", "alter vdrvn ac = 0",
              "alter vhold dc = $ref_c0_hold", "alter rhold = 1e-3"]
    lines += dc_sweep("ipad", f"{-PAD_SWEEP:g}", f"{PAD_SWEEP:g}", f"{PAD_STEP:g}")
    lines += ["let transfer_x = v(a2p)-v(a2n)", "let transfer_y = v(sp)-v(sn)",
              "wrdata transfer.dat transfer_x transfer_y",
              "alter vdrvp ac = 0.5", "alter vdrvn ac = 0.5"]
    return lines


def channel_abcd(path):
    """Differential ABCD parameters of the channel over frequency."""
    table = read_columns(path, ["frequency"] + [f"{name}_{part}" for name in "abcd" for part in ("re", "im")])
    abcd = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in "abcd"}
    return table["frequency"], abcd


def compose_channel(abcd, load, source=100.0):
    """Pad voltage over the driver's open-circuit voltage, for a pad load admittance."""
    a, b, c, d = (np.asarray(abcd[name], dtype=complex) for name in "abcd")
    load = np.asarray(load, dtype=complex)
    return 1 / (a + b * load + source * (c + d * load))


def dac_deck(vdd):
    lines = ["trim DAC transfer", ".include header.spice", ".include cells.spice", "",
             "vddd vddd 0 {vdd}"] + [f"vt{bit} t{bit} 0 0" for bit in range(6)]
    lines += ["xt t5 t4 t3 t2 t1 t0 trp trn vddd 0 trim_dac", "", ".control"]
    for code in range(CODES):
        lines += [f"alter vt{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(6)]
        lines += ["op", f"let dac{code:02d}_p = v(trp)", f"let dac{code:02d}_n = v(trn)",
                  f"print dac{code:02d}_p dac{code:02d}_n"]
    return "\n".join(lines + [".endc", ".end", ""])


def dac_table(values):
    """Trim DAC outputs per code; the differential must fall as the code rises."""
    table = np.array([[printed(values, f"dac{code:02d}_{side}") for side in "pn"] for code in range(CODES)])
    if np.any(np.diff(table[:, 0] - table[:, 1]) >= 0):
        raise measure.MeasureError("trim DAC differential is not monotonic in the code")
    return table


def frontend_responses(channel, pulse_path):
    """Transfers from the driver's open-circuit voltage to the CTLE output and the slicer input.

    The front-end run drives the pads through 50 ohm per side; its pad voltage and
    current give the pad load, and the channel's ABCD parameters give the pad voltage
    that the real driver and board make. The zero-frequency point copies the lowest
    swept point, because the board is AC coupled but the offset loop is held.
    """
    freq, abcd = channel
    table = read_columns(pulse_path, ["frequency"] + [f"{name}_{part}" for name in ("pad", "load", "ctle", "slicer")
                                                      for part in ("re", "im")])
    if table["frequency"].shape != freq.shape or not np.allclose(table["frequency"], freq):
        raise measure.MeasureError(f"{pulse_path}: frequencies differ from the channel's")
    pad = table["pad_re"] + 1j * table["pad_im"]
    if np.any(np.abs(pad) == 0):
        raise measure.MeasureError(f"{pulse_path}: no pad voltage")
    load = (table["load_re"] + 1j * table["load_im"]) / pad
    through = compose_channel(abcd, load)
    result = {}
    for name in ("ctle", "slicer"):
        response = through * (table[f"{name}_re"] + 1j * table[f"{name}_im"]) / pad
        zero = np.abs(response[0]) * np.sign(response[0].real)
        result[name] = np.concatenate([[zero], response])
    return np.concatenate([[0.0], freq]), result


# slicers
def search_segments():
    """Segments of the slicer search: (kind, trim code, first period, cycles, first step)."""
    segments, period = [], SETTLE_CYCLES
    for index, code in enumerate(TRIM_POINTS):
        cycles, step = (FIRST_CYCLES, FIRST_STEP) if index == 0 else (NEXT_CYCLES, NEXT_STEP)
        segments.append(("offset", code, period, cycles, step))
        period += cycles + 1
    segments.append(("aperture", TRIM_POINTS[-1], period, TIME_CYCLES, TIME_STEP))
    return segments, period + TIME_CYCLES + 1


def held_levels(changes, stop, edge=1e-12):
    """PWL corners of a piecewise-constant level from (time, value) changes."""
    points = [(0.0, changes[0][1])]
    for when, value in changes[1:]:
        if value == points[-1][1]:
            continue
        if when - edge <= points[-1][0]:
            raise measure.MeasureError("level changes closer than their edge")
        points += [(when - edge, points[-1][1]), (when, value)]
    if stop > points[-1][0]:
        points.append((stop, points[-1][1]))
    return "PWL(" + " ".join(f"{t:.4e} {v:.6g}" for t, v in points) + ")"


def slicer_search_deck(mismatch, dac, common, vdd):
    """Four slicers, each closing its own binary search of threshold and sampling time.

    Each update is integrated onto a capacitor in a window of the precharge phase,
    steered by the decision that the SR latch holds from the previous clock.
    """
    segments, periods = search_segments()
    stop = periods * PERIOD + PERIOD
    steps, time_steps, presets, trims, modes = [(0.0, 0.0)], [(0.0, 0.0)], [], [], []
    for kind, code, first, cycles, step in segments:
        # the first period of each search lets the trim inputs settle, and its decision is dropped
        start = first * PERIOD
        presets.append((start, (code - 32) * TRIM_NOMINAL_STEP if kind == "offset" else 0.0))
        trims.append((start, code))
        modes.append((start, 1.0 if kind == "aperture" else 0.0))
        target = steps if kind == "offset" else time_steps
        other = time_steps if kind == "offset" else steps
        target.append(((first + 1) * PERIOD, 0.0))
        for index in range(cycles):
            when = (first + index + 2) * PERIOD
            target.append((when, step / 2 ** index))
            other.append((when, 0.0))
    end = (segments[-1][2] + segments[-1][3] + 2) * PERIOD
    steps.append((end, 0.0))
    time_steps.append((end, 0.0))
    presets[0], trims[0], modes[0] = (0.0, presets[0][1]), (0.0, trims[0][1]), (0.0, 0.0)

    tm = f"(time-{PERIOD:.4e}*floor(time/{PERIOD:.4e}))"
    lines = ["slicer threshold and sampling time", ".include header.spice", ".include cells.spice", "",
             "vddd vddd 0 {vdd}",
             "* clock, 15 ps edges through 50 ohm, mid-level rise at 62.5 ps in each period",
             f"vclk clk_src 0 PULSE(0 {{vdd}} {CLOCK_RISE - 7.5e-12:.4e} 15p 15p 47.5p {PERIOD:.4e})",
             "* update window in the precharge phase, step sizes, presets and data-step window",
             f"vgate gate 0 PULSE(0 1 14p 5p 5p {GATE_FLAT * 1e12:g}p {PERIOD:.4e})",
             f"vwin win 0 PULSE(0 1 20p 5p 5p 90p {PERIOD:.4e})",
             f"vstep step 0 {held_levels(steps, stop)}",
             f"vtstep tstep 0 {held_levels(time_steps, stop)}",
             f"vpre pre 0 {held_levels(presets, stop)}",
             f"vmode mode 0 {held_levels(modes, stop)}",
             f"vtime tstart 0 {TIME_START / 100e-12:.4f}", ""]
    for slicer in SLICERS:
        m = {key: mismatch[f"dv_{slicer}{key}"] for key in ("p", "n", "tp", "tn")}
        trp = [(when, dac[code][0]) for when, code in trims]
        trn = [(when, dac[code][1]) for when, code in trims]
        lines += [
            f"* slicer {slicer}",
            f"rclk_{slicer} clk_src clk_{slicer} 50",
            f"cacc_{slicer} acc_{slicer} 0 1p", f"racc_{slicer} acc_{slicer} 0 1e12",
            f"bacc_{slicer} 0 acc_{slicer} I=1p/{GATE_AREA * 1e12:g}p*v(step)*v(gate)"
            f"*tanh(20*(v({slicer}n)-v({slicer}p)))",
            f"ctau_{slicer} tau_{slicer} 0 1p", f"rtau_{slicer} tau_{slicer} tstart 1e12",
            f"btau_{slicer} 0 tau_{slicer} I=1p/{GATE_AREA * 1e12:g}p*v(tstep)/100p*v(gate)"
            f"*tanh(20*(v({slicer}p)-v({slicer}n)))",
            f"bin_{slicer} din_{slicer} 0 V=v(pre)+v(acc_{slicer})+v(mode)*{DATA_STEP:g}*"
            f"(v(win)*(1+tanh(({tm}-v(tau_{slicer})*100p)/{DATA_EDGE:.3e}))-1)",
            f"bp_{slicer} inp_src_{slicer} 0 V={common:.5f}+0.5*v(din_{slicer})",
            f"bn_{slicer} inn_src_{slicer} 0 V={common:.5f}-0.5*v(din_{slicer})",
            f"rp_{slicer} inp_src_{slicer} inp_{slicer} {{260*rscale}}",
            f"rn_{slicer} inn_src_{slicer} inn_{slicer} {{260*rscale}}",
            f"vtp_{slicer} trp_src_{slicer} 0 {held_levels(trp, stop)}",
            f"vtn_{slicer} trn_src_{slicer} 0 {held_levels(trn, stop)}",
            f"rtp_{slicer} trp_src_{slicer} trp_{slicer} {{1k*rscale}}",
            f"rtn_{slicer} trn_src_{slicer} trn_{slicer} {{1k*rscale}}",
            f"ctp_{slicer} trp_{slicer} 0 {{20f*cscale}}", f"ctn_{slicer} trn_{slicer} 0 {{20f*cscale}}",
            f"x{slicer} inp_{slicer} inn_{slicer} clk_{slicer} trp_{slicer} trn_{slicer} {slicer}p {slicer}n "
            f"vddd 0 strongarm dvp={m['p']:.6g} dvn={m['n']:.6g} dvtp={m['tp']:.6g} dvtn={m['tn']:.6g}",
            "* input of the next flop's pass gate and its wire",
            f"cl_{slicer} {slicer}p 0 1f", ""]
    vectors = [f"v(acc_{s}) v(tau_{s}) v(clk_{s})" for s in SLICERS] + ["v(xd0.setb) v(xd0.resetb)"]
    lines += [".options method=gear", ".control", f"tran 1p {stop:.4e} 0 {{max_step}}",
              "set wr_singlescale", "set wr_vecnames", "wrdata search.dat " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), stop


def value_at(time, wave, when):
    """Linear interpolation of a waveform at given instants inside it."""
    return measure.sample_at(time, wave, when)


def search_results(table, vdd):
    """Thresholds per trim point, sampling delay and integration time of each slicer.

    Each search ends with its last update, in the precharge window of the period
    after its last decision; the accumulator is read just after that window.
    """
    segments, _ = search_segments()
    time = table["time"]
    reads = [(first + cycles + 1) * PERIOD + 56e-12 for _, _, first, cycles, _ in segments]
    result = {}
    for slicer in SLICERS:
        acc = table[f"v(acc_{slicer})"]
        thresholds = {}
        for (kind, code, first, cycles, step), when in zip(segments, reads):
            if kind != "offset":
                continue
            start, end = value_at(time, acc, [first * PERIOD + 56e-12, when])
            if abs(end - start) > (2 * step - step / 2 ** (cycles - 1)) * 0.99:
                raise measure.MeasureError(f"slicer {slicer} threshold at trim {code} lies at the end of its search")
            thresholds[code] = (code - 32) * TRIM_NOMINAL_STEP + float(end)
        # clock crossings at the pin in the aperture search
        kind, code, first, cycles, step = segments[-1]
        tau = float(value_at(time, table[f"v(tau_{slicer})"], [reads[-1]])[0]) * 100e-12
        edges = measure.crossings(time, table[f"v(clk_{slicer})"], vdd / 2, rising=True)
        edges = edges[(edges > (first + 1) * PERIOD) & (edges < (first + cycles + 1) * PERIOD)]
        if edges.size < cycles - 1:
            raise measure.MeasureError(f"slicer {slicer} clock does not toggle in the aperture search")
        crossing = float(np.mean(edges % PERIOD))
        if not abs(tau - TIME_START) < (2 * TIME_STEP - TIME_STEP / 2 ** (cycles - 1)) * 0.99:
            raise measure.MeasureError(f"slicer {slicer} sampling time lies at the end of its search")
        result[slicer] = {"thresholds": thresholds, "aperture": tau - crossing}
    result["integration_time"] = integration_time(table, vdd, segments)
    return result


def integration_time(table, vdd, segments):
    """Mean time from the clock's mid-level rise until D0's setb and resetb fall through mid-supply.

    Until then the input pair integrates onto the x nodes and then onto setb and
    resetb; the PMOS latch regenerates after it. Taken over the last decisions of
    the last threshold search, where the input lies within 8 mV of the threshold.
    """
    kind, code, first, cycles, _ = segments[-2]
    time = table["time"]
    edges = measure.crossings(time, table["v(clk_d0)"], vdd / 2, rising=True)
    middle = (table["v(xd0.setb)"] + table["v(xd0.resetb)"]) / 2
    falls = measure.crossings(time, middle, vdd / 2, rising=False)
    end = first + cycles + 1
    delays = []
    for edge in edges[(edges > (end - INTEGRATION_EDGES) * PERIOD) & (edges < end * PERIOD)]:
        after = falls[(falls > edge) & (falls < edge + PERIOD / 2)]
        if after.size == 0:
            raise measure.MeasureError("D0's setb and resetb do not fall after a clock edge")
        delays.append(after[0] - edge)
    if len(delays) != INTEGRATION_EDGES:
        raise measure.MeasureError(f"{len(delays)} clock edges, not {INTEGRATION_EDGES}, "
                                   "in the last threshold search")
    return float(np.mean(delays))


def slicer_noise_deck(mismatch, dac, common):
    """D0 frozen at the start of its integration, for the input-referred noise of its input pair.

    The clock is high, the x nodes are held just below the precharge level and
    setb and resetb at it, so the latch cannot regenerate; the differential
    current into the x nodes is read through zero-volt sources and
    current-controlled sources, which add no noise.
    """
    m = {key: mismatch[f"dv_d0{key}"] for key in ("p", "n", "tp", "tn")}
    lines = ["slicer input noise", ".include header.spice", ".include cells.spice", "",
             "vddd vddd 0 {vdd}", "vclk clk 0 {vdd}", f"vcm cm 0 {common:.5f}",
             "vin inp cm dc 0 ac 1",
             f"vtp trp 0 {dac[32][0]:.5f}", f"vtn trn 0 {dac[32][1]:.5f}",
             f"xd0 inp cm clk trp trn outp outn vddd 0 strongarm dvp={m['p']:.6g} dvn={m['n']:.6g} "
             f"dvtp={m['tp']:.6g} dvtn={m['tn']:.6g}",
             "cl outp 0 1f",
             "* hold and read the integrating nodes",
             f"vxh xh 0 {{vdd-{X_HOLD_DROP:g}}}",
             "vsp xh xd0.xp 0", "vsn xh xd0.xn 0",
             "vlp vddd xd0.setb 0", "vln vddd xd0.resetb 0",
             "hsp sensep 0 vsp 1k", "hsn sensen 0 vsn 1k",
             "* the noise run needs the sparse solver",
             ".options sparse",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"noise v(sensep,sensen) vin {SLICER_NOISE_SWEEP}", "setplot previous",
             "wrdata slicer_noise.dat inoise_spectrum onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


# interpolators
def bench_clocks():
    """Bench quadrature 8 GHz through 50 ohm with 20 ps edges; I rises through mid level at 10 ps."""
    lines = ["* bench quadrature clocks"]
    for name, delay in (("ic", 0.0), ("qc", UI / 2), ("icb", UI), ("qcb", 1.5 * UI)):
        lines += [f"v_{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.5e} 20p 20p 42.5p {PERIOD:.5e})",
                  f"r_{name} {name}_src {name} 50"]
    return lines


def code_change(code):
    """Time at which the swept code arrives, one period per code after the start periods.

    Each change follows the output phase by one code step, so the register takes
    every code the same time after an output crossing.
    """
    return START_PERIODS * PERIOD + (code - 1) * (PERIOD + PERIOD / CODES) + PERIOD / 4


def smooth_levels(name, node, changes, vdd):
    """A B-source stepping smoothly through (time, level) changes; PWL corners would add breakpoints."""
    terms, level = [f"{changes[0][1]}"], changes[0][1]
    for when, value in changes[1:]:
        if value != level:
            terms.append(f"{'+' if value else '-'}0.5*(1+tanh((time-{when:.5e})/3p))")
            level = value
    return f"{name} {node} 0 V={vdd:g}*({''.join(terms)})"


def unit_lines(code):
    """Unit lines t15..t0 and sign lines (si, sq) of a code.

    Code 16q + f puts f units on the Q pair in even quadrants and 16 - f in odd
    ones, as a thermometer from t0 up; I is negative in quadrants 1 and 2 and Q
    in quadrants 2 and 3.
    """
    if not 0 <= code < CODES:
        raise measure.MeasureError(f"no interpolator code {code}")
    quadrant, fine = divmod(code, 16)
    count = fine if quadrant % 2 == 0 else 16 - fine
    units = [int(k < count) for k in range(15, -1, -1)]
    return units + [int(quadrant in (1, 2)), int(quadrant >= 2)]


def interpolator_ports(work):
    """Control ports of the interpolator in this run's cells."""
    for line in (work / "cells.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "pi":
            ports = [word for word in words[2:] if "=" not in word]
            if ports[:4] != ["ip", "in", "qp", "qn"] or ports[-5:] != ["outp", "outn", "nb", "vddc", "vss"]:
                raise measure.MeasureError(f"interpolator ports {ports} are not understood")
            return ports[4:-5]
    raise measure.MeasureError("the cells hold no interpolator")


def control_sources(controls, changes, vdd):
    """Sources for the interpolator's control pins over a sweep of (time, code) changes.

    With a 6-bit code the register takes it while load is high. With unit and
    sign lines, a sign changes a quarter period after the unit move, when its
    pair carries no units.
    """
    if controls == ["c5", "c4", "c3", "c2", "c1", "c0", "load"]:
        lines = ["rload load vddc 1k"]
        for bit in range(6):
            lines.append(smooth_levels(f"bc{bit}", f"c{bit}", [(t, (c >> bit) & 1) for t, c in changes], vdd))
        return lines
    names = [f"t{k}" for k in range(15, -1, -1)] + ["si", "sq"]
    if controls != names:
        raise measure.MeasureError(f"interpolator controls {controls} are not understood")
    lines = []
    for index, name in enumerate(names):
        delay = PERIOD / 4 if name in ("si", "sq") else 0.0
        levels = [(t + (delay if t > 0 else 0.0), unit_lines(c)[index]) for t, c in changes]
        lines.append(smooth_levels(f"b{name}", name, levels, vdd))
    return lines


def bias_deck():
    return "\n".join(["bias generator", ".include header.spice", ".include cells.spice",
                      "vdda vdda 0 {vdd}", "xbias nb_fe nb_pi vdda 0 bias_gen",
                      ".control", "op", "let bias_pi = v(nb_pi)", "print bias_pi", ".endc", ".end", ""])


def interpolator_deck(which, mismatch, vdd, bias, controls, supply_offset=0.0):
    """One interpolator and clock buffer with the slicer clock pins and divider inputs they drive.

    The sweep holds code 0, takes one code per period up to 63 and holds 63,
    with vddc raised by supply_offset.
    """
    prefix = "dv_pd" if which == "data" else "dv_pe"
    dvi, dvq = mismatch[f"{prefix}i"], mismatch[f"{prefix}q"]
    changes = [(0.0, 0)] + [(code_change(code), code) for code in range(1, CODES)]
    stop = code_change(CODES) + END_PERIODS * PERIOD
    lines = [f"{which} interpolator sweep", ".include header.spice", ".include cells.spice", "",
             "* supplies and bias",
             f"vddc vddc 0 {{vdd+{supply_offset:g}}}", "vddd vddd 0 {vdd}",
             "* The bias generator's servo stalls the transient at this step size, so its",
             "* operating-point output drives nb_pi, which carries no signal in the lane.",
             f"vbias nb_pi 0 {bias:.6f}"] + bench_clocks() + [
             "* interpolator and buffer",
             f"xpi ic icb qc qcb {' '.join(controls)} outp outn nb_pi vddc 0 pi dvi={dvi:.6g} dvq={dvq:.6g}",
             "xbuf outp outn clk clkb dclk dclkb vddc 0 clk_buf",
             "* clock pins of two slicers on each output: tails and precharge devices",
             "nlck 0 clk 0 0 nmos_slvt l=20n nfin=20", "nlckp vddd clk vddd vddd pmos_slvt l=20n nfin=16",
             "nlcb 0 clkb 0 0 nmos_slvt l=20n nfin=20", "nlcbp vddd clkb vddd vddd pmos_slvt l=20n nfin=16"]
    if which == "data":
        lines += ["* clock inputs of clkdiv, two retimes and four demultiplexers on the divider driver",
                  "nldk 0 dclk 0 0 nmos_lvt l=20n nfin=11", "nldkp vddd dclk vddd vddd pmos_lvt l=20n nfin=11",
                  "nldb 0 dclkb 0 0 nmos_lvt l=20n nfin=11", "nldbp vddd dclkb vddd vddd pmos_lvt l=20n nfin=11"]
    else:
        lines += ["* The edge buffer's divider outputs drive nothing in the lane. Left bare they stall",
                  "* Newton iteration at a 10 ps step, so each carries 1 fF; it does not reach clk.",
                  "cldk dclk 0 1f", "cldb dclkb 0 1f"]
    lines += ["* codes"] + control_sources(controls, changes, vdd)
    name = f"{which}_supply" if supply_offset else which
    lines += [".control", f"tran 1p {stop:.5e} 0 {{max_step}}", spicerun.EFFORT_CONTROL,
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat v(clk) v(clkb) i(vddc)", ".endc", ".end", ""]
    return "\n".join(lines), stop


def unwrap_phase(phase, period=PERIOD):
    """Unfold a phase sequence that wraps past one period."""
    phase = np.asarray(phase, dtype=float)
    steps = (np.diff(phase) + period / 2) % period - period / 2
    return np.concatenate([[phase[0]], phase[0] + np.cumsum(steps)])


def phase_table(edges, first_change, reference=I_CROSSING, period=PERIOD, codes=CODES):
    """Delay of one clock edge after the bench I phase for every code of a sweep.

    edges are that edge's crossing times over the whole sweep. Code 0 is the
    last edge before the first code change. The code that each later edge shows
    is found from the first edge that moves by more than half a step, because
    the register takes a code a fixed number of edges after it arrives. The last
    code is held at the end, and the difference between its held and its swept
    edge corrects every swept code.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    step = period / codes
    before = edges[edges < first_change]
    if before.size < 2 or before[-1] < first_change - period:
        raise measure.MeasureError("no clock edge a period before the first code change")
    drift = before[-1] - before[-2] - period
    if abs(drift) > HOLD_SETTLED:
        raise measure.MeasureError(f"the clock still moves {drift * 1e12:.2f} ps a period before the sweep")
    later = edges[edges > before[-1]]
    phase = unwrap_phase(np.concatenate([before[-1:], later]) - reference, period)
    phase = phase - period * np.floor(phase[0] / period)
    moved = np.nonzero(phase[1:] - phase[0] > step / 2)[0]
    if moved.size == 0:
        raise measure.MeasureError("the clock never moves in the sweep")
    first = moved[0] + 1
    if first + codes - 1 > phase.size:
        raise measure.MeasureError("the sweep ends before every code shows at the clock")
    swept = phase[first:first + codes - 1]
    tail = phase[first + codes - 1:]
    if tail.size < 2:
        raise measure.MeasureError("fewer than two held edges after the last code")
    if abs(tail[-1] - tail[-2]) > HOLD_SETTLED:
        raise measure.MeasureError(f"the clock still moves {(tail[-1] - tail[-2]) * 1e12:.2f} ps "
                                   "a period at the end of the held last code")
    table = np.concatenate([[phase[0]], swept + (tail[-1] - swept[-1])])
    span = table[-1] - table[0]
    if abs(span - (codes - 1) * step) > 0.2 * period:
        raise measure.MeasureError(f"the sweep covers {span / period:.2f} of a period, not {(codes - 1) / codes:.2f}")
    return table


def interpolator_tables(table, vdd):
    """Phase tables of both clock outputs' rising edges: clk (D0, E0) and clkb (D1, E1)."""
    time = table["time"]
    result = {}
    for name in ("clk", "clkb"):
        edges = measure.crossings(time, table[f"v({name})"], vdd / 2, rising=True)
        result[name] = phase_table(edges, code_change(1))
    # place clkb's edge half a period after clk's
    shift = np.round((result["clkb"][0] - result["clk"][0] - PERIOD / 2) / PERIOD)
    result["clkb"] = result["clkb"] - shift * PERIOD
    return result


def held_current(table):
    """Current drawn from vddc over one clock period of the settled code-0 hold, on the ripple grid."""
    end = code_change(1) - PERIOD / 2
    points = 2 * RIPPLE_POINTS_PER_UI
    grid = end - PERIOD + np.arange(points) * PERIOD / points
    if grid[0] < table["time"][0] or end > table["time"][-1]:
        raise measure.MeasureError("the sweep holds no settled period of code 0")
    return -measure.sample_at(table["time"], table["i(vddc)"], grid)


def supply_delay(tables, sweep_tables):
    """Change of every code's clk and clkb delay between the nominal and the raised sweep."""
    return {name: (tables[name] - sweep_tables[name] + PERIOD / 2) % PERIOD - PERIOD / 2 for name in ("clk", "clkb")}


def worst_supply(delays):
    """The largest change over both outputs and every code: (change, output, code), sign kept."""
    if not delays:
        raise measure.MeasureError("no supply delays to pick a worst from")
    name, code = max(((name, int(np.argmax(np.abs(values)))) for name, values in delays.items()),
                     key=lambda pick: abs(delays[pick[0]][pick[1]]))
    return float(delays[name][code]), name, code


# supply ripple
def ripple_frequencies():
    """Lines of the ripple's repeat, from its first to the grid's Nyquist line."""
    lines = RIPPLE_UI * RIPPLE_POINTS_PER_UI // 2
    return np.arange(1, lines + 1) / (RIPPLE_UI * UI)


def ripple_deck():
    """Transfer impedances from on-die currents to vddc less vss, through the lane's bumps and decoupling.

    One copy of the network takes the aggressor's current into vss, the other
    a block's current from vddc to vss.
    """
    freq = ripple_frequencies()
    lines = ["supply network transfer impedances", ".include header.spice", "",
             ".subckt supplies vdda vddc vddd vss", *lane.supply_network(), ".ends supplies", "",
             "xagg agg_vdda agg_vddc agg_vddd agg_vss supplies", "iagg 0 agg_vss dc 0 ac 1",
             "xblk blk_vdda blk_vddc blk_vddd blk_vss supplies", "iblk blk_vddc blk_vss dc 0 ac 1", "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"ac lin {freq.size} {freq[0]:.9e} {freq[-1]:.9e}", spicerun.EFFORT_CONTROL]
    for name in ("agg", "blk"):
        lines += [f"let z{name}_re = real(v({name}_vddc)-v({name}_vss))",
                  f"let z{name}_im = imag(v({name}_vddc)-v({name}_vss))"]
    lines += ["wrdata ripple.dat zagg_re zagg_im zblk_re zblk_im", ".endc", ".end", ""]
    return "\n".join(lines)


def aggressor_current():
    """The lane's aggressor current over its second repeat, on the ripple grid."""
    points = lane.aggressor_points(0.0, 2 * RIPPLE_UI + 2)
    start = RIPPLE_UI * UI
    grid = start + np.arange(RIPPLE_UI * RIPPLE_POINTS_PER_UI) * UI / RIPPLE_POINTS_PER_UI
    return lane.smooth_value(points, grid)


def supply_ripple(freq, impedances, aggressor, block):
    """vddc less vss at the interpolators over one repeat, split at the clock's harmonics.

    The clock blocks' current repeats every clock period, so all of it lies
    on the harmonics. Nothing but the harmonics is taken as synchronous.
    Content locked to the clock at a fraction of 8 GHz, such as the divider's
    2 and 4 GHz, still moves successive edges by different amounts, which the
    loop does not follow, so it would stay in. The divider's current and those
    of the front end and slicers, which return through the shared vss, are
    not part of this sum, and the lane bench's measurement holds them.
    Returns the ripple away from the harmonics (peak to peak, peak and its
    strongest line) and the peak to peak of the harmonics, all in volts.
    """
    count = RIPPLE_UI * RIPPLE_POINTS_PER_UI
    periods = RIPPLE_UI // 2
    expected = ripple_frequencies()
    if freq.size != expected.size or not np.allclose(freq, expected, rtol=1e-6):
        raise measure.MeasureError("the transfer impedances are not on the ripple's lines")
    aggressor = np.asarray(aggressor, dtype=float)
    block = np.asarray(block, dtype=float)
    if aggressor.size != count or block.size != count // periods:
        raise measure.MeasureError("the currents are not on the ripple grid")

    # every interpolator draws the held current, the edge one a quarter period later
    shift = block.size // 4
    drawn = np.tile(sum(np.roll(block, k * shift) for k in range(INTERPOLATORS)), periods)

    # DC shifts nothing, so it is left out
    response = np.zeros(count // 2 + 1, dtype=complex)
    response[1:] = impedances["agg"] * np.fft.rfft(aggressor)[1:] + impedances["blk"] * np.fft.rfft(drawn)[1:]
    ripple = np.fft.irfft(response, count)
    away = measure.off_harmonic(ripple, periods)
    figures = measure.ripple_figures(away, RIPPLE_UI * UI)
    figures["harmonic_pp"] = float(np.ptp(ripple - away))
    return figures


# front-end figures
def transfer_table(path, centre, span=TRANSFER_SPAN, points=TRANSFER_POINTS):
    """Gain stage output on a uniform grid of its input's deviation from the settled point.

    The CTLE chain ends the sweep first, and the offset loop settles the stage's
    input away from the middle of the chain's range, so the two sides reach
    unequal distances. The grid runs to the farther side, rounded up to a whole
    millivolt and at most span, and past the nearer side the table holds the
    sweep's end value, as the model holds any table beyond its ends. Either the
    stage has limited at both measured ends (limited_at_ends) or the measured
    reach must cover every level that the data brings to the stage
    (check_data_reach).
    Returns the grid, the output, the small-signal gain at the settled point and
    the measured reach as its lowest and highest deviation.
    """
    table = read_columns(path, ["transfer_x", "transfer_y"])
    order = np.argsort(table["transfer_x"])
    deviation, output = table["transfer_x"][order] - centre, table["transfer_y"][order]
    if np.any(np.diff(deviation) <= 0):
        raise measure.MeasureError("gain stage input does not move monotonically in the sweep")
    probe = 2e-3
    if deviation[0] > -probe or deviation[-1] < probe:
        raise measure.MeasureError("gain stage sweep does not reach both sides of the settled point")
    gain = float(np.diff(np.interp([-probe, probe], deviation, output))[0] / (2 * probe))
    if gain <= 1:
        raise measure.MeasureError(f"gain stage small-signal gain {gain:.3f} is not above 1")

    # measured reach, and a grid out to the farther side
    low, high = max(float(deviation[0]), -span), min(float(deviation[-1]), span)
    end = min(span, np.ceil(max(-low, high) * 1e3) / 1e3)
    grid = np.linspace(-end, end, points)
    values = np.interp(grid, deviation, output)
    measured = (grid >= low) & (grid <= high)
    if np.any(np.diff(values[measured]) <= 0):
        raise measure.MeasureError("gain stage transfer is not monotonic")

    # hold the outermost grid values inside the reach
    # Once limited, the stage's output droops a little at the very end of the
    # sweep (0.2 mV at ff), and holding the sweep's last sample would make the
    # table fall there.
    values[grid > high] = values[measured][-1]
    values[grid < low] = values[measured][0]

    return grid, values, gain, (low, high)


def limited_at_ends(grid, values, gain, reach):
    """Whether the gain stage's slope at both measured ends is under LIMIT_SLOPE of its gain.

    reach holds the lowest and highest measured deviation. The slopes are taken
    there and not at the grid's ends, because past the nearer side the table is flat.
    """
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    low, high = reach
    if (grid.size < 2 or values.shape != grid.shape or not np.isfinite(gain) or gain <= 0
            or not grid[0] <= low < -LIMIT_WIDTH or not LIMIT_WIDTH < high <= grid[-1]):
        raise measure.MeasureError("no gain stage table to judge its ends")
    ends = np.interp([low, low + LIMIT_WIDTH, high - LIMIT_WIDTH, high], grid, values)
    slopes = np.array([ends[1] - ends[0], ends[3] - ends[2]]) / LIMIT_WIDTH
    return bool(np.all(slopes <= LIMIT_SLOPE * gain))


def check_data_reach(frontend, step=EYE_STEP):
    """Require the chain's and the gain stage's tables to cover the PRBS7 levels of every CTLE pair.

    The levels are each pair's linear sum at every age of a UI, then through the
    chain's compression plus the pair's residual offset, as the model forms them.
    A table need not cover them where its block has limited at both ends.
    """
    low, high = frontend["transfer_reach"]
    first, last = frontend["span"]
    time = frontend["time"][first:last]
    ages = time[0] + np.arange(0.0, UI, step)
    for pair, entry in enumerate(frontend["pairs"]):
        _, linear = prbs7_levels(time, entry["gain"][first:last], ages)
        if np.abs(linear).max() > entry["chain_reach"]:
            raise measure.MeasureError(
                f"CTLE pair {pair} reaches a linear level of {np.abs(linear).max() * 1e3:.0f} mV, beyond the "
                f"{entry['chain_reach'] * 1e3:.0f} mV that its chain sweep measured, where the chain has not limited")
        if frontend["transfer_limited"]:
            continue
        levels = compress(linear, frontend["chain_grid"], entry["chain"]) + entry["residual"]
        if levels.min() < low or levels.max() > high:
            raise measure.MeasureError(
                f"CTLE pair {pair} brings {levels.min() * 1e3:.1f} to {levels.max() * 1e3:.1f} mV to the gain "
                f"stage, beyond the {low * 1e3:.1f} to {high * 1e3:.1f} mV that its transfer sweep measured, "
                f"where the stage has not limited")


def chain_table(path, offset, span=CHAIN_SPAN, points=CHAIN_POINTS):
    """Static compression of the CTLE chain on a uniform grid of its linear output level.

    The sweep gives the CTLE output F over the pad differential p. A linear level x
    maps to F(x / G0) - F(0), where G0 is the slope of F at zero, taken from a quartic
    through the five samples nearest zero. F(0) must match the settled CTLE output
    offset. The table holds the sweep's end values beyond them, which is right only
    where the chain has limited, so the linear level that the sweep reaches is
    returned too, infinite for a chain limited at both ends (check_data_reach).
    Returns the grid, the compressed level, G0 and that reach.
    """
    table = read_columns(path, ["chain_x", "chain_y"])
    order = np.argsort(table["chain_x"])
    pad, output = table["chain_x"][order], table["chain_y"][order]
    if pad.size < 16 or np.any(np.diff(pad) <= 0):
        raise measure.MeasureError(f"{path}: pad differential does not move monotonically in the sweep")
    if pad[0] > -CHAIN_PROBE or pad[-1] < CHAIN_PROBE:
        raise measure.MeasureError(f"{path}: chain sweep does not reach both sides of zero")

    # Past the supply the fully limited output droops by a few microvolts, so only a
    # fall beyond CHAIN_DROOP counts.
    if np.any(np.diff(output) < -CHAIN_DROOP):
        raise measure.MeasureError(f"{path}: CTLE output does not rise with the pad differential")

    # slope and level at zero
    near = np.sort(np.argsort(np.abs(pad))[:5])
    gain = float(np.polyder(np.polyfit(pad[near], output[near], 4))[-1])
    if not gain > 0:
        raise measure.MeasureError(f"{path}: CTLE chain gain {gain:.3g} is not positive")
    centre = float(np.interp(0.0, pad, output))
    if abs(centre - offset) > CHAIN_OFFSET_MATCH:
        raise measure.MeasureError(f"{path}: CTLE output {centre * 1e3:.2f} mV at zero input differs from the "
                                   f"settled {offset * 1e3:.2f} mV")

    # reach of the measured table, unbounded where the chain has limited at both ends
    width = max(LIMIT_WIDTH, 4 * (pad[1] - pad[0]))
    ends = np.interp([pad[0], pad[0] + width, pad[-1] - width, pad[-1]], pad, output)
    slopes = np.array([ends[1] - ends[0], ends[3] - ends[2]]) / width
    reach = gain * min(-pad[0], pad[-1]) if np.any(slopes > LIMIT_SLOPE * gain) else np.inf
    grid = np.linspace(-span, span, points)
    return grid, np.interp(grid / gain, pad, output) - centre, gain, float(reach)


def chain_tables(work, offsets, swept=CHAIN_PAIRS):
    """chain_table of every CTLE pair from the sweeps of the pairs in swept.

    offsets holds each pair's settled CTLE output offset. A pair without its own
    sweep takes the reference pair's, whose centre must still match its offset.
    Every swept pair must match the reference pair's table within CHAIN_CODE_MATCH.
    """
    if len(offsets) != PAIRS:
        raise measure.MeasureError(f"{len(offsets)} settled CTLE offsets for {PAIRS} pairs")
    if REFERENCE_PAIR not in swept:
        raise measure.MeasureError(f"the chain sweeps leave out the reference pair {REFERENCE_PAIR}")
    tables = {pair: chain_table(work / f"chain_p{pair:02d}.dat", offsets[pair]) for pair in swept}
    reference = tables[REFERENCE_PAIR]
    for pair, table in tables.items():
        worst = float(np.max(np.abs(table[1] - reference[1])))
        if worst > CHAIN_CODE_MATCH:
            raise measure.MeasureError(
                f"CTLE pair {pair}'s chain differs from pair {REFERENCE_PAIR}'s by {worst * 1e3:.2f} mV, so "
                f"the codes move the static chain and every pair needs its own sweep")
    shared = work / f"chain_p{REFERENCE_PAIR:02d}.dat"
    return [tables[pair] if pair in tables else chain_table(shared, offsets[pair]) for pair in range(PAIRS)]


def compress(level, grid, table):
    """The CTLE chain's compressed output for a linear level, held at the table's ends."""
    return np.interp(level, grid, table)


def cubic_trim(dac_difference, thresholds):
    """Threshold at every code from a cubic fit over the searched codes, and the fit's worst residual."""
    codes = np.array(sorted(thresholds))
    if codes.size < 5:
        raise measure.MeasureError("a cubic trim fit needs five searched codes")
    values = np.array([thresholds[code] for code in codes])
    fit = np.polyfit(dac_difference[codes], values, 3)
    residual = float(np.max(np.abs(values - np.polyval(fit, dac_difference[codes]))))
    table = np.polyval(fit, dac_difference)
    if np.any(np.diff(table) <= 0):
        raise measure.MeasureError("fitted trim transfer does not rise with the code")
    return table, residual


def frontend_figures(work, values, channel):
    """Pulses, gain stage, offset loop and noise of the front end."""
    figures = {"pairs": []}
    reference = f"p{REFERENCE_PAIR:02d}"
    grid, transfer, gain, reach = transfer_table(work / "transfer.dat", printed(values, "ref_c0_x"))
    figures.update(grid=grid, transfer=transfer, gain=gain, transfer_span=float(grid[-1]), transfer_reach=reach,
                   transfer_limited=limited_at_ends(grid, transfer, gain, reach))
    measured = (grid >= reach[0]) & (grid <= reach[1])

    def input_referred(output):
        if not transfer[measured][0] < output < transfer[measured][-1]:
            raise measure.MeasureError("settled gain stage output lies outside its measured transfer")
        return float(np.interp(output, transfer[measured], grid[measured]))

    # time the offset loop
    corners = {}
    for name in ("ref_c0", "ref_c1", f"p{LOOP_PAIR:02d}"):
        table = read_columns(work / f"loop_{name}.dat", ["frequency", "loop_z"])
        corners[name] = first_order_corner(table["frequency"], table["loop_z"])
    figures["tau"] = slowest_time_constant([corners["ref_c0"], corners[f"p{LOOP_PAIR:02d}"]])
    figures["tau_cal"] = slowest_time_constant([corners["ref_c1"]])
    figures["corners"] = corners
    figures["sense"] = printed(values, "ref_c0_dydvo") / gain
    figures["sense_cal"] = printed(values, "ref_c1_dydvo") / gain
    figures["vo_cal"] = printed(values, "ref_c1_vo")
    figures["residual_cal"] = input_referred(printed(values, "ref_c1_y"))
    figures["output_cal"] = printed(values, "ref_c1_y")
    figures["common"] = printed(values, f"{reference}_cm")

    # settle each pair, integrate its noise and tabulate its chain compression
    offsets = [printed(values, f"p{pair:02d}_x") for pair in range(PAIRS)]
    chains = chain_tables(work, offsets)
    for pair in range(PAIRS):
        tag = f"p{pair:02d}"
        noise = read_columns(work / f"noise_{tag}.dat", ["frequency", "onoise_spectrum"])
        offset = offsets[pair]
        chain_grid, chain, chain_gain, chain_reach = chains[pair]
        figures["pairs"].append({
            "vo": printed(values, f"{tag}_vo"), "ctle_offset": offset,
            "output": printed(values, f"{tag}_y"), "residual": input_referred(printed(values, f"{tag}_y")),
            "noise": integrated_noise(noise["frequency"], noise["onoise_spectrum"]) / gain,
            "chain": chain, "chain_gain": chain_gain, "chain_reach": chain_reach})
        figures["chain_grid"] = chain_grid
    add_pulses(work, figures, channel)
    return figures


def add_pulses(work, frontend, channel):
    """Pulses, delays and span of every CTLE pair through one board channel.

    The front end's pad load and transfers come from the AC tables that its
    run left in work, so only the channel's own run changes them.
    """
    grid, transfer, gain = frontend["grid"], frontend["transfer"], frontend["gain"]
    if len(frontend["pairs"]) != PAIRS:
        raise measure.MeasureError(f"the front end holds {len(frontend['pairs'])} CTLE pairs, not {PAIRS}")
    time = None
    for pair, entry in enumerate(frontend["pairs"]):
        freq, responses = frontend_responses(channel, work / f"pulse_p{pair:02d}.dat")
        time, ctle = pulse_from_spectrum(freq, responses["ctle"])
        _, slicer = pulse_from_spectrum(freq, responses["slicer"])

        # time the lone one through the chain's compression and the gain stage
        def limited(wave, residual=entry["residual"], chain=entry["chain"]):
            return np.interp(compress(wave, frontend["chain_grid"], chain) + residual, grid, transfer)

        delay, found_at = lone_pulse_delay(time, slicer / gain, limited)
        if found_at != "crossings":
            log(f"CTLE pair {pair}: no lone one reaches the gain stage's transfer, delay taken at its peak")
        entry.update(ctle=ctle, gain=slicer / gain, delay=delay, delay_at_peak=found_at == "peak")
    frontend["time"] = time
    frontend["span"] = pulse_span([entry[key] for entry in frontend["pairs"] for key in ("ctle", "gain")])
    check_data_reach(frontend)

    # The leak is kept over the pairs' span only, since it takes their path up to the
    # short. A leak that the front end has stopped is mostly numerical rest, and its
    # own span could run beyond the model's tables.
    _, frontend["cal_leak"] = cal_leak_pulse(channel, work / "pulse_cal.dat", gain)
    return frontend


def cal_leak_pulse(channel, path, gain):
    """Pulse of the data left at the gain stage's input with cal asserted, through the board channel.

    The slicer input's pulse is referred through the stage's small-signal gain,
    as each pair's is, so that the model takes it through the same transfer.
    """
    if not np.isfinite(gain) or gain <= 0:
        raise measure.MeasureError(f"no gain stage gain to refer the cal leak through ({gain})")
    freq, responses = frontend_responses(channel, path)
    time, slicer = pulse_from_spectrum(freq, responses["slicer"], fall_off=LEAK_FALL_OFF)
    return time, slicer / gain


def cal_leak_swing(time, pulse, gain, step=EYE_STEP):
    """Peak-to-peak at the slicers of PRBS7 through the leak's pulse, small signal, over every age of a UI."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.size < 4 or pulse.shape != time.shape:
        raise measure.MeasureError("the cal leak needs matching time and pulse arrays")
    if not (np.all(np.isfinite(pulse)) and np.all(np.diff(time) > 0)) or not np.isfinite(gain):
        raise measure.MeasureError("the cal leak is not finite on an increasing time grid")
    _, levels = prbs7_levels(time, pulse, np.arange(0.0, UI, step))
    return float(abs(gain) * np.ptp(levels))


# data eye
def slicer_sigma(slicer_noise, gain, frontend_noise):
    """Noise at a slicer: its own and the front end's through the gain stage's small-signal gain."""
    sigma = float(np.hypot(slicer_noise, gain * frontend_noise))
    if not np.isfinite(sigma):
        raise measure.MeasureError("slicer noise is not finite")
    return sigma


def slicer_eye(time, pulse, grid, transfer, residual, threshold, noise, sigmas=EYE_SIGMAS, step=EYE_STEP,
               ui=UI, chain=None):
    """Longest run of ages of the decided bit at which a slicer decides every bit of a PRBS7 period.

    The run is returned as its first and last age. The slicer input is the gain stage's
    transfer of the pair's residual plus the linear sum of the pulse, taken positive for
    a one and negative for a zero, over one period of 127 bits repeated. chain, when
    given as a grid and a table, compresses the sum as the CTLE chain does. A decision counts when it clears the threshold by sigmas times
    the noise. The ages are scanned over one UI either side of the pulse's peak; None
    means that no age passes.
    """
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.size < 4 or pulse.shape != time.shape:
        raise measure.MeasureError("the eye needs matching pulse time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse)) and np.all(np.diff(time) > 0)):
        raise measure.MeasureError("the eye's pulse is not finite on an increasing time grid")
    if np.abs(pulse).max() <= 0:
        raise measure.MeasureError("the eye's pulse is empty")
    try:
        residual, threshold, noise = float(residual), float(threshold), float(noise)
    except (TypeError, ValueError):
        raise measure.MeasureError("the eye's residual, threshold and noise must be numbers") from None
    if not (np.isfinite(residual) and np.isfinite(threshold) and np.isfinite(noise) and noise >= 0):
        raise measure.MeasureError("the eye's residual, threshold and noise must be finite")
    bits = 2.0 * prbs7_bits(127) - 1.0
    peak = time[np.argmax(pulse)]
    ages = peak + np.arange(-ui, ui, step)

    # sum the pulses of every bit that reaches the decided one
    first = int(np.floor((time[0] - ages[-1]) / ui))
    last = int(np.ceil((time[-1] - ages[0]) / ui))
    level = np.zeros((bits.size, ages.size))
    for before in range(first, last + 1):
        reach = np.interp(ages + before * ui, time, pulse, left=0.0, right=0.0)
        level += np.roll(bits, before)[:, None] * reach[None, :]
    if chain is not None:
        level = compress(level, *chain)
    output = np.interp(level + residual, grid, transfer)

    # worst margin at each age
    margin = (bits[:, None] * (output - threshold)).min(axis=0)
    start, length = longest_run(margin > sigmas * noise)
    if length == 0:
        return None
    if start == 0 or start + length == ages.size:
        raise measure.MeasureError("the eye reaches the end of its scan")
    if length * step >= ui:
        raise measure.MeasureError("the eye is open over a whole UI")
    return ages[start], ages[start + length - 1]


def eye_width_codes(time, pulse, grid, transfer, residual, cal_residual, thresholds, noise, delays,
                    sigmas=EYE_SIGMAS, step=EYE_STEP, ui=UI, chain=None):
    """Horizontal opening of the data slicers D0 and D1 at one CTLE pair, in data interpolator codes.

    Each slicer's threshold is that of its trim code nearest the slicer input with cal
    asserted and the loop settled, which is where its calibration ends. For one
    alignment of the bit grid, a code is open when both slicers, sampling at their own
    delays for that code, lie inside their eyes; the width is the longest run of
    consecutive open codes, wrapping at 64. The figure is the mean width over the
    alignments on the step grid across one UI.
    """
    grid = np.asarray(grid, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or transfer.shape != grid.shape or np.any(np.diff(grid) <= 0):
        raise measure.MeasureError("the gain stage transfer needs an increasing grid of its own size")
    if thresholds.shape != (2, CODES) or delays.shape != (2, CODES):
        raise measure.MeasureError(f"the eye needs thresholds and delays of D0 and D1 at {CODES} codes")
    try:
        cal_residual = float(cal_residual)
    except (TypeError, ValueError):
        raise measure.MeasureError("the eye's cal residual must be a number") from None
    if not (np.all(np.isfinite(transfer)) and np.all(np.isfinite(thresholds)) and np.all(np.isfinite(delays))
            and np.isfinite(cal_residual)):
        raise measure.MeasureError("the eye's transfer, thresholds, delays and cal residual must be finite")
    settled_cal = float(np.interp(cal_residual, grid, transfer))
    eyes = []
    for table in thresholds:
        threshold = table[np.argmin(np.abs(table - settled_cal))]
        eye = slicer_eye(time, pulse, grid, transfer, residual, threshold, noise, sigmas, step, ui, chain)
        if eye is None:
            return 0.0
        eyes.append(eye)

    # open codes at each alignment
    alignments = np.arange(0.0, ui, step)
    is_open = np.ones((alignments.size, CODES), dtype=bool)
    for (first, last), table in zip(eyes, delays):
        age = first + np.mod(table[None, :] - alignments[:, None] - first, ui)
        is_open &= age <= last
    widths = [min(CODES, longest_run(np.concatenate([row, row]))[1]) for row in is_open]
    return float(np.mean(widths))


# parameter file
# The pulses go into the file every other point, 2 ps apart, to 1 uV, which is
# the model's own resolution; a 1 ps grid at six digits made the typical
# corner's committed file 0.7 MB.
PULSE_STRIDE = 2


def text_values(values, digits=6):
    return " ".join(f"{value:.{digits}g}" for value in values)


def microvolt_values(values):
    """Values in mV to 1 uV, without trailing zeros."""
    text = []
    for value in values:
        field = f"{value:.3f}".rstrip("0").rstrip(".")
        text.append("0" if field in ("", "-0") else field)
    return " ".join(text)


def params_text(label, frontend, slicers, sampling, supply):
    """The model's parameter file; every voltage in mV and every time in ps.

    A scalar is one line of its name and value. An array is a line of its name
    and dimensions, then its values with one line per row. The model reads the
    names in this order and refuses any other.
    """
    first, last = frontend["span"]
    pairs = frontend["pairs"]

    def scalar(name, value):
        return f"{name} {value:.6g}"

    def vector(name, values):
        return [f"{name} {len(values)}", text_values(values)]

    def table(name, rows, write=text_values):
        return [f"{name} {len(rows)} {len(rows[0])}"] + [write(row) for row in rows]

    lines = [f"# Generated by model/characterise.py at {label}"]

    # front end, pulses from time zero
    kept = slice(first, last, PULSE_STRIDE)
    lines += [f"PULSE_POINTS {len(range(first, last, PULSE_STRIDE))}",
              scalar("PULSE_STEP_PS", PULSE_STRIDE * PULSE_STEP * 1e12),
              scalar("PULSE_START_PS", frontend["time"][first] * 1e12)]
    lines += table("pulse_ctle", [entry["ctle"][kept] * 1e3 for entry in pairs], microvolt_values)
    lines += table("pulse_gain", [entry["gain"][kept] * 1e3 for entry in pairs], microvolt_values)
    lines += [f"CAL_PAIR {CAL_PAIR}"] + vector("pulse_cal", frontend["cal_leak"][kept] * 1e3)
    lines += vector("ctle_offset", [entry["ctle_offset"] * 1e3 for entry in pairs])
    lines += vector("frontend_noise", [entry["noise"] * 1e3 for entry in pairs])
    lines += vector("frontend_delay", [entry["delay"] * 1e12 for entry in pairs])
    lines += [f"CHAIN_POINTS {len(frontend['chain_grid'])}",
              scalar("CHAIN_SPAN_MV", frontend["chain_grid"][-1] * 1e3)]
    lines += table("chain", [entry["chain"] * 1e3 for entry in pairs])

    # gain stage and offset loop
    lines += [f"TRANSFER_POINTS {len(frontend['transfer'])}",
              scalar("TRANSFER_SPAN_MV", frontend["transfer_span"] * 1e3)]
    lines += vector("transfer", frontend["transfer"] * 1e3)
    lines += [scalar("GAIN_SMALL_SIGNAL", frontend["gain"])]
    lines += vector("loop_settled", [entry["vo"] * 1e3 for entry in pairs])
    lines += vector("loop_residual", [entry["residual"] * 1e3 for entry in pairs])
    lines += [scalar("LOOP_SETTLED_CAL", frontend["vo_cal"] * 1e3),
              scalar("LOOP_RESIDUAL_CAL", frontend["residual_cal"] * 1e3),
              scalar("LOOP_SENSE", frontend["sense"]),
              scalar("LOOP_SENSE_CAL", frontend["sense_cal"]),
              scalar("LOOP_TAU_PS", frontend["tau"] * 1e12),
              scalar("LOOP_TAU_CAL_PS", frontend["tau_cal"] * 1e12)]

    # slicer thresholds per trim code
    lines += table("threshold", [slicers[s]["table"] * 1e3 for s in SLICERS])
    lines += [scalar("SLICER_NOISE_MV", slicers["noise"] * 1e3)]

    # sampling instants per code
    lines += table("sampling_delay", [sampling[s] * 1e12 for s in SLICERS])
    lines += [scalar("SUPPLY_PS_PER_MV", supply * 1e12)]

    # data eye widths in codes
    lines += [scalar("EYE_SIGMAS", EYE_SIGMAS)]
    lines += vector("eye_width_codes", [entry["eye_codes"] for entry in pairs])
    return "\n".join(lines + ["end", ""])


# runs
def channel_file(channel):
    """Absolute path of a board channel netlist, which must exist."""
    path = Path(channel).resolve()
    if not path.is_file():
        raise measure.MeasureError(f"no board channel netlist {path}")
    return path


def run_channel(work, channel, name="channel"):
    spicerun.run(channel_deck(channel_file(channel), name), work, name)
    return channel_abcd(work / f"{name}.dat")


def run_frontend(work, mismatch, vdd, channel=CHANNEL):
    abcd = run_channel(work, channel)
    values, log_text = spicerun.run(frontend_deck(mismatch, vdd), work, "frontend")
    counts = spicerun.effort(log_text)
    log(f"front-end deck done, {counts['iterations']} iterations, {counts['equations']} equations, "
        f"{child_cpu():.0f} CPU s so far")
    return frontend_figures(work, values, abcd)


def run_slicers(work, mismatch, vdd, common):
    values, _ = spicerun.run(dac_deck(vdd), work, "dac")
    dac = dac_table(values)
    text, stop = slicer_search_deck(mismatch, dac, common, vdd)
    run_transient(text, work, "search", SLICER_TRAN_STEPS)
    names = ["time"] + [f"v({kind}_{s})" for s in SLICERS for kind in ("acc", "tau", "clk")]
    found = search_results(lane.read_table(work / "search.dat", names, stop), vdd)

    # integrate the comparator noise over its window
    _, noise_log = spicerun.run(slicer_noise_deck(mismatch, dac, common), work, "slicer_noise")
    if "Using SPARSE" not in noise_log:
        raise measure.MeasureError("the slicer noise run did not use the sparse solver")
    noise = read_columns(work / "slicer_noise.dat", ["frequency", "inoise_spectrum"])
    result = {"noise": integrated_noise(noise["frequency"], noise["inoise_spectrum"],
                                        window=found["integration_time"]),
              "integration_time": found["integration_time"], "dac": dac}
    for slicer in SLICERS:
        table, residual = cubic_trim(dac[:, 0] - dac[:, 1], found[slicer]["thresholds"])
        result[slicer] = {"table": table, "residual": residual, "aperture": found[slicer]["aperture"],
                          "thresholds": found[slicer]["thresholds"]}
    return result


def run_interpolator(work, which, mismatch, vdd, bias, supply_offset=0.0):
    """Phase tables of one interpolator's sweep, and the vddc current of its code-0 hold."""
    name = f"{which}_supply" if supply_offset else which
    text, stop = interpolator_deck(which, mismatch, vdd, bias, interpolator_ports(work), supply_offset)
    _, log_text = run_transient(text, work, name, TRAN_STEPS)
    counts = spicerun.effort(log_text)
    log(f"{name} sweep done, {counts['timepoints']} time points, {counts['iterations']} iterations, "
        f"{counts['equations']} equations, {child_cpu():.0f} CPU s so far")
    table = lane.read_table(work / f"{name}.dat", ["time", "v(clk)", "v(clkb)", "i(vddc)"], stop)
    tables = interpolator_tables(table, vdd)
    tables["current"] = held_current(table)
    return tables


def run_supply(work, mismatch, vdd, bias):
    return run_interpolator(work, "data", mismatch, vdd, bias, SUPPLY_STEP)


def run_ripple(work, block):
    """The ripple at the interpolators' supply, and the network's largest transfer impedance from vss."""
    _, log_text = spicerun.run(ripple_deck(), work, "ripple")
    counts = spicerun.effort(log_text)
    log(f"supply network done, {counts['iterations']} iterations, {counts['equations']} equations")
    table = read_columns(work / "ripple.dat", ["frequency", "zagg_re", "zagg_im", "zblk_re", "zblk_im"])
    impedances = {name: table[f"z{name}_re"] + 1j * table[f"z{name}_im"] for name in ("agg", "blk")}
    figures = supply_ripple(table["frequency"], impedances, aggressor_current(), block)
    peak = int(np.argmax(np.abs(impedances["agg"])))
    figures.update(impedance_ohm=float(np.abs(impedances["agg"][peak])), impedance_hz=float(table["frequency"][peak]))
    return figures


def characterise(work, mismatch, vdd, jobs=1, channel=CHANNEL):
    """Every block simulation of one corner, with up to jobs ngspice runs at once.

    Returns the front end through the board channel netlist `channel` (with
    each CTLE pair's data eye in data interpolator codes), the slicers, each
    slicer's 64 sampling instants after the bench I phase's mid-level crossing
    (its clock edge plus its aperture), the data interpolator's delay per mV of
    vddc at every code with its worst (s/mV) and the vddc ripple away from the
    clock's harmonics.
    """
    channel = channel_file(channel)

    def front_and_slicers():
        frontend = run_frontend(work, mismatch, vdd, channel)
        log(f"front end done, slicer inputs at {frontend['common']:.3f} V, {child_cpu():.0f} CPU s so far")
        slicers = run_slicers(work, mismatch, vdd, frontend["common"])
        log(f"slicers done, {child_cpu():.0f} CPU s so far")
        return frontend, slicers

    # Skip the runs that have not started once one fails. A skipped run was submitted
    # after the failed one, so its error never hides the failure.
    failed = threading.Event()

    def guarded(function, *args):
        if failed.is_set():
            raise measure.MeasureError("skipped after an earlier run failed")
        try:
            return function(*args)
        except BaseException:
            failed.set()
            raise

    # run the block simulations
    values, _ = spicerun.run(bias_deck(), work, "bias")
    bias = printed(values, "bias_pi")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {"data": pool.submit(guarded, run_interpolator, work, "data", mismatch, vdd, bias),
                "edge": pool.submit(guarded, run_interpolator, work, "edge", mismatch, vdd, bias),
                "front": pool.submit(guarded, front_and_slicers),
                "supply": pool.submit(guarded, run_supply, work, mismatch, vdd, bias)}
        results = {name: run.result() for name, run in runs.items()}
    frontend, slicers = results["front"]

    # add each slicer's aperture to its clock edge
    edges = {"d0": results["data"]["clk"], "d1": results["data"]["clkb"],
             "e0": results["edge"]["clk"], "e1": results["edge"]["clkb"]}
    sampling = {slicer: edges[slicer] + slicers[slicer]["aperture"] for slicer in SLICERS}

    # delay per mV at every code, and the ripple that it turns into jitter
    per_mv = {name: delay / (SUPPLY_STEP * 1e3)
              for name, delay in supply_delay(results["supply"], results["data"]).items()}
    supply, supply_edge, supply_code = worst_supply(per_mv)
    ripple = run_ripple(work, results["data"]["current"])
    log(f"worst delay per mV {supply * 1e12:+.4f} ps/mV on {supply_edge} at code {supply_code}; vddc ripple "
        f"away from the harmonics {ripple['pp'] * 1e3:.2f} mVpp, strongest at {ripple['frequency'] * 1e-9:.3f} GHz")

    open_eyes(frontend, slicers, sampling)
    log(f"data eyes done, {child_cpu():.0f} CPU s so far")
    return {"frontend": frontend, "slicers": slicers, "sampling": sampling, "supply": supply,
            "supply_codes": per_mv, "supply_edge": supply_edge, "supply_code": supply_code, "ripple": ripple,
            "channel": channel}


def open_eyes(frontend, slicers, sampling):
    """Data eye of each CTLE pair in data interpolator codes."""
    first, last = frontend["span"]
    for entry in frontend["pairs"]:
        entry["eye_codes"] = eye_width_codes(
            frontend["time"][first:last], entry["gain"][first:last], frontend["grid"], frontend["transfer"],
            entry["residual"], frontend["residual_cal"], [slicers["d0"]["table"], slicers["d1"]["table"]],
            slicer_sigma(slicers["noise"], frontend["gain"], entry["noise"]), [sampling["d0"], sampling["d1"]],
            chain=(frontend["chain_grid"], entry["chain"]))
    return frontend


def second_channel(work, found, channel):
    """The characterised front end composed with another board channel.

    Only that channel's AC run is made; the pad load and the front end's
    transfers come from the tables that the characterisation left in work.
    Returns a front end like the characterisation's, which is left unchanged.
    """
    channel = channel_file(channel)
    frontend = dict(found["frontend"])
    frontend["pairs"] = [dict(entry) for entry in found["frontend"]["pairs"]]
    abcd = run_channel(work, channel, f"second_{channel.stem}")
    add_pulses(work, frontend, abcd)
    return open_eyes(frontend, found["slicers"], found["sampling"])


def second_channel_params(work, found, channel, label):
    """Parameter text of the characterised blocks on another board channel."""
    frontend = second_channel(work, found, channel)
    return params_text(label, frontend, found["slicers"], found["sampling"], found["supply"])


def corner_label(work, corner, wire, channel=None):
    header = (work / "header.spice").read_text()
    first = header.splitlines()[0].lstrip("* ").strip() if header else ""
    if corner:
        label = f"corner {corner}, wire {wire if wire is not None else 1:g}"
    else:
        label = f"the sign-off corner ({first or 'unnamed'})"
    if channel is not None and Path(channel).resolve() != CHANNEL:
        label += f", board channel {Path(channel).name}"
    return label


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--channel", default=str(CHANNEL), help="board channel netlist")
    args = parser.parse_args()
    started = clock.time()

    # prepare the run folder
    work = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "characterise")
    work = spicerun.prepare(work, args.corner, args.wire)
    header = (work / "header.spice").read_text()
    vdd = float([line for line in header.splitlines() if line.startswith(".param vdd=")][0].split("=")[1])
    mismatch = lane.draw_mismatch()
    log(f"run folder {work}, vdd {vdd} V, mismatch seed {lane.MISMATCH_SEED} at "
        f"{lane.MISMATCH_SIGMA * 1e3:.0f} mV sigma, board channel {args.channel}")
    found = characterise(work, mismatch, vdd, args.jobs, args.channel)
    frontend, slicers, sampling = found["frontend"], found["slicers"], found["sampling"]

    # write the parameter file
    label = corner_label(work, args.corner, args.wire, args.channel)
    (work / PARAMS_NAME).write_text(params_text(label, frontend, slicers, sampling, found["supply"]))
    log(f"parameters in {work / PARAMS_NAME}")

    # print the figures
    figures = {}
    for pair, entry in enumerate(frontend["pairs"]):
        tag = f"p{pair:02d}"
        figures[f"ctle_peak_mv_{tag}"] = entry["ctle"].max() * 1e3
        figures[f"frontend_delay_ps_{tag}"] = entry["delay"] * 1e12
        figures[f"frontend_noise_uv_{tag}"] = entry["noise"] * 1e6
        figures[f"ctle_offset_mv_{tag}"] = entry["ctle_offset"] * 1e3
        figures[f"loop_settled_mv_{tag}"] = entry["vo"] * 1e3
        figures[f"gain_output_offset_mv_{tag}"] = entry["output"] * 1e3
        figures[f"residual_offset_mv_{tag}"] = entry["residual"] * 1e3
        figures[f"eye_width_codes_{tag}"] = entry["eye_codes"]
        figures[f"chain_gain_{tag}"] = entry["chain_gain"]
        figures[f"chain_low_mv_{tag}"] = entry["chain"][0] * 1e3
        figures[f"chain_high_mv_{tag}"] = entry["chain"][-1] * 1e3
    figures["frontend_delay_at_peak_pairs"] = sum(entry["delay_at_peak"] for entry in frontend["pairs"])
    figures["pulse_span_ps"] = (frontend["span"][1] - frontend["span"][0]) * PULSE_STEP * 1e12
    figures["gain_small_signal"] = frontend["gain"]
    figures["transfer_span_mv"] = frontend["transfer_span"] * 1e3
    figures["transfer_low_mv"] = frontend["transfer_reach"][0] * 1e3
    figures["transfer_high_mv"] = frontend["transfer_reach"][1] * 1e3
    figures["gain_high_mv"] = frontend["transfer"][-1] * 1e3
    figures["gain_low_mv"] = frontend["transfer"][0] * 1e3
    figures["gain_output_offset_cal_mv"] = frontend["output_cal"] * 1e3
    figures["cal_leak_linear_mvpp"] = cal_leak_swing(frontend["time"], frontend["cal_leak"], frontend["gain"]) * 1e3
    figures["loop_tau_ns"] = frontend["tau"] * 1e9
    figures["loop_tau_cal_ns"] = frontend["tau_cal"] * 1e9
    figures["loop_sense_mv_per_v"] = frontend["sense"] * 1e3
    figures["loop_sense_cal_mv_per_v"] = frontend["sense_cal"] * 1e3
    figures["slicer_common_mode_v"] = frontend["common"]
    for slicer in SLICERS:
        entry = slicers[slicer]
        steps = np.diff(entry["table"])
        figures[f"raw_offset_mv_{slicer}"] = entry["thresholds"][32] * 1e3
        figures[f"trim_low_mv_{slicer}"] = entry["table"][0] * 1e3
        figures[f"trim_high_mv_{slicer}"] = entry["table"][-1] * 1e3
        figures[f"trim_step_min_mv_{slicer}"] = steps.min() * 1e3
        figures[f"trim_step_max_mv_{slicer}"] = steps.max() * 1e3
        figures[f"trim_fit_residual_mv_{slicer}"] = entry["residual"] * 1e3
        figures[f"aperture_ps_{slicer}"] = entry["aperture"] * 1e12
        figures[f"sampling_delay_code0_ps_{slicer}"] = sampling[slicer][0] * 1e12
        ideal = sampling[slicer][0] + np.arange(CODES) * PERIOD / CODES
        figures[f"sampling_inl_ps_{slicer}"] = np.max(np.abs(sampling[slicer] - ideal
                                                             - np.mean(sampling[slicer] - ideal))) * 1e12
    figures["slicer_noise_mv"] = slicers["noise"] * 1e3
    figures["slicer_integration_ps"] = slicers["integration_time"] * 1e12
    figures["supply_ps_per_mv"] = found["supply"] * 1e12
    figures["supply_ps_per_mv_code"] = found["supply_code"]
    for name in ("clk", "clkb"):
        figures[f"supply_ps_per_mv_code0_{name}"] = found["supply_codes"][name][0] * 1e12
    figures["vddc_ripple_off_harmonic_mvpp"] = found["ripple"]["pp"] * 1e3
    figures["vddc_ripple_off_harmonic_mv"] = found["ripple"]["peak"] * 1e3
    figures["vddc_ripple_off_harmonic_ghz"] = found["ripple"]["frequency"] * 1e-9
    figures["vddc_ripple_harmonic_mvpp"] = found["ripple"]["harmonic_pp"] * 1e3
    figures["supply_impedance_ohm"] = found["ripple"]["impedance_ohm"]
    figures["supply_impedance_ghz"] = found["ripple"]["impedance_hz"] * 1e-9
    figures["char_seconds"] = clock.time() - started
    figures["char_cpu_s"] = child_cpu()
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
