"""tools/wireload.py reads signoff sim's tables and the lanes' printouts."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wireload  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wireload"


def test_values_keep_row_corner_and_scale():
    found = wireload.values(CASES / "x1")
    assert found[("tia_noise", "tt_25c", 1.0)] == pytest.approx(1.78917)
    assert found[("tia_noise", "ss_m20c", 2.0)] == pytest.approx(1.71677)


def test_a_missing_table_is_an_error(tmp_path):
    with pytest.raises(wireload.WireloadError):
        wireload.values(tmp_path)


def test_lane_eyes_from_the_folder_name():
    assert wireload.lane_eyes(CASES / "lane") == {("ss_105c", 1.5): (104.5, 0.51)}


def test_every_row_names_its_limit():
    assert wireload.limit_text(100, None) == "at least 100"
    assert wireload.limit_text(None, 3.0) == "at most 3"
    assert wireload.limit_text(-1.0, 1.0) == "-1 to 1"
