#!/usr/bin/env python3
"""Estimated error rate across the UI

Drawn from the model's characterisation in one run of the lane bench
(bench/lane.py --lane). From its run folder it reads rx_params.txt (the model's
parameters at the run's corner), train.log (the codes that the logic trained
on the model), header.spice (the corner) and lane.out (the bench's stdout,
saved there, for the clock supply ripple that the model applies). The rates
are the model bench's own estimate, with its noise and jitter assumptions.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_inputs  # noqa: E402
from plot_inputs import PlotError, log  # noqa: E402

import eyes  # noqa: E402
import estimate  # noqa: E402
import measure  # noqa: E402
import run_model  # noqa: E402

ROOT = plot_inputs.ROOT
NAME = "bathtub"
OFFSETS_UI = np.round(np.arange(-0.75, 0.7501, 0.01), 6)
TARGET_LOG10 = -12.0


def draw(tub, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (slicer, curve), color, style in zip(tub["slicers"].items(), ("tab:blue", "tab:orange"), ("-", "--")):
        axis.plot(tub["offsets_ui"], curve["log10_ber"], color=color, lw=1.2, ls=style, label=slicer.upper())
        axis.plot([curve["trained_ui"]], [curve["trained_log10_ber"]], "o", color=color, ms=5,
                  label=f"{slicer.upper()} trained, {curve['trained_ui']:+.3f} UI")
    axis.axhline(TARGET_LOG10, color="tab:red", lw=0.8, ls="--", label="1e-12")
    axis.text(0.02, 0.45, f"noise {tub['noise_sigma'] * 1e3:.2f} mV rms\nrandom jitter "
                          f"{tub['jitter_sigma'] * 1e12:.1f} ps rms\nbounded jitter "
                          f"\u00b1{tub['jitter_bound'] * 1e12:.2f} ps\nfloor 1e{estimate.LOG10_FLOOR:.0f}",
              transform=axis.transAxes, fontsize=7, va="center")
    axis.set_xlim(tub["offsets_ui"][0], tub["offsets_ui"][-1])
    axis.set_ylim(estimate.LOG10_FLOOR - 1, 0)
    axis.set_xlabel("sampling offset from the peak-distortion eye centre (UI)")
    axis.set_ylabel("log10 BER (estimate)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    plot_inputs.save(figure, path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the model's error-rate estimate across the UI.")
    parser.add_argument("--run", type=Path, required=True, help="run folder of bench/lane.py --lane")
    parser.add_argument("--figures", type=Path, help="the bench's saved stdout (default RUN/lane.out)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "bathtub.png")
    args = parser.parse_args(argv)

    # read the run
    run = args.run.resolve()
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    corner, wire = eyes.corner_of(run)
    figures = plot_inputs.read_figures(args.figures or run / "lane.out")
    plot_inputs.needed(figures, ["model_vddc_ripple_off_harmonic_mv"], "the lane bench's output")
    trained = run_model.parse_output(plot_inputs.existing(run / "train.log", "training log").read_text())
    plot_inputs.same_codes(figures, trained)
    found = plot_inputs.model_inputs(plot_inputs.read_params(run / "rx_params.txt"))
    supply_jitter = abs(found["supply"]) * figures["model_vddc_ripple_off_harmonic_mv"]
    log(NAME, f"lane run {run} at {corner}, wire {wire:g}: CTLE pair {trained['pair']:g}, data code "
              f"{trained['code_d']:g}, supply-induced jitter {supply_jitter * 1e12:.3f} ps")

    # the model bench's estimate at the trained codes, for the log
    at_codes = plot_inputs.model_bench.estimates(found, trained, supply_jitter)
    log(NAME, f"at the trained codes: peak-distortion eye {at_codes['pd_eye_height_mv']:.1f} mV "
              f"{at_codes['pd_eye_width_ui']:.3f} UI, log10 BER {at_codes['jtol_log10_ber']:.2f}")

    # sweep the sampling instant
    tub = plot_inputs.bathtub(found, trained, supply_jitter, OFFSETS_UI)
    for slicer, curve in tub["slicers"].items():
        below = OFFSETS_UI[curve["log10_ber"] <= TARGET_LOG10]
        opening = f"{below[0]:+.2f} to {below[-1]:+.2f} UI" if below.size else "nowhere"
        log(NAME, f"{slicer}: below 1e-12 from {opening}, trained at {curve['trained_ui']:+.3f} UI with log10 BER "
                  f"{curve['trained_log10_ber']:.2f}")

    # draw
    draw(tub, args.output, f"Model error-rate estimate across the UI at {corner}, wire {wire:g}")
    log(NAME, f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, measure.MeasureError, run_model.ModelError, estimate.EstimateError) as error:
        print(f"{NAME}: cannot draw: {error}", file=sys.stderr)
        sys.exit(1)
