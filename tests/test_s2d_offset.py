import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import s2d_offset  # noqa: E402
from rx import offset  # noqa: E402


class Printed:
    """A setup whose held run prints the given codes' offsets as the deck's search does."""

    def __init__(self, lines):
        self.lines = lines

    def run(self, name, body):
        assert "etrim" in body and "alter voffset6" in body and "OFFSET" not in body
        return "Circuit: held\n" + "\n".join(self.lines) + "\nNote: done\n"


def printed(offset, codes):
    return [f"held {code} {offset(code):.6g}" for code in codes]


def test_search_on_the_printed_offsets():
    # 2 mV a code downwards through zero at 74.6: the search runs both ends, then 63 95 79 71 75 73 74
    codes = [0, 127, 63, 95, 79, 71, 75, 73, 74]
    code, seen = s2d_offset.search_code(Printed(printed(lambda c: 2.0 * (74.6 - c), codes)), 31, 44)
    assert code == 75
    assert sorted(seen) == sorted(codes)
    assert seen[75] == pytest.approx(-0.8)
    code, _ = s2d_offset.search_code(Printed(printed(lambda c: 2.0 * (74.4 - c), codes)), 31, 44)
    assert code == 74


def test_a_rising_offset_and_the_other_sign():
    codes = [0, 127, 63, 31, 47, 55, 51, 49, 50]
    code, _ = s2d_offset.search_code(Printed(printed(lambda c: 3.0 * (c - 49.8), codes)), 31, 44)
    assert code == 50


def test_codes_that_disagree_with_the_search_fail():
    codes = [0, 127, 63, 95, 79, 71, 75, 73, 74]
    offset = lambda c: 2.0 * (74.6 - c)
    with pytest.raises(s2d_offset.BenchError):
        s2d_offset.search_code(Printed(printed(offset, codes[:-1])), 31, 44)
    with pytest.raises(s2d_offset.BenchError):
        s2d_offset.search_code(Printed(printed(offset, codes + [12])), 31, 44)


def test_missing_or_garbled_output_fails():
    with pytest.raises(s2d_offset.BenchError):
        s2d_offset.search_code(Printed([]), 31, 44)
    with pytest.raises(s2d_offset.BenchError):
        s2d_offset.search_code(Printed(["held 0 nan-ish", "held 127 -1"]), 31, 44)
    with pytest.raises(offset.SearchError):
        s2d_offset.search_code(Printed(["held 0 5", "held 127 6"]), 31, 44)


def test_operating_points_leave_the_slicers_out():
    full = s2d_offset.front(74, 31, 44, hold=True)
    bare = s2d_offset.front(74, 31, 44, hold=True, slicers=False)
    for line in ("xclk ckp ckn", "xeven ctle_outp", "xodd ctle_outp", "xd_en_clk", "xd_trim_even0"):
        assert line in full and line not in bare
    assert "rx_front" in bare and "voffset0" in bare and "xd_hold" in bare
    assert [line for line in full.split("\n") if line in bare.split("\n")] == bare.split("\n")
