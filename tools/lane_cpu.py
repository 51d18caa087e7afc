#!/usr/bin/env python3
"""CPU seconds of the lane runs that signoff made, read from each run's own printout."""

import re
import sys
from pathlib import Path

# A whole lane run at tt_25c must fit this, so that CI's lane runs fit a 2-core machine in 120 minutes.
TYPICAL_BUDGET = 1200


def main(folder):
    logs = sorted(Path(folder, "spec", "lane").glob("*/command.log"))
    if not logs:
        print(f"lane CPU: no lane run under {folder}")
        return 1
    total, status, typical = 0.0, 0, None
    for log in logs:
        text = log.read_text(errors="replace")
        found = re.search(r"(?m)^cpu_seconds = (\S+)", text)
        if found:
            seconds = float(found[1])
            total += seconds
            steps = ", ".join(f"{name} {float(value):.0f}" for name, value in re.findall(r"(?m)^cpu_(\w+)_seconds = (\S+)", text))
            print(f"lane CPU: {log.parent.name}: {seconds:.0f} s" + (f" ({steps})" if steps else ""))
            if log.parent.name == "tt_25c":
                typical = seconds
        else:
            print(f"lane CPU: {log.parent.name}: the run printed no CPU time (it failed; see {log})")
    print(f"lane CPU: {total:.0f} s in {len(logs)} runs")
    if typical is None:
        print("lane CPU: no tt_25c lane run printed its CPU time")
        status = 1
    elif typical > TYPICAL_BUDGET:
        print(f"lane CPU: the tt_25c run took {typical:.0f} s, over its budget of {TYPICAL_BUDGET} s")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rx"))
