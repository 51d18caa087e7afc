#!/usr/bin/env python3
"""Write the four-level PRBS7 sources of benches/demux_words.sp between its generated markers."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import prbs  # noqa: E402

DECK = ROOT / "benches" / "demux_words.sp"
BEGIN = "* begin generated sources"
END = "* end generated sources"

BITS = 136
UI = 62.5
CROSSING = 109.375
EDGE = 18.75
LEVEL_SHIFT = 64


def symbols():
    """Differential input in volts for each bit: the sign from PRBS7, the size from PRBS7 64 bits on."""
    data = prbs.prbs(7, BITS)
    size = [data[(index + LEVEL_SHIFT) % 127] for index in range(BITS)]
    return [(0.225 if big else 0.075) * (1 if bit else -1) for bit, big in zip(data, size)]


def points(values, sign):
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            middle = CROSSING + index * UI
            pairs.append((middle - EDGE / 2, values[index - 1]))
            pairs.append((middle + EDGE / 2, values[index]))
    pairs.append((pairs[-1][0] + 1000.0, values[-1]))
    return [f"{time:.3f}e-12,{sign * value:.4f}" for time, value in pairs]


def source(name, plus, minus, sign, values):
    # A B source's pwl() sets no breakpoints, where a PWL source stops the step at every corner.
    items = points(values, sign)
    lines = [f"{name} {plus} {minus} v = pwl(time,"]
    for start in range(0, len(items), 6):
        lines.append("+ " + ", ".join(items[start:start + 6]) + ("," if start + 6 < len(items) else ""))
    lines.append("+ )")
    return lines


def block():
    values = symbols()
    lines = [BEGIN, f"* written by tools/demux_words_pwl.py: {BITS} bits, +-75 and +-225 mV differential"]
    lines += source("bdatap", "datap", "common_p", 0.5, values)
    lines += source("bdatan", "datan", "common_n", -0.5, values)
    lines.append(END)
    return "\n".join(lines) + "\n"


def split(text):
    """The deck's text before, inside and after the generated block."""
    head, rest = text.split(BEGIN + "\n", 1)
    inside, tail = rest.split(END + "\n", 1)
    return head, BEGIN + "\n" + inside + END + "\n", tail


def main():
    head, _, tail = split(DECK.read_text())
    DECK.write_text(head + block() + tail)


if __name__ == "__main__":
    main()
