#!/usr/bin/env python3
"""Transistor lane: PRBS7 at 16 Gb/s through the low-bias photodiode to the 2 GHz data word."""

import argparse
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import eye, prbs, spice, wave as waves  # noqa: E402

UNIT = 62.5e-12
CLOCK = 2 * UNIT
AVERAGE = 150e-6
SWING = 100e-6
OPTICAL_RISE = 15e-12
SETTLE = 1e-9
PREAMBLE = 16
COUNTED = 512
TAIL = 40
LATENCY = 1e-9
IDLE = 2.0e-9
PROBE = 48
STEP = 1e-12

LEAVES = ["tia", "tia_ref", "s2d", "vga", "ctle_flat", "ctle_boost", "ctle_mix", "slicer", "clkbuf", "dff", "div2", "demux_ckgate", "bias"]
LEVELS = ["spice/ctle.spice", "spice/demux28.spice", "spice/rx_afe.spice"]
DRIVER = "INVx1_ASAP7_75t_R"

# Fixed codes until the training logic sets them. The sampling phase is taken from the eye.
CODES = {
    "tt_25c": {"offset": 75, "gain": 12, "weight": 40},
    "ss_105c": {"offset": 90, "gain": 14, "weight": 44},
    "ss_m20c": {"offset": 90, "gain": 10, "weight": 44},
    "ff_105c": {"offset": 60, "gain": 24, "weight": 40},
    "ff_m20c": {"offset": 60, "gain": 10, "weight": 36},
}
TRIM_NODE = "xafe.xfront.xs2d.trim"
FRONT_TRIM_NODE = "xafe.xs2d.trim"


class LaneError(RuntimeError):
    pass


def bits_of(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def drivers(codes, vdd_node="vdrv"):
    """Kit inverters that drive every static code; a driver's input is tied to the opposite rail."""
    lines = ["* static codes"]
    pins = [("offset_code", codes["offset"], 7), ("gain", codes["gain"], 5), ("weight", codes["weight"], 6),
            ("trim_even", codes.get("trim_even", 0), 5), ("trim_odd", codes.get("trim_odd", 0), 5)]
    for name, value, width in pins:
        for position, bit in zip(reversed(range(width)), bits_of(value, width)):
            tie = "0" if bit else vdd_node
            lines.append(f"xd_{name}{position} 0 {vdd_node} {tie} {name}{position} {DRIVER}")
    return "\n".join(lines)


def photocurrent(bits, start):
    """PWL of the photocurrent: held at its average, then the bits with the optical edge (10-90 %)."""
    ramp = OPTICAL_RISE / 0.8
    points = [(0.0, AVERAGE), (start, AVERAGE)]
    level = AVERAGE
    for index, bit in enumerate(bits):
        target = AVERAGE + (SWING / 2 if bit else -SWING / 2)
        edge = start + index * UNIT
        if target != level:
            if edge > points[-1][0]:
                points.append((edge, level))
            points.append((edge + ramp, target))
            level = target
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"iph light 0 pwl({text})"


def clock_sources(delay, tstop):
    """ckp and ckn from the bench: 0 to vdd with 15 ps edges, each through 50 Ohm."""
    edge = 15e-12 / 0.8
    high = CLOCK / 2 - edge
    return "\n".join([
        f"vckp ckp_src 0 pulse(0 {{vdd}} {delay:.6e} {edge:.4e} {edge:.4e} {high:.4e} {CLOCK:.4e})",
        f"vckn ckn_src 0 pulse(0 {{vdd}} {delay + CLOCK / 2:.6e} {edge:.4e} {edge:.4e} {high:.4e} {CLOCK:.4e})",
        "rckp ckp_src ckp 50",
        "rckn ckn_src ckn 50",
    ])


def enables(idle_at):
    """Bench steps of the enables, through kit inverters: hold closes, then every block but the dividers goes idle."""
    lines = ["* enables"]
    if idle_at is None:
        lines += ["venb enb 0 0", "vholdb holdb 0 {vdd}"]
    else:
        lines += [f"venb enb 0 pwl(0 0 {idle_at + 0.2e-9:.6e} 0 {idle_at + 0.22e-9:.6e} {{vdd}})",
                  f"vholdb holdb 0 pwl(0 {{vdd}} {idle_at:.6e} {{vdd}} {idle_at + 0.02e-9:.6e} 0)"]
    for name in ("en_bias", "en_fe", "en_eq", "en_clk"):
        lines.append(f"xd_{name} 0 vdrv enb {name} {DRIVER}")
    lines.append(f"xd_hold 0 vdrv holdb hold {DRIVER}")
    return "\n".join(lines)


def code_ports():
    ports = [f"offset_code{n}" for n in reversed(range(7))] + [f"gain{n}" for n in reversed(range(5))]
    return ports + [f"weight{n}" for n in reversed(range(6))]


def trim_ports(side):
    return [f"trim_{side}{n}" for n in reversed(range(5))]


def afe_instance():
    ports = ["pad", "iref", "ckp", "ckn", *code_ports(), *trim_ports("even"), *trim_ports("odd")]
    ports += ["en_bias", "en_fe", "en_eq", "en_clk", "hold"]
    ports += [f"data{n}" for n in reversed(range(8))] + ["clk_2g", "clk_500m", "vdd", "0"]
    return "\n".join([
        "xafe " + " ".join(ports) + " rx_afe",
        *(f"cl_data{n} data{n} 0 2f" for n in range(8)),
        "cl_clk2g clk_2g 0 5f",
        "cl_clk500m clk_500m 0 5f",
    ])


def front_instance():
    """The analog path with the clock buffer and both slicers, but no demux: the short run for the sampling phase."""
    front = ["pad", "iref", *code_ports(), "en_bias", "en_fe", "en_eq", "hold", "ctle_outp", "ctle_outn", "vdd", "0"]
    return "\n".join([
        "xafe " + " ".join(front) + " rx_front",
        "xclk ckp ckn ck0 ck180 ckdiv en_clk vdd 0 clkbuf",
        "xeven ctle_outp ctle_outn ck0 d0 d0b " + " ".join(trim_ports("even")) + " en_clk vdd 0 slicer",
        "xodd ctle_outp ctle_outn ck180 d180 d180b " + " ".join(trim_ports("odd")) + " en_clk vdd 0 slicer",
    ])


class Setup:
    """Where the corner's header and cells come from: signoff's files, or the project's own."""

    def __init__(self, corner, folder, signoff, wire_scale=None):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if signoff:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.header = spice.header(corner, wire_scale)
            self.cells = spice.cell_netlist(LEAVES) + spice.kit_cells([DRIVER])
        (self.folder / "header.spice").write_text(self.header)
        (self.folder / "cells.spice").write_text(self.cells)
        self.vdd = float(re.search(r"(?m)^\.param vdd\s*=\s*(\S+)", self.header)[1])

    def deck(self, name, body):
        includes = [f".include {self.folder / 'header.spice'}", f".include {self.folder / 'cells.spice'}",
                    f".include {ROOT / 'channel' / 'photodiode.spice'}", *(f".include {ROOT / level}" for level in LEVELS)]
        path = self.folder / f"{name}.sp"
        path.write_text(f"* {name} at {self.corner}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
        return path


def common(codes, instance):
    # Every node gets 1 GOhm to ground: without it the operating point fails at ss_m20c (singular internal nodes).
    return "\n".join([
        ".options rshunt=1e9",
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "iref vdd iref {0.35/(17.5k*rscale)}",
        "xpd light pad 0 photodiode_low",
        instance,
        drivers(codes),
    ])


def settle(setup, codes):
    """Operating point of the front end with the photocurrent at its average: the trim capacitor's start."""
    body = "\n".join([common(codes, afe_instance()), f"iph light 0 {AVERAGE}", enables(None),
                      "vckp ckp 0 0", "vckn ckn 0 0",
                      ".control", "op", f"print v({TRIM_NODE})", ".endc"])
    text = spice.run(setup.deck("settle", body))
    found = re.search(rf"(?m)^v\({re.escape(TRIM_NODE)}\)\s*=\s*(\S+)", text)
    if not found:
        raise LaneError("the settling run printed no trim voltage")
    return float(found[1])


def transient(setup, codes, name, bits, clock_delay, trim, idle_at, tstop, whole=True):
    if whole:
        probes = ["v(xafe.ctle_outp)", "v(xafe.ctle_outn)", "v(xafe.xfront.s2d_outp)", "v(xafe.xfront.s2d_outn)",
                  "v(xafe.ck0)", "v(clk_2g)", "v(pad)", *(f"v(data{n})" for n in range(8)), "i(vsup)"]
        instance, trim_node = afe_instance(), TRIM_NODE
    else:
        probes = ["v(ctle_outp)", "v(ctle_outn)", "v(ck0)"]
        instance, trim_node = front_instance(), FRONT_TRIM_NODE
    body = "\n".join([
        common(codes, instance), photocurrent(bits, SETTLE), clock_sources(clock_delay, tstop), enables(idle_at),
        f".ic v({trim_node})={trim:.6g}",
        ".control",
        f"tran {STEP:.3e} {tstop:.6e} 0 {STEP:.3e}",
        "rusage traniter trantime tranpoints",
        f"linearize {' '.join(probes)}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {setup.folder / (name + '.txt')} {' '.join(probes)}",
        ".endc",
    ])
    spice.run(setup.deck(name, body))
    table = np.loadtxt(setup.folder / f"{name}.txt", skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(probes) + 1 or table[-1, 0] < tstop * 0.999:
        raise LaneError(f"{name}: the waveform ends at {table[-1, 0] if table.size else 0:.3e} s, short of {tstop:.3e} s")
    return {"time": table[:, 0], **{probe: table[:, index + 1] for index, probe in enumerate(probes)}}


def lane(corner, folder, signoff, wire_scale=None, counted=COUNTED):
    codes = CODES[corner]
    setup = Setup(corner, folder, signoff, wire_scale)
    started = clock.process_time()
    trim = settle(setup, codes)

    # Short run for the sampling phase
    probe_bits = prbs.prbs(7, PROBE + 16)
    probe_stop = SETTLE + len(probe_bits) * UNIT + 0.3e-9
    wave = transient(setup, codes, "phase", probe_bits, 0.0, trim, None, probe_stop, whole=False)
    diff = wave["v(ctle_outp)"] - wave["v(ctle_outn)"]
    delay = waves.delay(wave["time"], diff, probe_bits[8:], SETTLE + 8 * UNIT, UNIT, 8 * UNIT)
    _, _, phase = eye.measure(wave["time"], diff, SETTLE + 8 * UNIT + delay, UNIT, probe_bits[8:8 + PROBE])
    ck0_rise = waves.rising_edges(wave["time"], wave["v(ck0)"], setup.vdd / 2, SETTLE)
    if ck0_rise.size == 0:
        raise LaneError("ck0 never rises")
    buffer_delay = ck0_rise[0] % CLOCK
    sample_at = SETTLE + delay + phase * UNIT
    clock_delay = (sample_at - buffer_delay) % CLOCK

    # Whole run
    bits = prbs.prbs(7, PREAMBLE + counted + TAIL)
    idle_at = SETTLE + len(bits) * UNIT
    tstop = idle_at + IDLE
    wave = transient(setup, codes, "lane", bits, clock_delay, trim, idle_at, tstop)
    first = SETTLE + PREAMBLE * UNIT + delay
    counted_bits = bits[PREAMBLE:PREAMBLE + counted]
    diff = wave["v(xafe.ctle_outp)"] - wave["v(xafe.ctle_outn)"]
    height, width, _ = eye.measure(wave["time"], diff, first, UNIT, counted_bits)

    received, _ = waves.sample_words(wave["time"], wave["v(clk_2g)"], [wave[f"v(data{n})"] for n in range(8)],
                                     setup.vdd / 2, first + LATENCY, idle_at)
    if received.size < counted:
        raise LaneError(f"only {received.size} bits came out of the demux, short of {counted}")
    usable = received[:counted]
    lag, errors = prbs.align(usable, bits, len(bits) - len(usable))
    window = (wave["time"] > first) & (wave["time"] < first + counted * UNIT)
    active = -setup.vdd * wave["i(vsup)"][window].mean()
    quiet = wave["time"] > idle_at + 1.2e-9
    idle = -setup.vdd * wave["i(vsup)"][quiet].mean()
    s2d = wave["v(xafe.xfront.s2d_outp)"] - wave["v(xafe.xfront.s2d_outn)"]
    period = (wave["time"] > first) & (wave["time"] < first + 127 * UNIT)

    return {
        "errors": errors,
        "bits": len(usable),
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "energy_pj_per_bit": active / 16e9 * 1e12,
        "idle_power_pct": 100 * idle / active,
        "s2d_offset_mv": s2d[period].mean() * 1e3,
        "active_power_mw": active * 1e3,
        "idle_pad_v": wave["v(pad)"][quiet].max(),
        "word_lag_bits": lag,
        "trim_start_v": trim,
        "sampling_phase_ui": phase,
        "cpu_seconds": clock.process_time() - started + children_cpu(),
    }


def front_eye(corner, folder, codes, count=127):
    """Eye at the slicer input from the analog path alone, for choosing a corner's fixed codes."""
    setup = Setup(corner, folder, False)
    trim = settle(setup, codes)
    bits = prbs.prbs(7, count + 16)
    wave = transient(setup, codes, "front", bits, 0.0, trim, None, SETTLE + len(bits) * UNIT + 0.3e-9, whole=False)
    diff = wave["v(ctle_outp)"] - wave["v(ctle_outn)"]
    delay = waves.delay(wave["time"], diff, bits[8:], SETTLE + 8 * UNIT, UNIT, 8 * UNIT)
    height, width, phase = eye.measure(wave["time"], diff, SETTLE + 16 * UNIT + delay, UNIT, bits[16:16 + count])
    swing = np.percentile(diff[wave["time"] > SETTLE + 16 * UNIT], [1, 99])
    return {"front_eye_height_mv": height * 1e3, "front_eye_width_ui": width, "front_phase_ui": phase,
            "front_swing_mvppd": (swing[1] - swing[0]) * 1e3}


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--bits", type=int, default=COUNTED)
    parser.add_argument("--folder")
    parser.add_argument("--front", metavar="GAIN,WEIGHT", help="eye of the analog path alone at these codes")
    args = parser.parse_args(argv)
    if args.front:
        gain, weight = map(int, args.front.split(","))
        codes = dict(CODES[args.corner], gain=gain, weight=weight)
        folder = args.folder or spice.BUILD / "front" / args.corner
        for name, value in front_eye(args.corner, folder, codes).items():
            print(f"{name} = {value:.6g}")
        return 0
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "lane" / corner)
    if args.bits % 8 or args.bits < 8:
        parser.error("--bits must be a multiple of 8")
    try:
        figures = lane(corner, folder, args.signoff, args.wire_scale, args.bits)
    except (spice.SimulationError, LaneError, OSError, ValueError) as error:
        print(f"lane failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
