import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("chain", Path(__file__).resolve().parent.parent / "benches" / "chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


def square(amplitude, count=2000):
    time = np.linspace(0, 10e-9, count)
    return time, np.where(np.sin(2 * np.pi * time / 1e-9) >= 0, amplitude, -amplitude)


def test_swing_of_a_square_wave():
    time, volts = square(0.2)
    assert chain.swing(time, volts, 0.0) == pytest.approx(0.4)
    time, volts = square(0.1)
    assert chain.swing(time, volts, 0.0) == pytest.approx(0.2)


def test_swing_ignores_what_comes_before_the_start():
    time, volts = square(0.1)
    volts = volts.copy()
    volts[time < 2e-9] = 5.0
    assert chain.swing(time, volts, 2e-9) == pytest.approx(0.2)


def test_swing_rejects_bad_input():
    time, volts = square(0.1)
    with pytest.raises(ValueError):
        chain.swing(time, volts[:-1], 0.0)
    garbled = volts.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        chain.swing(time, garbled, 0.0)
    with pytest.raises(ValueError):
        chain.swing(time, volts, 9.99e-9)


def test_compression_sign_and_size():
    # 10 x 40 mV expected, 360 mV seen: 0.915 dB of compression
    assert chain.compression_db(0.36, 0.04) == pytest.approx(20 * np.log10(0.4 / 0.36))
    assert chain.compression_db(0.36, 0.04) > 0
    # the arguments swapped give a figure far from the right one
    assert chain.compression_db(0.04, 0.36) == pytest.approx(20 * np.log10(90))
    assert chain.compression_db(0.4, 0.04) == pytest.approx(0.0)


def test_compression_rejects_bad_input():
    for large, small in ((0.0, 0.04), (0.36, -0.04), (float("nan"), 0.04)):
        with pytest.raises(ValueError):
            chain.compression_db(large, small)


def test_photocurrent_levels():
    line = chain.photocurrent([1, 0, 1, 1], 1e-9, 60e-6)
    inner = re.search(r"pwl\(time,(.*)\)", line.replace("\n+", ""), re.S)[1]
    numbers = [float(word) for word in inner.replace(",", " ").split()]
    currents = {round(value * 1e6) for value in numbers[1::2]}
    assert currents == {120, 150, 180}


def test_crossed_corner_codes():
    assert chain.corner_codes("ss_m20c") == chain.lane.CODES["ss_m20c"]
    crossed = chain.corner_codes("ss_m20c_fastrc")
    assert crossed["weight"] == chain.lane.CODES["ss_m20c"]["weight"]
    assert crossed["offset"] == 60
    assert chain.corner_codes("ff_105c_slowrc")["offset"] == 90
