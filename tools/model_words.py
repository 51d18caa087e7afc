#!/usr/bin/env python3
"""Word-level behaviour of the lane model: ones density against offset code, level bits against gain, up against weight."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rx import model  # noqa: E402

SETTLE_WORDS = 100
COUNTED_WORDS = 64


def controls(codes, **changes):
    offset_code, gain, weight = codes
    base = {"offset_code": offset_code, "gain": gain, "weight": weight, "trim_even": 0, "trim_odd": 0, "sref": 12,
            "en_bias": 1, "en_fe": 1, "en_eq": 1, "en_clk": 1, "hold": 1}
    return base | changes


def words(params, bias, codes, **changes):
    """Words after the wake settling, with every code held and the trims at zero."""
    lane = model.LaneModel(params, bias=bias, seed=1)
    setting = controls(codes, **changes)
    for _ in range(SETTLE_WORDS):
        lane.word(setting)
    return lane, [lane.word(setting) for _ in range(COUNTED_WORDS)]


def ones(value):
    return bin(value).count("1")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.npz written by python -m rx.model")
    parser.add_argument("--bias", default="low", choices=("low", "high"))
    parser.add_argument("--codes", default="74,31,44", metavar="OFFSET,GAIN,WEIGHT")
    args = parser.parse_args(argv)
    params = model.load(args.params)
    codes = tuple(int(value) for value in args.codes.split(","))

    lane = model.LaneModel(params, bias=args.bias)
    started = time.process_time()
    for _ in range(10000):
        lane.word(controls(codes))
    print(f"cpu_10000_words_s = {time.process_time() - started:.3g}")

    for code in range(30, 128, 4):
        _, found = words(params, args.bias, codes, offset_code=code)
        print(f"ones_density_code{code} = {sum(ones(data) for data, _, _ in found) / (32 * len(found)):.4g}")
    for gain in (0, 8, 16, 20, 24, 28, 31):
        _, found = words(params, args.bias, codes, gain=gain)
        print(f"level_share_gain{gain} = {sum(ones(level) for _, level, _ in found) / (16 * len(found)):.4g}")
    for weight in (0, 4, 8, 12, 16, 24, 32, 44, 63):
        _, found = words(params, args.bias, codes, weight=weight)
        print(f"up_share_weight{weight} = {np.mean([up for _, _, up in found]):.4g}")

    lane, found = words(params, args.bias, codes)
    decided = np.concatenate([[(data >> bit) & 1 for bit in range(32)] for data, _, _ in found])
    print(f"errors = {int(np.count_nonzero(decided != lane.sent_bits()[-decided.size:]))}")
    print(f"bits = {decided.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
