import re
from pathlib import Path

import pytest

from rx import run, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "dff_stand_in.spice"


def bench(tmp_path, setup_time, window, deck=ROOT / "benches" / "demux_dff.sp"):
    """A demux_dff deck at tt_25c on the ideal flip-flop of tests/cases, its figures in ps."""
    title, _, body = deck.read_text().partition("\n")
    cells = STAND_IN.read_text().replace("setup_time=8p window=24p", f"setup_time={setup_time}p window={window}p")
    source = tmp_path / "source.sp"
    source.write_text(f"{title}\n{cells}\n{body}")
    path = tmp_path / "demux_dff.sp"
    path.write_text(run.compose(source, "tt_25c"))
    found = spice.measures(spice.run(path, timeout=300))
    return {name: found[f"dff_{name}_ps"] for name in ("setup", "hold", "clock_to_q")}


def test_stand_in_replaces_the_cells(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("title\n" + STAND_IN.read_text() + "\nxff d ck q qb vdd 0 dff\n.end\n")
    text = run.compose(source, "tt_25c")
    assert len(re.findall(r"(?im)^\.subckt dff\b", text)) == 1
    assert "tdata" in text


# The stand-in takes a data edge cleanly up to setup_time - 1 ps before the clock and still moves q up
# to window - setup_time - 1 ps after it, on the deck's 2 ps grid.
@pytest.mark.parametrize("setup_time, window", [(8, 24), (14, 24), (8, 34)])
def test_setup_and_hold_of_a_known_flip_flop(tmp_path, setup_time, window):
    figures = bench(tmp_path, setup_time, window)
    assert figures["clock_to_q"] == pytest.approx(22, abs=1)
    assert figures["setup"] == pytest.approx(setup_time - 1, abs=1.5)
    assert figures["hold"] == pytest.approx(window - setup_time - 1, abs=1.5)


def test_bisection_gives_the_full_sweep(tmp_path):
    (tmp_path / "bisection").mkdir()
    (tmp_path / "sweep").mkdir()
    bisection = bench(tmp_path / "bisection", 11, 27)
    sweep = bench(tmp_path / "sweep", 11, 27, CASES / "demux_dff_sweep.sp")
    assert bisection == sweep
