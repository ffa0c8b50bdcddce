"""Run files and measurements for the release plots"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import characterise  # noqa: E402
import estimate  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402

UI = estimate.UI
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
FIGURE_START = re.compile(r"^\s*\w+\s*=")
# lines that the lane bench's stdout carries besides its figures
LOG_PREFIXES = ("run_model: ",)
SLICERS = ("d0", "d1", "e0", "e1")
DATA_SLICERS = ("d0", "d1")
TRACE_COLUMNS = ("word", "code_d", "code_e", "ctle1", "ctle2", "word_errors", "error_count", "state")
TRACE_RANGES = {"code_d": (0, 63), "code_e": (0, 63), "ctle1": (0, 3), "ctle2": (0, 3), "word_errors": (0, 32),
                "error_count": (0, 2 ** 32 - 1), "state": (0, 15)}
BRINGUP = ROOT / "rtl" / "bringup.sv"
STATE_ENUM = re.compile(r"typedef\s+enum\s+logic\s*\[\d+:0\]\s*\{([^}]*)\}\s*state_t\s*;")
STATE_ENTRY = re.compile(r"^\s*([A-Z][A-Z0-9_]*)\s*=\s*\d+'d(\d+)\s*$")


class PlotError(RuntimeError):
    pass


def log(name, message):
    print(f"{name}: {message}", flush=True)


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {what} {path}")
    return path


def read_figures(path):
    """Figures that a bench printed as "name = number", from its saved stdout.

    Log lines of the model runner are passed over; any other line that is not
    a whole figure, and a figure printed twice, are refused.
    """
    path = existing(path, "bench output")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith(LOG_PREFIXES):
            continue
        match = FIGURE.match(line)
        if match is None:
            kind = "figure" if FIGURE_START.match(line) else "line"
            raise PlotError(f"{path}: garbled {kind} {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise PlotError(f"{path}: figure {name} printed twice")
        if not math.isfinite(value):
            raise PlotError(f"{path}: figure {name} is not finite")
        figures[name] = value
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def needed(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{where} gives no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def same_codes(lane_figures, trained):
    """Require the lane bench's printed codes to be those of the training log beside them."""
    pairs = {"ctle1": "ctle1", "ctle2": "ctle2", "code_data": "code_d", "code_edge": "code_e"}
    pairs.update({f"trim_{slicer}": f"trim_{slicer}" for slicer in SLICERS})
    needed(lane_figures, list(pairs), "the lane bench's output")
    needed(trained, list(pairs.values()), "the training log")
    for printed, logged in pairs.items():
        if lane_figures[printed] != trained[logged]:
            raise PlotError(f"the lane bench printed {printed} = {lane_figures[printed]:g} where its training "
                            f"log gives {trained[logged]:g}, so the two come from different runs")


def save(figure, path, colours=128):
    """Write a figure as a palette PNG.

    The eyes blend hundreds of translucent traces, whose shades alone took a
    full-colour PNG past 150 kB, so every plot is reduced to a palette.
    """
    import io

    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colours)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True)
    return image.size


# model parameter file
def read_params(path):
    """Every entry of a model parameter file: scalars as floats, arrays and tables as numpy arrays.

    A scalar name is upper case, one line of name and value. An array name is
    lower case, a line of name and length followed by one line of values, or
    of name, rows and columns followed by one line per row. The file ends at
    its end line.
    """
    path = existing(path, "parameter file")
    lines = path.read_text().splitlines()
    entries, index, ended = {}, 0, False

    def numbers(text, count, what):
        try:
            values = np.array([float(field) for field in text.split()], dtype=float)
        except ValueError:
            raise PlotError(f"{path}: garbled values of {what}") from None
        if values.size != count or not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: {what} holds {values.size} finite values where {count} belong")
        return values

    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line or line.startswith("#"):
            continue
        if line == "end":
            ended = True
            break
        fields = line.split()
        name = fields[0]
        if name in entries:
            raise PlotError(f"{path}: {name} given twice")
        if name.isupper():
            if len(fields) != 2:
                raise PlotError(f"{path}: garbled scalar line {line!r}")
            entries[name] = float(numbers(fields[1], 1, name)[0])
            continue
        try:
            shape = [int(field) for field in fields[1:]]
        except ValueError:
            raise PlotError(f"{path}: garbled array line {line!r}") from None
        if len(shape) not in (1, 2) or min(shape) < 1:
            raise PlotError(f"{path}: garbled array line {line!r}")
        rows = 1 if len(shape) == 1 else shape[0]
        if index + rows > len(lines):
            raise PlotError(f"{path}: {name} ends early")
        values = [numbers(lines[index + row], shape[-1], name) for row in range(rows)]
        index += rows
        entries[name] = values[0] if len(shape) == 1 else np.array(values)
    if not ended:
        raise PlotError(f"{path}: no end line")
    return entries


PARAM_NAMES = ("PULSE_POINTS", "PULSE_STEP_PS", "PULSE_START_PS", "pulse_ctle", "pulse_gain", "ctle_offset",
               "frontend_noise", "frontend_delay", "CHAIN_POINTS", "CHAIN_SPAN_MV", "chain", "TRANSFER_POINTS",
               "TRANSFER_SPAN_MV", "transfer", "GAIN_SMALL_SIGNAL", "loop_residual", "threshold",
               "SLICER_NOISE_MV", "sampling_delay", "SUPPLY_PS_PER_MV")


def model_inputs(entries):
    """The characterisation's figures that the model bench's estimates use, in volts and seconds.

    Grids follow the model's own reading of the file: the pulses start at
    PULSE_START_PS in steps of PULSE_STEP_PS, and the chain and transfer grids
    run evenly from minus to plus their span.
    """
    needed(entries, PARAM_NAMES, "the parameter file")
    points = int(entries["PULSE_POINTS"])
    pairs = characterise.PAIRS
    shapes = {"pulse_ctle": (pairs, points), "pulse_gain": (pairs, points), "ctle_offset": (pairs,),
              "frontend_noise": (pairs,), "frontend_delay": (pairs,), "loop_residual": (pairs,),
              "chain": (pairs, int(entries["CHAIN_POINTS"])), "transfer": (int(entries["TRANSFER_POINTS"]),),
              "threshold": (len(SLICERS), characterise.CODES), "sampling_delay": (len(SLICERS), characterise.CODES)}
    for name, shape in shapes.items():
        if np.shape(entries[name]) != shape:
            raise PlotError(f"parameter {name} is {np.shape(entries[name])} where {shape} belongs")
    time = (entries["PULSE_START_PS"] + np.arange(points) * entries["PULSE_STEP_PS"]) * 1e-12
    chain_span = entries["CHAIN_SPAN_MV"] * 1e-3
    transfer_span = entries["TRANSFER_SPAN_MV"] * 1e-3
    frontend = {
        "time": time, "span": (0, points), "gain": entries["GAIN_SMALL_SIGNAL"],
        "grid": np.linspace(-transfer_span, transfer_span, shapes["transfer"][0]),
        "transfer": entries["transfer"] * 1e-3,
        "chain_grid": np.linspace(-chain_span, chain_span, shapes["chain"][1]),
        "pairs": [{"gain": entries["pulse_gain"][pair] * 1e-3, "ctle": entries["pulse_ctle"][pair] * 1e-3,
                   "ctle_offset": entries["ctle_offset"][pair] * 1e-3, "noise": entries["frontend_noise"][pair] * 1e-3,
                   "delay": entries["frontend_delay"][pair] * 1e-12, "residual": entries["loop_residual"][pair] * 1e-3,
                   "chain": entries["chain"][pair] * 1e-3} for pair in range(pairs)],
    }
    slicers = {"noise": entries["SLICER_NOISE_MV"] * 1e-3}
    slicers.update({slicer: {"table": entries["threshold"][row] * 1e-3} for row, slicer in enumerate(SLICERS)})
    sampling = {slicer: entries["sampling_delay"][row] * 1e-12 for row, slicer in enumerate(SLICERS)}
    return {"frontend": frontend, "slicers": slicers, "sampling": sampling,
            "supply": entries["SUPPLY_PS_PER_MV"] * 1e-12}


# error rate across the UI
def sweep_rates(time, pulse, ages, noise_sigma, jitter_sigma, jitter_bound, threshold=0.0, offset=0.0,
                transfer=None, chain=None):
    """The model's log10 error-rate estimate of one slicer at each of several sampling ages."""
    ages = np.asarray(ages, dtype=float)
    if ages.ndim != 1 or ages.size < 2:
        raise PlotError("a bathtub needs two sampling ages or more")
    return np.array([estimate.error_rate(time, pulse, age, noise_sigma, jitter_sigma, jitter_bound, threshold,
                                         offset, transfer, chain=chain)["log10_ber"] for age in ages])


def bathtub(found, trained, supply_jitter, offsets_ui):
    """Estimated log10 BER of both data slicers with the sampling instant moved across the eye.

    The offsets are in UI from the centre of the peak-distortion eye at the
    trained CTLE pair. Noise, jitter and the decided ages are those of the
    model bench's own estimate at the trained codes.
    """
    needed(trained, ["pair", "code_d"] + [f"trim_{slicer}" for slicer in DATA_SLICERS], "the trained settings")
    frontend, slicers, sampling = found["frontend"], found["slicers"], found["sampling"]
    pair = model_bench.code_in_range(trained["pair"], "CTLE pair", 0, characterise.PAIRS - 1)
    code = model_bench.code_in_range(trained["code_d"], "data code", 0, characterise.CODES - 1)
    entry = frontend["pairs"][pair]
    first, last = frontend["span"]
    time, pulse = frontend["time"][first:last], entry["gain"][first:last]
    transfer = (frontend["grid"], frontend["transfer"])
    chain = (frontend["chain_grid"], entry["chain"])
    pulse_centre = entry["delay"] + UI / 2

    # centre of the eye, scanned as the model bench scans it
    scan = pulse_centre + np.arange(-1.5 * UI, 1.5 * UI, estimate.SCAN_STEP)
    eye = estimate.pd_eye(time, pulse, scan, entry["residual"], transfer, chain=chain)
    if not eye["width_ui"] > 0:
        raise PlotError(f"the peak-distortion eye of pair {pair} is closed, so there is no centre to sweep across")
    centre = eye["centre"]

    # assumptions of the model bench's estimate
    noise = characterise.slicer_sigma(slicers["noise"], frontend["gain"], entry["noise"])
    jitter = model_bench.RANDOM_JITTER_PS * 1e-12
    bound = model_bench.SJ_RESIDUE_UI * UI + supply_jitter
    phase = model_bench.launch_phase()
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    result = {"centre": centre, "width_ui": eye["width_ui"], "noise_sigma": noise, "jitter_sigma": jitter,
              "jitter_bound": bound, "offsets_ui": offsets_ui, "slicers": {}}
    for slicer in DATA_SLICERS:
        trim = model_bench.code_in_range(trained[f"trim_{slicer}"], f"trim of {slicer}", 0, characterise.CODES - 1)
        threshold = slicers[slicer]["table"][trim]
        age = estimate.decided_age(characterise.I_CROSSING + sampling[slicer][code], phase, pulse_centre)
        rates = sweep_rates(time, pulse, centre + offsets_ui * UI, noise, jitter, bound, threshold,
                            entry["residual"], transfer, chain)
        trained_rate = estimate.error_rate(time, pulse, age, noise, jitter, bound, threshold, entry["residual"],
                                           transfer, chain=chain)["log10_ber"]
        result["slicers"][slicer] = {"log10_ber": rates, "trained_ui": (age - centre) / UI,
                                     "trained_log10_ber": trained_rate}
    return result


# eye folding
def fold(time, value, centres, ui=UI):
    """Pieces of a waveform within one UI either side of each centre, as (offset in UI, value) pairs.

    A piece stops where the waveform does, but the half UI either side of
    every centre must lie within it.
    """
    time, value = measure._check_trace(time, value)
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0:
        raise PlotError("no eye centres to fold on")
    if centres.min() - ui / 2 < time[0] or centres.max() + ui / 2 > time[-1]:
        raise PlotError("an eye centre lies within half a UI of the waveform's ends")
    pieces = []
    for centre in centres:
        start, stop = max(centre - ui, time[0]), min(centre + ui, time[-1])
        inside = (time > start) & (time < stop)
        piece_time = np.concatenate([[start], time[inside], [stop]])
        piece_value = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
        pieces.append(np.column_stack([(piece_time - centre) / ui, piece_value]))
    return pieces


def inner_levels(time, value, bits, centres):
    """Lowest sample of the ones and highest sample of the zeros at the bits' eye centres."""
    bits = np.asarray(bits, dtype=int)
    centres = np.asarray(centres, dtype=float)
    if bits.shape != centres.shape or not np.isin(bits, (0, 1)).all():
        raise PlotError("every eye centre needs one bit of 0 or 1")
    if np.all(bits == 1) or np.all(bits == 0):
        raise PlotError("inner levels need both ones and zeros")
    samples = measure.sample_at(time, value, centres)
    return float(samples[bits == 1].min()), float(samples[bits == 0].max())


def check_close(name, found, printed, tolerance):
    """Require a figure measured here to match the one that the bench printed."""
    if not abs(found - printed) <= tolerance:
        raise PlotError(f"{name} measured here is {found:.6g} where the bench printed {printed:.6g}")


# training trace
def read_trace(path):
    """Columns of a logic bench training trace, one row per word clock."""
    path = existing(path, "training trace")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != TRACE_COLUMNS:
        raise PlotError(f"{path}: the first line is not the trace's column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS) or not all(field.isdigit() for field in fields):
            raise PlotError(f"{path}: garbled line {number} {line!r}")
        rows.append([int(field) for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two word clocks")
    table = np.array(rows, dtype=np.int64)
    trace = {name: table[:, column] for column, name in enumerate(TRACE_COLUMNS)}
    if np.any(np.diff(trace["word"]) <= 0):
        raise PlotError(f"{path}: word counts do not increase")
    for name, (low, high) in TRACE_RANGES.items():
        if trace[name].min() < low or trace[name].max() > high:
            raise PlotError(f"{path}: {name} leaves {low}..{high}")
    return trace


def break_wraps(words, codes, period=64):
    """Words and codes as floats, with a gap wherever a code wraps round its period between neighbours."""
    words = np.asarray(words, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if words.ndim != 1 or words.shape != codes.shape:
        raise PlotError("a code trace needs one code per word")
    wraps = np.nonzero(np.abs(np.diff(codes)) > period / 2)[0] + 1
    return np.insert(words, wraps, np.nan), np.insert(codes, wraps, np.nan)


def state_changes(words, states):
    """Word and new state at every change of the bring-up state, the first row included."""
    words = np.asarray(words)
    states = np.asarray(states)
    if words.size == 0 or words.shape != states.shape:
        raise PlotError("state changes need one state per word")
    changed = np.concatenate([[True], states[1:] != states[:-1]])
    return [(int(word), int(state)) for word, state in zip(words[changed], states[changed])]


def bringup_states(path=BRINGUP):
    """Names of the bring-up states by their codes, from the sequencer's own enum."""
    path = existing(path, "bring-up source")
    found = STATE_ENUM.search(path.read_text())
    if found is None:
        raise PlotError(f"{path}: no state_t enum")
    names = {}
    for entry in re.sub(r"//[^\n]*", "", found.group(1)).split(","):
        if not entry.strip():
            continue
        match = STATE_ENTRY.match(entry)
        if match is None:
            raise PlotError(f"{path}: garbled state {entry.strip()!r}")
        code = int(match.group(2))
        if code in names:
            raise PlotError(f"{path}: state code {code} given twice")
        names[code] = match.group(1)
    if not names:
        raise PlotError(f"{path}: the state_t enum is empty")
    return names
