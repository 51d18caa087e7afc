import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("chain", Path(__file__).resolve().parent.parent / "benches" / "chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


def square(amplitude, count=2000):
    time = np.linspace(0, 10e-9, count)
    return time, np.where(np.sin(2 * np.pi * time / 1e-9) >= 0, amplitude, -amplitude)


def test_swing_of_a_square_wave():
    time, volts = square(0.2)
    assert chain.swing(time, volts, 0.0) == pytest.approx(0.4)
    time, volts = square(0.1)
    assert chain.swing(time, volts, 0.0) == pytest.approx(0.2)


def test_swing_ignores_what_comes_before_the_start():
    time, volts = square(0.1)
    volts = volts.copy()
    volts[time < 2e-9] = 5.0
    assert chain.swing(time, volts, 2e-9) == pytest.approx(0.2)


def test_swing_rejects_bad_input():
    time, volts = square(0.1)
    with pytest.raises(ValueError):
        chain.swing(time, volts[:-1], 0.0)
    garbled = volts.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        chain.swing(time, garbled, 0.0)
    with pytest.raises(ValueError):
        chain.swing(time, volts, 9.99e-9)


def test_compression_sign_and_size():
    # 10 x 40 mV expected, 360 mV seen: 0.915 dB of compression
    assert chain.compression_db(0.36, 0.04) == pytest.approx(20 * np.log10(0.4 / 0.36))
    assert chain.compression_db(0.36, 0.04) > 0
    # the arguments swapped give a figure far from the right one
    assert chain.compression_db(0.04, 0.36) == pytest.approx(20 * np.log10(90))
    assert chain.compression_db(0.4, 0.04) == pytest.approx(0.0)


def test_compression_rejects_bad_input():
    for large, small in ((0.0, 0.04), (0.36, -0.04), (float("nan"), 0.04)):
        with pytest.raises(ValueError):
            chain.compression_db(large, small)


def test_photocurrent_levels():
    line = chain.photocurrent([1, 0, 1, 1], 1e-9, 60e-6)
    inner = re.search(r"pwl\(time,(.*)\)", line.replace("\n+", ""), re.S)[1]
    numbers = [float(word) for word in inner.replace(",", " ").split()]
    currents = {round(value * 1e6) for value in numbers[1::2]}
    assert currents == {120, 150, 180}


def test_crossed_corner_codes():
    assert chain.corner_codes("ss_m20c") == chain.lane.CODES["ss_m20c"]
    crossed = chain.corner_codes("ss_m20c_fastrc")
    assert crossed["weight"] == chain.lane.CODES["ss_m20c"]["weight"]
    assert crossed["offset"] == 60
    assert chain.corner_codes("ff_105c_slowrc")["offset"] == 90


def test_only_codes_with_pins_are_driven():
    deck = chain.body(dict(chain.corner_codes("tt_25c"), gain=chain.TOP))
    for name in ("xd_offset_code6", "xd_gain4", "xd_weight5", "xd_en_eq"):
        assert name in deck
    assert "xd_trim" not in deck and "xd_sref" not in deck


def test_step_of_each_case(monkeypatch, tmp_path):
    decks = {}

    class Setup:
        folder = tmp_path

        def deck(self, name, body):
            decks[name] = body
            return tmp_path / f"{name}.sp"

    monkeypatch.setattr(chain.spice, "run", lambda path: "")
    monkeypatch.setattr(chain.lane, "read_table", lambda *args: {})
    codes = chain.corner_codes("tt_25c")
    for name, current, gain, clocked in chain.CASES:
        chain.transient(Setup(), dict(codes, gain=gain), name, [1, 0, 1, 1], current, 0.44, clocked)
    steps = {name: float(re.search(r"(?m)^tran \S+ \S+ 0 (\S+)", deck)[1]) for name, deck in decks.items()}
    assert steps == {"top60": 4e-12, "top15": 4e-12, "bottom160": 7e-12, "bottom16": 7e-12}
    assert "bckp" in decks["top15"] and "bckp" not in decks["bottom16"]
    assert ".options klu" in decks["top15"] and ".options klu" not in decks["bottom160"]


def test_initial_solution_keeps_nodes_only():
    text = "\n".join([
        "Initial Transient Solution", "--------------------------", "",
        "Node                                   Voltage", "----                                   -------",
        "vdd                                        0.7",
        "xd_hold.x_pm_invx1_asap7_75t_r%y.16     1.11772e-07",
        "xfront.xs2d.trim                      0.440089",
        "vsup#branch                         -0.0119519",
        "", "", "No. of Data Rows : 2473",
    ])
    nodes = chain.initial_solution(text)
    assert nodes == {"vdd": 0.7, "xd_hold.x_pm_invx1_asap7_75t_r%y.16": 1.11772e-07, "xfront.xs2d.trim": 0.440089}
    assert chain.initial_solution("no table here") == {}


def test_nodeset_leaves_the_trim_to_its_ic():
    line = chain.nodeset({"vdd": 0.7, chain.TRIM_NODE: 0.44, "ctle_outp": 0.5463})
    assert line.startswith(".nodeset")
    assert "v(vdd)=0.7" in line and "v(ctle_outp)=0.5463" in line
    assert chain.TRIM_NODE not in line
    assert chain.nodeset({}) == ""


def test_word_clock_keeps_its_place_in_the_bits():
    for start in (chain.CLOCKED_START, chain.HELD_START):
        delay = float(chain.word_clock(start).split("pulse(")[1].split()[2])
        assert delay - start == pytest.approx(chain.WORD / 2 - chain.SETTLE)


def test_clocked_cases_keep_the_settling_time():
    assert chain.CLOCKED_START == chain.SETTLE
    assert chain.word_clock(chain.CLOCKED_START) == chain.lane.word_clock()


def test_printed_nodes_of_the_settling_run():
    text = "\n".join([
        "ctle_outp = 5.4658054759e-01",
        "xfront.xs2d.trim = 4.4008902317e-01",
        "xd_hold.x_pm_invx1_asap7_75t_r%y.16 = 1.1177e-07",
        "n.xclk.na0#di = 6.9e-01",
        "vsup#branch = -1.19e-02",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    ])
    assert chain.printed_nodes(text) == {"ctle_outp": 0.54658054759, "xfront.xs2d.trim": 0.44008902317,
                                         "xd_hold.x_pm_invx1_asap7_75t_r%y.16": 1.1177e-07}
