#!/usr/bin/env python3
"""Draws the routed rx_digital from the flow's GDS into doc/logic_layout.png (run with $PYTHON_EXE, which has klayout)."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/flow/results/asap7/rx_digital/base/6_final.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/logic_layout.png"))
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"layout_png: no GDS at {gds}; run flow/run.py first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    # the kit's layer file names its layers on layout @1, which load_layer_props maps to the one loaded
    view.load_layer_props(str(FLOW_HOME / "platforms/asap7/KLayout/asap7.lyp"), 0, False)
    view.max_hier()

    # cell interiors hide the routing, so only the routing metals are drawn, solid, one colour each
    colours = {"M1": 0x9e9e9e, "M2": 0x1f77b4, "M3": 0xd62728, "M4": 0x2ca02c, "M5": 0xff7f0e,
               "M6": 0x9467bd, "M7": 0x17becf}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        words = node.name.split()
        layer = words[3] if len(words) == 5 and words[4] == "drawing" else None
        node.visible = layer in colours
        if node.visible:
            node.fill_color = node.frame_color = colours[layer]
            node.dither_pattern = 0
        view.set_layer_properties(iterator, node)
        iterator.next()

    view.zoom_fit()
    view.save_image_with_options(args.out, args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
