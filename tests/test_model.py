import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from rx import channel, model, prbs

CASE = Path(__file__).parent / "cases" / "model_synthetic.npz"


@pytest.fixture(scope="module")
def params():
    return model.load(CASE)


def controls(**changes):
    base = {"offset_code": 74, "gain": 16, "weight": 32, "trim_even": 0, "trim_odd": 0, "sref": 12,
            "en_bias": 1, "en_fe": 1, "en_eq": 1, "en_clk": 1, "hold": 1}
    return base | changes


def bits_of(value, width):
    return np.array([(value >> index) & 1 for index in range(width)], dtype=np.uint8)


# statistical eye

def test_two_cursor_isi_has_four_equal_levels():
    taps = np.zeros(model.PRE + model.POST + 1)
    taps[model.PRE] = 1.0
    taps[model.PRE + 1] = 0.2
    taps[model.PRE - 1] = 0.1
    levels, pmf = model.isi_distribution(taps, swing=0.2, bin_width=1e-4)
    assert np.allclose(sorted(levels), [-0.03, -0.01, 0.01, 0.03], atol=1e-9)
    assert np.allclose(pmf, 0.25)


def test_worst_case_opening_takes_every_other_cursor():
    taps = np.zeros(model.PRE + model.POST + 1)
    taps[model.PRE] = 1.0
    taps[model.PRE + 1] = -0.2
    taps[model.PRE + 5] = 0.05
    assert model.opening(taps) == pytest.approx(0.75)


def test_ber_of_a_clean_pulse_is_the_gaussian_tail(params, monkeypatch):
    # with one cursor and no jitter or offset the estimate is Q(main / sigma)
    taps = np.zeros(model.PRE * model.SAMPLES + 400)
    response = taps.copy()
    peak = model.PRE * model.SAMPLES + 40
    response[peak - 8:peak + 9] = 1000.0
    monkeypatch.setattr(model, "pulse_response", lambda *args, **kwargs: (1e-12, response))
    monkeypatch.setattr(model, "noise_rms", lambda *args: (0.01, "s2d"))
    quiet = dict(params, residual_offsets=np.zeros(1), balance_code=74.0)
    found = model.log10_ber(quiet, (74, 16, 32), "low", jitter_ui=0.0)
    main = model.SWING / 2 * 1000.0
    expected = math.log10(0.5 * math.erfc(main / 0.01 / math.sqrt(2)))
    assert found["log10_ber"] == pytest.approx(expected, abs=0.01)
    assert found["noise_rms_mv"] == pytest.approx(10.0)


# cascade and pulse response

def test_photodiode_norton_current_matches_its_elements():
    frequency = np.array([1e8, 3e9, 8e9, 20e9])
    params = channel.read_parameters("low")
    s = 2j * np.pi * frequency
    expected = channel.intrinsic_response(params, frequency) / (1 + s * s * params["lbond"] * params["cj"])
    assert np.allclose(model.photodiode("low", frequency), expected, rtol=1e-9)


def test_cascade_of_flat_blocks_is_the_photodiode_times_the_gains(params):
    flat = dict(params, front=np.full(params["frequency"].size, 1500.0 + 0j),
                vga=np.ones_like(params["vga"]) * 2.0)
    frequency = np.array([1e6, 1e9, 8e9])
    found = model.cascade(flat, 16, 32, "high", frequency)
    assert np.allclose(found, model.photodiode("high", frequency) * 1500.0 * 2.0, rtol=1e-6)


def test_interpolation_is_zero_above_the_sweep(params):
    grid = np.array([5e3, 1e9, 2e11])
    found = model.interpolate(params["frequency"], params["front"], grid)
    assert found[0] == pytest.approx(params["front"][0])
    assert found[2] == 0


def test_pulse_response_matches_a_time_domain_filter(params, monkeypatch):
    # the photodiode left out, the front end's one pole alone: its pulse response from lsim
    monkeypatch.setattr(model, "photodiode", lambda bias, frequency: np.ones(len(frequency)))
    flat = dict(params, vga=np.ones_like(params["vga"]))
    step, response = model.pulse_response(flat, 15, 32, "low")
    tau = 1 / (2 * np.pi * 15e9)
    time = np.arange(4000) * step
    ramp = model.OPTICAL_RISE / 0.8
    begin = (model.PRE + 2) * model.UNIT["16g"]
    light = np.interp(time, np.array([0, ramp, model.UNIT["16g"], model.UNIT["16g"] + ramp]) + begin, [0, 1, 1, 0])
    _, expected, _ = signal.lsim(([2000.0], [tau, 1.0]), light, time)
    assert np.max(np.abs(response[:4000] - expected)) < 0.01 * expected.max()


def test_pattern_eye_of_a_wide_channel_is_the_whole_swing(params, monkeypatch):
    monkeypatch.setattr(model, "photodiode", lambda bias, frequency: np.ones(len(frequency)))
    wide = dict(params, front=np.full(params["frequency"].size, 2000.0 + 0j), vga=np.ones_like(params["vga"]))
    height, width = model.pattern_eye(wide, (74, 15, 32), prbs.prbs(7, 16 + 127), "low")
    assert height == pytest.approx(200.0, rel=0.02)
    assert width > 0.6


# lane model

@pytest.fixture
def ideal_photodiode(monkeypatch):
    """A photodiode without its diffusion tail, so the synthetic path has an open eye."""
    monkeypatch.setattr(model, "photodiode", lambda bias, frequency: np.ones(len(frequency)))

def test_prbs_source_matches_the_project_generator():
    source = model.PatternSource("prbs7")
    bits = np.concatenate([source.take(32) for _ in range(8)])
    assert np.array_equal(bits, prbs.prbs(7, 256))


def test_trim_codes_are_sign_and_magnitude():
    assert model.trim_value(0b10011) == 3
    assert model.trim_value(0b00011) == -3
    assert model.trim_value(0b10000) == 0


def settled_lane(**options):
    """A lane model past its wake settling (100 words, 200 ns) at the balanced code."""
    lane = model.LaneModel.load(CASE, **options)
    for _ in range(100):
        lane.word(controls())
    return lane


def test_decisions_follow_the_sent_bits_at_the_balanced_code(ideal_photodiode):
    lane = settled_lane(seed=3)
    decided = np.concatenate([bits_of(lane.word(controls())[0], 32) for _ in range(20)])
    assert np.array_equal(decided, lane.sent_bits()[-decided.size:])


def test_ones_density_falls_as_the_offset_code_rises(ideal_photodiode):
    densities = []
    for code in (40, 74, 110):
        lane = settled_lane(seed=1)
        ones = sum(bin(lane.word(controls(offset_code=code))[0]).count("1") for _ in range(16))
        densities.append(ones / (16 * 32))
    assert densities[0] == 1.0
    assert 0.4 < densities[1] < 0.6
    assert densities[2] == 0.0


def test_level_bits_appear_as_the_gain_rises(ideal_photodiode):
    shares = []
    for gain in (0, 31):
        lane = settled_lane(seed=1)
        ones = sum(bin(lane.word(controls(gain=gain))[1]).count("1") for _ in range(16))
        shares.append(ones / (16 * 16))
    assert shares[0] == 0.0
    assert shares[1] > 0.3


def test_trim_loop_settles_with_hold_low_and_freezes_with_hold_high(ideal_photodiode):
    lane = model.LaneModel.load(CASE)
    for _ in range(5):
        lane.word(controls(offset_code=73, hold=1))
    assert lane.trim == 0.0
    words = int(3 * lane.params["trim_tau"] / lane.word_time)
    for _ in range(words):
        lane.word(controls(offset_code=73, hold=0))
    target = lane.params["step"] * (lane.params["balance_code"] - 73)
    assert lane.trim == pytest.approx(target, rel=0.06)


def test_clock_off_gives_zeros_and_time_runs():
    lane = model.LaneModel.load(CASE, rate="8g")
    assert lane.word(controls(en_clk=0)) == (0, 0, 0)
    assert lane.time_ns == pytest.approx(4.0)


def test_wake_term_leans_on_the_first_words(ideal_photodiode):
    lane = model.LaneModel.load(CASE, seed=2)
    early = sum(bin(lane.word(controls())[0]).count("1") for _ in range(2))
    for _ in range(100):
        lane.word(controls())
    late = sum(bin(lane.word(controls())[0]).count("1") for _ in range(2))
    assert early > late


def test_large_signal_gain_scales_the_pulse_response_of_its_codes_only(params):
    measured = dict(params)
    measured[model.large_signal_key("low", 31, 12)] = 0.8
    _, plain = model.pulse_response(params, 31, 12, "low")
    _, scaled = model.pulse_response(measured, 31, 12, "low")
    _, other = model.pulse_response(measured, 31, 13, "low")
    _, reference = model.pulse_response(params, 31, 13, "low")
    assert np.allclose(scaled, 0.8 * plain)
    assert np.allclose(other, reference)
    assert np.allclose(model.pulse_response(measured, 31, 12, "high")[1], model.pulse_response(params, 31, 12, "high")[1])


def test_fft_convolution_matches_the_direct_sum():
    rng = np.random.default_rng(3)
    first, second = rng.normal(size=300), rng.normal(size=77)
    assert np.allclose(model.fft_convolve(first, second), np.convolve(first, second), rtol=0, atol=1e-12)
    assert np.allclose(model.fft_convolve(second, first), np.convolve(first, second), rtol=0, atol=1e-12)
    assert model.fft_convolve(np.array([1.0, 2.0]), np.array([3.0, -1.0])) == pytest.approx([3.0, 5.0, -2.0])


def test_offset_runs_are_read_in_their_places():
    from rx import blocks

    found = [{"held": 0.1, "cm": 0.5, "trim_v": 0.4}, {"held": -0.2, "cm": 0.6, "trim_v": 0.3},
             {"held": 0.05, "cm": 0.7, "trim_v": 0.2}]
    offsets, trimmed, cm, trim_v = blocks.offset_results(found)
    assert offsets == {60: 0.1, 84: -0.2}
    assert (trimmed, cm, trim_v) == (0.05, 0.5, 0.4)
    assert blocks.offset_jobs() == [(60, 0.0), (84, 0.0), (60, 0.02)]


# baseline wander, trained trims and the long pattern

def test_wander_is_the_level_times_the_root_of_pi_fc_tb(params, monkeypatch):
    unit = model.UNIT["16g"]
    response = np.zeros(4096)
    response[200:200 + model.SAMPLES] = 1000.0
    monkeypatch.setattr(model, "pulse_response", lambda *args, **kwargs: (unit / model.SAMPLES, response))
    expected = model.SWING / 2 * 1000.0 * math.sqrt(math.pi * params["trim_corner_hz"] * unit)
    assert model.wander_rms(params, 16, 32, "low") == pytest.approx(expected, rel=1e-9)


def test_wander_in_the_waveform_matches_its_rms(params, ideal_photodiode):
    # a short loop time constant, so that 40,000 random bits hold some 300 of them
    quick = dict(params, trim_tau=8e-9, trim_corner_hz=1 / (2 * math.pi * 8e-9))
    bits = np.random.default_rng(5).integers(0, 2, 40000)
    _, still, _ = model.waveform(quick, 16, 32, bits, "low")
    _, moved, _ = model.waveform(quick, 16, 32, bits, "low", wander=True)
    found = np.std((still - moved)[4000 * model.SAMPLES:])
    assert found == pytest.approx(model.wander_rms(quick, 16, 32, "low"), rel=0.1)


def test_trained_trims_set_each_slicers_trip_point(params):
    lane = dict(params, slicer_trips=np.array([0.004, -0.003, 0.0, 0.0]),
                equaliser_offsets=np.array([0.010, -0.007, 0.0, 0.0]), trim_step=0.002, balance_code=74.0)
    # sign bit set moves the trip point up: -6 mV + 3 steps, and +4 mV - 2 steps
    found = model.slicer_offsets(lane, (74, 16, 32), (0b10011, 0b00010))
    assert found == pytest.approx([0.0, 0.0], abs=1e-12)
    found = model.slicer_offsets(lane, (74, 16, 32), (0b10001, 0b00010))
    assert found == pytest.approx([-0.004, 0.0], abs=1e-12)


def test_offset_code_beyond_the_trim_loop_moves_both_trip_points(params):
    lane = dict(params, slicer_trips=np.zeros(4), equaliser_offsets=np.zeros(8), balance_code=74.0)
    # 4 codes of 2 uA is 8 uA, 3 uA beyond the trim loop's reach, which raises the slicer input
    beyond = 3e-6 * model.dc_gain(lane, 16, 32)
    found = model.slicer_offsets(lane, (70, 16, 32), (0, 0))
    assert found == pytest.approx([-beyond, -beyond], rel=1e-9)


def test_trimmed_slicers_at_zero_give_the_untrimmed_estimate_without_offset(params):
    quiet = dict(params, slicer_trips=np.zeros(4), equaliser_offsets=np.zeros(8), residual_offsets=np.zeros(4),
                 balance_code=74.0)
    trained = model.log10_ber(quiet, (74, 31, 32), "high", trims=(0, 0))
    untrained = model.log10_ber(quiet, (74, 31, 32), "high")
    assert trained["log10_ber"] == pytest.approx(untrained["log10_ber"], abs=1e-9)
    assert trained["wander_rms_mv"] > 0


def test_wander_adds_to_the_noise_in_power(params, monkeypatch):
    taps = np.zeros(model.PRE * model.SAMPLES + 400)
    response = taps.copy()
    peak = model.PRE * model.SAMPLES + 40
    response[peak - 8:peak + 9] = 1000.0
    monkeypatch.setattr(model, "pulse_response", lambda *args, **kwargs: (1e-12, response))
    monkeypatch.setattr(model, "noise_rms", lambda *args: (0.006, "s2d"))
    monkeypatch.setattr(model, "wander_rms", lambda *args: 0.008)
    quiet = dict(params, residual_offsets=np.zeros(1), balance_code=74.0)
    found = model.log10_ber(quiet, (74, 16, 32), "low", jitter_ui=0.0)
    main = model.SWING / 2 * 1000.0
    assert found["log10_ber"] == pytest.approx(math.log10(0.5 * math.erfc(main / 0.01 / math.sqrt(2))), abs=0.01)


def test_margin_closes_the_eye_by_twice_itself():
    from rx import eye

    unit = 62.5e-12
    bits = prbs.prbs(7, 127)
    time = np.arange(127 * 32 + 64) * unit / 32
    volts = np.interp(time, (np.arange(128) + 0.5) * unit, np.append((bits - 0.5) * 0.2, 0.0))
    open_height, open_width, _ = eye.measure(time, volts, 0.25 * unit, unit, bits[:120])
    height, width, _ = eye.measure(time, volts, 0.25 * unit, unit, bits[:120], margin=0.03)
    assert height == pytest.approx(open_height - 0.06, abs=1e-12)
    assert width < open_width


def test_prbs31_eye_folds_the_noise_at_one_counted_bit(params, ideal_photodiode):
    found = model.prbs31_eye(params, (74, 16, 32), "high", bits=2048, noise=0.004)
    assert found["fold"] == pytest.approx(3.2972, abs=1e-3)
    assert found["eye_mv"] == pytest.approx(found["noise_free_eye_mv"] - 2 * found["fold"] * 4.0, abs=1e-6)
    assert found["width_ui"] <= found["noise_free_width_ui"] - 2 * found["fold"] * model.JITTER_UI + 1e-12


# noise at codes without their own run

def test_noise_between_chain_runs_refers_the_equalisers_own_noise_to_its_input(params):
    frequency = params["noise_frequency"]
    s2d = np.interp(frequency, params["noise_frequency"], params["s2d_noise"]) ** 2
    runs = {}
    for gain, own in ((16, 1e-16), (31, 3e-16)):
        carried = np.abs(model.equaliser(params, gain, 32, frequency)) ** 2
        runs[f"chain_noise_{gain}_32"] = np.vstack([frequency, np.sqrt((s2d + own) * carried)])
    measured = dict(params, **runs)
    # at a measured pair the run itself, between them the own noise taken linearly in the gain code
    at_run = model.noise_density(measured, 16, 32, "low")
    assert at_run[2] == "chain"
    between = model.noise_density(measured, 21, 32, "low")
    assert between[2] == "interpolated"
    shot = model.noise_density(params, 21, 32, "low")[1] - s2d * np.abs(model.equaliser(params, 21, 32, frequency)) ** 2
    expected = (s2d + 1e-16 + (21 - 16) / 15 * 2e-16) * np.abs(model.equaliser(params, 21, 32, frequency)) ** 2 + shot
    assert np.allclose(between[1], expected, rtol=1e-6)
    assert model.noise_density(params, 21, 32, "low")[2] == "s2d"


# block runs shared between benches

def shared_setup(tmp_path, monkeypatch, cells_comment="* The cells of bench lane"):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* tt_25c\n.param vdd=0.7 wire_scale=1\n")
    cells.write_text(f"{cells_comment}\n.subckt inv a y vdd vss\n.ends inv\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setattr(model, "SHARED", tmp_path / "shared")
    return header, cells


def fake_characterise(made):
    def characterise(corner, folder, signoff, mismatch=True, rates=("16g", "8g")):
        made.append((Path(folder), mismatch))
        path = Path(folder) / model.PARAMS
        model.save({"corner": corner, "cpu_seconds": 12.0, "trim_step": 2e-3,
                    "equaliser_offsets": np.array([1e-3, -2e-3, 3e-3]), "slicer_trips": np.array([4e-3, -5e-3]),
                    "residual_offsets": np.array([1e-4, -1e-4])}, path)
        return path
    return characterise


def test_second_bench_takes_the_shared_runs(tmp_path, monkeypatch):
    shared_setup(tmp_path, monkeypatch)
    made = []
    monkeypatch.setattr(model, "characterise", fake_characterise(made))
    model_path = model.characterised("tt_25c", tmp_path / "model", True, rates=("16g",))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(shared_setup(tmp_path, monkeypatch, "* The cells of bench model")[1]))
    lane_path = model.characterised("tt_25c", tmp_path / "lane", True, mismatch=False, rates=("16g",))
    assert len(made) == 1 and made[0][1] is True
    with_mismatch, without = model.load(model_path), model.load(lane_path)
    assert np.allclose(with_mismatch["slicer_trips"], [4e-3, -5e-3])
    assert np.all(without["slicer_trips"] == 0) and np.all(without["equaliser_offsets"] == 0)
    assert np.all(without["residual_offsets"] == 0)
    assert without["trim_step"] == with_mismatch["trim_step"]
    assert without["cpu_seconds"] == 0.0


def test_changed_cells_or_rates_make_their_own_runs(tmp_path, monkeypatch):
    _, cells = shared_setup(tmp_path, monkeypatch)
    made = []
    monkeypatch.setattr(model, "characterise", fake_characterise(made))
    model.characterised("tt_25c", tmp_path / "a", True, rates=("16g",))
    model.characterised("tt_25c", tmp_path / "b", True, rates=("8g",))
    cells.write_text(cells.read_text().replace("inv a y", "inv a y2"))
    model.characterised("tt_25c", tmp_path / "c", True, rates=("16g",))
    model.characterised("ss_105c", tmp_path / "d", True, rates=("16g",))
    assert len(made) == 4
    assert len({folder for folder, _ in made}) == 4


def test_large_signal_run_is_shared_at_the_same_codes(tmp_path, monkeypatch):
    shared_setup(tmp_path, monkeypatch)
    made = []
    monkeypatch.setattr(model, "characterise", fake_characterise(made))
    runs = []

    def large_signal_run(runs_, code, gain, weight, bias, swing):
        runs.append((runs_.folder, gain, weight, bias))
        return 0.9 - 0.001 * weight

    monkeypatch.setattr(model.blocks, "large_signal_run", large_signal_run)
    monkeypatch.setattr(model.blocks, "Runs", lambda corner, folder, signoff: type("R", (), {"folder": Path(folder)})())
    first = model.characterised("tt_25c", tmp_path / "lane", True, mismatch=False, rates=("16g",))
    second = model.characterised("tt_25c", tmp_path / "model", True, rates=("16g",))
    for path in (first, second):
        params = model.load(path)
        params["search_code"] = 76
        model.save(params, path)
    model.large_signal(first, 30, 20, "low", signoff=True)
    model.large_signal(second, 30, 20, "low", signoff=True)
    model.large_signal(second, 30, 12, "high", signoff=True)
    assert [(gain, weight, bias) for _, gain, weight, bias in runs] == [(30, 20, "low"), (30, 12, "high")]
    assert model.load(first)[model.large_signal_key("low", 30, 20)] == model.load(second)[model.large_signal_key("low", 30, 20)]
    assert runs[0][0].parent == Path(model.load(first)["shared_folder"])
