#!/usr/bin/env python3
"""Routed layout of the logic"""

# Draws the final GDS that the stock flow writes (flow/flow.sh, through the
# flow bench bench/flow.py), with the platform's layer colours. Needs the
# klayout module, which the Python of $PYTHON_EXE has.

import argparse
import os
import sys
from pathlib import Path

GDS = Path("flow/results/asap7/rx_logic/base/6_final.gds")
LAYERS = Path("platforms/asap7/KLayout/asap7.lyp")
ROUTED = {"M1": 0x9090c0, "M2": 0x2060e0, "M3": 0xd03030, "M4": 0x20a040, "M5": 0xe09000, "M6": 0x9030c0,
          "M7": 0x108080}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, type=Path, help="flow bench run folder (build/flow)")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--size", type=int, default=560, help="width and height in pixels")
    args = parser.parse_args()
    gds = args.run / GDS
    if not gds.is_file() or gds.stat().st_size == 0:
        print(f"layout: cannot draw: no final GDS {gds}", file=sys.stderr)
        return 1
    flow_home = os.environ.get("FLOW_HOME")
    layers = Path(flow_home) / LAYERS if flow_home else None
    if layers is None or not layers.is_file():
        print("layout: cannot draw: FLOW_HOME holds no asap7 layer properties", file=sys.stderr)
        return 1
    try:
        import klayout.lay as lay
    except ImportError:
        print("layout: cannot draw: no klayout module in this Python (use $PYTHON_EXE)", file=sys.stderr)
        return 1

    # load the layout and the colours
    print(f"layout: drawing {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    # show the routing metals alone
    # The front-end layers of every cell cover the picture in hatching.
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        words = properties.name.split()
        visible = len(words) >= 2 and words[-2] in ROUTED and words[-1] == "drawing"
        properties.visible = visible
        if visible:
            properties.fill_color = ROUTED[words[-2]]
            properties.frame_color = ROUTED[words[-2]]
            properties.dither_pattern = 0
        shown += visible
        view.set_layer_properties(layer, properties)
        layer.next()
    if shown == 0:
        print("layout: cannot draw: no routing layer found in the layer properties", file=sys.stderr)
        return 1
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # write the picture
    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.output), args.size, args.size)
    if not args.output.is_file() or args.output.stat().st_size == 0:
        print(f"layout: cannot draw: no picture written to {args.output}", file=sys.stderr)
        return 1
    print(f"layout: wrote {args.output} ({args.output.stat().st_size} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
