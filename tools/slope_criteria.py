#!/usr/bin/env python3
"""Where adaptation criteria built on the slope detector would settle the weight, against the best eye, on the model."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rx import channel, grid, model, prbs, slope  # noqa: E402

RATE = "16g"
SREF_CODES = range(1, 16)
# a fifth sref bit, for the knee's reach
WIDE_CODES = range(1, 32)
KNEE_STEPS = (2, 4, 8)
KNEE_FRACTIONS = (0.02, 0.05, 0.0625, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3)
# the knee of the table's five-bit column and of the logic: steps of 4 codes, stop below 1/8 (a shift)
WIDE_KNEE = (model.KNEE_STEP, model.KNEE_FRACTION)


def normal(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def level_quality(params, gain, weight, bias):
    """Share of isolated 1s (010) that the level slicer calls high, less the share of settled 1s (111)."""
    _, response = model.pulse_response(params, gain, weight, bias, RATE)
    taps = model.cursors(response, model.best_phase(response)) * model.SWING / 2
    bits = prbs.prbs(7, 127)
    symbols = 2.0 * bits - 1.0
    # periodic pattern: the cursor of index PRE is the main one, earlier ones act on later bits
    levels = np.zeros(bits.size)
    for index, tap in enumerate(taps):
        levels += tap * np.roll(symbols, index - model.PRE)
    sigma, _ = model.noise_rms(params, gain, weight, bias)
    calls = np.array([normal((level - params["level_threshold"]) / sigma) for level in levels])
    before, after, earlier = np.roll(bits, 1), np.roll(bits, -1), np.roll(bits, 2)
    isolated = (bits == 1) & (before == 0) & (after == 0)
    settled = (bits == 1) & (before == 1) & (earlier == 1)
    return float(calls[isolated].mean() - calls[settled].mean())


def rows_of(params, bias):
    """One row a weight code at the gain that the gain loop settles on there."""
    rows = []
    for weight in range(64):
        gain, level = grid.settled_gain(params, weight, bias)
        wave, crossings = model.equalised_wave(params, gain, weight, bias, RATE)
        scale = model.detector_scale(params, gain, weight, bias)
        rate = crossings / (wave.size * model.UNIT[RATE] / model.SAMPLES)
        window_time = model.in_window(params, RATE, wave, crossings, 0.0, scale)
        scaled_time = model.in_window(params, RATE, wave, crossings, 0.0, scale * model.LEVEL_TARGET / level)
        rows.append({
            "weight": weight, "gain": gain, "level": level, "rate": rate, "window_time": window_time,
            "up": {code: model.up_share(params, RATE, window_time, rate, code) for code in WIDE_CODES},
            "scaled_up": model.up_share(params, RATE, scaled_time, rate),
            "eye": model.eye_height(params, (0, gain, weight), bias),
            "quality": level_quality(params, gain, weight, bias),
        })
    return rows


def settles(rows, share):
    """The slope loop's weight: the first code at which the up share falls below one half."""
    below = [row["weight"] for row in rows if share(row) < 0.5]
    return below[0] if below else 63


def measured(row, codes=SREF_CODES):
    """The sref code that a search on sref returns: how many codes still give up on most words."""
    return sum(1 for code in codes if row["up"][code] >= 0.5)


def knee(rows, step, fraction, codes=SREF_CODES):
    """The knee pass of the model's own loops (trained_codes) on the readings at each weight's settled gain."""
    return model.knee(lambda weight: measured(rows[weight], codes), len(codes), step, fraction)


def outer_sref(rows):
    """(sref, weight) where the slope loop settles with the sref code that brings the level slicer's isolated
    1s closest to its settled 1s."""
    found = []
    for code in SREF_CODES:
        weight = settles(rows, lambda row: row["up"][code])
        found.append((abs(rows[weight]["quality"]), code, weight))
    _, code, weight = min(found)
    return code, weight


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="parameter files of characterise, one a corner")
    args = parser.parse_args(argv)
    cases, trained = {}, {}
    for path in args.params:
        params = model.load(path)
        for bias in channel.BIASES:
            cases[(params["corner"], bias)] = rows_of(params, bias)
            trained[(params["corner"], bias)] = model.trained_codes(params, bias)

    # one knee setting for every corner: the one whose worst eye against the best is the widest
    def worst_ratio(step, fraction):
        ratios = []
        for rows in cases.values():
            best = max(row["eye"] for row in rows)
            ratios.append(rows[knee(rows, step, fraction)]["eye"] / best)
        return min(ratios)

    def worst_ratio_wide(step, fraction):
        ratios = []
        for rows in cases.values():
            best = max(row["eye"] for row in rows)
            ratios.append(rows[knee(rows, step, fraction, WIDE_CODES)]["eye"] / best)
        return min(ratios)

    settings = [(s, f) for s in KNEE_STEPS for f in KNEE_FRACTIONS]
    step, fraction = max(settings, key=lambda pair: worst_ratio(*pair))
    wide_step, wide_fraction = WIDE_KNEE
    print(f"# knee of four sref bits: step {step} codes, fraction {fraction} (the best worst eye of the settings); "
          f"of five: step {wide_step}, fraction {wide_fraction}")
    for name, measure in (("four", worst_ratio), ("five", worst_ratio_wide)):
        for each in KNEE_STEPS:
            ratios = " ".join(f"{share}: {measure(each, share):.2f}" for share in KNEE_FRACTIONS)
            print(f"# worst eye over the best, {name} sref bits, step {each}: {ratios}")
    print("| Corner | Bias | Best eye: weight, gain, mVppd | In-window time at best (ps) | Up share at best (sref 12) "
          "| sref 12: weight, eye | (a) knee: weight, eye | (b) level slicer: sref, weight, eye "
          "| (a) with five sref bits: weight, eye | (c) window with the level: weight, eye "
          "| (a) as built (four sref bits, step 4, 1/8): weight, eye |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for (corner, bias), rows in cases.items():
        best = max(rows, key=lambda row: (row["eye"], -row["weight"]))
        today = settles(rows, lambda row: row["up"][slope.SREF[RATE]])
        knee_weight = knee(rows, step, fraction)
        code, outer = outer_sref(rows)
        scaled = settles(rows, lambda row: row["scaled_up"])
        wide = knee(rows, wide_step, wide_fraction, WIDE_CODES)
        built = knee(rows, wide_step, wide_fraction)
        print(f"| {corner} | {bias} | {best['weight']}, {best['gain']}, {best['eye']:.1f} "
              f"| {best['window_time'] * 1e12:.1f} | {best['up'][slope.SREF[RATE]]:.2f} "
              f"| {today}, {rows[today]['eye']:.1f} | {knee_weight}, {rows[knee_weight]['eye']:.1f} "
              f"| {code}, {outer}, {rows[outer]['eye']:.1f} | {wide}, {rows[wide]['eye']:.1f} "
              f"| {scaled}, {rows[scaled]['eye']:.1f} | {built}, {rows[built]['eye']:.1f} |")
    for (corner, bias), (gain, weight) in trained.items():
        params = model.load(next(path for path in args.params if model.load(path)["corner"] == corner))
        window_time, share = model.detector_reading(params, gain, weight, bias, RATE)
        eye = model.eye_height(params, (0, gain, weight), bias)
        print(f"# {corner} {bias}: the command's loops settle on gain {gain}, weight {weight}, in-window time "
              f"{window_time * 1e12:.1f} ps, up share {share:.2f}, sref reading "
              f"{model.knee_reading(params, gain, weight, bias, RATE)}, eye {eye:.1f} mVppd")
    for (corner, bias), rows in cases.items():
        print(f"# {corner} {bias}: weight, gain, in-window time (ps), up share at sref 12, measured sref, "
              "level quality, eye")
        for row in rows[::4] + [rows[63]]:
            print(f"#   {row['weight']:2d} {row['gain']:2d} {row['window_time'] * 1e12:6.1f} "
                  f"{row['up'][slope.SREF[RATE]]:.3f} {measured(row):2d} {row['quality']:+.3f} {row['eye']:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
