"""PRBS generators and the bit comparison of the lane."""

import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """count bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), from an all-ones register by default."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order}; there are {sorted(TAPS)}")
    first, second = TAPS[order]
    state = (1 << order) - 1 if seed is None else seed
    if not 0 < state < (1 << order):
        raise ValueError("the seed must be a non-zero register state")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits[index] = new
    return bits


def align(received, sent, longest_lag):
    """The lag (received[i] = sent[i + lag]) that matches best, and the errors there.

    Lags from 0 to longest_lag are tried over the whole of received, which must lie within sent at every lag.
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if received.size == 0:
        raise ValueError("no bits were received")
    if received.size + longest_lag > sent.size:
        raise ValueError("the sent pattern is shorter than the received bits at the longest lag")
    errors = [int(np.count_nonzero(received != sent[lag:lag + received.size])) for lag in range(longest_lag + 1)]
    best = int(np.argmin(errors))
    return best, errors[best]
