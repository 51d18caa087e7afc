import re
from pathlib import Path

import numpy as np
import pytest

from rx import blocks, grid, model, spice

CASE = Path(__file__).parent / "cases" / "model_synthetic.npz"
FREQUENCY = np.logspace(4, 11, 141)


@pytest.fixture(scope="module")
def params():
    return model.load(CASE)


# balance code

def test_balance_code_is_where_the_held_offset_crosses_zero():
    assert grid.balance_from((60, 84), (0.1, -0.3)) == (pytest.approx(66.0), 66)
    assert grid.balance_from((60, 84), (-0.1, 0.3)) == (pytest.approx(66.0), 66)


def test_balance_code_is_clamped_to_the_dac():
    assert grid.balance_from((60, 84), (-0.5, -0.4))[1] == 127


def test_offset_that_does_not_move_fails():
    with pytest.raises(grid.GridError):
        grid.balance_from((60, 84), (0.1, 0.1))
    with pytest.raises(grid.GridError):
        grid.balance_from((60, 84), (float("nan"), 0.1))


# AC runs

class FakeRuns:
    """Writes each wrdata table of a deck as a response of known gains, or nothing, or text."""

    def __init__(self, folder, mode="ok", fail_klu=False):
        self.folder = Path(folder)
        self.mode = mode
        self.fail_klu = fail_klu
        self.bodies = []

    def run(self, name, body):
        self.bodies.append(body)
        if self.fail_klu and ".options klu" in body:
            raise spice.SimulationError("Timestep too small")
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        for path in re.findall(r"wrdata (\S+)", body):
            gain, weight = map(int, re.search(r"_g(\d+)_w(\d+)\.txt$", path).groups())
            if self.mode == "missing":
                continue
            if self.mode == "garbled":
                Path(path).write_text("ac table\nnot numbers\n")
                continue
            columns = [FREQUENCY]
            for value in (2000.0, 2000.0 * (gain + 1), -2000.0 * (gain + 1) * (weight + 1)):
                columns += [np.full(FREQUENCY.size, value), np.full(FREQUENCY.size, 0.5 * value)]
            np.savetxt(path, np.column_stack(columns))
        return ""

    table = blocks.Runs.table


def test_ac_runs_read_each_pair_as_complex_responses(tmp_path):
    found = grid.ac_runs(FakeRuns(tmp_path), 75, [(31, 0), (16, 0), (31, 63)])
    assert set(found) == {(31, 0), (16, 0), (31, 63)}
    assert found[(16, 0)]["vga"][0] == pytest.approx(2000.0 * 17 * (1 + 0.5j))
    assert found[(31, 63)]["ctle"][-1] == pytest.approx(-2000.0 * 32 * 64 * (1 + 0.5j))


def test_ac_runs_deck_changes_codes_between_analyses(tmp_path):
    runs = FakeRuns(tmp_path)
    grid.ac_runs(runs, 75, [(31, 0), (16, 8)])
    body = runs.bodies[0]
    assert ".options klu" in body
    assert body.count(f"ac {blocks.AC}") == 2
    assert "alterparam gain=16" in body and "alterparam weight=8" in body and "reset" in body


@pytest.mark.parametrize("mode", ["missing", "garbled"])
def test_ac_runs_without_a_table_fail(tmp_path, mode):
    with pytest.raises((blocks.BlockError, OSError, ValueError)):
        grid.ac_runs(FakeRuns(tmp_path, mode), 75, [(31, 0), (16, 0)])


def test_a_table_from_an_earlier_run_is_not_read(tmp_path):
    grid.ac_runs(FakeRuns(tmp_path), 75, [(31, 0)])
    with pytest.raises((blocks.BlockError, OSError)):
        grid.ac_runs(FakeRuns(tmp_path, "missing"), 75, [(31, 0)])


def test_a_deck_that_fails_under_klu_is_made_again_without_it(tmp_path):
    runs = FakeRuns(tmp_path, fail_klu=True)
    found = grid.ac_runs(runs, 75, [(31, 0)])
    assert len(runs.bodies) == 2 and ".options klu" not in runs.bodies[1]
    assert (31, 0) in found


# parameters

def transfers(gains=grid.GAIN_CODES, weights=grid.MEASURED_WEIGHTS, top=grid.TOP_GAIN):
    found = {}
    for pair in [(gain, 0) for gain in gains] + [(top, weight) for weight in weights]:
        gain, weight = pair
        found[pair] = {"frequency": FREQUENCY, "s2d": np.full(FREQUENCY.size, 2000.0 + 0j),
                       "vga": np.full(FREQUENCY.size, 100.0 * (gain + 1) * (1 + 0.01 * weight) + 0j),
                       "ctle": np.full(FREQUENCY.size, 100.0 * (gain + 1) * (1 + weight) + 0j)}
    return found


def test_parameters_take_the_ctle_over_the_flat_run_at_the_top_gain():
    params = grid.parameters(transfers())
    assert params["front"][0] == pytest.approx(2000.0)
    assert params["vga"][list(params["gain_codes"]).index(16)][0] == pytest.approx(17 * 100.0 / 2000.0)
    # the CTLE at weight 44 over the VGA output of the flat run, not of its own run
    assert params["ctle"][list(params["weight_codes"]).index(44)][0] == pytest.approx(45.0)


def test_parameters_without_a_pair_fail():
    runs = transfers()
    del runs[(grid.TOP_GAIN, 44)]
    with pytest.raises(grid.GridError):
        grid.parameters(runs)


def test_parameters_with_a_bad_run_fail():
    runs = transfers()
    runs[(16, 0)] = dict(runs[(16, 0)], vga=np.full(FREQUENCY.size, np.nan + 0j))
    with pytest.raises(grid.GridError):
        grid.parameters(runs)
    runs = transfers()
    runs[(16, 0)] = dict(runs[(16, 0)], frequency=FREQUENCY * 2)
    with pytest.raises(grid.GridError):
        grid.parameters(runs)


# the grid

def test_settled_gain_is_the_code_nearest_the_target(params):
    levels = [model.level_of(params, code, 0, "low") for code in range(32)]
    for target in (0.5 * levels[3] + 0.5 * levels[4], 0.8 * levels[20] + 0.2 * levels[21], levels[12]):
        expected = int(np.argmin(np.abs(np.array(levels) - target)))
        assert grid.settled_gain(params, 0, "low", target)[0] == expected
    assert grid.settled_gain(params, 0, "low", 2 * levels[31])[0] == 31
    assert grid.settled_gain(params, 0, "low", 0.5 * levels[0])[0] == 0


def test_best_of_takes_the_widest_eye_in_either_order():
    rows = [{"weight": 4, "gain": 30, "eye_mv": 120.0}, {"weight": 8, "gain": 29, "eye_mv": 150.0}]
    assert grid.best_of(rows)["weight"] == 8
    assert grid.best_of(rows[::-1])["weight"] == 8
    tied = [{"weight": 12, "gain": 30, "eye_mv": 150.0}, {"weight": 8, "gain": 30, "eye_mv": 150.0}]
    assert grid.best_of(tied)["weight"] == 8
    with pytest.raises(grid.GridError):
        grid.best_of([])


def test_flat_equaliser_opens_nothing(params):
    # the synthetic CTLE is flat at every weight, so the best eye is at weight 0 and the opening is zero
    rows = grid.grid_rows(params, "high", weights=(0, 32, 63))
    found = grid.summary(params, rows, "high")
    assert found["grid_weight_high_bias"] == 0
    assert found["equaliser_opening_high_bias_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["grid_eye_high_bias_mv"] == pytest.approx(model.eye_height(params, (0, rows[0]["gain"], 0), "high"))


# the trained codes against the grid

def test_trained_codes_are_held_against_the_better_of_grid_and_trained():
    rows = [{"weight": 4, "gain": 31, "eye_mv": 80.0, "log10_ber": -9.0},
            {"weight": 16, "gain": 31, "eye_mv": 100.0, "log10_ber": -8.0}]
    found = grid.against_grid(rows, 60.0, -5.0, "low")
    assert (found["grid_best_eye_weight_low_bias"], found["grid_best_ber_weight_low_bias"]) == (16, 4)
    assert found["trained_eye_share_low_bias_pct"] == pytest.approx(60.0)
    assert found["ber_gap_low_bias_decades"] == pytest.approx(4.0)
    better = grid.against_grid(rows, 120.0, -10.0, "low")
    assert better["trained_eye_share_low_bias_pct"] == pytest.approx(100.0)
    assert better["ber_gap_low_bias_decades"] == 0.0
    closed = grid.against_grid([dict(row, eye_mv=-5.0) for row in rows], -10.0, -2.0, "low")
    assert closed["trained_eye_share_low_bias_pct"] is None


def test_judged_grid_takes_the_trained_codes_large_signal_gain(params):
    trims = (0, 0)
    plain = grid.judged_rows(params, "high", (74, 31, 32), trims, weights=(0, 32))
    scaled = grid.judged_rows(dict(params, **{model.large_signal_key("high", 31, 32): 0.5}), "high", (74, 31, 32),
                              trims, weights=(0, 32))
    assert [row["gain"] for row in scaled] == [row["gain"] for row in plain]
    for before, after in zip(plain, scaled):
        assert after["eye_mv"] == pytest.approx(0.5 * before["eye_mv"], abs=0.2)  # the ISI grid is 0.05 mV
        assert after["log10_ber"] > before["log10_ber"]
