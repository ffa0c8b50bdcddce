"""Model bench: characterisation, training, jitter tolerance and estimates"""

import argparse
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import estimate  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

ROOT = spicerun.ROOT
UI = characterise.UI
CHANNEL_17DB = ROOT / "channel" / "channel_17db.sp"
PARAMS_17DB = "rx_params_17db.txt"
DATA_SOURCE = ROOT / "model" / "data_source.sv"
CHAR_BUDGET_CPU_S = 120.0

# jitter tolerance
SJ_UIPP = 0.3
SJ_HZ = 4e6
JTOL_RUNS = ((200.0, 2), (-200.0, 3))
JTOL_BITS = 100_000

# 17 dB channel, lock sweep and simulators
CHANNEL17_BITS = 100_000
CHANNEL17_SEED = 4
COMPARE_WORDS = 1000
COMPARE_SEED = 5
LOCK_LIMIT_WORDS = 2000

# error-rate assumptions
# The transistor runs are noiseless in transient, so the sampling clocks' random
# jitter is assumed. The bound on the loop's dither and the untracked part of the
# sinusoidal jitter is 3.5 codes (0.11 UI) either side: a code of dither plus a
# few words of loop latency at the 0.44 code per word that 200 ppm and the jitter need.
RANDOM_JITTER_PS = 0.5
SJ_RESIDUE_UI = 0.11

TRAINED = ("ctle1", "ctle2", "pair", "trim_d0", "trim_d1", "trim_e0", "trim_e1", "code_d", "code_e",
           "data_offset", "pair_swap", "d1_first", "ready_words", "lock_words", "eye_slicer_height_mv",
           "eye_slicer_width_ui", "eye_ctle_height_mv", "eye_ctle_width_ui")


def cpu_seconds():
    return characterise.child_cpu()


def figure(name, value, digits=6):
    value = float(value)
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    text = f"{int(value)}" if value == int(value) and abs(value) < 1e15 else f"{value:.{digits}g}"
    print(f"{name} = {text}", flush=True)


def needed(results, names, what):
    """Figures that a model run must have returned, as floats."""
    missing = [name for name in names if name not in results]
    if missing:
        raise measure.MeasureError(f"the {what} returned no {', '.join(missing)}")
    values = {name: float(results[name]) for name in names}
    garbled = [name for name, value in values.items() if not np.isfinite(value)]
    if garbled:
        raise measure.MeasureError(f"the {what} returned a non-finite {', '.join(garbled)}")
    return values


def launch_phase():
    """Phase within a UI at which the model's data source launches its bits at 0 ppm."""
    if not DATA_SOURCE.is_file():
        raise measure.MeasureError(f"missing model source {DATA_SOURCE}")
    match = re.search(r"parameter\s+real\s+START_PS\s*=\s*(-?[0-9.]+)", DATA_SOURCE.read_text())
    if not match:
        raise measure.MeasureError(f"{DATA_SOURCE.name}: no START_PS launch instant")
    return (float(match.group(1)) * 1e-12) % UI


def code_in_range(value, name, low, high):
    if value != int(value) or not low <= value <= high:
        raise measure.MeasureError(f"trained {name} {value:g} lies outside {low}..{high}")
    return int(value)


def estimates(found, trained, supply_jitter):
    """Peak-distortion eyes and the error-rate estimate at the trained codes."""
    frontend, slicers, sampling = found["frontend"], found["slicers"], found["sampling"]
    pair = code_in_range(trained["pair"], "CTLE pair", 0, characterise.PAIRS - 1)
    if pair != 4 * trained["ctle1"] + trained["ctle2"]:
        raise measure.MeasureError(f"trained pair {pair} is not ctle1 * 4 + ctle2")
    code = code_in_range(trained["code_d"], "data code", 0, characterise.CODES - 1)
    entry = frontend["pairs"][pair]
    first, last = frontend["span"]
    time = frontend["time"][first:last]
    transfer = (frontend["grid"], frontend["transfer"])
    centre = entry["delay"] + UI / 2
    scan = centre + np.arange(-1.5 * UI, 1.5 * UI, estimate.SCAN_STEP)
    phase = launch_phase()

    # sample ages of the trained data code
    ages = {slicer: estimate.decided_age(characterise.I_CROSSING + sampling[slicer][code], phase, centre)
            for slicer in ("d0", "d1")}
    for slicer, age in ages.items():
        log(f"{slicer} samples {(age - centre) * 1e12:+.2f} ps from the pulse centre at data code {code}")

    # Superpose the linear pulses, then map the worst levels as the model does:
    # through the CTLE chain's static compression, then, for the slicer input,
    # the residual offset and the gain stage's characterised transfer.
    chain = (frontend["chain_grid"], entry["chain"])
    slicer_eye = estimate.pd_eye(time, entry["gain"][first:last], scan, entry["residual"], transfer, chain=chain)
    ctle_eye = estimate.pd_eye(time, entry["ctle"][first:last], scan, entry["ctle_offset"], chain=chain)
    result = {
        "pd_eye_height_mv": 1e3 * min(estimate.pd_height(time, entry["gain"][first:last], age, entry["residual"],
                                                         transfer, chain=chain) for age in ages.values()),
        "pd_eye_width_ui": slicer_eye["width_ui"],
        "pd_ctle_eye_height_mv": 1e3 * min(estimate.pd_height(time, entry["ctle"][first:last], age,
                                                              entry["ctle_offset"], chain=chain)
                                           for age in ages.values()),
        "pd_ctle_eye_width_ui": ctle_eye["width_ui"],
    }
    if slicer_eye["width_ui"] > 0:
        result["pd_sampling_offset_ui"] = max(abs(age - slicer_eye["centre"]) for age in ages.values()) / UI

    # error rate of each data slicer from its statistical eye
    noise = characterise.slicer_sigma(slicers["noise"], frontend["gain"], entry["noise"])
    bound = SJ_RESIDUE_UI * UI + supply_jitter
    result.update({"noise_sigma_mv": noise * 1e3, "slicer_noise_mv": slicers["noise"] * 1e3,
                   "frontend_noise_mv": entry["noise"] * 1e3, "random_jitter_ps": RANDOM_JITTER_PS,
                   "sj_residue_ui": SJ_RESIDUE_UI, "jitter_bound_ps": bound * 1e12})
    rates = {}
    for slicer, age in ages.items():
        trim = code_in_range(trained[f"trim_{slicer}"], f"trim of {slicer}", 0, characterise.CODES - 1)
        found_rate = estimate.error_rate(time, entry["gain"][first:last], age, noise, RANDOM_JITTER_PS * 1e-12,
                                         bound, slicers[slicer]["table"][trim], entry["residual"], transfer,
                                         chain=chain)
        log(f"{slicer}: estimated log10 BER {found_rate['log10_ber']:.2f}, set by {found_rate['set_by']} "
            f"(PRBS7 {found_rate['log10_prbs7']:.2f}, peak distortion {found_rate['log10_pd']:.2f})")
        result[f"log10_ber_prbs7_{slicer}"] = found_rate["log10_prbs7"]
        result[f"log10_ber_pd_{slicer}"] = found_rate["log10_pd"]
        rates[slicer] = 10.0 ** found_rate["log10_ber"]
    worst, rate = estimate.worst_rate(rates)
    log(f"jtol_log10_ber is an estimate from the model's statistical eye at the trained codes, set by {worst}: "
        f"Gaussian noise of {noise * 1e3:.3f} mV sigma at the slicer input, {RANDOM_JITTER_PS} ps rms random "
        f"jitter and {bound * 1e12:.2f} ps of bounded jitter either side")
    result["jtol_log10_ber"] = estimate.floored_log10(rate)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder when run outside signoff")
    parser.add_argument("--channel", default=str(characterise.CHANNEL), help="board channel netlist")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once in the characterisation")
    args = parser.parse_args()
    started = clock.time()
    try:
        import run_model
    except ImportError as error:
        raise measure.MeasureError(f"the model runner cannot be imported ({error})") from None
    failures = []

    # prepare the run folder
    work = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "model")
    work = spicerun.prepare(work, args.corner, args.wire).resolve()
    header = (work / "header.spice").read_text()
    vdd = float([line for line in header.splitlines() if line.startswith(".param vdd=")][0].split("=")[1])
    mismatch = lane.draw_mismatch()
    log(f"run folder {work}, vdd {vdd} V, mismatch seed {lane.MISMATCH_SEED} at "
        f"{lane.MISMATCH_SIGMA * 1e3:.0f} mV sigma, board channel {args.channel}")

    # characterise and write the parameter files
    found = characterise.characterise(work, mismatch, vdd, args.jobs, args.channel)
    params = work / characterise.PARAMS_NAME
    label = characterise.corner_label(work, args.corner, args.wire, args.channel)
    params.write_text(characterise.params_text(label, found["frontend"], found["slicers"], found["sampling"],
                                               found["supply"]))
    char_cpu = cpu_seconds()
    log(f"characterisation done in {char_cpu:.0f} CPU s, parameters in {params}")
    if char_cpu > CHAR_BUDGET_CPU_S:
        log(f"characterisation took {char_cpu:.0f} CPU s, over its {CHAR_BUDGET_CPU_S:.0f} CPU s budget")
    params17 = work / PARAMS_17DB
    label17 = characterise.corner_label(work, args.corner, args.wire, CHANNEL_17DB)
    params17.write_text(characterise.second_channel_params(work, found, CHANNEL_17DB, label17))
    log(f"17 dB channel parameters in {params17}")

    # supply-induced jitter
    # The ripple away from the clock's harmonics goes through the worst delay
    # per mV. The model applies it as one tone at its strongest line with the
    # record's peak as amplitude, which bounds the record at every edge.
    supply, ripple = found["supply"], found["ripple"]
    ripple_mv, ripple_hz = ripple["peak"] * 1e3, ripple["frequency"]
    supply_jitter = abs(supply) * ripple_mv
    log(f"vddc ripple away from the clock's harmonics {ripple['pp'] * 1e3:.3f} mVpp, {ripple_mv:.3f} mV peak, "
        f"strongest at {ripple_hz * 1e-9:.4g} GHz, through {supply * 1e12:+.4f} ps/mV ({found['supply_edge']} at "
        f"code {found['supply_code']}, the worst of the data interpolator's codes)")
    figure("supply_ps_per_mv", supply * 1e12)
    figure("supply_worst_code", found["supply_code"])
    figure("vddc_ripple_off_harmonic_mvpp", ripple["pp"] * 1e3)
    figure("vddc_ripple_off_harmonic_mv", ripple_mv)
    figure("vddc_ripple_off_harmonic_ghz", ripple_hz * 1e-9)
    figure("supply_jitter_ps", supply_jitter * 1e12)

    # build and train the model
    try:
        executable = run_model.model_executable(work)
        trained = needed(run_model.train(executable, work, params), TRAINED, "training run")
    except (run_model.ModelError, measure.MeasureError) as error:
        raise measure.MeasureError(f"model build or training failed: {error}") from error
    log(f"trained: CTLE {trained['ctle1']:.0f} {trained['ctle2']:.0f}, data code {trained['code_d']:.0f}, "
        f"edge code {trained['code_e']:.0f}, ready after {trained['ready_words']:.0f} word clocks")
    for name in ("ctle1", "ctle2", "trim_d0", "trim_d1", "trim_e0", "trim_e1"):
        figure(name, trained[name])
    figure("code_data", trained["code_d"])
    figure("code_edge", trained["code_e"])
    figure("data_offset", trained["data_offset"])
    figure("pair_swap", trained["pair_swap"])
    figure("d1_first", trained["d1_first"])
    figure("ready_words", trained["ready_words"])
    figure("train_lock_words", trained["lock_words"])
    for name in ("eye_slicer_height_mv", "eye_slicer_width_ui", "eye_ctle_height_mv", "eye_ctle_width_ui"):
        figure(f"model_{name}", trained[name])

    # peak distortion and the error-rate estimate
    try:
        for name, value in estimates(found, trained, supply_jitter).items():
            figure(name, value)
    except (estimate.EstimateError, measure.MeasureError) as error:
        failures.append(f"estimates: {error}")

    # jitter tolerance at both frequency offsets
    try:
        errors, bits = 0, 0
        for ppm, seed in JTOL_RUNS:
            log(f"jitter tolerance at {ppm:+.0f} ppm, {SJ_UIPP} UIpp at {SJ_HZ * 1e-6:g} MHz, "
                f"{ripple_mv:.3f} mV of vddc ripple at {ripple_hz * 1e-9:.4g} GHz, {JTOL_BITS} bits, seed {seed}")
            run = needed(run_model.jtol(executable, work, params, ppm, SJ_UIPP, SJ_HZ, ripple_mv, ripple_hz,
                                        JTOL_BITS, seed), ("errors", "bits", "lock_words", "ready_words"),
                         f"jitter tolerance run at {ppm:+.0f} ppm")
            if run["bits"] < JTOL_BITS:
                raise measure.MeasureError(f"the run at {ppm:+.0f} ppm counted {run['bits']:.0f} bits, "
                                           f"not {JTOL_BITS}")
            side = "plus" if ppm > 0 else "minus"
            figure(f"jtol_errors_{side}_{abs(ppm):.0f}ppm", run["errors"])
            figure(f"jtol_lock_words_{side}_{abs(ppm):.0f}ppm", run["lock_words"])
            errors += run["errors"]
            bits += run["bits"]
        figure("jtol_errors", errors)
        figure("jtol_bits", bits)
    except (run_model.ModelError, measure.MeasureError) as error:
        failures.append(f"jitter tolerance: {error}")

    # lock from every interpolator code
    try:
        sweep = run_model.lock_sweep(executable, work, params, trained)
        worst = needed(sweep, ("lock_words", "worst_start"), "lock sweep")
        per_start = sweep.get("per_start")
        if not per_start or len(per_start) != characterise.CODES:
            raise measure.MeasureError("the lock sweep did not report every start code")
        stuck = sorted(code for code, words in per_start.items() if words > LOCK_LIMIT_WORDS)
        if stuck:
            log(f"no lock within {LOCK_LIMIT_WORDS} word clocks from codes {stuck}")
        figure("lock_words", worst["lock_words"])
        figure("lock_worst_start", worst["worst_start"])
        figure("lock_unlocked_starts", len(stuck))
    except (run_model.ModelError, measure.MeasureError) as error:
        failures.append(f"lock sweep: {error}")

    # 17 dB channel at 0 ppm
    try:
        work17 = work / "channel17"
        work17.mkdir(exist_ok=True)
        log(f"17 dB channel at 0 ppm, {CHANNEL17_BITS} bits, seed {CHANNEL17_SEED}")
        run = needed(run_model.jtol(executable, work17, params17, 0.0, 0.0, SJ_HZ, ripple_mv, ripple_hz,
                                    CHANNEL17_BITS, CHANNEL17_SEED), ("errors", "bits", "lock_words"),
                     "17 dB channel run")
        if run["bits"] < CHANNEL17_BITS:
            raise measure.MeasureError(f"the 17 dB run counted {run['bits']:.0f} bits, not {CHANNEL17_BITS}")
        figure("channel17_errors", run["errors"])
        figure("channel17_bits", run["bits"])
        figure("channel17_lock_words", run["lock_words"])
    except (run_model.ModelError, measure.MeasureError, OSError) as error:
        failures.append(f"17 dB channel: {error}")

    # Icarus against Verilator
    # The comparison runs in the main folder, so that it reuses the Verilator build
    # of the same sources and builds only Icarus.
    try:
        log(f"Icarus and Verilator on one seeded case, {COMPARE_WORDS} words, seed {COMPARE_SEED}")
        compared = needed(run_model.compare(work, params, COMPARE_WORDS, COMPARE_SEED),
                          ("mismatches", "words"), "simulator comparison")
        if compared["words"] < COMPARE_WORDS:
            raise measure.MeasureError(f"the simulators compared {compared['words']:.0f} words, not {COMPARE_WORDS}")
        figure("simulator_mismatches", compared["mismatches"])
        figure("simulator_words", compared["words"])
    except (run_model.ModelError, measure.MeasureError, OSError) as error:
        failures.append(f"simulators: {error}")

    # report the CPU time
    figure("char_cpu_s", char_cpu, 4)
    figure("model_seconds", clock.time() - started, 4)
    figure("cpu_seconds", cpu_seconds(), 4)
    for failure in failures:
        print(f"model bench failed: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError, estimate.EstimateError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        print(f"cpu_seconds = {cpu_seconds():.4g}", flush=True)
        sys.exit(1)
