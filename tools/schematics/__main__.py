import argparse
from pathlib import Path

from . import CELLS, build

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.schematics",
                                     description="Write the generated xschem leaf cells.")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"cells to write (all by default): {' '.join(CELLS)}")
    parser.add_argument("--out", type=Path, default=ROOT / "cells", help="folder for the .sch files (default cells/)")
    args = parser.parse_args(argv)

    unknown = [name for name in args.names if name not in CELLS]
    if unknown:
        parser.error(f"not a generated cell: {' '.join(unknown)}")

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.names or CELLS:
        path = args.out / f"{name}.sch"
        build(name).write(path)
        print(path)


if __name__ == "__main__":
    main()
