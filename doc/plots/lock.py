#!/usr/bin/env python3
"""Lock trace, transistors and model"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_inputs  # noqa: E402
from plot_inputs import PlotError, log  # noqa: E402

ROOT = plot_inputs.ROOT
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import lane  # noqa: E402
import measure  # noqa: E402
import run_model  # noqa: E402

NAME = "lock"


def lane_trace(path):
    try:
        return lane.read_trace(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def model_trace(path):
    try:
        return run_model.read_lock_trace(path)
    except run_model.ModelError as error:
        raise PlotError(str(error)) from None


def first_lock(trace):
    """Word of the first row with lock asserted, or None without lock."""
    lock = np.asarray(trace["lock"])
    if np.any((lock != 0) & (lock != 1)):
        raise PlotError("the lock column holds values other than 0 and 1")
    locked = np.nonzero(lock == 1)[0]
    return int(trace["word"][locked[0]]) if locked.size else None


def draw(lane_rows, model_rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (codes, errors) = plt.subplots(2, 1, figsize=(8, 4.5), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})

    # data and edge codes of both runs
    # Both traces count word 1 as the loop's first word clock, so they share the axis as they are.
    for rows, style, source in ((lane_rows, "-", "transistors"), (model_rows, "--", "model")):
        for name, color in (("code_e", "tab:blue"), ("code_d", "tab:orange")):
            codes.step(*plot_inputs.break_wraps(rows["word"], rows[name]), where="post", ls=style, lw=1.0,
                       color=color, label=f"{name}, {source}")
        errors.step(rows["word"], rows["errors"], where="post", ls=style, lw=0.8, color="tab:purple")

    # lock of each run
    for rows, style in ((lane_rows, "-"), (model_rows, "--")):
        word = first_lock(rows)
        if word is not None:
            for axis in (codes, errors):
                axis.axvline(word, ls=style, lw=0.8, color="grey")

    codes.set_ylim(-2, 65)
    codes.set_yticks([0, 16, 32, 48, 63])
    codes.set_ylabel("interpolator code")
    codes.legend(fontsize=7, ncol=4, loc="lower right", bbox_to_anchor=(1.0, 1.0), frameon=False,
                 borderaxespad=0.2)
    figure.suptitle(title, fontsize=10, x=0.02, ha="left")
    errors.set_ylim(-1, 33)
    errors.set_yticks([0, 16, 32])
    errors.set_ylabel("errors/word", fontsize=8)
    errors.set_xlabel("word clocks from the loop's start (grey lines: lock)")
    for axis in (codes, errors):
        axis.grid(alpha=0.3)
    errors.set_xlim(1, max(lane_rows["word"][-1], model_rows["word"][-1]))
    figure.tight_layout()
    size = plot_inputs.save(figure, path)
    plt.close(figure)
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the loop's lock in the transistor lane and in the model.")
    parser.add_argument("--lane-trace", type=Path, required=True, help="loop trace of the transistor lane run")
    parser.add_argument("--model-trace", type=Path, required=True, help="lock trace of the model bench")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--title", help="corner of the run, named in the title (for example \"ss, wire 1\")")
    args = parser.parse_args(argv)

    # read both traces
    lane_rows = lane_trace(args.lane_trace)
    model_rows = model_trace(args.model_trace)
    for label, rows in (("transistors", lane_rows), ("model", model_rows)):
        word = first_lock(rows)
        log(NAME, f"{label}: {rows['word'].size} word clocks, codes {rows['code_d'][0]:g} and {rows['code_e'][0]:g} "
                  f"to {rows['code_d'][-1]:g} and {rows['code_e'][-1]:g}, "
                  + (f"lock from word {word}" if word is not None else "no lock"))

    # draw
    title = "Lock from the start codes" + (f" at {args.title}" if args.title else "")
    size = draw(lane_rows, model_rows, args.output, title + ", transistors (solid) and model (dashed)")
    log(NAME, f"wrote {args.output}, {size[0]}x{size[1]} px")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"{NAME}: cannot draw: {error}", file=sys.stderr)
        sys.exit(1)
