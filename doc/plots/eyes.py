#!/usr/bin/env python3
"""Slicer input eyes, transistors and model

Drawn from one run of the lane bench (bench/lane.py --lane). From its run
folder it reads lane.dat (the transistor lane's transient), train_eye.txt and
train.log (the model's training run in the same folder), header.spice (the
corner) and lane.out (the bench's stdout, saved there).
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_inputs  # noqa: E402
from plot_inputs import PlotError, log  # noqa: E402

import lane  # noqa: E402
import measure  # noqa: E402
import run_model  # noqa: E402

ROOT = plot_inputs.ROOT
UI = lane.UI
NAME = "eyes"
HEADER = re.compile(r"^\* (\S+) wire=(\S+)$")
# The bench's scan guess is printed to 0.01 ps, which can move the scan grid and
# so the measured width by one step of 0.25 ps.
TOLERANCE = {"eye_height_mv": 1.0, "eye_width_ui": 0.25e-12 / UI + 1e-6, "eye_centre_ps": 0.3}
MODEL_TOLERANCE = {"eye_slicer_height_mv": 0.01, "eye_slicer_width_ui": 1e-4}


def corner_of(run):
    """Corner and wire load from the run folder's header."""
    path = plot_inputs.existing(Path(run) / "header.spice", "corner header")
    first = path.read_text().splitlines()[:1]
    match = HEADER.match(first[0]) if first else None
    if match is None:
        raise PlotError(f"{path}: the first line names no corner and wire load")
    return match.group(1), float(match.group(2))


def transistor_eye(run, figures):
    """Folded slicer input of the transistor lane over the compared bits, and its eye."""
    table = lane.read_table(Path(run) / "lane.dat", ["time", "v(xlane.sp)", "v(xlane.sn)"])
    time = table["time"]
    diff = table["v(xlane.sp)"] - table["v(xlane.sn)"]

    # same window and scan as the bench's evaluate()
    sent = measure.prbs7(lane.SETTLE_BITS + lane.COMPARE_BITS + lane.TAIL_BITS, seed=lane.PRBS_SEED)
    window = sent[lane.SETTLE_BITS:lane.SETTLE_BITS + lane.COMPARE_BITS]
    first = lane.DATA_START + lane.SETTLE_BITS * lane.DATA_UI
    guess = figures["frontend_delay_ps"] * 1e-12
    delays = np.arange(guess - 1.5 * UI, guess + 1.5 * UI, 0.25e-12)
    height, width, centre = measure.eye(time, diff, window, first, lane.DATA_UI, delays)
    found = {"eye_height_mv": height * 1e3, "eye_width_ui": width, "eye_centre_ps": centre * 1e12}
    for name, tolerance in TOLERANCE.items():
        plot_inputs.check_close(name, found[name], figures[name], tolerance)

    centres = first + np.arange(lane.COMPARE_BITS) * lane.DATA_UI + centre
    low_one, high_zero = plot_inputs.inner_levels(time, diff, window, centres)
    return {"pieces": plot_inputs.fold(time, diff * 1e3, centres, lane.DATA_UI), "low_one": low_one * 1e3,
            "high_zero": high_zero * 1e3, "height": figures["eye_height_mv"], "width": figures["eye_width_ui"],
            "bits": window.size}


def model_eye(run, figures):
    """Folded slicer input of the model's training run, and its eye."""
    eye = run_model.read_eye(Path(run) / "train_eye.txt")
    found = run_model.eye_figures(eye)
    for name, tolerance in MODEL_TOLERANCE.items():
        plot_inputs.check_close(f"model {name}", found[name], figures[f"model_{name}"], tolerance)
    time = eye["time_ps"] * 1e-12
    value = eye["slicer_mv"] * 1e-3
    centres = eye["first_bit_ps"] * 1e-12 + np.arange(eye["bits"].size) * UI + found["eye_slicer_centre_ps"] * 1e-12
    low_one, high_zero = plot_inputs.inner_levels(time, value, eye["bits"], centres)
    return {"pieces": plot_inputs.fold(time, value * 1e3, centres), "low_one": low_one * 1e3,
            "high_zero": high_zero * 1e3, "height": found["eye_slicer_height_mv"],
            "width": found["eye_slicer_width_ui"], "bits": eye["bits"].size}


def draw(panels, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    reach = max(np.abs(piece[:, 1]).max() for _, eye in panels for piece in eye["pieces"])
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharex=True, sharey=True)
    for axis, (label, eye) in zip(axes, panels):
        axis.add_collection(LineCollection(eye["pieces"], colors="tab:blue", linewidths=0.5, alpha=0.2))

        # inner opening at the centre and the open width on the threshold
        axis.annotate("", xy=(0, eye["low_one"]), xytext=(0, eye["high_zero"]),
                      arrowprops={"arrowstyle": "<->", "color": "tab:red", "lw": 1.2})
        axis.annotate("", xy=(eye["width"] / 2, 0), xytext=(-eye["width"] / 2, 0),
                      arrowprops={"arrowstyle": "<->", "color": "tab:red", "lw": 1.2})
        axis.set_title(f"{label}: {eye['height']:.1f} mV, {eye['width']:.3f} UI, {eye['bits']} bits", fontsize=9)
        axis.set_xlabel("time from eye centre (UI)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slicer input (mV differential)")
    axes[0].set_xlim(-1, 1)
    axes[0].set_ylim(-1.1 * reach, 1.1 * reach)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    plot_inputs.save(figure, path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the transistor and model eyes of one lane run.")
    parser.add_argument("--run", type=Path, required=True, help="run folder of bench/lane.py --lane")
    parser.add_argument("--figures", type=Path, help="the bench's saved stdout (default RUN/lane.out)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "eyes_ss.png")
    args = parser.parse_args(argv)

    # read the run
    run = args.run.resolve()
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    corner, wire = corner_of(run)
    figures = plot_inputs.read_figures(args.figures or run / "lane.out")
    names = ["frontend_delay_ps", "errors", "bits", "model_eye_slicer_height_mv", "model_eye_slicer_width_ui",
             *TOLERANCE]
    plot_inputs.needed(figures, names, "the lane bench's output")
    plot_inputs.same_codes(figures, run_model.parse_output(plot_inputs.existing(run / "train.log",
                                                                                "training log").read_text()))
    log(NAME, f"lane run {run} at {corner}, wire {wire:g}: {figures['errors']:g} errors in {figures['bits']:g} bits")

    # fold both eyes
    transistors = transistor_eye(run, figures)
    log(NAME, f"transistors: {transistors['height']:.1f} mV, {transistors['width']:.3f} UI, inner levels "
              f"{transistors['high_zero']:.1f} to {transistors['low_one']:.1f} mV")
    model = model_eye(run, figures)
    log(NAME, f"model: {model['height']:.1f} mV, {model['width']:.3f} UI, inner levels "
              f"{model['high_zero']:.1f} to {model['low_one']:.1f} mV")

    # draw
    draw([("transistors (schematic)", transistors), ("model", model)], args.output,
         f"Slicer input eye at {corner}, wire {wire:g}")
    log(NAME, f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, measure.MeasureError, run_model.ModelError) as error:
        print(f"{NAME}: cannot draw: {error}", file=sys.stderr)
        sys.exit(1)
