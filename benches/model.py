#!/usr/bin/env python3
"""Model bench: block runs at the corner, the statistical eye, and the RTL training on that corner's model."""

import argparse
import os
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import grid, model, spice, training  # noqa: E402


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def measured_time(result, name):
    """A case's time, or None where the case never got there; its row then has no figure and fails."""
    if result.get(name) is None:
        print(f"the {result['case']} case gave no {name}: {'; '.join(result['failures'])}", file=sys.stderr)
    return result.get(name)


def slowest(*results):
    times = [measured_time(result, "cold_training_us") for result in results]
    return None if None in times else max(times)


def wake(corner, folder, signoff, rate):
    """Training, then idle and wake on the model, with the front end's own settling after wake."""
    started = clock.process_time()
    params = model.characterised(corner, folder / "blocks", signoff, rates=(rate,))
    result = training.run_case("idle", params, folder / "idle", bias="low", rate=rate)
    return result["failures"], {"wake_ns": measured_time(result, "wake_ns"), "training_failures": len(result["failures"]),
                                "cpu_seconds": clock.process_time() - started + children_cpu()}


def codes_of(found):
    return found["offset_code"], found["gain"], found["weight"]


def spans(cases):
    """The refining search's eye span against the weak-input threshold, both in offset codes, of each case."""
    found = {}
    for case, name in (("cold_low", "low_bias"), ("cold_high", "high_bias"), ("weak", "weak")):
        span, threshold = cases[case].get("eye_span_codes"), cases[case].get("eye_threshold_codes")
        if span is None or not threshold:
            raise model.ModelError(f"the {case} case read no eye span or a zero threshold from the eye register")
        found |= {f"eye_span_{name}_codes": span, f"eye_threshold_{name}_codes": threshold,
                  f"span_over_threshold_{name}": span / threshold}
    return found


def run(corner, folder, signoff, rate):
    started = clock.process_time()
    # the slope detector's sweep only at the rate that training runs
    params = model.characterised(corner, folder / "blocks", signoff, rates=(rate,))

    # training through both photodiode biases, the weak input and the idle case
    cases = {
        "cold_low": training.run_case("cold", params, folder / "cold_low", bias="low", rate=rate),
        "cold_high": training.run_case("cold", params, folder / "cold_high", bias="high", rate=rate),
        "weak": training.run_case("weak", params, folder / "weak", bias="low", swing_uapp=15.0, rate=rate),
        "idle": training.run_case("idle", params, folder / "idle", bias="low", rate=rate),
    }
    failures = [f"{name}: {text}" for name in ("cold_low", "cold_high", "idle") for text in cases[name]["failures"]]

    # the trained codes' own AC run and their gain for the modulation, then the chain's noise there
    trained = {}
    figures = {}
    for bias in ("low", "high"):
        found = cases[f"cold_{bias}"]["codes"]
        missing = [name for name in ("offset_code", "gain", "weight", "trim_even", "trim_odd") if name not in found]
        if missing:
            raise model.ModelError(f"training through the {bias}-bias photodiode left no {', '.join(missing)}")
        trained[bias] = found
        for name, value in found.items():
            figures[f"{name}_{bias}_bias"] = value
        model.add_codes(params, found["gain"], found["weight"], folder / f"codes_{bias}", signoff)
        measured = model.large_signal(params, found["gain"], found["weight"], bias, folder / f"codes_{bias}", signoff)
        figures[f"large_signal_gain_{bias}_bias"] = measured[model.large_signal_key(bias, found["gain"], found["weight"])]
        measured = model.noise_at(params, codes_of(found), folder / f"noise_{bias}", signoff)

    # eyes and error rate at the trained codes and trims, and the code grid at the same offset code and trims
    started_figures = clock.process_time()
    worst = None
    for bias in ("low", "high"):
        found = trained[bias]
        codes, trims = codes_of(found), (found["trim_even"], found["trim_odd"])
        figures[f"eye_height_{bias}_bias_mv"] = model.eye_height(measured, codes, bias, rate=rate)
        estimate = model.log10_ber(measured, codes, bias, rate=rate, trims=trims)
        figures[f"log10_ber_{bias}_bias"] = estimate["log10_ber"]
        figures[f"noise_{bias}_bias_mv_rms"] = estimate["noise_rms_mv"]
        figures[f"wander_{bias}_bias_mv_rms"] = estimate["wander_rms_mv"]
        figures[f"residual_offset_{bias}_bias_mv"] = estimate["offset_mv"]
        figures[f"slicer_offset_even_{bias}_bias_mv"], figures[f"slicer_offset_odd_{bias}_bias_mv"] = estimate["offsets_mv"]
        figures["jitter_ui_rms"] = estimate["jitter_ui"]
        if worst is None or estimate["log10_ber"] > worst:
            worst = estimate["log10_ber"]
        rows = grid.judged_rows(measured, bias, codes, trims, rate=rate)
        for row in rows:
            print(f"# {bias} bias grid, weight {row['weight']:2d}, gain {row['gain']:2d}: eye {row['eye_mv']:6.1f} mVppd, "
                  f"log10 BER {row['log10_ber']:6.2f}, noise {row['noise_mv']:5.2f} mV rms ({row['noise_source']})")
        compared = grid.against_grid(rows, figures[f"eye_height_{bias}_bias_mv"], estimate["log10_ber"], bias)
        if compared[f"trained_eye_share_{bias}_bias_pct"] is None:
            print(f"no open eye on the grid or at the trained codes through the {bias}-bias photodiode", file=sys.stderr)
        figures |= compared

    # the lane's pattern over a long run, with the trim loop's wander, through the low-bias photodiode
    long_run = model.prbs31_eye(measured, codes_of(trained["low"]), "low", rate=rate)
    figures |= {"prbs31_eye_mv": long_run["noise_free_eye_mv"], "prbs31_width_ui": long_run["noise_free_width_ui"],
                "prbs31_noise_folded_eye_mv": long_run["eye_mv"],
                "prbs31_noise_folded_width_ui": long_run["width_ui"],
                "prbs31_no_wander_eye_mv": long_run["no_wander_eye_mv"], "prbs31_bits": long_run["bits"],
                "prbs31_fold": long_run["fold"], "trim_corner_khz": measured["trim_corner_hz"] * 1e-3,
                "figures_cpu_seconds": clock.process_time() - started_figures}

    return failures, {
        "cold_training_us": slowest(cases["cold_low"], cases["cold_high"]),
        "cold_training_low_bias_us": slowest(cases["cold_low"]),
        "cold_training_high_bias_us": slowest(cases["cold_high"]),
        "wake_ns": measured_time(cases["idle"], "wake_ns"),
        "log10_ber": worst,
        **figures,
        **spans(cases),
        "weak_input_timeout": int(cases["weak"]["weak_input_timeout"]),
        "weak_gain": cases["weak"]["codes"]["gain"],
        "training_failures": len(failures),
        "cpu_seconds": clock.process_time() - started + children_cpu(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--rate", choices=["16g", "8g"], default="16g")
    parser.add_argument("--wake", action="store_true", help="only the idle and wake case")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = Path(os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "model" / f"{corner}_{args.rate}{'_wake' if args.wake else ''}"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures, figures = (wake if args.wake else run)(corner, folder, args.signoff, args.rate)
    except (spice.SimulationError, training.LogicError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"model bench failed at {corner}: {error}", file=sys.stderr)
        return 1
    for text in failures:
        print(f"check failed: {text}")
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
