#!/usr/bin/env python3
"""CPU seconds of the lane runs that signoff made, read from each run's own printout."""

import re
import sys
from pathlib import Path


def main(folder):
    logs = sorted(Path(folder, "spec", "lane").glob("*/command.log"))
    if not logs:
        print(f"lane CPU: no lane run under {folder}")
        return 1
    total = 0.0
    for log in logs:
        found = re.search(r"(?m)^cpu_seconds = (\S+)", log.read_text(errors="replace"))
        if found:
            total += float(found[1])
            print(f"lane CPU: {log.parent.name}: {float(found[1]):.0f} s")
        else:
            print(f"lane CPU: {log.parent.name}: the run printed no CPU time (it failed; see {log})")
    print(f"lane CPU: {total:.0f} s in {len(logs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rx"))
