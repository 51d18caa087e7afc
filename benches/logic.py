#!/usr/bin/env python3
"""Logic bench: the cocotb cases closed around the typical corner's model, and the Icarus reset test."""

import argparse
import json
import os
import sys

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import model, training  # noqa: E402

# The logic's rows bind at the typical corner only, whose block runs it shares with the lane and model benches.
CORNER = "tt_25c"

RUNS = {
    "cold_low": dict(case="cold", bias="low"),
    "cold_high": dict(case="cold", bias="high"),
    "weak": dict(case="weak", bias="low", swing_uapp=15.0),
    "reset_mid": dict(case="reset_mid", bias="low"),
    "idle": dict(case="idle", bias="low"),
    "prbs31": dict(case="prbs31", bias="low", pattern="prbs31"),
    "retrain_mid": dict(case="retrain_mid", bias="low"),
    "idle_mid": dict(case="idle_mid", bias="low"),
    "idle_word": dict(case="idle_word", bias="low"),
}


def run(name, params, folder, rate, seed):
    settings = dict(RUNS[name])
    case = settings.pop("case")
    result = training.run_case(case, params, Path(folder) / name, rate=rate, seed=seed, **settings)
    result.pop("trace", None)
    return name, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="a model parameter file; without it the bench makes its own at tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--rate", default="16g", choices=sorted(training.HALF_PERIOD_PS))
    parser.add_argument("--seed", type=int, default=1)
    # signoff runs several benches side by side, so more cases at once would only contend
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.params and not Path(args.params).is_file():
        print(f"logic failed: no model parameter file {args.params}", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        corner = os.environ["SIGNOFF_CORNER"] if args.signoff else CORNER
        params = args.params or model.characterised(corner, folder / "blocks", args.signoff, rates=(args.rate,))
        unknown = training.reset_test(folder / "reset")
        directed = training.directed_test(folder / "directed")
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run, name, params, folder, args.rate, args.seed) for name in RUNS]
            results = dict(future.result() for future in futures)
    except Exception as error:  # a case that cannot run is a failed bench, not a figure
        print(f"logic failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name, passed, line in directed:
        if not passed:
            failures += 1
            print(f"directed: {line}", file=sys.stderr)
    print(f"directed: {sum(passed for _, passed, _ in directed)} of {len(directed)} checks of the PRBS checker "
          f"and the control register held", file=sys.stderr)
    for name, result in results.items():
        failures += len(result["failures"])
        print(f"{name}: ready {result['ready']}, cold_training_us {result['cold_training_us']}, "
              f"wake_ns {result['wake_ns']}, codes {result['codes']}, eye span {result.get('eye_span_codes')} "
              f"against {result.get('eye_threshold_codes')} codes", file=sys.stderr)
        for failure in result["failures"]:
            print(f"{name}: {failure}", file=sys.stderr)
    results["directed"] = {name: passed for name, passed, _ in directed}
    (folder / "summary.json").write_text(json.dumps(results, indent=1))

    print(f"failures = {failures}")
    print(f"weak_input_timeout = {results['weak']['weak_input_timeout']}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
