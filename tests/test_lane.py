import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from rx import prbs, wave

spec = importlib.util.spec_from_file_location("lane", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def pwl_points(line):
    inner = re.search(r"pwl\(time,(.*)\)", line.replace("\n+", ""), re.S)[1]
    numbers = [float(word) for word in inner.replace(",", " ").split()]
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
    # held at the last level long after the last edge, since pwl() extrapolates its last segment
    assert points[-1][0] > 1e-6 and points[-1][1] == pytest.approx(200e-6)


def clock_volts(line, time, vdd=0.7):
    expression = line.split("v = ", 1)[1].replace("{vdd}", str(vdd))
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "pi": np.pi, "min": np.minimum, "time": time})


def test_clock_pair_crosses_at_the_delay_with_15_ps_edges():
    time = np.arange(0, 700e-12, 0.01e-12)
    lines = lane.clock_sources(40e-12).split("\n")
    ckp, ckn = clock_volts(lines[0], time), clock_volts(lines[1], time)
    # the operating point sees both clocks low
    assert ckp[0] == pytest.approx(0.0, abs=0.005) and ckn[0] == pytest.approx(0.0, abs=0.005)
    rising = wave.rising_edges(time, ckp, 0.35, 2 * lane.CLOCK_START)
    assert rising[0] == pytest.approx(40e-12 + 2 * lane.CLOCK, abs=0.02e-12)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, lane.CLOCK), abs=0.02e-12)
    ten = wave.rising_edges(time, ckp, 0.07, 2 * lane.CLOCK_START)[0]
    ninety = wave.rising_edges(time, ckp, 0.63, 2 * lane.CLOCK_START)[0]
    assert ninety - ten == pytest.approx(15e-12, abs=0.1e-12)
    assert wave.rising_edges(time, ckn, 0.35, 2 * lane.CLOCK_START)[0] == pytest.approx(40e-12 + lane.CLOCK + lane.UNIT, abs=0.02e-12)
    assert ckp.max() == pytest.approx(0.7, abs=0.005) and ckp.min() == pytest.approx(0.0, abs=0.005)


def test_average_power_of_a_known_current():
    time = np.arange(0, 4e-9, 1e-12)
    current = np.where((time % 1e-9) < 0.25e-9, -8e-3, 0.0)
    assert lane.average_power(time, current, 0.7, 0.0, 4e-9 - 1e-12) == pytest.approx(0.7 * 2e-3, rel=2e-3)
    assert lane.average_power(time, current, 0.7, 0.5e-9, 0.9e-9) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        lane.average_power(time, current, 0.7, 5e-9, 6e-9)
    with pytest.raises(ValueError):
        lane.average_power(time, current[:-1], 0.7, 0.0, 1e-9)


def test_compare_bits_counts_only_the_window_that_came_out():
    sent = prbs.prbs(7, 600)
    received = sent[30:30 + 400].copy()
    received[[10, 200]] ^= 1
    assert lane.compare_bits(received, sent, 16, 512, range(0, 100)) == (2, 400, 30)
    # a stream that stops early is short of the counted window, and that shows in the count
    errors, compared, lag = lane.compare_bits(received[:100], sent, 16, 512, range(0, 100))
    assert (errors, compared, lag) == (1, 100, 30)
    # the preamble is never counted
    assert lane.compare_bits(sent[0:200], sent, 16, 64, range(0, 5)) == (0, 64, 0)


def test_compare_bits_takes_the_lag_inside_the_range_given():
    sent = prbs.prbs(7, 600)
    received = sent[150:150 + 300]
    assert lane.compare_bits(received, sent, 16, 512, range(100, 200))[2] == 150
    assert lane.compare_bits(received, sent, 16, 512, range(0, 100))[2] == 23
    with pytest.raises(ValueError):
        lane.compare_bits(received, sent, 16, 512, range(0, 200))


def test_compare_bits_takes_no_lag_that_barely_overlaps_a_short_pattern():
    sent = prbs.prbs(7, 72)
    received = sent[:64].copy()
    # at lag -63 the last received bit overlaps the first sent one, and they agree
    assert received[63] == sent[0]
    assert lane.compare_bits(received, sent, 16, 32, range(-112, 15)) == (0, 32, 0)
    with pytest.raises(lane.LaneError):
        lane.compare_bits(received, sent, 16, 32, range(-112, -40))


def test_causal_lags_span_one_period():
    lags = lane.causal_lags(first_edge=3.01e-9, bit_zero=1e-9)
    assert max(lags) == 32 and min(lags) == 32 - 126


def test_decisions_of_both_slicers_in_time_order():
    time = np.arange(0, 2e-9, 0.5e-12)
    ck0 = np.where((time % lane.CLOCK) < lane.UNIT, 0.7, 0.0)
    ck180 = np.where(((time + lane.UNIT) % lane.CLOCK) < lane.UNIT, 0.7, 0.0)
    even = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0]
    odd = [0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1]
    d0 = 0.7 * np.array(even)[np.clip(((time - 10e-12) // lane.CLOCK).astype(int), 0, 15)]
    d180 = 0.7 * np.array(odd)[np.clip(((time - lane.UNIT - 10e-12) // lane.CLOCK).astype(int), 0, 15)]
    edges, decided = lane.decisions(time, ck0, ck180, d0, d180, 0.35, 0.1e-9, 1.9e-9)
    assert np.all(np.diff(edges) == pytest.approx(lane.UNIT, abs=1e-12))
    expected = [bit for pair in zip(even, odd) for bit in pair]
    first = int(round(edges[0] / lane.UNIT))
    assert list(decided) == expected[first:first + decided.size]


def test_decision_errors_map_edges_to_bits():
    bits = prbs.prbs(7, 40)
    edges = 1e-9 + np.arange(40) * lane.UNIT + 5e-12
    errors, compared = lane.decision_errors(edges, bits.copy(), bits, 1e-9, 0.0)
    assert (errors, compared) == (0, 40)
    flipped = bits.copy()
    flipped[[3, 17]] ^= 1
    assert lane.decision_errors(edges, flipped, bits, 1e-9, 0.0) == (2, 40)
    # a decision read one bit late is compared with its neighbour
    assert lane.decision_errors(edges, bits.copy(), bits, 1e-9, 1.0)[0] > 5
    with pytest.raises(lane.LaneError):
        lane.decision_errors(edges[:5], bits[:5], bits, 1e-9, 0.0)


def test_code_bits_msb_first():
    assert lane.bits_of(75, 7) == [1, 0, 0, 1, 0, 1, 1]
    assert lane.bits_of(5, 5) == [0, 0, 1, 0, 1]


def test_drivers_tie_each_inverter_input_to_the_opposite_rail():
    text = lane.drivers({"offset": 1, "gain": 0, "weight": 63})
    assert re.search(r"(?m)^xd_offset_code0 0 vdrv 0 offset_code0 INVx1_ASAP7_75t_R$", text)
    assert re.search(r"(?m)^xd_offset_code1 0 vdrv vdrv offset_code1 ", text)
    assert re.search(r"(?m)^xd_weight5 0 vdrv 0 weight5 ", text)
    assert re.search(rf"(?m)^xd_sref0 0 vdrv {'0' if lane.SREF & 1 else 'vdrv'} sref0 ", text)
    assert len(re.findall(r"(?m)^xd_", text)) == 7 + 5 + 6 + 5 + 5 + 4


def test_every_corner_has_codes():
    from rx import spice
    assert set(lane.CODES) == set(spice.corners())


def test_decision_errors_keep_each_clock_edge_on_its_bit_when_the_clock_moves():
    bits = prbs.prbs(7, 40)
    edges = 1e-9 + np.arange(40) * lane.UNIT + 5e-12
    moved = edges + 0.8 * lane.UNIT
    # with the clock 0.8 UI later each edge reads the next bit, which is an error against its own bit
    later = np.append(bits[1:], bits[-1])
    assert lane.decision_errors(moved, later, bits, 1e-9, 0.0, 0.8 * lane.UNIT)[0] > 5
    assert lane.decision_errors(moved, bits.copy(), bits, 1e-9, 0.0, 0.8 * lane.UNIT) == (0, 40)


def test_detector_decisions_count_level_bits_and_slope_words():
    vdd = 0.7
    time = np.arange(0, 30e-9, 1e-12)
    square = lambda period, phase: np.where(((time - phase) % period) < period / 2, vdd, 0.0)
    signals = {"time": time, "v(clk_2g)": square(0.5e-9, 0.2e-9), "v(clk_500m)": square(2e-9, 0.9e-9)}
    # every ck0 data bit is 1 except data4; level0 and level2 are set, so level2 sits on a 0
    for n in range(8):
        signals[f"v(data{n})"] = np.full(time.size, 0.0 if n == 4 else vdd)
    for n in range(4):
        signals[f"v(level{n})"] = np.full(time.size, vdd if n in (0, 2) else 0.0)
    signals["v(up)"] = np.where(time > 20e-9, vdd, 0.0)
    received, edges = wave.sample_words(time, signals["v(clk_2g)"], [signals[f"v(data{n})"] for n in range(8)],
                                         vdd / 2, 0.0, 30e-9)
    seen = lane.detector_decisions(signals, vdd, edges, received, 2e-9, 28e-9)
    inside = np.count_nonzero((edges > 2e-9) & (edges < 28e-9))
    assert seen["level_bits"] == 4 * inside
    assert seen["level_ones"] == 2 * inside
    assert seen["level_on_zero"] == inside
    # clk_500m rises at 0.9 + 2k ns; counted from 2 + 4 words = 10 ns to 28 ns: 10.9 ... 26.9
    assert seen["slope_words"] == 9
    assert seen["slope_up_words"] == 4


class StubSetup:
    corner = "tt_25c"

    def __init__(self, folder):
        self.folder = folder
        self.retries = []
        self.decks = []

    def deck(self, name, body):
        self.decks.append(body)
        return self.folder / f"{name}.sp"


def test_transient_runs_again_with_half_the_step_only_after_a_timestep_abort(tmp_path, monkeypatch):
    setup = StubSetup(tmp_path)
    calls = []

    def run(path):
        calls.append(path)
        if len(calls) == 1:
            raise lane.spice.SimulationError("lane.sp: doAnalyses: TRAN:  Timestep too small; time = 2.48e-08")
        return ""

    monkeypatch.setattr(lane.spice, "run", run)
    monkeypatch.setattr(lane, "read_table", lambda *args: "table")
    codes = {"offset": 74, "gain": 31, "weight": 44}
    assert lane.transient(setup, codes, "lane", [1, 0], 0.0, 0.44, None, 1e-9) == "table"
    assert len(calls) == 2 and len(setup.retries) == 1
    assert f"0 {lane.LANE_STEP:.3e}" in setup.decks[0] and f"0 {lane.LANE_STEP / 2:.3e}" in setup.decks[1]

    # any other failure, or a second abort, is not retried
    def fail(path):
        raise lane.spice.SimulationError("lane.sp: Timestep too small")

    monkeypatch.setattr(lane.spice, "run", fail)
    with pytest.raises(lane.spice.SimulationError):
        lane.transient(StubSetup(tmp_path), codes, "lane", [1, 0], 0.0, 0.44, None, 1e-9)
    def crash(path):
        raise lane.spice.SimulationError("lane.sp: exit code 1")

    monkeypatch.setattr(lane.spice, "run", crash)
    stub = StubSetup(tmp_path)
    with pytest.raises(lane.spice.SimulationError):
        lane.transient(stub, codes, "lane", [1, 0], 0.0, 0.44, None, 1e-9)
    assert len(stub.decks) == 1


def test_transient_runs_again_with_stronger_node_shunts_only_after_a_failed_operating_point(tmp_path, monkeypatch):
    calls = []

    def run(path):
        calls.append(path)
        if len(calls) == 1:
            raise lane.spice.SimulationError("lane.sp: Error: Transient op failed, timestep too small")
        return ""

    monkeypatch.setattr(lane.spice, "run", run)
    monkeypatch.setattr(lane, "read_table", lambda *args: "table")
    setup = StubSetup(tmp_path)
    codes = {"offset": 74, "gain": 31, "weight": 44}
    assert lane.transient(setup, codes, "lane", [1, 0], 0.0, 0.44, None, 1e-9) == "table"
    assert len(calls) == 2 and len(setup.retries) == 1
    assert ".options rshunt=1e+09" in setup.decks[0] and ".options rshunt=1e+08" in setup.decks[1]
    assert f"0 {lane.LANE_STEP:.3e}" in setup.decks[1]

    # a second failed operating point is not retried
    def fail(path):
        raise lane.spice.SimulationError("lane.sp: Error: Transient op failed, timestep too small")

    monkeypatch.setattr(lane.spice, "run", fail)
    stub = StubSetup(tmp_path)
    with pytest.raises(lane.spice.SimulationError):
        lane.transient(stub, codes, "lane", [1, 0], 0.0, 0.44, None, 1e-9)
    assert len(stub.decks) == 2


def test_bracket_edge_lands_within_half_a_bracket_on_either_side():
    for true_edge, reach in ((13.0e-12, 37.5e-12), (-21.0e-12, -37.5e-12)):
        trials = []

        def passes(delay):
            trials.append(delay)
            return delay <= true_edge if reach > 0 else delay >= true_edge

        edge, closed = lane.bracket_edge(passes, 0.0, reach, steps=3)
        assert closed and len(trials) == 3
        assert abs(edge - true_edge) <= abs(reach) / 16 + 1e-15
    # a range wider than the reach is tried at the reach and left open
    trials = []
    edge, closed = lane.bracket_edge(lambda delay: trials.append(delay) or True, 0.0, 37.5e-12, steps=3)
    assert (edge, closed) == (37.5e-12, False) and len(trials) == 4
    # a failure at the reach after every trial passed closes the range inside it
    edge, closed = lane.bracket_edge(lambda delay: delay < 37e-12, 0.0, 37.5e-12, steps=3)
    assert closed and 32.8e-12 < edge < 37.5e-12


def test_meter_gives_each_step_its_own_seconds(monkeypatch):
    readings = iter([10.0, 12.5, 12.5, 40.0])
    monkeypatch.setattr(lane, "cpu_now", lambda: next(readings))
    meter = lane.Meter()
    meter.lap("model")
    meter.lap("settle")
    meter.lap("whole")
    assert meter.steps == {"cpu_model_seconds": 2.5, "cpu_settle_seconds": 0.0, "cpu_whole_seconds": 27.5}
    assert meter.total() == 30.0


def test_fixed_codes_need_all_five():
    params, codes = lane.fixed_codes("76,31,12,2,18", None)
    assert params is None
    assert codes == {"offset": 76, "gain": 31, "weight": 12, "trim_even": 2, "trim_odd": 18, "sref": lane.SREF}
    with pytest.raises(ValueError):
        lane.fixed_codes("76,31,12", None)
    with pytest.raises(ValueError):
        lane.fixed_codes("76,31,x,2,2", None)
    with pytest.raises(SystemExit):
        lane.main(["--signoff", "--codes", "76,31,12,2,2"])


def test_a_run_with_fixed_codes_prints_no_training_or_model_figures(monkeypatch, capsys, tmp_path):
    seen = {}

    def run(corner, folder, signoff, wire_scale, counted, fixed):
        seen["fixed"] = fixed
        return {"errors": 0, "training_us": None, "model_error_pct": None, "cpu_seconds": 12.5}

    monkeypatch.setattr(lane, "lane", run)
    assert lane.main(["--codes", "76,31,12,2,2", "--folder", str(tmp_path)]) == 0
    assert seen["fixed"][1]["weight"] == 12
    assert capsys.readouterr().out == "errors = 0\ncpu_seconds = 12.5\n"


def test_knee_reading_takes_the_last_pass_at_the_trained_weight():
    passes = [[(0, 15), (4, 15)], [(0, 15), (4, 14), (8, 12), (12, 11)]]
    assert lane.knee_reading(passes, 8) == 12
    assert lane.knee_reading(passes, 16) is None
    assert lane.knee_reading([], 8) is None
    assert lane.knee_reading(None, 8) is None
