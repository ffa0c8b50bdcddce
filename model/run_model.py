#!/usr/bin/env python3
"""Model runner"""

import argparse
import hashlib
import math
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

MODEL_SOURCES = ("rx_params.sv", "rx_functions.sv", "rx_random.sv", "data_source.sv", "channel_ctle.sv",
                 "gain_stage.sv", "slicer.sv", "interpolator.sv", "demux.sv", "rx_model.sv")
TOP = "model_bench"
SIMULATORS = ("verilator", "icarus")
DIGEST_NAME = "sources.sha256"
PREBUILT = ROOT / "build" / "model_bin"

UI = 62.5e-12
EYE_STEP = 0.25e-12
EYE_COMPARE = 254
EYE_PRBS_START = 0x5A
LOCK_LIMIT = 2000
UNLOCKED_WORDS = LOCK_LIMIT + 1
LOCK_SEED = 300
TRAIN_SEED = 1
COMPARE_SETTINGS = {"start": 40, "ctle": 10, "data_offset": 0, "pair_swap": 0,
                    "trim_d0": 32, "trim_d1": 32, "trim_e0": 32, "trim_e1": 32}
TRIMS = ("trim_d0", "trim_d1", "trim_e0", "trim_e1")

# pair order of the lines
# The transistor lane delivers D1 first in each line pair (the lane bench's data_first),
# so the model runs in that order unless a case sets its own.
D1_FIRST = 1

CLOSING = "model_bench: done"
FIGURE_START = re.compile(r"^\s*\w+\s*=")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
WORD_LINE = re.compile(r"^rx_word (\d+) ([0-9a-fxz]{8})$")
TOOL_ERROR = re.compile(r"^(%Error|%Fatal|ERROR|FATAL|Error|Fatal)\b")

# figures of each case and their ranges, None for an open end
COMMON = {"violations": (0, 0), "word_clocks": (1, None), "d1_first": (0, 1)}
BRING_UP = {"ready": (1, 1), "fault": (0, 0), "ready_words": (1, None), "lock_words": (0, None),
            "loop_start_words": (0, None), "swaps": (0, None), "errors": (0, None), "bits": (0, None)}
FAILED_BRING_UP = dict(BRING_UP, ready=(0, 1), fault=(0, 1), lock_words=(-1, None))
TRAIN = {"ctle1": (0, 3), "ctle2": (0, 3), "pair": (0, 15), "trim_d0": (0, 63), "trim_d1": (0, 63),
         "trim_e0": (0, 63), "trim_e1": (0, 63), "code_d": (0, 63), "code_e": (0, 63),
         "code_d_mode": (0, 63), "code_e_mode": (0, 63), "data_offset": (-32, 31), "pair_swap": (0, 1)}
LOCK = {"start": (0, 63), "locked": (0, 1), "lock_words": (0, UNLOCKED_WORDS), "lock_code": (-1, 63),
        "loop_start_words": (0, None), "swaps": (0, None), "errors": (0, None), "bits": (0, None)}
WORDS = {"words_printed": (0, None)}
LOCK_TRACED = {"ppm_from_loop": (1, 1), "trace_rows": (1, None)}
INTEGER_FIGURES = set(COMMON) | set(BRING_UP) | set(TRAIN) | set(LOCK) | set(WORDS) | set(LOCK_TRACED)

# per-word trace of the lock case
LOCK_TRACE_TITLE = "model_bench lock trace"
LOCK_TRACE_COLUMNS = ("word", "code_d", "code_e", "errors", "edge_error", "lock", "early", "late")
LOCK_TRACE_RANGES = {"code_d": (0, 63), "code_e": (0, 63), "errors": (0, 32), "edge_error": (-16, 16),
                     "lock": (0, 1), "early": (0, 32), "late": (0, 32)}


class ModelError(Exception):
    pass


def log(message):
    print(f"run_model: {message}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# files that the bench top includes, from tb/
INCLUDE_DIR = ROOT / "tb"
INCLUDES = [INCLUDE_DIR / "register_port.svh"]


def sources():
    """Every compiled source of a build."""
    listed = [HERE / name for name in MODEL_SOURCES]
    listed += sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / f"{TOP}.sv"]
    missing = [str(path) for path in listed + INCLUDES if not path.is_file()]
    if missing or not (ROOT / "rtl" / "rx_logic.sv").is_file():
        raise ModelError(f"missing sources {missing or ['rtl/rx_logic.sv']}")
    return listed


def digest(paths):
    """Hash of the sources' names and contents."""
    hashed = hashlib.sha256()
    for path in paths:
        hashed.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return hashed.hexdigest()


def build_dir(work, simulator):
    return pathlib.Path(work) / f"model_{simulator}"


def executable_of(folder, simulator):
    return folder / "obj" / TOP if simulator == "verilator" else folder / f"{TOP}.vvp"


def build(work, simulator="verilator"):
    """Compile the model, the logic and the bench top from nothing and return the executable."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator}")
    tool = "verilator" if simulator == "verilator" else "iverilog"
    if shutil.which(tool) is None or (simulator == "icarus" and shutil.which("vvp") is None):
        raise ModelError(f"{tool} is not on PATH")
    listed = sources()

    # start from a clean build folder
    folder = build_dir(work, simulator)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # compile with one job
    executable = executable_of(folder, simulator)
    if simulator == "verilator":
        command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", TOP,
                   "-Mdir", str(folder / "obj"), "-o", TOP, f"-I{INCLUDE_DIR}"]
    else:
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(executable), "-I", str(INCLUDE_DIR)]
    command += [str(path) for path in listed]
    log(f"building the model bench with {simulator} in {folder}")
    before = child_cpu()
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        tail = "\n".join((built.stdout + built.stderr).splitlines()[-20:])
        raise ModelError(f"{tool} exited with {built.returncode}:\n{tail}")
    if not executable.is_file():
        raise ModelError(f"no executable {executable} after the build")
    (folder / DIGEST_NAME).write_text(digest(listed + INCLUDES) + "\n")
    log(f"built {executable} in {child_cpu() - before:.1f} CPU seconds")
    return executable


def reusable(work, simulator):
    """The executable of an earlier build from the same sources, or None."""
    folder = build_dir(work, simulator)
    executable = executable_of(folder, simulator)
    stamp = folder / DIGEST_NAME
    if not executable.is_file() or not stamp.is_file():
        return None
    listed = sources()
    return executable if stamp.read_text().strip() == digest(listed + INCLUDES) else None


def model_executable(work, simulator="verilator"):
    """The model built by `make model-bin` when its sources are unchanged, else a fresh build in work.

    The build takes about 50 CPU s and every bench of a sign-off run would repeat it
    on the same sources, so it is made once ahead of the run. A planted fault that
    touches a source changes the digest, and its bench builds its own.
    """
    prebuilt = reusable(PREBUILT, simulator)
    if prebuilt is not None:
        log(f"using {prebuilt}, built by make model-bin from the same sources")
        return prebuilt
    return build(work, simulator)


def parse_output(text):
    """Figures printed as "name = number", refused on a tool error, a garbled figure or no closing line."""
    figures = {}
    lines = text.splitlines()
    for line in lines:
        if TOOL_ERROR.match(line) or "cannot run" in line:
            raise ModelError(f"the run reported: {line.strip()}")
        if line.startswith("rx_word"):
            if WORD_LINE.match(line) is None:
                raise ModelError(f"garbled word line {line!r}")
            continue
        if not FIGURE_START.match(line):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise ModelError(f"garbled figure line {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        figures[name] = value
    if CLOSING not in (line.strip() for line in lines):
        raise ModelError("the run did not print its closing line")
    return figures


def parse_words(text):
    """Received words by index from a words case."""
    words = {}
    for line in text.splitlines():
        if not line.startswith("rx_word"):
            continue
        match = WORD_LINE.match(line)
        if match is None:
            raise ModelError(f"garbled word line {line!r}")
        index = int(match.group(1))
        if index in words:
            raise ModelError(f"word {index} printed twice")
        words[index] = match.group(2)
    return words


def judge(figures, ranges):
    """Require every figure of ranges, whole where it counts, within its range."""
    for name, (low, high) in ranges.items():
        if name not in figures:
            raise ModelError(f"the run printed no figure {name}")
        value = figures[name]
        if name in INTEGER_FIGURES and value != int(value):
            raise ModelError(f"figure {name} = {value} is not a whole number")
        if (low is not None and value < low) or (high is not None and value > high):
            raise ModelError(f"figure {name} = {value:g} lies outside {low} to {high}")


def check_settings(figures, settings):
    """Every setting that the bench echoes as a figure must be the one given."""
    for key, value in settings.items():
        if key in figures and isinstance(value, (int, float)):
            if not math.isclose(figures[key], float(value), rel_tol=1e-6, abs_tol=1e-9):
                raise ModelError(f"setting {key} = {value} was run as {figures[key]:g}")


def setting_text(value):
    return f"{value:.10g}" if isinstance(value, float) else str(value)


def run(executable, work, params, case, settings=None, simulator="verilator", name=None):
    """Run one case of the model bench on a parameter file and return its figures with its cpu_seconds."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator}")
    executable = pathlib.Path(executable)
    if not executable.is_file():
        raise ModelError(f"no executable {executable}")
    params = pathlib.Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    if simulator == "icarus" and shutil.which("vvp") is None:
        raise ModelError("vvp is not on PATH")
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    settings = dict(settings or {})
    settings.setdefault("d1_first", D1_FIRST)
    arguments = [f"+case={case}"] + [f"+{key}={setting_text(value)}" for key, value in settings.items()]
    command = ([str(executable)] if simulator == "verilator" else ["vvp", "-n", str(executable)])
    command += [f"+params={params}"] + arguments
    label = name or case
    log(f"{label}: {simulator} {' '.join(arguments)}, parameters {params}")

    before = child_cpu()
    ran = subprocess.run(command, cwd=work, capture_output=True, text=True)
    used = child_cpu() - before
    output = ran.stdout + ran.stderr
    (work / f"{label}.log").write_text(output)
    if ran.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise ModelError(f"{label}: the bench exited with {ran.returncode}:\n{tail}")
    try:
        figures = parse_output(output)
        check_settings(figures, settings)
    except ModelError as error:
        raise ModelError(f"{label}: {error}") from None
    figures["cpu_seconds"] = used
    log(f"{label}: {len(figures) - 1} figures in {used:.2f} CPU seconds")
    return figures


# eye waveforms written by the train case
EYE_HEADER = ("pair", "frontend_delay_ps", "ui_ps", "step_ps", "first_bit_ps", "settle_bits", "bits", "points")


def read_eye(path):
    """Header, compared bits and waveform columns of an eye file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no eye file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < len(EYE_HEADER) + 2:
        raise ModelError(f"{path}: too short for an eye file")
    eye = {}
    for line, key in zip(lines[1:], EYE_HEADER):
        fields = line.split()
        if len(fields) != 2 or fields[0] != key:
            raise ModelError(f"{path}: expected {key} where it reads {line!r}")
        if key == "bits":
            if any(bit not in "01" for bit in fields[1]):
                raise ModelError(f"{path}: garbled bits")
            eye[key] = np.array([int(bit) for bit in fields[1]], dtype=int)
            continue
        try:
            eye[key] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}: garbled {key} {fields[1]!r}") from None
    columns = lines[len(EYE_HEADER) + 1]
    if columns.split() != ["time_ps", "ctle_mv", "slicer_mv"]:
        raise ModelError(f"{path}: expected the column names where it reads {columns!r}")
    rows = lines[len(EYE_HEADER) + 2:]
    if len(rows) != eye["points"]:
        raise ModelError(f"{path}: {len(rows)} rows where the header gives {eye['points']:g}")
    try:
        table = np.array([[float(field) for field in row.split()] for row in rows], dtype=float)
    except ValueError:
        raise ModelError(f"{path}: garbled waveform row") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: waveform rows are not three finite numbers each")
    eye["time_ps"], eye["ctle_mv"], eye["slicer_mv"] = table[:, 0], table[:, 1], table[:, 2]
    return eye


def eye_figures(eye, prbs_start=EYE_PRBS_START):
    """Eye of both waveforms, measured as the lane bench measures the transistor lane."""
    if eye["bits"].size != EYE_COMPARE or not math.isclose(eye["ui_ps"] * 1e-12, UI):
        raise ModelError(f"the eye holds {eye['bits'].size} bits at {eye['ui_ps']:g} ps where "
                         f"{EYE_COMPARE} at {UI * 1e12:g} ps belong")
    settle = int(eye["settle_bits"])
    expected = measure.prbs7(settle + EYE_COMPARE, seed=prbs_start)[settle:]
    if not np.array_equal(eye["bits"], expected):
        raise ModelError("the eye's bits are not the PRBS7 pattern after its settling bits")

    # same scan as the lane bench: 0.25 ps steps over 3 UI centred on the front-end delay
    time = eye["time_ps"] * 1e-12
    first = eye["first_bit_ps"] * 1e-12
    guess = eye["frontend_delay_ps"] * 1e-12
    delays = np.arange(guess - 1.5 * UI, guess + 1.5 * UI, EYE_STEP)
    figures = {"eye_pair": eye["pair"]}
    for name in ("slicer", "ctle"):
        try:
            height, width, centre = measure.eye(time, eye[f"{name}_mv"] * 1e-3, eye["bits"], first, UI, delays)
        except measure.MeasureError as error:
            raise ModelError(f"eye at the {name}: {error}") from None
        figures[f"eye_{name}_height_mv"] = height * 1e3
        figures[f"eye_{name}_width_ui"] = width
        figures[f"eye_{name}_centre_ps"] = centre * 1e12
    return figures


def train(executable, work, params, settings=None):
    """Whole bring-up to ready, giving the trained settings and the model's eye at the trained pair."""
    given = {"seed": TRAIN_SEED, "ppm": 0.0}
    given.update(settings or {})
    given["eye_file"] = "train_eye.txt"
    figures = run(executable, work, params, "train", given)
    try:
        judge(figures, {**COMMON, **BRING_UP, **TRAIN})
        if figures["pair"] != 4 * figures["ctle1"] + figures["ctle2"]:
            raise ModelError(f"pair {figures['pair']:g} is not 4 ctle1 + ctle2")
    except ModelError as error:
        raise ModelError(f"train: {error}") from None
    figures.update(eye_figures(read_eye(pathlib.Path(work) / given["eye_file"])))
    if figures["eye_pair"] != figures["pair"]:
        raise ModelError(f"train: eye written at pair {figures['eye_pair']:g}, trained pair {figures['pair']:g}")
    log(f"train: pair {figures['pair']:g}, trims {[int(figures[key]) for key in TRIMS]}, codes "
        f"{figures['code_d']:g} and {figures['code_e']:g}, data offset {figures['data_offset']:g}, ready after "
        f"{figures['ready_words']:g} words, slicer eye {figures['eye_slicer_height_mv']:.1f} mV "
        f"{figures['eye_slicer_width_ui']:.3f} UI")
    return figures


def jtol(executable, work, params, ppm, sj_uipp, sj_hz, ripple_mv, ripple_hz, bits, seed):
    """Bring-up under frequency offset, jitter and ripple, then PRBS7 errors over bits after ready."""
    if bits <= 0:
        raise ModelError("jtol needs a positive bit count")
    # A tone on a clock harmonic meets every edge at the same phase, so it is a
    # fixed shift that the loop takes out, never jitter.
    harmonic = ripple_hz * 2 * UI
    if ripple_mv != 0 and abs(harmonic - round(harmonic)) < 1e-3:
        raise ModelError(f"a vddc ripple at {ripple_hz * 1e-9:g} GHz lies on a clock harmonic")
    settings = {"seed": seed, "ppm": float(ppm), "sj_uipp": float(sj_uipp), "sj_hz": float(sj_hz),
                "ripple_mv": float(ripple_mv), "ripple_hz": float(ripple_hz), "count_bits": int(bits)}
    name = "jtol_" + f"{ppm:+g}ppm".replace("+", "p").replace("-", "m")
    figures = run(executable, work, params, "jtol", settings, name=name)

    # A bring-up that ends without ready delivers no data, so every bit asked
    # for counts as an error; the run itself must still be whole.
    try:
        judge(figures, {**COMMON, **FAILED_BRING_UP})
        if figures["ready"] == 0:
            if figures["errors"] != 0 or figures["bits"] != 0:
                raise ModelError("errors counted without ready")
            log(f"{name}: bring-up ended without ready after {figures['ready_words']:g} words (fault "
                f"{figures['fault']:g}), so all {bits} bits count as errors")
            return {"errors": float(bits), "bits": float(bits), "lock_words": -1.0, "ready": 0.0,
                    "ready_words": figures["ready_words"], "edge_low_codes": float("nan"),
                    "edge_high_codes": float("nan"), "cpu_seconds": figures["cpu_seconds"]}
        judge(figures, {**COMMON, **BRING_UP})
        if figures["bits"] < bits:
            raise ModelError(f"{figures['bits']:g} bits counted where {bits} were asked")
    except ModelError as error:
        raise ModelError(f"{name}: {error}") from None
    result = {key: figures[key] for key in ("errors", "bits", "lock_words", "ready_words", "edge_low_codes",
                                            "edge_high_codes", "cpu_seconds")}
    result["ready"] = 1.0
    log(f"{name}: {result['errors']:g} errors in {result['bits']:g} bits, lock after {result['lock_words']:g} "
        f"words, ready after {result['ready_words']:g}")
    return result


def worst_start(per_start):
    """Start code with the most words to lock, the first of equals."""
    if not per_start:
        raise ModelError("no lock starts to pick a worst from")
    worst = None
    for start, words in per_start.items():
        if worst is None or words > per_start[worst]:
            worst = start
    return worst, per_start[worst]


def check_lock(figures, start):
    judge(figures, {**COMMON, **LOCK})
    if figures["start"] != start:
        raise ModelError(f"ran from start {figures['start']:g} where {start} was asked")
    if figures["locked"] == 1 and figures["lock_words"] > LOCK_LIMIT:
        raise ModelError(f"locked after {figures['lock_words']:g} words, beyond the limit of {LOCK_LIMIT}")
    if figures["locked"] == 0 and figures["lock_words"] != UNLOCKED_WORDS:
        raise ModelError(f"not locked but lock_words = {figures['lock_words']:g}")
    return int(figures["lock_words"])


def lock_settings(trained):
    for key in ("pair", "data_offset", "pair_swap") + TRIMS:
        if key not in trained:
            raise ModelError(f"the trained settings give no {key}")
    settings = {"ctle": int(trained["pair"]), "data_offset": int(trained["data_offset"]),
                "pair_swap": int(trained["pair_swap"])}
    settings.update({key: int(trained[key]) for key in TRIMS})
    return settings


def lock_sweep(executable, work, params, trained, starts=range(64)):
    """Word clocks to lock from each start code with the trained settings in force."""
    base = lock_settings(trained)
    per_start, unlocked, errors, bits, used = {}, [], 0, 0, 0.0
    for start in starts:
        name = f"lock_start{start:02d}"
        figures = run(executable, work, params, "lock", dict(base, seed=LOCK_SEED + start, start=start), name=name)
        try:
            per_start[start] = check_lock(figures, start)
        except ModelError as error:
            raise ModelError(f"{name}: {error}") from None
        if figures["locked"] == 0:
            unlocked.append(start)
        errors += int(figures["errors"])
        bits += int(figures["bits"])
        used += figures["cpu_seconds"]
    start, words = worst_start(per_start)
    log(f"lock sweep: worst {words} words from start {start}, {len(unlocked)} of {len(per_start)} starts "
        f"without lock {unlocked}, {errors} errors in {bits} bits after lock")
    return {"lock_words": words, "worst_start": start, "per_start": per_start, "unlocked": unlocked,
            "errors": errors, "bits": bits, "cpu_seconds": used}


def read_lock_trace(path):
    """Columns of a lock trace, one row per word clock from the loop's start, as numpy arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no lock trace {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith(LOCK_TRACE_TITLE) or tuple(lines[1].split()) != LOCK_TRACE_COLUMNS:
        raise ModelError(f"{path}: no lock trace header")

    # every row whole and finite
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(LOCK_TRACE_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}: line {number} is not a trace row: {line!r}")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path}: the bench traced no word clock")
    table = np.array(rows)
    trace = {name: table[:, column] for column, name in enumerate(LOCK_TRACE_COLUMNS)}

    # words in order from 1, codes and counts whole and in range, lock held once declared
    if not np.array_equal(trace["word"], np.arange(1, len(rows) + 1)):
        raise ModelError(f"{path}: word clocks are not in order from 1")
    for name, (low, high) in LOCK_TRACE_RANGES.items():
        if np.any((trace[name] < low) | (trace[name] > high)):
            raise ModelError(f"{path}: {name} leaves {low}..{high}")
    for name in LOCK_TRACE_COLUMNS:
        if name != "edge_error":
            if np.any(trace[name] != np.round(trace[name])):
                raise ModelError(f"{path}: {name} is not a whole number in every row")
            trace[name] = trace[name].astype(int)
    if np.any(np.diff(trace["lock"]) < 0):
        raise ModelError(f"{path}: lock falls after it was declared")
    return trace


def lock_trace(executable, work, params, trained, start, ppm, trace_name, seed):
    """Lock from one start code with the offset applied from the loop's start, and its per-word trace.

    The data runs on the 16 Gb/s grid until the loop starts, as in the
    transistor lane, so the start code still stands where it was put.
    Returns the lock figures and the trace.
    """
    if not trace_name or pathlib.Path(trace_name).name != trace_name or any(char.isspace() for char in trace_name):
        raise ModelError(f"the trace name {trace_name!r} is not a plain file name")
    settings = dict(lock_settings(trained), seed=seed, start=start, ppm=float(ppm), ppm_from_loop=1,
                    trace=trace_name)
    name = f"lock_trace_start{start:02d}_" + f"{ppm:+g}ppm".replace("+", "p").replace("-", "m")

    # never take a trace left by an earlier run
    work = pathlib.Path(work)
    path = work / trace_name
    path.unlink(missing_ok=True)
    figures = run(executable, work, params, "lock", settings, name=name)
    try:
        check_lock(figures, start)
        judge(figures, LOCK_TRACED)
        trace = read_lock_trace(path)
        if trace["word"].size != figures["trace_rows"]:
            raise ModelError(f"{trace['word'].size} trace rows where the bench wrote {figures['trace_rows']:g}")
        if trace["lock"][-1] != figures["locked"]:
            raise ModelError(f"the trace ends with lock {trace['lock'][-1]}, the figures give locked "
                             f"{figures['locked']:g}")
    except ModelError as error:
        raise ModelError(f"{name}: {error}") from None
    log(f"{name}: lock after {figures['lock_words']:g} words (locked {figures['locked']:g}), codes from "
        f"{trace['code_d'][0]} and {trace['code_e'][0]} to {trace['code_d'][-1]} and {trace['code_e'][-1]} over "
        f"{trace['word'].size} word clocks")
    return figures, trace


def count_mismatches(first, second, words):
    """Count of words 0..words-1 that differ or miss in either run, and the first of them or -1."""
    mismatches, first_index = 0, -1
    for index in range(words):
        if index not in first or index not in second or first[index] != second[index]:
            mismatches += 1
            if first_index < 0:
                first_index = index
    return mismatches, first_index


def compare(work, params, words, seed):
    """The same seeded lock run in Icarus and Verilator, every received word compared."""
    if words <= 0:
        raise ModelError("compare needs a positive word count")
    work = pathlib.Path(work)
    icarus = build(work, "icarus")
    verilator = reusable(work, "verilator")
    if verilator is None:
        verilator = model_executable(work, "verilator")
    else:
        log(f"reusing {verilator}, built from the same sources")
    settings = dict(COMPARE_SETTINGS, seed=seed, words=words)
    received, used = {}, {}
    for simulator, executable in (("icarus", icarus), ("verilator", verilator)):
        name = f"compare_{simulator}"
        figures = run(executable, work, params, "words", settings, simulator=simulator, name=name)
        judge(figures, {**COMMON, **WORDS})
        received[simulator] = parse_words((work / f"{name}.log").read_text())
        used[simulator] = figures["cpu_seconds"]
        log(f"{name}: {len(received[simulator])} words")
    mismatches, first = count_mismatches(received["icarus"], received["verilator"], words)
    log(f"compare: {mismatches} of {words} words differ" + (f", the first at word {first}" if first >= 0 else ""))
    return {"mismatches": mismatches, "words": words, "first_mismatch": first,
            "icarus_cpu_seconds": used["icarus"], "verilator_cpu_seconds": used["verilator"]}


def show(prefix, figures):
    for key, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{prefix}{key} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=pathlib.Path, default=HERE / "params_tt.txt",
                        help="parameter file of the model (default model/params_tt.txt)")
    parser.add_argument("--dir", type=pathlib.Path, default=ROOT / "build" / "model_run", help="run folder")
    parser.add_argument("--case", choices=("all", "train", "jtol", "lock", "compare", "build"), default="all")
    parser.add_argument("--bits", type=int, default=100000, help="bits counted in each jitter run")
    parser.add_argument("--words", type=int, default=3000, help="words compared between the simulators")
    args = parser.parse_args()
    work = args.dir.resolve()
    started = child_cpu()

    try:
        # build and train
        if not args.params.is_file():
            raise ModelError(f"no parameter file {args.params}")
        executable, trained = None, None
        if args.case == "build":
            build(work)
            print(f"cpu_seconds = {child_cpu() - started:.1f}", flush=True)
            return 0
        if args.case != "compare":
            before = child_cpu()
            executable = build(work)
            print(f"build_cpu_seconds = {child_cpu() - before:.1f}", flush=True)
        if args.case in ("all", "train", "lock"):
            trained = train(executable, work, args.params)
            show("train_", trained)

        # jitter at both frequency offsets
        if args.case in ("all", "jtol"):
            for ppm, seed in ((200.0, 2), (-200.0, 3)):
                found = jtol(executable, work, args.params, ppm, 0.3, 4e6, 3.0, 1.1e9, args.bits, seed)
                show("jtol_" + f"{ppm:+g}ppm_".replace("+", "p").replace("-", "m"), found)

        # lock from every start code
        if args.case in ("all", "lock"):
            swept = lock_sweep(executable, work, args.params, trained)
            show("lock_", {key: swept[key] for key in ("lock_words", "worst_start", "errors", "bits",
                                                       "cpu_seconds")})
            print(f"lock_unlocked_starts = {len(swept['unlocked'])}", flush=True)
            log("lock words per start: " + " ".join(f"{start}:{words}" for start, words in
                                                     swept["per_start"].items()))

        # the two simulators
        if args.case in ("all", "compare"):
            show("compare_", compare(work, args.params, args.words, 4))
    except ModelError as error:
        log(f"cannot run: {error}")
        print(f"cpu_seconds = {child_cpu() - started:.1f}", flush=True)
        return 2
    print(f"cpu_seconds = {child_cpu() - started:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
