import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tia_loop  # noqa: E402

FREQUENCY = np.logspace(6, 11.5, 2000)


def two_pole(dc, first, second):
    s = 2j * np.pi * FREQUENCY
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_margin():
    # 40 dB, poles at 10 MHz and 2 GHz: unity near 1 GHz with about 63 degrees
    loop = two_pole(100.0, 1e7, 2e9)
    found = tia_loop.crossings(FREQUENCY, loop)
    assert len(found) == 1
    at, margin, direction = found[0]
    s = 2j * np.pi * at
    exact = 180 + np.degrees(np.angle(100.0 / ((1 + s / (2 * np.pi * 1e7)) * (1 + s / (2 * np.pi * 2e9)))))
    assert abs(20 * np.log10(abs(100.0 / ((1 + s / (2 * np.pi * 1e7)) * (1 + s / (2 * np.pi * 2e9)))))) < 0.05
    assert margin == pytest.approx(exact, abs=0.5)
    assert direction == "falling"


def test_resonant_peak_gives_three_crossings_and_the_worst_is_picked():
    s = 2j * np.pi * FREQUENCY
    resonance = 2 * np.pi * 35e9
    # unity at DC and far above, 24 dB at 35 GHz
    peak = (s**2 + s * resonance / 0.5 + resonance**2) / (s**2 + s * resonance / 8 + resonance**2)
    loop = two_pole(100.0, 1e8, 30e9) * peak
    found = tia_loop.crossings(FREQUENCY, loop)
    assert len(found) == 3
    assert [item[2] for item in found] == ["falling", "rising", "falling"]
    worst = min(found, key=lambda item: item[1])
    assert worst[0] > 30e9


def test_middlebrook_recovers_the_return_ratio():
    # a driver with open-circuit gain -A and output impedance Zd into a load Zl
    s = 2j * np.pi * FREQUENCY
    gain = 30.0 / (1 + s / (2 * np.pi * 3e9))
    driver = 500.0 + s * 1e-10
    load = 1 / (s * 200e-15) + 50.0
    exact = gain * load / (load + driver)

    # voltage injection: v(gate) = v(in) + 1
    gate = 1 / (1 + (gain + driver / load))
    voltage_run = (FREQUENCY, gate - 1, gate, None)
    # current injection of 1 A into gate, 0 V across the break
    volts = 1 / (1 / load + (1 + gain) / driver)
    into_driver = volts * (1 + gain) / driver
    current_run = (FREQUENCY, None, None, -into_driver)
    frequency, loop = tia_loop.loop_gain(voltage_run, current_run)
    assert np.allclose(loop, exact, rtol=1e-9)


def test_bad_inputs_fail():
    with pytest.raises(tia_loop.BenchError):
        tia_loop.crossings(FREQUENCY, two_pole(0.5, 1e7, 2e9))
    with pytest.raises(tia_loop.BenchError):
        tia_loop.crossings(FREQUENCY, np.full(len(FREQUENCY), 10.0 + 0j))
    run = (FREQUENCY, np.ones(len(FREQUENCY)), np.ones(len(FREQUENCY)), np.ones(len(FREQUENCY)))
    with pytest.raises(tia_loop.BenchError):
        tia_loop.loop_gain(run, (FREQUENCY[::-1], None, None, np.ones(len(FREQUENCY))))


def test_broken_tia_moves_only_the_first_stage_gates():
    cells = "\n".join([".subckt tia in out en vdd vss", "N1n o1 in vss vss nmos_slvt l=21n nfin=176",
                       "N1p o1 in vp vdd pmos_slvt l=21n nfin=176", "Nshunt in en_b vss vss nmos_slvt l=21n nfin=24",
                       "RF out in 1.6k", ".ends", ".subckt other a", "N1n x in y y nmos_lvt", ".ends"])
    text, node = tia_loop.broken_tia(cells, "voltage")
    assert node == "in"
    assert "N1n o1 gate vss vss" in text and "N1p o1 gate vp vdd" in text
    assert "Nshunt in en_b" in text and "RF out in" in text
    assert "vbreak in gate dc 0 ac 1" in text
    assert "N1n x in y y" in text
    with pytest.raises(tia_loop.BenchError):
        tia_loop.broken_tia(cells.replace("N1p o1 in", "N1p o1 o2"), "current")
    text, node = tia_loop.broken_tia(cells.replace("o1 in", "o1 g"), "current")
    assert node == "g" and "vbreak g gate dc 0\niinject 0 gate dc 0 ac 1" in text
    text, node = tia_loop.broken_tia(cells, "both")
    assert node == "in" and "vbreak in gate dc 0 ac 1\niinject 0 gate dc 0 ac 0" in text
    with pytest.raises(tia_loop.BenchError):
        tia_loop.broken_tia(".subckt vga a b\n.ends", "current")
