#!/usr/bin/env python3
"""Bias cell outputs over the 30 mismatch seeds of slope_mismatch, and the offset search on the real front end
with the bias cells of the lowest and highest ibias_s2d.

Every transistor of the bias cell gets delvtrand with sigma = 31 mV / sqrt(nfin), drawn as slope_mismatch draws
it, so seed N here is the bias cell of seed N there. Each output is held at 0.35 V, the middle of the clients'
0.2 to 0.45 V. The sink DAC mirrors ibias_s2d, so the two end seeds are searched again as s2d_offset searches,
with the trim held at its reference, and the loop is closed at the code found.
"""

import argparse
import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import offset, slope, spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("s2d_offset", ROOT / "benches" / "s2d_offset.py")
s2d_offset = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(s2d_offset)
# the seeds draw the detector and the ladder before the bias cell, so their netlists are needed too
s2d_offset.LEAVES = [*s2d_offset.LEAVES, "slope_det", "ref_ladder"]

SEEDS = range(1, 31)
OUTPUTS = ["s2d", "vga", "flat1", "flat2", "boost1", "boost2", "mix", "slope", "ladder"]
PIN = 0.35  # V


class BenchError(RuntimeError):
    pass


def with_block(cells, name, text):
    """The cells with the subcircuit NAME replaced by TEXT, renamed to NAME."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*")
    if len(pattern.findall(cells)) != 1:
        raise BenchError(f"the netlist does not hold exactly one subcircuit {name}")
    header, rest = text.split("\n", 1)
    words = header.split()
    renamed = " ".join([words[0], name, *words[2:]]) + "\n" + rest
    return pattern.sub(lambda _: renamed, cells)


def spread(setup, copies):
    """Outputs of the nominal cell and of every seed's cell, each output into PIN, in A: (nominal, seeds x 9)."""
    lines = [".options klu", "vdd vdd 0 {vdd}", "vss vss 0 0", f"vpin pin 0 {PIN}",
             f"xen vss vdd vss en {s2d_offset.DRIVER}"]
    probes = []
    for index, seed in enumerate([0, *SEEDS]):
        cell = "bias" if seed == 0 else f"bias_seed{seed}"
        lines += [f"iref{index} vdd iref{index} {{0.35/(17.5k*rscale)}}",
                  f"xbias{index} iref{index} " + " ".join(f"out{index}_{name}" for name in OUTPUTS)
                  + f" en vdd vss {cell}"]
        for name in OUTPUTS:
            lines.append(f"vout{index}_{name} out{index}_{name} pin 0")
            probes.append(f"i(vout{index}_{name})")
    table = setup.folder / "spread.txt"
    table.unlink(missing_ok=True)
    lines += [".control", "op", "set wr_singlescale", f"wrdata {table} " + " ".join(probes), ".endc"]
    extra = "\n".join(copies[seed]["bias"] for seed in SEEDS)
    text = f"* bias spread at {setup.corner}\n.include {setup.folder / 'header.spice'}\n.include {setup.folder / 'cells.spice'}\n"
    path = setup.folder / "spread.sp"
    path.write_text(text + extra + "\n" + "\n".join(lines) + "\n.end\n")
    spice.run(path)
    data = np.loadtxt(table) if table.is_file() else np.empty(0)
    # one scale column (wr_singlescale), then every probe
    if data.ndim != 1 or data.size != 1 + len(probes):
        raise BenchError("the spread run wrote no whole table")
    currents = data[1:].reshape(1 + len(SEEDS), len(OUTPUTS))
    if np.any(currents <= 0):
        raise BenchError("a bias output sources no current into its pin")
    return currents[0], currents[1:]


def spread_figures(nominal, seeded):
    """Spread of every seed's outputs against the matched cell's, one row a seed."""
    ratio = np.asarray(seeded) / np.asarray(nominal)
    return {
        "bias_ratio_min": ratio.min(),
        "bias_ratio_max": ratio.max(),
        "bias_error_pct": np.abs(ratio - 1).max() * 100,
        "bias_sigma_pct": ratio.std(ddof=1) * 100,
        "bias_common_sigma_pct": ratio.mean(axis=1).std(ddof=1) * 100,
        "ladder_error_pct": np.abs(ratio[:, OUTPUTS.index("ladder")] - 1).max() * 100,
    }


def end_seeds(s2d):
    """Positions of the lowest and the highest ibias_s2d."""
    return int(np.argmin(s2d)), int(np.argmax(s2d))


def reach(run):
    """s2d_offset's figures with this bias cell. Where no code of the range balances the held chain, they are
    taken at the code nearest balance, and balanced is 0."""
    gain, weight = s2d_offset.load_codes(run.corner)
    seen = s2d_offset.held_offsets(run, gain, weight)
    try:
        code, asked = offset.search(lambda code: seen[code])
        balanced = 1
    except offset.SearchError as error:
        if "one sign" not in str(error):
            raise
        code = min(seen, key=lambda known: abs(seen[known]))
        balanced = 0
    except KeyError as error:
        raise BenchError(f"the held run's search never ran code {error}") from None
    return s2d_offset.measure_on(run, code, seen, rejection=False) | {"balanced": balanced}


def measure(corner, folder, signoff):
    folder = Path(folder)
    setup = s2d_offset.Setup(corner, folder, signoff)
    copies = slope.seeded_copies(setup.cells, SEEDS)
    nominal, seeded = spread(setup, copies)
    figures = spread_figures(nominal, seeded)
    s2d = seeded[:, OUTPUTS.index("s2d")] / nominal[OUTPUTS.index("s2d")]
    for end, position in zip(("low", "high"), end_seeds(s2d)):
        seed = SEEDS[position]
        run = s2d_offset.Setup(corner, folder / f"seed_{end}", signoff)
        run.cells = with_block(run.cells, "bias", copies[seed]["bias"])
        (run.folder / "cells.spice").write_text(run.cells)
        found = reach(run)
        figures |= {
            f"seed_{end}": seed,
            f"s2d_bias_ratio_{end}": s2d[position],
            f"balanced_{end}": found["balanced"],
            f"offset_code_{end}": found["offset_code"],
            f"held_offset_mv_{end}": found["held_offset_mv"],
            f"s2d_offset_mv_{end}": found["s2d_offset_mv"],
            f"trim_margin_mv_{end}": found["trim_margin_mv"],
        }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "bias_mismatch" / corner)
    try:
        figures = measure(corner, Path(folder).resolve(), args.signoff)
    except (spice.SimulationError, slope.SlopeError, s2d_offset.BenchError, offset.SearchError, BenchError,
            OSError, ValueError) as error:
        print(f"bias_mismatch failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
