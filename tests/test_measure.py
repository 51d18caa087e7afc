import numpy as np
import pytest

from rx import eye, prbs


def nrz(bits, unit, amplitude, shifts=None, droop=0.0, steps=64):
    """Square NRZ with each edge moved by shifts[k]; a 1 after a 0 (and a 0 after a 1) is short of full swing by droop."""
    bits = np.asarray(bits)
    time = np.arange(len(bits) * steps) * unit / steps
    volts = np.empty_like(time)
    for index, bit in enumerate(bits):
        level = amplitude if bit else -amplitude
        if index and bits[index - 1] != bit:
            level -= np.sign(level) * droop
        volts[index * steps:(index + 1) * steps] = level
    if shifts is not None:
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                edge = index * steps
                move = int(round(shifts[index] / unit * steps))
                low, high = sorted((edge, edge + move))
                volts[low:high] = volts[edge - 1] if move > 0 else volts[edge]
    return np.append(time, len(bits) * unit), np.append(volts, volts[-1])


def test_prbs7_period_and_recurrence():
    bits = prbs.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_prbs31_recurrence():
    bits = prbs.prbs(31, 200)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 200))


def test_prbs_rejects_unknown_order_and_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs(9, 10)
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)


def test_align_finds_lag_and_counts_errors():
    sent = prbs.prbs(7, 400)
    received = sent[37:37 + 254].copy()
    received[[5, 100, 200]] ^= 1
    assert prbs.align(received, sent, 120) == (37, 3)


def test_align_rejects_empty_and_short():
    sent = prbs.prbs(7, 300)
    with pytest.raises(ValueError):
        prbs.align([], sent, 10)
    with pytest.raises(ValueError):
        prbs.align(sent[:290], sent, 20)


def test_eye_of_clean_nrz():
    unit = 62.5e-12
    bits = prbs.prbs(7, 127)
    time, volts = nrz(bits, unit, 0.15)
    height, width, _ = eye.measure(time, volts, 0.0, unit, bits)
    assert height == pytest.approx(0.30, rel=1e-6)
    assert width == pytest.approx(1.0, abs=0.02)


def test_eye_height_takes_the_worst_one_and_zero():
    unit = 62.5e-12
    bits = prbs.prbs(7, 127)
    time, volts = nrz(bits, unit, 0.15, droop=0.04)
    height, _, _ = eye.measure(time, volts, 0.0, unit, bits)
    assert height == pytest.approx(0.30 - 2 * 0.04, rel=1e-6)


def test_eye_width_with_edge_jitter():
    unit = 62.5e-12
    bits = prbs.prbs(7, 127)
    jitter = 0.1 * unit
    shifts = np.where(np.arange(len(bits)) % 2, jitter, -jitter)
    time, volts = nrz(bits, unit, 0.15, shifts=shifts)
    height, width, _ = eye.measure(time, volts, 0.0, unit, bits)
    assert width == pytest.approx(0.8, abs=0.03)
    assert height == pytest.approx(0.30, rel=1e-6)


def test_eye_of_inverted_data_is_closed():
    unit = 62.5e-12
    bits = prbs.prbs(7, 127)
    time, volts = nrz(bits, unit, 0.15)
    height, width, _ = eye.measure(time, -volts, 0.0, unit, bits)
    assert height < 0
    assert width == 0


@pytest.mark.parametrize("order", [1, -1])
def test_eye_worst_in_either_order(order):
    unit = 1.0
    bits = np.array([1, 0, 1, 0, 1, 1, 0, 0])
    levels = np.array([0.2, -0.3, 0.1, -0.25, 0.3, 0.3, -0.1, -0.3])[::order]
    bits = bits[::order]
    time = np.arange(len(bits) * 16 + 1) / 16.0
    volts = np.repeat(levels, 16)
    volts = np.append(volts, volts[-1])
    height, _, _ = eye.measure(time, volts, 0.0, unit, bits)
    assert height == pytest.approx(0.2)


def test_eye_rejects_garbled_input():
    bits = [1, 0, 1, 0]
    with pytest.raises(ValueError):
        eye.measure([0, 1, 2], [0, 1], 0, 1, bits)
    with pytest.raises(ValueError):
        eye.measure([0, 1, 1, 3], [0, 1, 0, 1], 0, 0.5, bits)
    with pytest.raises(ValueError):
        eye.measure([0, 1, 2, 3, 4], [0, float("nan"), 0, 1, 1], 0, 1, bits)
    with pytest.raises(ValueError):
        eye.measure(np.arange(5.0), np.zeros(5), 0, 2, bits)
    with pytest.raises(ValueError):
        eye.measure(np.arange(10.0), np.zeros(10), 0, 1, [1, 1, 1])


def test_eye_centre_is_the_middle_of_the_open_span():
    unit = 62.5e-12
    bits = prbs.prbs(7, 127)
    jitter = 0.2 * unit
    # edges all late by 0.2 UI: the open span runs from 0.2 to 1.0 UI, so its middle is 0.6 UI
    shifts = np.full(len(bits), jitter)
    time, volts = nrz(bits, unit, 0.15, shifts=shifts)
    height, width, middle = eye.centre(time, volts, 0.0, unit, bits)
    assert width == pytest.approx(0.8, abs=0.03)
    assert middle == pytest.approx(0.6, abs=0.03)
    # and early by 0.2 UI: open from 0 to 0.8 UI
    time, volts = nrz(bits, unit, 0.15, shifts=-shifts)
    assert eye.centre(time, volts, 0.0, unit, bits)[2] == pytest.approx(0.4, abs=0.03)


def test_eye_centre_of_a_closed_eye_has_no_width():
    unit = 62.5e-12
    bits = prbs.prbs(7, 127)
    time, volts = nrz(bits, unit, 0.15)
    height, width, middle = eye.centre(time, -volts, 0.0, unit, bits)
    assert height < 0 and width == 0
