#!/usr/bin/env python3
"""Front-end benches at the crossed corners, outside signoff: one short run of each cell's bench."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import s2d_offset  # noqa: E402
import tia_loop  # noqa: E402
from rx import spice  # noqa: E402

LEAVES = ["tia", "tia_ref", "s2d", "vga", "ctle_flat", "ctle_boost", "ctle_mix", "slicer", "clkbuf", "bias"]
DRIVER = "INVx1_ASAP7_75t_R"
DECKS = ["frontend_op", "frontend_wake", "bias_dc"]


def deck_run(name, corner, folder):
    """A deck with the corner's header and the cells in front, its relative includes made absolute."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)

    def absolute(match):
        path = match[1]
        target = (ROOT / "benches" / path) if path.startswith("..") else (ROOT / path)
        return f".include {target.resolve()}"

    body = re.sub(r"(?m)^\.include\s+(\S+)", absolute, body)
    cells = folder / "cells.spice"
    cells.write_text(spice.cell_netlist(LEAVES) + spice.kit_cells([DRIVER]))
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title} at {corner}\n{spice.header(corner)}.include {cells}\n{body}")
    return spice.measures(spice.run(deck))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(spice.CROSSED))
    parser.add_argument("--folder", default=str(spice.BUILD / "crossed"))
    parser.add_argument("--bench", action="append", help="run only these benches")
    args = parser.parse_args(argv)
    benches = args.bench or DECKS + ["s2d_offset", "tia_loop"]
    status = 0
    for name in benches:
        folder = Path(args.folder) / args.corner / name
        try:
            if name == "s2d_offset":
                figures = s2d_offset.measure(args.corner, folder, False)
            elif name == "tia_loop":
                figures = tia_loop.measure(args.corner, folder, False)
            else:
                figures = deck_run(name, args.corner, folder)
        except Exception as error:  # a failed run is a result here, and the next bench still runs
            print(f"{name} {args.corner}: failed: {error}")
            status = 1
            continue
        print(f"{name} {args.corner}: " + ", ".join(f"{key}={value:.5g}" for key, value in figures.items()))
    return status


if __name__ == "__main__":
    sys.exit(main())
