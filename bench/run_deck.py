"""Run one block deck at one corner"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--rscale", type=float)
    parser.add_argument("--cscale", type=float)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--blocks", help="comma-separated leaf blocks to load")
    args = parser.parse_args()

    # prepare the run folder
    blocks = spicerun.LEAF_BLOCKS if args.blocks is None else [b for b in args.blocks.split(",") if b]
    work = spicerun.prepare(args.dir, args.corner, args.wire, args.rscale, args.cscale, blocks)
    deck = Path(args.deck).read_text()
    if ".include header.spice" not in deck:
        # add the corner header and the cells, as signoff does for its own runs
        title, _, body = deck.partition("\n")
        deck = f"{title}\n.include header.spice\n.include cells.spice\n{body}"

    # run and report
    spicerun.log(f"{args.deck} at {args.corner} in {work}")
    try:
        values, _ = spicerun.run(deck, work, Path(args.deck).stem)
    except spicerun.SimError as error:
        print(f"FAILED: {error}")
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
