#!/usr/bin/env python3
"""Slope detector decisions on the transistor analog path, under-, near- and over-equalised."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from rx import prbs, spice, wave as waves  # noqa: E402

# weight codes: none, the lane's own, all boost
UNDER = 0
OVER = 63
SETTLE_WORDS = 1
COUNTED_WORDS = 5
# The whole lane's 6 ps largest step, which keeps the integrator difference within 0.2 mV of 4 ps
STEP = 6e-12
# The bits start almost at once: with the light at its average the signal sits inside the window, and every
# nanosecond of that drives the integrators toward up.
BITS_START = 0.1e-9
# up is read this long after each rising edge of ck_word, and the run ends just after the last reading.
# The SR latch holds up for the whole word and settles about 65 ps after the edge at tt_25c, so the rest
# of the last word serves no figure.
READ = 0.25e-9
TAIL = 0.05e-9


def weights(corner):
    return {"under": UNDER, "near": lane.CODES[corner]["weight"], "over": OVER}


def run(setup, codes, name):
    """Up decisions of the slope detector on the analog path, read READ after each rising edge of ck_word."""
    first = int(np.ceil((BITS_START + SETTLE_WORDS * lane.WORD) / lane.WORD - 0.5))
    edges = (np.arange(first, first + COUNTED_WORDS) + 0.5) * lane.WORD
    tstop = edges[-1] + READ + TAIL
    bits = prbs.prbs(7, int(np.ceil((tstop - BITS_START) / lane.UNIT)) + 1)
    probes = ["v(ctle_outp)", "v(ctle_outn)", "v(ck_word)", "v(up)"]
    folder = setup.folder / name
    table = folder / f"{name}.txt"
    body = "\n".join([
        lane.common(codes, lane.front_instance()), lane.photocurrent(bits, BITS_START), lane.clock_sources(0.0),
        lane.enables(None), f".ic v({lane.FRONT_TRIM_NODE})={codes['trim']:.6g}",
        lane.detector_start("xslope", codes["integrator"]),
        *lane.tran_lines(tstop, probes, table, max_step=STEP),
    ])
    spice.run(setup.deck(name, body, folder))
    wave = lane.read_table(table, probes, tstop, name)
    found = waves.rising_edges(wave["time"], wave["v(ck_word)"], setup.vdd / 2, edges[0] - lane.WORD / 4)
    if found.size != COUNTED_WORDS or np.max(np.abs(found - edges)) > lane.WORD / 4:
        raise lane.LaneError(f"{name}: ck_word rose at {found}, not at the {COUNTED_WORDS} edges expected")
    levels = np.interp(edges + READ, wave["time"], wave["v(up)"])
    if np.any((levels > 0.2 * setup.vdd) & (levels < 0.8 * setup.vdd)):
        raise lane.LaneError(f"{name}: up sat between the rails at a reading")
    up = levels > setup.vdd / 2
    diff = wave["v(ctle_outp)"] - wave["v(ctle_outn)"]
    counted = wave["time"] > edges[0] - lane.WORD / 2
    grid = np.arange(wave["time"][counted][0], wave["time"][-1], 0.5e-12)
    inside = np.abs(np.interp(grid, wave["time"], diff)) < 0.075
    return int(up.sum()), float(inside.mean())


def sign(corner, folder, signoff):
    setup = lane.Setup(corner, folder, signoff)
    codes = dict(lane.CODES[corner])
    codes["trim"], codes["integrator"] = lane.settle(setup, codes, detector=True)
    cases = weights(corner)
    found = {case: run(setup, dict(codes, weight=weight), case) for case, weight in cases.items()}
    figures = {}
    for case, (up, share) in found.items():
        figures[f"up_words_{case}"] = up
        figures[f"up_share_{case}"] = up / COUNTED_WORDS
        figures[f"window_share_{case}"] = share
        figures[f"weight_{case}"] = cases[case]
    figures["words"] = COUNTED_WORDS
    figures["sign_flips"] = int(found["under"][0] > COUNTED_WORDS / 2 and found["over"][0] < COUNTED_WORDS / 2)
    figures["sref"] = lane.SREF
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "slope_sign" / corner)
    try:
        figures = sign(corner, folder, args.signoff)
    except (spice.SimulationError, lane.LaneError, OSError, ValueError) as error:
        print(f"slope_sign failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
