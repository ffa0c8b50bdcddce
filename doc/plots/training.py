#!/usr/bin/env python3
"""Bring-up training trace

Drawn from one case of the logic bench (tb/logic_bench.sv around the model,
run by tb/run_logic.py --trace CASE FILE). It reads that trace file, one line
per word clock, and the bring-up state names from rtl/bringup.sv.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_inputs  # noqa: E402
from plot_inputs import PlotError, log  # noqa: E402

ROOT = plot_inputs.ROOT
NAME = "training"


def draw(trace, states, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    words = trace["word"] / 1e3
    changes = plot_inputs.state_changes(trace["word"], trace["state"])
    figure, (codes, errors, strip) = plt.subplots(3, 1, figsize=(7.5, 5), dpi=100, sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 1.2, 2]})

    # interpolator and CTLE codes
    # a code that wraps from 63 to 0 leaves a gap, not a line across the axis
    for name, color in (("code_e", "tab:blue"), ("code_d", "tab:orange")):
        codes.step(*plot_inputs.break_wraps(words, trace[name]), where="post", lw=0.8, color=color, label=name)
    codes.set_ylim(-2, 65)
    codes.set_yticks([0, 16, 32, 48, 63])
    codes.set_ylabel("interpolator code")
    ctle = codes.twinx()
    ctle.step(words, trace["ctle1"], where="post", lw=1.2, color="tab:green", label="ctle1")
    ctle.step(words, trace["ctle2"] + 0.08, where="post", lw=1.2, color="tab:red", ls="--", label="ctle2")
    ctle.set_ylim(-0.1, 3.2)
    ctle.set_yticks([0, 1, 2, 3])
    ctle.set_ylabel("CTLE code")
    handles = codes.get_legend_handles_labels()[0] + ctle.get_legend_handles_labels()[0]
    codes.legend(handles, [handle.get_label() for handle in handles], fontsize=7, ncol=4, loc="lower right",
                 bbox_to_anchor=(1.0, 1.0), frameon=False, borderaxespad=0.2)
    figure.suptitle(title, fontsize=10, x=0.02, ha="left")

    # PRBS7 errors that the logic's checker counts per word
    errors.step(words, trace["word_errors"], where="post", lw=0.6, color="tab:purple")
    errors.set_ylim(-1, 33)
    errors.set_yticks([0, 16, 32])
    errors.set_ylabel("errors/word", fontsize=8)

    # bring-up state, one row per state that the case visits
    visited = sorted({state for _, state in changes})
    row = {state: index for index, state in enumerate(visited)}
    strip.step(words, [row[state] for state in trace["state"]], where="post", lw=0.8, color="black")
    strip.set_yticks(range(len(visited)))
    strip.set_yticklabels([states.get(state, f"state {state}") for state in visited], fontsize=5.5)
    strip.set_ylim(-0.5, len(visited) - 0.5)
    strip.set_xlabel("word clocks (thousands)")
    for axis in (codes, errors, strip):
        axis.grid(alpha=0.3)
    strip.set_xlim(words[0], words[-1])
    figure.tight_layout()
    plot_inputs.save(figure, path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the training trace of one logic bench case.")
    parser.add_argument("--trace", type=Path, required=True, help="trace file of tb/run_logic.py --trace")
    parser.add_argument("--case", default="full_0ppm_d1first", help="case name for the title")
    parser.add_argument("--bringup", type=Path, default=plot_inputs.BRINGUP, help="sequencer source with the states")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "training.png")
    args = parser.parse_args(argv)

    # read the trace and the state names
    trace = plot_inputs.read_trace(args.trace)
    states = plot_inputs.bringup_states(args.bringup)
    unknown = sorted(set(np.unique(trace["state"]).tolist()) - set(states))
    if unknown:
        raise PlotError(f"the trace holds states {unknown} that {args.bringup} does not name")
    changes = plot_inputs.state_changes(trace["word"], trace["state"])
    log(NAME, f"{args.trace}: {trace['word'].size} word clocks, {len(changes)} state changes, last state "
              f"{states[changes[-1][1]]} from word {changes[-1][0]}")
    log(NAME, f"final codes: data {trace['code_d'][-1]}, edge {trace['code_e'][-1]}, CTLE {trace['ctle1'][-1]} "
              f"{trace['ctle2'][-1]}")

    # draw
    draw(trace, states, args.output, f"Bring-up of logic bench case {args.case} on the model")
    log(NAME, f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"{NAME}: cannot draw: {error}", file=sys.stderr)
        sys.exit(1)
