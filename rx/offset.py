"""Offset code search: bisection on the sign of a measured offset over a monotonic code range."""

import math


class SearchError(ValueError):
    pass


def search(measure, bits=7):
    """The code whose measured offset is nearest zero, for an offset that moves monotonically with the code.

    measure(code) returns the offset at that code. The two ends of the range must have opposite
    signs, otherwise the answer lies outside the range and SearchError is raised.
    Returns (code, {code: offset for every code measured}).
    """
    if bits < 1:
        raise SearchError("the code needs at least one bit")
    seen = {}

    def value(code):
        if code not in seen:
            result = measure(code)
            try:
                result = float(result)
            except (TypeError, ValueError):
                raise SearchError(f"code {code} gave no number ({result!r})") from None
            if not math.isfinite(result):
                raise SearchError(f"code {code} gave {result}")
            seen[code] = result
        return seen[code]

    low, high = 0, (1 << bits) - 1
    low_sign = math.copysign(1.0, value(low))
    if value(low) == 0:
        return low, seen
    if value(high) == 0:
        return high, seen
    if math.copysign(1.0, value(high)) == low_sign:
        raise SearchError(f"the offset has one sign over the whole range ({value(low):.4g} at {low}, "
                          f"{value(high):.4g} at {high})")

    # low keeps the sign of code 0, high the other one
    while high - low > 1:
        middle = (low + high) // 2
        if value(middle) == 0:
            return middle, seen
        if math.copysign(1.0, value(middle)) == low_sign:
            low = middle
        else:
            high = middle

    best = low if abs(value(low)) <= abs(value(high)) else high
    return best, seen


def range_ends(voltages, offsets, share=0.05):
    """Ends of a trim range from a sweep of the trim node: where the offset is within share of its span from each extreme.

    voltages must rise. Returns (low_end, high_end) in the voltages' unit.
    """
    if len(voltages) != len(offsets) or len(voltages) < 3:
        raise SearchError("the sweep needs at least three points, one offset a voltage")
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise SearchError("the sweep's voltages must rise")
    if not all(math.isfinite(x) for x in list(voltages) + list(offsets)):
        raise SearchError("the sweep holds a value that is not a number")
    first, last = offsets[0], offsets[-1]
    span = last - first
    if span == 0:
        raise SearchError("the offset does not move over the sweep")
    # normalise so the offset rises from 0 to 1
    level = [(x - first) / span for x in offsets]
    return _crossing(voltages, level, share, first=True), _crossing(voltages, level, 1 - share, first=False)


def _crossing(voltages, level, target, first):
    pairs = list(zip(range(len(level) - 1), range(1, len(level))))
    if not first:
        pairs.reverse()
    for a, b in pairs:
        if (level[a] - target) * (level[b] - target) <= 0 and level[a] != level[b]:
            return voltages[a] + (target - level[a]) * (voltages[b] - voltages[a]) / (level[b] - level[a])
    raise SearchError(f"the sweep never reaches {target:.2f} of its span")
