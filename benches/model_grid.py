#!/usr/bin/env python3
"""Model grid bench: the statistical eye over the code grid, from AC runs of the analog path at the corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rx import grid  # noqa: E402

if __name__ == "__main__":
    sys.exit(grid.main())
