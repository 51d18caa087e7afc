import math
from pathlib import Path

import numpy as np
import pytest

from rx import model, prbs, slope

CASE = Path(__file__).parent / "cases" / "model_synthetic.npz"
UNIT = model.UNIT["16g"]
STEP = UNIT / model.SAMPLES


@pytest.fixture(scope="module")
def params():
    return model.load(CASE)


def square(levels):
    """One PRBS7 period of an NRZ wave with instant edges, SAMPLES a unit interval, and its crossings."""
    bits = prbs.prbs(7, 127)
    wave = np.repeat(np.where(bits > 0, 1.0, -1.0) * levels, model.SAMPLES)
    return wave, slope.crossings(np.concatenate([bits, bits[:1]]))


# steering curve and the sweep's records

def test_steering_share_is_the_difference_over_the_full_current():
    levels = np.linspace(-0.3, 0.3, 241)
    below_upper = np.where(levels < 0.075, 40e-6, 0.0)
    below_lower = np.where(levels < -0.075, 40e-6, 0.0)
    # each holding source delivers the resistor's current less what the cell draws
    current_a = 30e-6 - below_upper
    current_b = 30e-6 - below_lower
    coded = current_b - 10e-6
    found_levels, share, reference, full, upper, lower = slope.steering(levels, current_a, current_b, coded)
    assert full == pytest.approx(40e-6)
    assert reference == pytest.approx(0.25)
    assert share[np.abs(levels) < 0.07] == pytest.approx(1.0)
    assert share[np.abs(levels) > 0.08] == pytest.approx(0.0)
    assert upper == pytest.approx(0.075, abs=2.5e-3) and lower == pytest.approx(-0.075, abs=2.5e-3)


def test_a_reference_that_moves_with_the_input_is_refused():
    levels = np.linspace(-0.3, 0.3, 241)
    current_a = 30e-6 - np.where(levels < 0.075, 40e-6, 0.0)
    current_b = 30e-6 - np.where(levels < -0.075, 40e-6, 0.0)
    with pytest.raises(slope.SlopeError):
        slope.steering(levels, current_a, current_b, current_b - 10e-6 * (1 + levels))


def test_pole_wave_settles_to_each_swing():
    times, values = slope.pole_wave([0] * 40 + [1] * 40, UNIT, 10e-12, [0.2] * 40 + [0.4] * 40, 1e-12)
    assert values[0] == pytest.approx(-0.1)
    assert values[-1] == pytest.approx(0.2, abs=1e-6)
    assert times[1] - times[0] == pytest.approx(1e-12, rel=1e-3)


def test_edge_crossings_of_a_periodic_wave_include_the_wrap():
    wave = np.array([-0.2, 0.2, 0.2, -0.2])
    places, slopes = slope.edge_crossings(wave, (0.075, -0.075), 1e-12, periodic=True)
    assert places.size == 4
    assert slopes == pytest.approx(0.4e12)


def test_charge_fit_finds_the_charge_and_its_knee_from_two_edge_rates():
    levels = np.linspace(-0.3, 0.3, 241)
    share = np.where(np.abs(levels) < 0.075, 1.0, 0.0)
    bits = prbs.prbs(7, 5 * 32)
    time = np.arange(0, 11e-9, 1e-12)
    records = []
    for ramp in (10e-12, 60e-12):
        wave = slope.ramp_wave(bits, UNIT, ramp, 0.3, start=1e-9)
        static, fixed, rising = slope.integrator_basis(time, *wave, (levels, share), 0.25, (0.075, -0.075), 6e-9, 8e9)
        records.append({"wave": wave, "trace": (time, 0.4 * (static + 1e-12 * fixed + 20e-12 * rising))})
    charge, constant, rms, per_run = slope.charge_fit(records, (levels, share), 0.25, (0.075, -0.075), 0.4,
                                                      (5.4e-9, 6e-9, 6.6e-9), (4e9, 8e9, 16e9))
    assert charge == pytest.approx((1e-12, 20e-12, 8e9), rel=0.02)
    assert constant == 6e-9
    assert rms < 1e-5 and len(per_run) == 2


def test_a_negative_part_of_the_charge_is_held_at_zero():
    rows = np.array([[1.0, 1.0], [1.0, 2.0], [1.0, 3.0]])
    solution = slope.non_negative_fit(rows, np.array([1.0, 3.0, 5.0]))
    assert np.all(solution >= 0)
    assert solution[0] == 0.0


def test_crossing_charge_levels_off_for_fast_edges():
    charge = (1e-12, 20e-12, 8e9)
    assert slope.crossing_charge(np.array([8e9]), charge)[0] == pytest.approx(11e-12)
    assert slope.crossing_charge(np.array([1e13]), charge)[0] == pytest.approx(21e-12, rel=1e-3)


# the model's detector

def test_a_full_swing_square_wave_counts_its_charge_only(params):
    wave, crossings = square(0.15)
    window_time = model.in_window(params, "16g", wave, crossings)
    # two edges a crossing, half the fixed charge each, and the flat levels 75 mV outside the soft edges
    outside = 1 / (1 + math.exp(0.075 / 0.008))
    assert window_time == pytest.approx(3e-12 + outside * wave.size * STEP / crossings, rel=1e-3)


def test_a_level_held_at_the_edge_counts_half(params):
    wave, crossings = square(0.075)
    bare = wave.size * STEP / crossings
    # the levels sit exactly on the edges, so every edge crosses only the lower one
    assert model.in_window(params, "16g", wave, crossings) == pytest.approx(0.5 * bare + 1.5e-12, rel=0.02)


def test_the_offset_moves_the_levels_into_the_window(params):
    wave, crossings = square(0.15)
    assert model.in_window(params, "16g", wave, crossings, offset=0.075) > model.in_window(params, "16g", wave, crossings)


def test_up_share_is_one_half_at_the_reference_and_follows_sref(params):
    rate = 0.5 / UNIT
    balance = 0.25 / rate
    assert model.up_share(params, "16g", balance, rate) == pytest.approx(0.5)
    # 2 % of share is one sigma
    assert model.up_share(params, "16g", balance + 0.02 / rate, rate) == pytest.approx(0.8413, abs=1e-3)
    assert model.up_share(params, "16g", balance, rate, sref=24) < 1e-6


def test_a_file_without_the_detector_model_is_refused(params):
    stripped = {key: value for key, value in params.items() if not key.startswith("slope_steering")}
    with pytest.raises(model.ModelError):
        model.in_window(stripped, "16g", *square(0.15))


def test_detector_scale_is_left_to_the_pulse_response_where_it_is_measured(params):
    assert model.detector_scale(params, 31, 32, "low") == 0.9
    measured = dict(params) | {model.large_signal_key("low", 31, 32): 0.85}
    assert model.detector_scale(measured, 31, 32, "low") == 1.0


def test_knee_stops_one_step_back_from_the_first_step_that_does_not_pay():
    readings = {0: 15, 4: 15, 8: 12, 12: 9, 16: 8, 20: 7}
    # 12 to 9 pays (3 of 12), 9 to 8 does not (1 is under 9/8)
    assert model.knee(lambda weight: readings[weight], 15) == 12


def test_knee_steps_past_readings_at_the_top_code_and_ends_at_60():
    assert model.knee(lambda weight: 15, 15) == 60
    assert model.knee(lambda weight: 31 if weight < 40 else 20, 31) == 40


def test_sref_reading_counts_the_codes_that_still_give_up():
    assert model.sref_reading([1.0, 0.9, 0.6, 0.5, 0.3, 0.0]) == 4
