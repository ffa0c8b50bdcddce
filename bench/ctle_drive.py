#!/usr/bin/env python3
"""CTLE eye at both code drives"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

DRIVES = ("ties", "ideal")
LIMIT_PCT = 2.0


class DriveError(RuntimeError):
    pass


def ideal_drive(front, codes):
    """Front-end lines with the CTLE code ties replaced by ideal sources to vss."""
    kept = [line for line in front if not line.startswith(("rtie_ctle1_", "rtie_ctle2_"))]
    if len(front) - len(kept) != 4:
        raise DriveError(f"{len(front) - len(kept)} CTLE code ties in the front end, 4 expected")
    for stage, code in zip((1, 2), codes):
        for bit in (1, 0):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            kept.append(f"vcode{stage}_{bit} ctle{stage}_{bit} vss {level}")
    return kept


def spread_pct(first, second):
    """Difference of two positive figures as a percentage of the smaller."""
    first, second = float(first), float(second)
    if not (np.isfinite(first) and np.isfinite(second)) or min(first, second) <= 0:
        raise DriveError(f"cannot compare {first} and {second}")
    return 100.0 * abs(first - second) / min(first, second)


def second_ctle_eye(work, name, codes, drive, mismatch):
    """Eye at the second CTLE's output, front end alone, with the lane's supply network, channel and aggressor."""
    total = lane.SETTLE_BITS + lane.COMPARE_BITS + lane.TAIL_BITS
    sent = measure.prbs7(total, seed=lane.PRBS_SEED)
    settings = {"ctle": tuple(codes), "trim": {slicer: 32 for slicer in lane.SLICERS}}
    body = lane.supply_network() + lane.driver(sent, lane.DATA_START)
    body += [f"xch drvp drvn padp padn {lane.channel_subckt(lane.CHANNEL)}"]
    body += ["* neighbouring lane on the shared ground",
             *lane.smooth_source("b_agg", "0 vss", lane.aggressor_points(lane.DATA_START, total + 40), kind="I")]
    front = lane.frontend(settings, mismatch)
    body += ideal_drive(front, codes) if drive == "ideal" else front

    # run the transient
    stop = lane.DATA_START + total * lane.UI + 1.8e-9
    vectors = ["v(a2p)", "v(a2n)"]
    body += [".save " + " ".join(vectors)]
    control = ["run", spicerun.EFFORT_CONTROL, "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.dat " + " ".join(vectors)]
    text = lane.deck(f"second CTLE eye, {drive} code drive", body, f".tran 2p {stop:.4e} 0 2p", control)
    _, log_text = spicerun.run(text, work, name)
    table = lane.read_table(work / f"{name}.dat", ["time"] + vectors, stop)

    # measure the eye over the compared bits
    first = lane.DATA_START + lane.SETTLE_BITS * lane.UI
    bits = sent[lane.SETTLE_BITS:lane.SETTLE_BITS + lane.COMPARE_BITS]
    delays = np.arange(0.9e-9, 1.7e-9, 0.25e-12)
    height, width, _ = measure.eye(table["time"], table["v(a2p)"] - table["v(a2n)"], bits, first, lane.UI, delays)
    if not height > 0 or not width > 0:
        raise DriveError(f"{drive} drive: no eye at the second CTLE's output")
    return height, width, spicerun.effort(log_text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--codes", type=int, nargs=2, required=True, help="ctle1 and ctle2 codes")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    if not all(0 <= code <= 3 for code in args.codes):
        raise SystemExit(f"CTLE codes {args.codes} outside 0 to 3")

    work = spicerun.prepare(Path(args.dir), args.corner, args.wire).resolve()
    mismatch = lane.draw_mismatch()
    eyes = {}
    for drive in DRIVES:
        log(f"running the front end at {args.corner}, wire {args.wire:g}, codes {args.codes}, {drive} code drive")
        eyes[drive] = second_ctle_eye(work, f"fe_{drive}", args.codes, drive, mismatch)
        height, width, counts = eyes[drive]
        log(f"{drive}: {height * 1e3:.1f} mVppd, {width:.3f} UI, {counts}")

    height_pct = spread_pct(eyes["ties"][0], eyes["ideal"][0])
    width_pct = spread_pct(eyes["ties"][1], eyes["ideal"][1])
    for drive in DRIVES:
        print(f"ctle2_eye_{drive}_mv = {eyes[drive][0] * 1e3:.2f}")
        print(f"ctle2_eye_{drive}_ui = {eyes[drive][1]:.4f}")
    print(f"drive_height_pct = {height_pct:.2f}")
    print(f"drive_width_pct = {width_pct:.2f}")
    if max(height_pct, width_pct) > LIMIT_PCT:
        log(f"the two code drives differ by more than {LIMIT_PCT}%")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
