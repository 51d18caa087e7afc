#!/usr/bin/env python3
"""Icarus reset test of rx_digital: prints reset_unknown_outputs."""

import argparse
import sys

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import training  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/logic_reset", help="run folder")
    args = parser.parse_args()
    try:
        unknown = training.reset_test(args.folder)
    except training.LogicError as error:
        print(f"logic_reset failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
