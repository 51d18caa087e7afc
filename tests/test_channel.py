import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rx import channel, spice

CASES = Path(__file__).parent / "cases"

# SPICE against network: peak within 0.5 %, RMS difference within 0.2 % of the peak
PEAK_TOLERANCE = 0.005
RMS_TOLERANCE = 0.002


def drift_only(corner_frequency):
    params = {name: 1e-12 for name in channel.NAMES}
    params.update(drift_share=1.0, tail1_share=0.0, tail2_share=0.0, tail3_share=0.0,
                  drift_tau=1 / (2 * math.pi * corner_frequency))
    return params


# loss

@pytest.mark.parametrize("bias, loss", [("low", 11.0), ("high", 6.0)])
def test_loss_at_8ghz(bias, loss):
    assert channel.intrinsic_loss(channel.read_parameters(bias), 8e9) == pytest.approx(loss, abs=0.3)


def test_single_pole_known_answer():
    params = drift_only(8e9)
    assert channel.intrinsic_loss(params, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert channel.intrinsic_loss(params, 8e9) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert channel.intrinsic_loss(params, 16e9) == pytest.approx(10 * math.log10(5), abs=1e-9)


def test_low_bias_carries_more_tail():
    low, high = (channel.read_parameters(bias) for bias in channel.BIASES)
    assert low["drift_share"] < high["drift_share"]
    for frequency in (1e9, 4e9, 8e9, 16e9):
        assert channel.intrinsic_loss(low, frequency) > channel.intrinsic_loss(high, frequency) + 1


# network

def test_network_ports():
    params = channel.read_parameters("low")
    frequency = np.linspace(0, 40e9, 401)
    ports = channel.network(params, frequency, termination=50.0)
    assert np.all(ports.z0 == 50.0)
    assert np.all(ports.s[:, 0, 0] == 0) and np.all(ports.s[:, 0, 1] == 0)
    assert ports.s[0, 1, 0] == pytest.approx(1.0)
    assert ports.s[0, 1, 1] == pytest.approx(1.0)
    assert np.all(np.abs(ports.s[:, 1, 1]) <= 1 + 1e-12)


def test_pad_at_high_frequency_sees_only_cpad():
    params = channel.read_parameters("high")
    frequency = 200e9
    expected = 2j * math.pi * frequency * params["cpad"]
    assert channel.output_admittance(params, frequency) == pytest.approx(expected, rel=0.02)


# pulse response

def test_pulse_spectrum_is_the_pwl_pulse():
    step, count = 0.25e-12, 4000
    frequency = np.fft.rfftfreq(count, step)
    waveform = np.fft.irfft(channel.pulse_spectrum(frequency, start=100e-12), count) / step
    corners = np.array(channel.pulse_pwl(1.0, start=100e-12))
    expected = np.interp(np.arange(count) * step, corners[:, 0], corners[:, 1])
    assert np.max(np.abs(waveform - expected)) < 0.02


@pytest.mark.parametrize("bias", channel.BIASES)
def test_pulse_response_charge_and_sign(bias):
    params = channel.read_parameters(bias)
    start = 50e-12
    time, current = channel.pulse_response(params, amplitude=100e-6, start=start)
    peak = np.argmax(current)
    assert np.trapezoid(current, time) == pytest.approx(100e-6 * channel.BIT_TIME, rel=1e-3)
    assert current[peak] > 0 and time[peak] > start + channel.OPTICAL_RISE
    assert np.max(np.abs(current[time < start])) < 1e-3 * current[peak]


def test_low_bias_pulse_is_lower():
    peaks = [channel.pulse_response(channel.read_parameters(bias))[1].max() for bias in channel.BIASES]
    assert peaks[0] < 0.5 < peaks[1]


# SPICE subcircuits

def test_spice_file_is_current():
    assert channel.SUBCIRCUITS.read_text() == channel.subcircuits(), "rerun python -m rx.channel spice"


def pwl(corners):
    return "PWL(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in corners) + ")"


def test_spice_matches_network(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the subcircuit cannot be checked"
    termination, amplitude, start, step = 50.0, 100e-6, 20e-12, 0.25e-12
    source = pwl(channel.pulse_pwl(amplitude, start=start))
    deck = tmp_path / "channel_pulse.cir"
    deck.write_text("\n".join([
        "Photodiode channel pulse and AC against the network",
        f".include {channel.SUBCIRCUITS}",
        f"Ilow light_low 0 DC 0 AC 1 {source}",
        f"Ihigh light_high 0 DC 0 AC 1 {source}",
        "Xlow light_low pad_low 0 photodiode_low",
        "Xhigh light_high pad_high 0 photodiode_high",
        f"Rlow pad_low 0 {termination}",
        f"Rhigh pad_high 0 {termination}",
        ".control",
        f"tran {step} 8n 0 {step}",
        f"wrdata {tmp_path / 'tran.txt'} v(pad_low) v(pad_high)",
        "ac lin 20 1g 20g",
        f"wrdata {tmp_path / 'ac.txt'} v(pad_low) v(pad_high)",
        ".endc",
        ".end",
    ]) + "\n")
    spice.run(deck)
    transient = np.loadtxt(tmp_path / "tran.txt")
    sweep = np.loadtxt(tmp_path / "ac.txt")

    for index, bias in enumerate(channel.BIASES):
        params = channel.read_parameters(bias)
        time, current = channel.pulse_response(params, termination, amplitude, start, duration=8e-9, step=step)
        simulated = np.interp(time, transient[:, 2 * index], transient[:, 2 * index + 1]) / termination
        peak = current.max()
        difference = np.sqrt(np.mean((simulated - current) ** 2)) / peak
        print(f"{bias}: peak {peak * 1e6:.3f} uA, ngspice off by {simulated.max() / peak - 1:+.2e}, rms {difference:.2e}")
        assert simulated.max() == pytest.approx(peak, rel=PEAK_TOLERANCE), bias
        assert difference < RMS_TOLERANCE, bias

        frequency = sweep[:, 3 * index]
        gain = (sweep[:, 3 * index + 1] + 1j * sweep[:, 3 * index + 2]) / termination
        expected = channel.network(params, frequency, termination).s[:, 1, 0]
        assert np.max(np.abs(gain / expected - 1)) < 0.005, bias


# parameter file

@pytest.mark.parametrize("case, message", [
    ("channel_garbled.toml", "garbled"),
    ("channel_missing.toml", "missing \\['cj'\\]"),
    ("channel_not_number.toml", "cpad .* not a finite number"),
    ("channel_shares.toml", "shares add up to 1.1"),
    ("channel_absent.toml", "cannot read"),
])
def test_bad_parameter_file_raises(case, message):
    with pytest.raises(channel.ChannelError, match=message):
        channel.read_parameters("low", CASES / case)


def test_unknown_bias_raises():
    with pytest.raises(channel.ChannelError, match="bias"):
        channel.read_parameters("medium")
