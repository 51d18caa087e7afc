"""Photodiode channel: parameters, loss, scikit-rf network, pulse response and the SPICE subcircuits."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "channel" / "photodiode.toml"
SUBCIRCUITS = ROOT / "channel" / "photodiode.spice"
PLOT = ROOT / "doc" / "channel_loss.png"

BIASES = ("low", "high")
SECTIONS = ("drift", "tail1", "tail2", "tail3")
NAMES = tuple(f"{section}_{kind}" for section in SECTIONS for kind in ("share", "tau")) + ("cj", "lbond", "cpad")

TERMINATION = 50.0
BIT_TIME = 62.5e-12
OPTICAL_RISE = 15e-12
SHARE_TOLERANCE = 1e-3


class ChannelError(ValueError):
    pass


# parameters

def read_parameters(bias, path=PARAMETERS):
    """One bias table of the parameter file, checked and in SI units."""
    path = Path(path)
    if bias not in BIASES:
        raise ChannelError(f"bias must be one of {', '.join(BIASES)}, not {bias!r}")
    try:
        text = path.read_text()
    except OSError as error:
        raise ChannelError(f"cannot read channel parameters from {path}: {error}") from error
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ChannelError(f"{path} is garbled: {error}") from error

    table = tables.get(bias)
    if not isinstance(table, dict):
        raise ChannelError(f"{path} has no [{bias}] table")
    missing = [name for name in NAMES if name not in table]
    unknown = [name for name in table if name not in NAMES]
    if missing or unknown:
        raise ChannelError(f"{path} [{bias}]: missing {missing or 'none'}, unknown {unknown or 'none'}")

    params = {}
    for name in NAMES:
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ChannelError(f"{path} [{bias}] {name} = {value!r} is not a finite number")
        if name.endswith("_share") and not 0 <= value <= 1:
            raise ChannelError(f"{path} [{bias}] {name} = {value} is outside 0 to 1")
        if not name.endswith("_share") and value <= 0:
            raise ChannelError(f"{path} [{bias}] {name} = {value} must be positive")
        params[name] = float(value)

    total = sum(params[f"{section}_share"] for section in SECTIONS)
    if abs(total - 1) > SHARE_TOLERANCE:
        raise ChannelError(f"{path} [{bias}]: shares add up to {total:.4f}, not 1")
    return params


# frequency domain

def intrinsic_response(params, frequency):
    """Photocurrent to current into a short at the junction node."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return sum(params[f"{section}_share"] / (1 + s * params[f"{section}_tau"]) for section in SECTIONS)


def intrinsic_loss(params, frequency):
    """Loss of the intrinsic response in dB (positive for a loss)."""
    return -20 * np.log10(np.abs(intrinsic_response(params, frequency)))


def load_current_gain(params, frequency, termination=TERMINATION):
    """Photocurrent to current into a resistive termination at the pad."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pad = termination / (1 + s * params["cpad"] * termination)
    into_wire = 1 / (1 + s * params["cj"] * (s * params["lbond"] + pad))
    return intrinsic_response(params, frequency) * into_wire / (1 + s * params["cpad"] * termination)


def output_admittance(params, frequency):
    """Admittance looking into the pad, with the photocurrent held."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    junction = s * params["cj"] / (1 + s * s * params["lbond"] * params["cj"])
    return s * params["cpad"] + junction


def network(params, frequency, termination=TERMINATION, name="photodiode"):
    """Two-port from the light input (port 1) to the pad (port 2).

    Both ports are referenced to the termination, a stand-in for the TIA's closed-loop input
    resistance. Port 1 is matched, so its incident current is the photocurrent and S21 is the
    current gain from photocurrent into the termination. The channel is unilateral (S12 = 0).
    """
    frequency = np.asarray(frequency, dtype=float)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    admittance = output_admittance(params, frequency)
    s[:, 1, 0] = load_current_gain(params, frequency, termination)
    s[:, 1, 1] = (1 - termination * admittance) / (1 + termination * admittance)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=termination, name=name)


# time domain

def pulse_pwl(amplitude, start=0.0, bit_time=BIT_TIME, rise_time=OPTICAL_RISE, base=0.0):
    """Corners of one optical pulse: linear edges with rise_time from 10 to 90 %, 50 % width of one bit."""
    ramp = rise_time / 0.8
    corners = [(start, base), (start + ramp, base + amplitude),
               (start + bit_time, base + amplitude), (start + bit_time + ramp, base)]
    return [(0.0, base), *corners] if start > 0 else corners


def pulse_spectrum(frequency, start=0.0, bit_time=BIT_TIME, rise_time=OPTICAL_RISE):
    """Fourier transform of the unit pulse of pulse_pwl (A s per A)."""
    frequency = np.asarray(frequency, dtype=float)
    ramp = rise_time / 0.8
    centre = start + (bit_time + ramp) / 2
    return (bit_time * np.sinc(frequency * bit_time) * np.sinc(frequency * ramp)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_response(params, termination=TERMINATION, amplitude=1.0, start=0.0, bit_time=BIT_TIME,
                   rise_time=OPTICAL_RISE, duration=10e-9, step=0.5e-12):
    """Current into the termination for one optical pulse, by an IFFT of the network's S21.

    The IFFT period is stretched to 60 slowest time constants so that the tail does not wrap.
    """
    slowest = max(params[f"{section}_tau"] for section in SECTIONS)
    count = int(math.ceil(max(duration, 60 * slowest) / step / 2)) * 2
    frequency = np.fft.rfftfreq(count, step)
    s21 = network(params, frequency, termination).s[:, 1, 0]
    current = np.fft.irfft(s21 * pulse_spectrum(frequency, start, bit_time, rise_time), count) / step
    kept = int(round(duration / step)) + 1
    return np.arange(kept) * step, amplitude * current[:kept]


# SPICE subcircuits

def spice_number(value):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def subcircuits(path=PARAMETERS):
    """Text of channel/photodiode.spice for the parameter file."""
    lines = [
        "* Generated by `python -m rx.channel spice` from channel/photodiode.toml: edit the TOML and rerun",
        "* Photodiode channel. The bench source runs from light to vss (iph light 0 ...) and the same current leaves out",
        "* Intrinsic response: current into a short at the junction node, ahead of cj, the bond wire and the pad",
    ]
    for bias in BIASES:
        params = read_parameters(bias, path)
        lines += ["", f".subckt photodiode_{bias} light out vss"]
        for section in SECTIONS:
            lines.append(f".param {section}_share={params[section + '_share']!r} "
                         f"{section}_tau={spice_number(params[section + '_tau'])}")
        lines.append(" ".join([".param", *(f"{name}={spice_number(params[name])}" for name in ("cj", "lbond", "cpad"))]))
        lines += ["", "* photocurrent sense", "Vlight vss light 0"]
        lines += ["", "* Each section copies its share into a 1 kOhm RC node and returns V/1k into the",
                  "* junction, so the load never reaches the time constants."]
        for section in SECTIONS:
            lines += [] if section == SECTIONS[0] else [""]
            lines += [f"F{section} vss {section} Vlight {{{section}_share}}",
                      f"R{section} {section} vss 1e3",
                      f"C{section} {section} vss {{{section}_tau/1e3}}",
                      f"G{section} vss junction {section} vss 1e-3"]
        lines += ["", "* junction, bond wire, pad with ESD",
                  "Cjunction junction vss {cj}", "Lbondwire junction out {lbond}", "Cpadesd out vss {cpad}",
                  f".ends photodiode_{bias}"]
    return "\n".join(lines) + "\n"


# plot

def plot_loss(path=PLOT, termination=TERMINATION):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 20e9, 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for bias, colour in zip(BIASES, ("tab:red", "tab:blue")):
        params = read_parameters(bias)
        axes.plot(frequency / 1e9, intrinsic_loss(params, frequency), color=colour, label=f"{bias} bias, intrinsic")
        pad_loss = -20 * np.log10(np.abs(load_current_gain(params, frequency, termination)))
        axes.plot(frequency / 1e9, pad_loss, color=colour, linestyle="--",
                  label=f"{bias} bias, into {termination:g} Ohm at the pad")
        at_8g = float(intrinsic_loss(params, 8e9))
        axes.plot(8, at_8g, "o", color=colour)
        axes.annotate(f"{at_8g:.1f} dB", (8, at_8g), textcoords="offset points", xytext=(6, -12), color=colour)
    axes.axvline(8, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_title("Photodiode channel")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("spice", "plot", "loss"))
    args = parser.parse_args(argv)
    try:
        if args.action == "spice":
            SUBCIRCUITS.write_text(subcircuits())
        elif args.action == "plot":
            plot_loss()
        else:
            for bias in BIASES:
                print(f"{bias}: {float(intrinsic_loss(read_parameters(bias), 8e9)):.3f} dB at 8 GHz")
    except ChannelError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
