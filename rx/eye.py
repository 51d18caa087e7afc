"""Eye opening of a sampled NRZ waveform whose bits are known."""

import numpy as np

from rx.wave import checked


def fold(time, volts, start, unit, bits):
    """Sample volts at each bit's phases: a (bits, phases) array, phase p at start + (k + p / phases) * unit.

    time must rise, and the window start .. start + len(bits) * unit must lie inside it.
    """
    time, volts = checked(time, volts)
    count = len(bits)
    if start < time[0] or start + count * unit > time[-1]:
        raise ValueError("the bits reach outside the waveform")
    phases = max(16, int(round(unit / np.min(np.diff(time)))))
    grid = start + (np.arange(count)[:, None] + np.arange(phases)[None, :] / phases) * unit
    return np.interp(grid, time, volts)


def opening(samples, bits):
    """Eye height at each phase: the lowest 1 less the highest 0 (negative where closed)."""
    bits = np.asarray(bits, dtype=bool)
    if bits.all() or not bits.any():
        raise ValueError("the pattern needs both ones and zeros")
    return samples[bits].min(axis=0) - samples[~bits].max(axis=0)


def _open_span(samples, bits, threshold, best):
    """First and last phase of the run of phases around best where every bit is on its own side."""
    bits = np.asarray(bits, dtype=bool)
    above = (samples[bits] > threshold).all(axis=0) & (samples[~bits] < threshold).all(axis=0)
    if not above[best]:
        return None
    low = best
    while low > 0 and above[low - 1]:
        low -= 1
    high = best
    while high < above.size - 1 and above[high + 1]:
        high += 1
    return low, high


def measure(time, volts, start, unit, bits, threshold=0.0, margin=0.0):
    """(height, width in UI, best phase in UI) of the eye of volts, bit k starting at start + k * unit.

    The height is taken at the best phase. The width is the share of the unit interval over which every 1
    lies above the threshold and every 0 below it, counted around the best phase. The window does not wrap,
    so start should put the eye's centre well inside the unit interval. A margin moves every 1 down and
    every 0 up by that much before the eye is measured.
    """
    samples = fold(time, volts, start, unit, bits)
    if margin:
        samples = samples - margin * (2 * np.asarray(bits, dtype=float) - 1)[:, None]
    heights = opening(samples, bits)
    phases = heights.size
    best = int(np.argmax(heights))
    span = _open_span(samples, bits, threshold, best)
    width = 0 if span is None else span[1] - span[0] + 1
    return float(heights[best]), width / phases, best / phases


def centre(time, volts, start, unit, bits, threshold=0.0):
    """(height, width in UI, middle of the open span in UI): as measure, but the phase is the middle of the width.

    Where the eye is closed at every phase, the middle is the best phase.
    """
    samples = fold(time, volts, start, unit, bits)
    heights = opening(samples, bits)
    phases = heights.size
    best = int(np.argmax(heights))
    span = _open_span(samples, bits, threshold, best)
    if span is None:
        return float(heights[best]), 0.0, best / phases
    return float(heights[best]), (span[1] - span[0] + 1) / phases, (span[0] + span[1] + 1) / 2 / phases
