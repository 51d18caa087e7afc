#!/usr/bin/env python3
"""Eye diagram at the slicer input from a lane run's waveform file (RUN/lane.txt)."""

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import eye, prbs, wave  # noqa: E402

spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a lane run, holding lane.txt")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    parser.add_argument("--bits", type=int, default=lane.COUNTED, help="bits counted in that run")
    args = parser.parse_args(argv)

    path = Path(args.run) / "lane.txt"
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    columns = dict(zip(names, table.T))
    time = columns["time"]
    diff = columns["v(xafe.ctle_outp)"] - columns["v(xafe.ctle_outn)"]

    unit = lane.UNIT
    bits = prbs.prbs(7, lane.PREAMBLE + args.bits + lane.TAIL)
    start = lane.SETTLE + lane.PREAMBLE * unit
    counted = bits[lane.PREAMBLE:lane.PREAMBLE + args.bits]
    delay = wave.delay(time, diff, counted, start, unit, 8 * unit)
    height, width, phase = eye.measure(time, diff, start + delay, unit, counted)

    # two unit intervals a trace, centred on the eye
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    origin = start + delay + (phase - 1.0) * unit
    step = np.min(np.diff(time))
    grid = np.arange(0, 2 * unit, step)
    for index in range(args.bits - 2):
        axes.plot(grid * 1e12, np.interp(origin + index * unit + grid, time, diff) * 1e3,
                  color="tab:blue", alpha=0.08, linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(args.title or f"Slicer input, {args.bits} bits")
    axes.text(0.02, 0.04, f"eye {height * 1e3:.0f} mVppd, {width:.2f} UI", transform=axes.transAxes)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
