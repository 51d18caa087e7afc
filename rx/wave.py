"""Edges, delays and sampled words of simulated waveforms."""

import numpy as np


def checked(time, volts):
    """time and volts as float arrays, or ValueError where they are unequal, not rising or not finite."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.size < 2 or time.size != volts.size:
        raise ValueError("time and volts must be equal arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if not np.all(np.isfinite(volts)):
        raise ValueError("the waveform holds a value that is not finite")
    return time, volts


def rising_edges(time, volts, level, after=-np.inf, before=np.inf):
    """Times at which volts rises through level, interpolated, within (after, before)."""
    time, volts = checked(time, volts)
    above = volts > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    return edges[(edges > after) & (edges < before)]


def delay(time, volts, bits, start, unit, longest):
    """Delay of a differential NRZ waveform behind bits that start at start, one per unit, by correlation.

    Delays from 0 to longest are tried in steps of unit / 32.
    """
    time, volts = checked(time, volts)
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    best, found = -np.inf, None
    for trial in np.arange(0.0, longest + unit / 64, unit / 32):
        index = np.floor((time - start - trial) / unit).astype(int)
        valid = (index >= 0) & (index < bits.size)
        if valid.sum() < 2:
            continue
        ideal = np.where(bits[index[valid]] == 1, 1.0, -1.0)
        score = np.dot(ideal, volts[valid] - volts[valid].mean()) / valid.sum()
        if score > best:
            best, found = score, trial
    if found is None:
        raise ValueError("the bits do not overlap the waveform at any delay")
    return float(found)


def sample_words(time, clock, data, level, after, before):
    """Serial bits of a parallel word sampled at each rising clock edge, data[0] first in each word."""
    edges = rising_edges(time, clock, level, after, before)
    if edges.size < 2:
        raise ValueError("the clock has too few edges to sample the word")
    columns = [np.interp(edges, time, lane) > level for lane in data]
    return np.stack(columns, axis=1).reshape(-1).astype(np.uint8), edges
