import importlib.util
import re
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("lane", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def pwl_points(line):
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_photocurrent_levels_and_edges():
    points = pwl_points(lane.photocurrent([1, 1, 0, 1], 1e-9))
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert points[0] == (0.0, pytest.approx(150e-6))
    assert points[1] == (1e-9, pytest.approx(150e-6))
    currents = {round(current * 1e6) for _, current in points}
    assert currents == {100, 150, 200}
    rise = lane.OPTICAL_RISE / 0.8
    assert points[2] == (pytest.approx(1e-9 + rise), pytest.approx(200e-6))
    assert (pytest.approx(1e-9 + 2 * lane.UNIT + rise), pytest.approx(100e-6)) in points


def test_code_bits_msb_first():
    assert lane.bits_of(75, 7) == [1, 0, 0, 1, 0, 1, 1]
    assert lane.bits_of(5, 5) == [0, 0, 1, 0, 1]


def test_drivers_tie_each_inverter_input_to_the_opposite_rail():
    text = lane.drivers({"offset": 1, "gain": 0, "weight": 63})
    assert re.search(r"(?m)^xd_offset_code0 0 vdrv 0 offset_code0 INVx1_ASAP7_75t_R$", text)
    assert re.search(r"(?m)^xd_offset_code1 0 vdrv vdrv offset_code1 ", text)
    assert re.search(r"(?m)^xd_weight5 0 vdrv 0 weight5 ", text)
    assert len(re.findall(r"(?m)^xd_", text)) == 7 + 5 + 6 + 5 + 5


def test_every_corner_has_codes():
    from rx import spice
    assert set(lane.CODES) == set(spice.corners())
