"""Statistical eye of the model over its code grid, from AC runs of the analog path at one corner."""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from rx import blocks, channel, model, spice

# the grid of weights, and the codes measured; the rest are taken linearly between them (model page, Code grid)
GRID_WEIGHTS = (*range(0, 64, 4), 63)
MEASURED_WEIGHTS = (0, 8, 24, 44, 63)
GAIN_CODES = model.GAIN_CODES
TOP_GAIN = 31
OFFSET_CODES = (60, 84)
PROBES = (blocks.S2D, blocks.VGA, blocks.CTLE)
TABLE = "grid.csv"


class GridError(RuntimeError):
    pass


def run_klu(runs, name, lines):
    """A deck under KLU, made again with the default solver where KLU fails: an operating point can fail under
    KLU on this kit, and each analysis here costs about a third of what it does with the default solver."""
    try:
        return runs.run(name, "\n".join([".options klu", *lines]))
    except spice.SimulationError as error:
        print(f"{name} under KLU failed ({error}); made again with the default solver", file=sys.stderr)
        return runs.run(name, "\n".join(lines))


# runs

def balance_code(runs, codes=OFFSET_CODES):
    """(balance code, nearest code) from the held s2d offset at two offset codes, trim at its reference.

    One ngspice process takes both operating points, the second after alterparam and reset.
    """
    name = "grid_offset"
    control = [".control"]
    for index, code in enumerate(codes):
        if index:
            control += [f"alterparam code={code}", "reset"]
        control += ["op", f"let held_{index} = {blocks.S2D}", f'echo "held_{index} = $&held_{index}"']
    lines = blocks.front(codes[0], TOP_GAIN, 32, hold=True) + [
        "etrim trim_ref 0 xfront.xs2d.vtr 0 1", f"vtrim {blocks.TRIM} trim_ref dc 0", *control, ".endc"]
    found = blocks.measured(run_klu(runs, name, lines), [f"held_{index}" for index in range(len(codes))], name)
    return balance_from(codes, [found[f"held_{index}"] for index in range(len(codes))])


def balance_from(codes, held):
    """Offset code at which the held s2d offset crosses zero, by a straight line through two codes."""
    (low, high), (at_low, at_high) = codes, held
    per_code = (at_high - at_low) / (high - low)
    if not np.isfinite(per_code) or per_code == 0:
        raise GridError(f"the held offset does not move with the offset code ({at_low} V and {at_high} V)")
    balance = low - at_low / per_code
    return balance, int(round(min(max(balance, 0), 127)))


def ac_runs(runs, code, pairs, name="grid_ac"):
    """AC from a current at the pad to the s2d, VGA and CTLE outputs at each (gain, weight), in one process,
    with alterparam and reset between the analyses."""
    columns = " ".join(f"real(({probe})) imag(({probe}))" for probe in PROBES)
    control = [".control", "set wr_singlescale"]
    files = []
    for index, (gain, weight) in enumerate(pairs):
        if index:
            control += [f"alterparam gain={gain}", f"alterparam weight={weight}", "reset"]
        files.append(f"{name}_g{gain}_w{weight}.txt")
        control += [f"ac {blocks.AC}", f"wrdata {runs.folder / name / files[-1]} {columns}", "destroy all"]
    # a table left by an earlier run in the same folder must never stand in for a missing one
    for file in files:
        (runs.folder / name / file).unlink(missing_ok=True)
    first_gain, first_weight = pairs[0]
    run_klu(runs, name, [*blocks.front(code, first_gain, first_weight, hold=True), "ipad 0 pad dc 0 ac 1",
                         "etrim xfront.xs2d.trim 0 xfront.xs2d.vtr 0 1", *control, ".endc"])
    result = {}
    for (gain, weight), file in zip(pairs, files):
        frequency, (s2d, vga, ctle) = blocks.complex_columns(runs.table(name, file, 1 + 2 * len(PROBES)), len(PROBES))
        result[(gain, weight)] = {"frequency": frequency, "s2d": s2d, "vga": vga, "ctle": ctle}
    return result


def pairs_to_measure(gains=GAIN_CODES, weights=MEASURED_WEIGHTS, top=TOP_GAIN):
    """Every gain code at weight 0, and every weight code at the top gain."""
    pairs = [(top, 0)] + [(gain, 0) for gain in gains if gain != top]
    return pairs + [(top, weight) for weight in weights if weight != 0]


# model parameters

def parameters(transfers, gains=GAIN_CODES, weights=MEASURED_WEIGHTS, top=TOP_GAIN):
    """The model's frequency responses from the grid's AC runs.

    Each CTLE response is its output at the top gain over the VGA output of the flat run at that gain, so the
    cascade at the top gain is the measured one at every measured weight, with the CTLE's load on the VGA as
    it was in that run.
    """
    missing = [pair for pair in [(gain, 0) for gain in gains] + [(top, weight) for weight in weights]
               if pair not in transfers]
    if missing:
        raise GridError(f"no AC run at (gain, weight) {missing}")
    flat = transfers[(top, 0)]
    frequency = flat["frequency"]
    for pair, run in transfers.items():
        if run["frequency"].shape != frequency.shape or not np.allclose(run["frequency"], frequency):
            raise GridError(f"the AC run at {pair} has another frequency grid")
        for key in ("s2d", "vga", "ctle"):
            if not np.all(np.isfinite(run[key])) or np.any(run[key] == 0):
                raise GridError(f"the AC run at {pair} has a zero or non-finite {key} response")
    return {
        "frequency": frequency, "front": flat["s2d"],
        "gain_codes": np.array(gains), "vga": np.array([transfers[(gain, 0)]["vga"] / transfers[(gain, 0)]["s2d"]
                                                        for gain in gains]),
        "weight_codes": np.array(weights), "ctle": np.array([transfers[(top, weight)]["ctle"] / flat["vga"]
                                                             for weight in weights]),
    }


# the grid

def settled_gain(params, weight, bias, target=model.LEVEL_TARGET, rate="16g"):
    """Gain code whose settled 1 (model.level_of) is nearest the level target at this weight.

    The level rises with the gain code, so a bisection finds the first code at or above the target.
    """
    codes = range(int(params["gain_codes"][0]), int(params["gain_codes"][-1]) + 1)
    low, high = codes[0], codes[-1]
    levels = {}

    def level(code):
        if code not in levels:
            levels[code] = model.level_of(params, code, weight, bias, rate)
        return levels[code]

    if level(high) <= target:
        return high, level(high)
    while low < high:
        middle = (low + high) // 2
        if level(middle) >= target:
            high = middle
        else:
            low = middle + 1
    best = low
    if low > codes[0] and abs(level(low - 1) - target) < abs(level(low) - target):
        best = low - 1
    return best, level(best)


def grid_rows(params, bias, weights=GRID_WEIGHTS):
    """One row a weight code: the gain that the level target asks for, its settled 1 and the eye there."""
    rows = []
    for weight in weights:
        gain, level = settled_gain(params, weight, bias)
        eye = model.eye_height(params, (0, gain, weight), bias)
        rows.append({"bias": bias, "weight": weight, "gain": gain, "level_mv": level * 1e3, "eye_mv": eye})
    return rows


def best_of(rows):
    """The row of the widest eye; of equal eyes, the lower weight."""
    if not rows:
        raise GridError("the grid is empty")
    return max(rows, key=lambda row: (row["eye_mv"], -row["weight"]))


def summary(params, rows, bias):
    """Figures of one bias: the grid's best eye and its codes, and the flat code's eye at the same gain."""
    best = best_of(rows)
    flat = model.eye_height(params, (0, best["gain"], 0), bias)
    return {f"grid_eye_{bias}_bias_mv": best["eye_mv"], f"grid_gain_{bias}_bias": best["gain"],
            f"grid_weight_{bias}_bias": best["weight"], f"flat_eye_{bias}_bias_mv": flat,
            f"equaliser_opening_{bias}_bias_mv": best["eye_mv"] - flat}


# the trained codes against the grid, on the model bench's own figures

def judged_rows(params, bias, codes, trims, rate="16g", weights=GRID_WEIGHTS):
    """The grid at the trained offset code and slicer trims: each weight at its settled gain, with the
    model bench's eye (1e-12) and error-rate estimate there.

    The gain is chosen on the small-signal model, as training chooses it. The eyes and estimates then take
    the large-signal gain measured at the trained codes, the only one the bench measures, so that the grid
    and the trained codes are held on one footing.
    """
    offset_code, gain, weight = codes
    factor = float(params.get(model.large_signal_key(bias, gain, weight), 1.0))
    small = {key: value for key, value in params.items() if not key.startswith("large_signal_")}
    rows = []
    for grid_weight in weights:
        grid_gain, level = settled_gain(small, grid_weight, bias, rate=rate)
        scaled = dict(small, **{model.large_signal_key(bias, grid_gain, grid_weight): factor})
        point = (offset_code, grid_gain, grid_weight)
        estimate = model.log10_ber(scaled, point, bias, rate=rate, trims=trims)
        rows.append({"bias": bias, "weight": grid_weight, "gain": grid_gain, "level_mv": level * 1e3,
                     "eye_mv": model.eye_height(scaled, point, bias, rate=rate),
                     "log10_ber": estimate["log10_ber"], "noise_mv": estimate["noise_rms_mv"],
                     "noise_source": estimate["noise_source"]})
    return rows


def against_grid(rows, eye_mv, log10_ber, bias):
    """The grid's best eye and best estimate with their codes, and the trained codes held against them.

    The share and the gap are taken against the better of the grid's best and the trained codes themselves,
    so a trained point that beats the grid reads 100 % and 0 decades. With no open eye on the grid or at the
    trained codes the share has no value.
    """
    best_eye = best_of(rows)
    best_ber = min(rows, key=lambda row: (row["log10_ber"], row["weight"]))
    widest = max(best_eye["eye_mv"], eye_mv)
    return {
        f"grid_best_eye_{bias}_bias_mv": best_eye["eye_mv"], f"grid_best_eye_gain_{bias}_bias": best_eye["gain"],
        f"grid_best_eye_weight_{bias}_bias": best_eye["weight"],
        f"grid_best_log10_ber_{bias}_bias": best_ber["log10_ber"], f"grid_best_ber_gain_{bias}_bias": best_ber["gain"],
        f"grid_best_ber_weight_{bias}_bias": best_ber["weight"],
        f"trained_eye_share_{bias}_bias_pct": 100 * eye_mv / widest if widest > 0 else None,
        f"ber_gap_{bias}_bias_decades": log10_ber - min(best_ber["log10_ber"], log10_ber),
    }


def write_table(rows, path):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.3f}" if isinstance(value, float) else value) for key, value in row.items()})


def run(corner, folder, signoff):
    before = os.times()
    runs = blocks.Runs(corner, folder, signoff)
    balance, code = balance_code(runs)
    params = parameters(ac_runs(runs, code, pairs_to_measure()))
    figures = {"balance_code": balance}
    rows = []
    for bias in channel.BIASES:
        found = grid_rows(params, bias)
        rows += found
        figures |= summary(params, found, bias)
    write_table(rows, Path(folder) / TABLE)
    after = os.times()
    figures["cpu_seconds"] = sum(after[:4]) - sum(before[:4])
    return figures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = Path(os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "model_grid" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures, rows = run(corner, folder, args.signoff)
    except (spice.SimulationError, blocks.BlockError, model.ModelError, GridError, OSError, ValueError,
            KeyError) as error:
        print(f"model grid failed at {corner}: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"# {row['bias']} bias, weight {row['weight']:2d}, gain {row['gain']:2d}: settled 1 "
              f"{row['level_mv']:6.1f} mV, eye {row['eye_mv']:6.1f} mVppd")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
