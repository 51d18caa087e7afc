#!/usr/bin/env python3
"""Slope window of slope_det and ref_ladder over 30 fixed mismatch seeds, before any trim.

Every transistor of slope_det, ref_ladder and the bias cell that feeds them gets delvtrand with
sigma = 31 mV / sqrt(nfin) (1.2 mV um / sqrt(W L) at L = 21 nm). A DC sweep of the differential input at
the CTLE output common mode gives each gm cell's steering curve, and the window is the distance between
their midpoints.
"""

import argparse
import os
import sys

import numpy as np

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import slope, spice  # noqa: E402
from rx.slope import BenchError, Setup, ctle_common_mode  # noqa: E402

DRIVER = "INVx1_ASAP7_75t_R"
LEAVES = ["slope_det", "ref_ladder", "level_slicer", "bias", "vga", "ctle_flat", "ctle_boost", "ctle_mix", "slicer", "clkbuf"]
SEEDS = range(1, 31)
WINDOW = 0.150  # V
# A 5 mV grid gives every window within 0.01 mV of a 1 mV grid (tt_25c), since the midpoints are
# interpolated on smooth steering curves.
SWEEP = (-0.25, 0.25, 0.005)  # V differential
POINTS = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1


def copies(setup):
    """Subcircuit text of one mismatched detector, ladder and bias cell per seed."""
    seeded = slope.seeded_copies(setup.cells, SEEDS)
    return "\n".join(text for seed in SEEDS for text in seeded[seed].values()) + "\n"


def body(cm, table):
    # With 31 copies the operating point needs gmin stepping, which KLU solves six times faster.
    lines = [".options rshunt=1e9 klu", "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"xen vss vdd vss en {DRIVER}", f"xoff vss vdd vdd low {DRIVER}",
             f"vcm cm 0 {cm:.6f}", "vd d 0 0",
             "ep inp cm d 0 0.5", "en inn cm d 0 -0.5"]
    probes = []
    for index, seed in enumerate([0, *SEEDS]):
        suffix = "" if seed == 0 else f"_seed{seed}"
        lines += [f"iref{index} vdd iref{index} {{0.35/(17.5k*rscale)}}",
                  f"xbias{index} iref{index} s2d{index} vga{index} flat1_{index} flat2_{index} boost1_{index} boost2_{index} "
                  f"mix{index} slope{index} ladder{index} en vdd vss bias{suffix}",
                  f"xlad{index} ladder{index} vhp{index} vhn{index} vlp{index} vln{index} refp{index} refn{index} en vdd vss "
                  f"ref_ladder{suffix}",
                  f"xdet{index} inp inn vhp{index} vhn{index} vlp{index} vln{index} low low low low low up{index} en "
                  f"slope{index} vdd vss slope_det{suffix}"]
        probes += [f"v(xdet{index}.sum_a)", f"v(xdet{index}.sum_b)"]
    lines += [".control", f"dc vd {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", "set wr_singlescale",
              f"wrdata {table} " + " ".join(probes), ".endc"]
    return "\n".join(lines)


def measure(corner, folder, signoff):
    setup = Setup(corner, folder, signoff, LEAVES, [DRIVER])
    cm = ctle_common_mode(setup, DRIVER)
    table = setup.folder / "sweep.txt"
    setup.run("windows", body(cm, table), extra=copies(setup))
    data = np.loadtxt(table)
    runs = 1 + len(SEEDS)
    if data.ndim != 2 or data.shape[1] != 1 + 2 * runs or data.shape[0] != POINTS:
        raise BenchError("the window sweep is incomplete")
    levels = data[:, 0]
    windows = []
    for index in range(runs):
        # sum_a falls with the upper cell's below current, sum_b with the lower cell's
        windows.append(slope.window(levels, -data[:, 1 + 2 * index], -data[:, 2 + 2 * index]))
    nominal = windows[0]
    seeded = np.array([w[2] for w in windows[1:]])
    centres = np.array([w[3] for w in windows[1:]])
    return {
        "ctle_cm_v": cm,
        "nominal_window_mv": nominal[2] * 1e3,
        "nominal_centre_mv": nominal[3] * 1e3,
        "window_min_mv": seeded.min() * 1e3,
        "window_max_mv": seeded.max() * 1e3,
        "window_sigma_mv": seeded.std(ddof=1) * 1e3,
        "worst_centre_shift_mv": np.abs(centres).max() * 1e3,
        "window_error_pct": np.abs(seeded - WINDOW).max() / WINDOW * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "slope_mismatch" / corner)
    try:
        figures = measure(corner, folder, args.signoff)
    except (spice.SimulationError, slope.SlopeError, BenchError, OSError, ValueError) as error:
        print(f"slope_mismatch failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
