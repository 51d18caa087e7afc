"""The bias mismatch bench's pieces on known answers: the subcircuit swap, the spread, the end seeds and the
search's nearest code where no code balances."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias_mismatch  # noqa: E402
from rx import slope  # noqa: E402

CELLS = """.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=21n nfin=2
.ends
.subckt bias iref out en vdd
+ vss
N1 iref iref vss vss nmos_lvt l=21n nfin=4
N2 out iref vss vss nmos_lvt l=21n nfin=4
.ends
"""


def test_with_block_swaps_the_named_subcircuit_only():
    copy = ".subckt bias_seed3 iref out en vdd vss\nN1 iref iref vss vss nmos_lvt l=21n nfin=4 delvtrand=1e-3\n.ends"
    swapped = bias_mismatch.with_block(CELLS, "bias", copy)
    assert ".subckt bias iref out en vdd vss\nN1 iref iref vss vss nmos_lvt l=21n nfin=4 delvtrand=1e-3\n.ends" in swapped
    assert "bias_seed3" not in swapped and "N2 out" not in swapped
    assert swapped.startswith(".subckt inv a y vdd vss\nN1 y a vss vss")


def test_with_block_needs_exactly_one_subcircuit():
    with pytest.raises(bias_mismatch.BenchError):
        bias_mismatch.with_block(CELLS, "absent", ".subckt x a\n.ends")
    with pytest.raises(bias_mismatch.BenchError):
        bias_mismatch.with_block(CELLS + CELLS, "bias", ".subckt x a\n.ends")


def test_seeded_copies_keep_the_draw_order():
    cells = CELLS.replace("bias", "slope_det") + CELLS.replace("bias", "ref_ladder") + CELLS
    copies = slope.seeded_copies(cells, [5])
    rng = np.random.default_rng(5)
    expected = [rng.normal(0, 0.031 / 2) for _ in range(6)]
    # slope_det's two devices, then ref_ladder's, then the bias cell's, each 4 fins
    bias = copies[5]["bias"]
    assert bias.split("\n")[0] == ".subckt bias_seed5 iref out en vdd vss"
    assert f"delvtrand={expected[4]:.6e}" in bias and f"delvtrand={expected[5]:.6e}" in bias
    assert f"delvtrand={expected[0]:.6e}" in copies[5]["slope_det"]


def test_spread_of_a_known_table():
    nominal = np.full(9, 20e-6)
    seeded = np.full((3, 9), 20e-6)
    seeded[0, 8] = 18e-6      # ladder 10 % low
    seeded[1, 0] = 23e-6      # s2d 15 % high
    figures = bias_mismatch.spread_figures(nominal, seeded)
    assert figures["bias_ratio_min"] == pytest.approx(0.9)
    assert figures["bias_ratio_max"] == pytest.approx(1.15)
    assert figures["bias_error_pct"] == pytest.approx(15)
    assert figures["ladder_error_pct"] == pytest.approx(10)
    # the worst is found whichever side it lies on
    seeded[1, 0] = 16e-6
    assert bias_mismatch.spread_figures(nominal, seeded)["bias_error_pct"] == pytest.approx(20)


def test_end_seeds_in_both_orders():
    assert bias_mismatch.end_seeds(np.array([1.0, 0.7, 1.3])) == (1, 2)
    assert bias_mismatch.end_seeds(np.array([1.3, 1.0, 0.7])) == (2, 0)


class Held:
    corner = "tt_25c"

    def __init__(self, offset):
        self.offset = offset

    def run(self, name, body):
        codes = [0, 127, 63, 95, 79, 71, 75, 73, 74]
        return "\n".join(f"held {code} {self.offset(code):.6g}" for code in codes) + "\n"


def test_reach_takes_the_nearest_code_when_nothing_balances(monkeypatch):
    taken = {}

    def measure_on(run, code=None, seen=None, rejection=True):
        assert not rejection
        taken["code"] = code
        return {"offset_code": code}

    monkeypatch.setattr(bias_mismatch.s2d_offset, "measure_on", measure_on)
    # one sign over the whole range, falling towards the top code
    found = bias_mismatch.reach(Held(lambda code: 140 - 0.6 * code))
    assert found["balanced"] == 0 and taken["code"] == 127
    # a range that balances near 74.6 gives the search's own code
    found = bias_mismatch.reach(Held(lambda code: 2.0 * (74.6 - code)))
    assert found["balanced"] == 1 and taken["code"] == 75


class Garbled(Held):
    def run(self, name, body):
        return "held 0 abc\n"


def test_a_garbled_held_line_fails():
    with pytest.raises(bias_mismatch.s2d_offset.BenchError):
        bias_mismatch.reach(Garbled(None))
