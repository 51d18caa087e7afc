"""Window extraction, set point and input wave of the slope detector's benches, on known answers."""

from pathlib import Path

import numpy as np
import pytest

from rx import slope

SUBCKT = """* two cells
.subckt cell a b vdd vss
N1 a b vss vss nmos_lvt l=21n nfin=4 asej='8.91e-16*4 '
N2 b a
+ vss vss nmos_lvt l=21n nfin=16
R1 a vdd {1k*rscale} m=1
.ends
.subckt other x vss
N9 x x vss vss nmos_lvt l=21n nfin=1
.ends
"""


def test_mismatch_copy_renames_and_draws_per_fin():
    block = slope.subcircuit(SUBCKT, "cell")
    assert block.startswith(".subckt cell a b vdd vss") and "N9" not in block
    text, drawn = slope.with_mismatch(block, "cell_seed3", np.random.default_rng(3), sigma_one_fin=0.031)
    assert text.split("\n")[0] == ".subckt cell_seed3 a b vdd vss"
    assert set(drawn) == {"N1", "N2"}
    again = np.random.default_rng(3)
    assert drawn["N1"] == pytest.approx(again.normal(0, 0.031 / 2))
    assert drawn["N2"] == pytest.approx(again.normal(0, 0.031 / 4))
    assert "R1 a vdd {1k*rscale} m=1" in text
    assert text.count("delvtrand=") == 2


def test_mismatch_sigma_follows_fin_count():
    block = ".subckt big a\nN1 a a 0 0 nmos_lvt l=21n nfin=64\n.ends"
    values = [slope.with_mismatch(block, "c", np.random.default_rng(seed))[1]["N1"] for seed in range(2000)]
    assert np.std(values) == pytest.approx(0.031 / 8, rel=0.05)


def test_missing_subcircuit_is_an_error():
    with pytest.raises(slope.SlopeError):
        slope.subcircuit(SUBCKT, "absent")


def test_crossing_interpolates():
    assert slope.crossing([0, 1, 2], [0, 10, 20], 15) == pytest.approx(1.5)
    assert slope.crossing([0, 1, 2], [3, 2, 1], 2.5) == pytest.approx(0.5)
    assert slope.crossing([0, 1], [0, 1], 5) is None


def test_window_from_two_logistic_cells():
    levels = np.linspace(-0.25, 0.25, 501)
    upper = 80e-6 / (1 + np.exp((levels - 0.080) / 0.01))
    lower = 20e-6 + 80e-6 / (1 + np.exp((levels + 0.068) / 0.01))
    high, low, width, centre = slope.window(levels, upper, lower)
    assert high == pytest.approx(0.080, abs=1e-4)
    assert low == pytest.approx(-0.068, abs=1e-4)
    assert width == pytest.approx(0.148, abs=2e-4)
    assert centre == pytest.approx(0.006, abs=1e-4)


def test_set_point_between_points_in_any_order():
    times = [40.0, 10.0, 20.0, 30.0]
    fractions = [1.0, 0.0, 0.25, 0.75]
    assert slope.set_point(times, fractions) == pytest.approx(25.0)
    assert slope.set_point([10, 20], [0.0, 0.25]) is None


def test_ramp_wave_and_share_inside():
    bits = [0, 1, 1, 0, 0, 1]
    times, values = slope.ramp_wave(bits, 1.0, 0.5, 0.3)
    assert values[0] == pytest.approx(-0.15)
    assert np.interp(1.25, times, values) == pytest.approx(0.0)
    assert np.interp(2.0, times, values) == pytest.approx(0.15)
    # three full transitions, each 0.25 long inside +-75 mV, over six units
    assert slope.share_inside(times, values, 0.075) == pytest.approx(3 * 0.25 / 6)
    assert slope.crossings(bits) == 3


def test_slow_ramps_overlap():
    times, values = slope.ramp_wave([0, 1, 0, 0], 1.0, 2.0, 0.3)
    # the rise reaches half its swing before the fall starts, so the single bit peaks at 0
    assert values.max() == pytest.approx(0.0)
    assert values[-1] == pytest.approx(-0.15)


def test_subcircuit_expands_unit_cells_for_mismatch():
    text = (Path(__file__).resolve().parent / "cases" / "netlist_match" / "unit.spice").read_text()
    block = slope.subcircuit(text, "dac")
    assert "dac_unit2" not in block
    assert "Nxbit1_sw out b1 xbit1_node vss" in block
    _, drawn = slope.with_mismatch(block, "dac_seed0", np.random.default_rng(1))
    assert len(drawn) == 4


def test_subcircuit_gives_unit_cells_their_fin_count():
    text = (Path(__file__).resolve().parent / "cases" / "netlist_match" / "param.spice").read_text()
    block = slope.subcircuit(text, "dac")
    assert "Nxbit1_src xbit1_node bias vss vss nmos_lvt l=21n nfin=2" in block
    _, drawn = slope.with_mismatch(block, "dac_seed0", np.random.default_rng(1))
    assert len(drawn) == 4


def test_sweep_drive_is_a_b_source_with_every_corner_in_order():
    import sys

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import slope_sweep

    times = np.arange(8) * 1e-11
    values = np.array([-0.15, -0.15, 0.15, 0.15, -0.15, 0.15, 0.15, -0.15])
    text = slope_sweep.pwl("bwave", times, values)
    assert text.startswith("bwave wave 0 v = pwl(time,\n+ ")
    body = text.split("(time,", 1)[1].rstrip(")").replace("\n+ ", " ")
    numbers = [float(word) for word in body.replace(",", " ").split()]
    assert numbers[0::2] == pytest.approx(times) and numbers[1::2] == pytest.approx(values)
    # a continuation line that lost its comma would join two numbers into one argument
    assert all(line.rstrip().endswith(",") for line in text.split("\n")[1:-1])


def sweep_bench():
    import sys

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import slope_sweep

    return slope_sweep


GRID_TIMES = [6.3, 12.5, 15.7, 18.8, 22.0, 25.1, 34.5, 53.2]


def test_search_finds_the_full_sweeps_set_point_whatever_the_difference():
    bench = sweep_bench()
    rises = bench.RISES_PS
    rng = np.random.default_rng(5)
    for _ in range(300):
        shares = np.sort(rng.integers(0, 9, len(rises))) / 8
        shares[0], shares[-1] = 0.0, 1.0
        differences = rng.normal(0, 0.02, len(rises))
        table = dict(zip(rises, zip(shares, differences)))
        runs = []
        found = bench.search(rises, GRID_TIMES, lambda rise: runs.append(rise) or table[rise])
        assert len(runs) == len(set(runs)) and {10, 70} <= set(runs)
        run = sorted(found)
        expected = slope.set_point(GRID_TIMES, shares)
        assert slope.set_point([GRID_TIMES[rises.index(rise)] for rise in run], [found[rise] for rise in run]) == pytest.approx(expected)


def test_search_takes_two_middle_runs_when_the_difference_follows_the_share():
    bench = sweep_bench()
    rises = bench.RISES_PS
    for crossing in np.linspace(7, 50, 60):
        # integrator difference linear in the in-window time, zero where the share passes one half
        table = {rise: (float(time >= crossing), 2e-3 * (time - crossing)) for rise, time in zip(rises, GRID_TIMES)}
        runs = []
        bench.search(rises, GRID_TIMES, lambda rise: runs.append(rise) or table[rise])
        assert len(runs) <= 4


def test_search_on_the_ff_m20c_sweep():
    bench = sweep_bench()
    # up shares and mean integrator differences (V) of the 16 Gb/s points at ff_m20c
    table = {10: (0, -0.0367), 20: (0, -0.030), 25: (0, -0.025), 30: (0, -0.0180), 35: (0, -0.011),
             40: (0.125, -0.0042), 55: (1, 0.0231), 70: (1, 0.0605)}
    runs = []
    found = bench.search(bench.RISES_PS, GRID_TIMES, lambda rise: runs.append(rise) or table[rise])
    assert runs == [10, 70, 40, 55]
    assert slope.set_point([GRID_TIMES[5], GRID_TIMES[6]], [found[40], found[55]]) == pytest.approx(29.12, abs=0.01)


def test_search_stops_at_the_ends_when_they_do_not_bracket_one_half():
    bench = sweep_bench()
    for ends in ((0.0, 0.25), (0.5, 1.0), (1.0, 0.0)):
        runs = []
        table = {10: (ends[0], -0.01), 70: (ends[1], 0.01)}
        found = bench.search([10, 40, 70], [6.3, 25.1, 53.2], lambda rise: runs.append(rise) or table[rise])
        assert runs == [10, 70] and sorted(found) == [10, 70]


def test_sweep_in_window_time_of_a_full_swing_edge():
    bench = sweep_bench()
    # a full-swing linear edge spends 150 / 300 of its 10 to 90 % time / 0.8 inside +-75 mV
    for rate in ("16g", "8g"):
        per_crossing, share = bench.in_window(rate, 20)
        assert per_crossing == pytest.approx(20 / 0.8 / 2, rel=0.02)
        assert 0 < share < 1
    assert bench.in_window("16g", 10)[1] == pytest.approx(bench.in_window("16g", 20)[1] / 2, rel=0.02)


def sign_bench():
    import sys

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import slope_sign

    return slope_sign


def test_sign_deck_hangs_one_ctle_on_the_vga_and_the_others_on_unity_sources():
    bench = sign_bench()
    codes = {"offset": 74, "gain": 31, "weight": 44}
    backs = [bench.back(index, weight, codes) for index, weight in ((1, 0), (2, 44), (3, 63))]
    text = "\n".join([bench.front(codes), *backs])
    lines = [line.split() for line in text.split("\n") if line and not line.startswith(("*", "."))]
    names = [words[0].lower() for words in lines]
    assert len(names) == len(set(names))
    assert sum(words[-1] == "vga" for words in lines) == 1
    ctles = [words for words in lines if words[-1] == "ctle"]
    assert [words[1:3] for words in ctles] == [["vga_outp", "vga_outn"], ["ctle_inp_2", "ctle_inn_2"],
                                               ["ctle_inp_3", "ctle_inn_3"]]
    assert "ectlep_3 ctle_inp_3 0 vga_outp 0 1" in text and "ectlen_3 ctle_inn_3 0 vga_outn 0 1" in text
    # weight 44 = 101100, drivers tie a set bit's input low
    assert [words[3] for words in lines if words[0].startswith("xd_weight") and words[0].endswith("_2")] == \
        ["0", "vdrv", "0", "0", "vdrv", "vdrv"]
    assert sum(words[-1] == "bias" for words in lines) == 3
    assert "xbias_1 iref_1 ibias_s2d ibias_vga ibias_flat1_1" in text


def test_sweep_deck_meters_the_bias_cell_or_takes_its_currents():
    bench = sweep_bench()
    metered = bench.deck(12, 0.55, [0.0, 1e-9], [0.15, 0.15], ["op"])
    assert "vm_slope cell_slope ibias_slope 0" in metered and "vm_ladder cell_ladder ibias_ladder 0" in metered
    assert any(line.split()[-1] == "bias" for line in metered.split("\n") if line.startswith("x"))
    ideal = bench.deck(12, 0.55, [0.0, 1e-9], [0.15, 0.15], ["op"], start=0.49, bias=(25.4e-6, 25.1e-6))
    assert not any(line.split()[-1] == "bias" for line in ideal.split("\n") if line.startswith("x"))
    assert "islope vdd ibias_slope 2.5400000000e-05" in ideal and "iladder vdd ibias_ladder 2.5100000000e-05" in ideal
    assert "iref" not in ideal


def test_sign_runs_six_codes_either_side_of_the_trained_weight_within_the_code_range():
    bench = sign_bench()
    assert bench.weights(20) == {"under": 0, "below": 14, "near": 20, "above": 26, "over": 63}
    assert bench.weights(3)["below"] == 0 and bench.weights(60)["above"] == 63


def test_sign_counts_codes_where_the_majority_and_the_model_disagree():
    bench = sign_bench()
    words = bench.COUNTED_WORDS
    found = {"below": (words, 0.3), "near": (words, 0.2), "above": (1, 0.1)}
    assert bench.disagreements(found, {"below": 1.0, "near": 0.42, "above": 0.11}) == 1
    assert bench.disagreements(found, {"below": 0.9, "near": 0.6, "above": 0.2}) == 0
    # a tie of the model at one half counts as up
    assert bench.disagreements({"below": (0, 0.1), "near": (0, 0.1), "above": (0, 0.1)},
                               {"below": 0.5, "near": 0.49, "above": 0.0}) == 1
