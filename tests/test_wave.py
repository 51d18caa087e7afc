import numpy as np
import pytest

from rx import prbs, wave


def square(period, count, step, phase=0.0):
    time = np.arange(0, period * count, step)
    return time, np.where(((time - phase) % period) < period / 2, 0.7, 0.0)


def test_rising_edges_of_a_square_wave():
    time, volts = square(500e-12, 6, 1e-12, phase=100e-12)
    edges = wave.rising_edges(time, volts, 0.35)
    assert np.allclose(np.diff(edges), 500e-12, atol=1.1e-12)
    assert edges[0] == pytest.approx(100e-12, abs=1.1e-12)


def test_rising_edges_ignore_falling_ones():
    time = np.linspace(0, 1, 101)
    edges = wave.rising_edges(time, 1 - time, 0.5)
    assert edges.size == 0


def test_delay_by_correlation():
    unit = 62.5e-12
    bits = prbs.prbs(7, 127)
    time = np.arange(0, 140 * unit, 1e-12)
    index = np.floor((time - 3.25 * unit) / unit).astype(int)
    volts = np.where((index >= 0) & (index < 127), np.where(bits[np.clip(index, 0, 126)] == 1, 0.1, -0.1), 0.0)
    assert wave.delay(time, volts, bits, 0.0, unit, 8 * unit) == pytest.approx(3.25 * unit, abs=unit / 32)


def test_delay_sees_an_inverted_signal_as_worse():
    unit = 1.0
    bits = prbs.prbs(7, 127)
    time = np.arange(0, 140, 1 / 16)
    index = np.floor(time - 2).astype(int)
    volts = np.where((index >= 0) & (index < 127), np.where(bits[np.clip(index, 0, 126)] == 1, -0.1, 0.1), 0.0)
    assert wave.delay(time, volts, bits, 0.0, unit, 8.0) != pytest.approx(2.0)


def test_sample_words_in_bit_order():
    time, clock = square(500e-12, 4, 1e-12, phase=250e-12)
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    data = [np.full(time.size, 0.7 * bit) for bit in pattern]
    bits, edges = wave.sample_words(time, clock, data, 0.35, 0, 2e-9)
    assert edges.size == 4
    assert list(bits[:8]) == pattern


def test_sample_words_needs_a_clock():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        wave.sample_words(time, np.zeros(100), [np.zeros(100)], 0.35, 0, 1e-9)


def test_garbled_waveforms_fail():
    with pytest.raises(ValueError):
        wave.rising_edges([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        wave.rising_edges([0, 0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        wave.delay([0, 1, 2], [0, np.nan, 1], [1, 0], 0, 1, 1)


def test_sample_words_follow_changing_data():
    # Words change on the falling edge of a 2 GHz clock and are read on its rising edge.
    period = 500e-12
    time = np.arange(0, 6 * period, 1e-12)
    clock = np.where((time % period) < period / 2, 0.0, 0.7)
    words = [[1, 0, 0, 1, 1, 1, 0, 1], [0, 1, 1, 0, 0, 0, 1, 1], [1, 1, 0, 0, 1, 0, 1, 0],
             [0, 0, 0, 1, 0, 1, 1, 1], [1, 0, 1, 0, 1, 0, 1, 0], [0, 1, 0, 1, 0, 1, 0, 1]]
    word_index = (time // period).astype(int)
    data = [0.7 * np.array([word[lane] for word in words])[word_index] for lane in range(8)]
    bits, edges = wave.sample_words(time, clock, data, 0.35, 0, time[-1])
    assert edges.size == 6
    assert list(bits) == [bit for word in words for bit in word]
    bits, edges = wave.sample_words(time, clock, data, 0.35, 1.0e-9, time[-1])
    assert list(bits) == [bit for word in words[2:] for bit in word]


def test_sample_words_swapped_lanes_are_seen():
    period = 500e-12
    time = np.arange(0, 3 * period, 1e-12)
    clock = np.where((time % period) < period / 2, 0.0, 0.7)
    data = [np.full(time.size, 0.7 * bit) for bit in [1, 0, 0, 0, 0, 0, 0, 0]]
    bits, _ = wave.sample_words(time, clock, data, 0.35, 0, time[-1])
    assert list(bits[:8]) == [1, 0, 0, 0, 0, 0, 0, 0]
    bits, _ = wave.sample_words(time, clock, data[::-1], 0.35, 0, time[-1])
    assert list(bits[:8]) == [0, 0, 0, 0, 0, 0, 0, 1]
