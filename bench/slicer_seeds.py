"""Slicer offset before and after trim over fixed mismatch seeds"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

SEEDS = (1, 2, 3)
COMMON_BELOW_SUPPLY = 0.185
RANGE_SPAN = 0.2


def trims_for(raw, steps):
    codes = {}
    for slicer in lane.SLICERS:
        if abs(steps[slicer]) < 1e-4:
            raise measure.MeasureError(f"slicer {slicer} has no trim step")
        codes[slicer] = int(np.clip(32 - round(raw[slicer] / steps[slicer]), 0, 63))
    return codes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--dir", help="run folder when run outside signoff")
    args = parser.parse_args()

    # run folder
    work = Path(os.environ.get("SIGNOFF_DIR") or args.dir or lane.ROOT / "build" / "slicer_seeds")
    work = spicerun.prepare(work, args.corner, args.wire)
    header = (work / "header.spice").read_text()
    vdd = float([line for line in header.splitlines() if line.startswith(".param vdd=")][0].split("=")[1])
    common = vdd - COMMON_BELOW_SUPPLY
    log(f"seeds {SEEDS}, 12 mV sigma, inputs at {common:.3f} V")

    raw_all, trimmed_all, steps_all, ranges = {}, {}, {}, []
    for seed in SEEDS:
        mismatch = lane.draw_mismatch(seed)
        mid = {slicer: 32 for slicer in lane.SLICERS}

        # raw offset and step
        raw = lane.slicer_offsets(work, mid, mismatch, common)
        shifted = lane.slicer_offsets(work, {slicer: 40 for slicer in lane.SLICERS}, mismatch, common)
        steps = {slicer: (shifted[slicer] - raw[slicer]) / 8 for slicer in lane.SLICERS}

        # offset left after trim
        codes = trims_for(raw, steps)
        trimmed = lane.slicer_offsets(work, codes, mismatch, common)
        for slicer in lane.SLICERS:
            key = f"s{seed}_{slicer}"
            raw_all[key], trimmed_all[key], steps_all[key] = raw[slicer], trimmed[slicer], steps[slicer]
            log(f"seed {seed} {slicer}: raw {raw[slicer] * 1e3:+.2f} mV, step {steps[slicer] * 1e3:.2f} mV, "
                f"trim {codes[slicer]}, after trim {trimmed[slicer] * 1e3:+.2f} mV")

        # range at the first seed
        if seed == SEEDS[0]:
            low = lane.slicer_offsets(work, {slicer: 0 for slicer in lane.SLICERS}, mismatch, common,
                                      steps=10, span=RANGE_SPAN)
            high = lane.slicer_offsets(work, {slicer: 63 for slicer in lane.SLICERS}, mismatch, common,
                                       steps=10, span=RANGE_SPAN)
            for slicer in lane.SLICERS:
                ranges += [abs(low[slicer] - raw[slicer]), abs(high[slicer] - raw[slicer])]

    # figures
    _, raw_worst = measure.worst(raw_all)
    _, trimmed_worst = measure.worst(trimmed_all)
    print(f"raw_offset_mv = {abs(raw_worst) * 1e3:.3f}")
    print(f"trimmed_offset_mv = {abs(trimmed_worst) * 1e3:.3f}")
    print(f"trim_range_mv = {min(ranges) * 1e3:.3f}")
    print(f"step_min_mv = {min(steps_all.values()) * 1e3:.3f}")
    print(f"step_max_mv = {max(steps_all.values()) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
