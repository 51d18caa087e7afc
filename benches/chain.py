#!/usr/bin/env python3
"""Chain bench: photocurrent through the photodiode, front end, VGA and CTLE into the CTLE's lane load."""

import argparse
import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import prbs, spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane)

UNIT = lane.UNIT
AVERAGE = lane.AVERAGE
SETTLE = lane.SETTLE
WORD = lane.WORD
PREAMBLE = 16
COUNTED = 127
TOP = 31
BOTTOM = 0

# Each case is (name, photocurrent in Ap-p, gain code, clocked). The compression reference is a tenth
# of the large input at the same code, scaled back up by ten. The compression pair runs with the clock
# pair held, so the slicers stay put as a load: a clocked slicer kicks back about 1 mVpp whatever its
# input, which the tenfold reference read as 1.4 dB of extra compression at ff_105c.
CASES = [
    ("top60", 60e-6, TOP, True),
    ("top15", 15e-6, TOP, True),
    ("bottom160", 160e-6, BOTTOM, False),
    ("bottom16", 16e-6, BOTTOM, False),
]

# Largest steps. With no latch regenerating, the held pair keeps its swings and compression at 7 ps (8 ps
# moved compression by 0.04 dB, and 10 ps stopped at 0.14 ns with too small a time step). A 6 ps step on
# the clocked pair raised the 15 uApp swing, even with trtol = 1.
CLOCKED_STEP = lane.MAX_STEP
HELD_STEP = 7e-12

# First bit. The clocked cases keep the lane's settling time: with their bits two clock periods earlier,
# on the same clock phase, the 15 uApp swing rose by 0.0005 mV at ss_105c. The held cases have nothing
# to settle and start after one clock period.
CLOCKED_START = SETTLE
HELD_START = lane.CLOCK

# Only these codes have pins on rx_front. Drivers of the trims and sref would load nothing but the solver.
DRIVEN_CODES = ("offset_code", "gain", "weight")
REFERENCE_RATIO = 10.0
TRIM_NODE = "xfront.xs2d.trim"
PROBES = ["v(ctle_outp)", "v(ctle_outn)", "v(xfront.vga_outp)", "v(xfront.vga_outn)",
          "v(xfront.s2d_outp)", "v(xfront.s2d_outn)"]


class ChainError(RuntimeError):
    pass


def photocurrent(bits, start, swing):
    """B source of the photocurrent: average until start, then the bits at swing peak to peak."""
    ramp = lane.OPTICAL_RISE / 0.8
    points = [(0.0, AVERAGE), (start, AVERAGE)]
    level = AVERAGE
    for index, bit in enumerate(bits):
        target = AVERAGE + (swing / 2 if bit else -swing / 2)
        edge = start + index * UNIT
        if target != level:
            if edge > points[-1][0]:
                points.append((edge, level))
            points.append((edge + ramp, target))
            level = target
    return "bph light 0 i = " + lane.pwl_expression(points)


def word_clock(start):
    """ck_word as the lane has it, moved with the first bit so that its edges keep their place in the bits."""
    delay = WORD / 2 - (SETTLE - start)
    return f"vck_word ck_word 0 pulse(0 {{vdd}} {delay:.6e} 20p 20p {WORD / 2 - 20e-12:.6e} {WORD:.6e})"


def front():
    ports = ["pad", "iref", *lane.code_ports(), "en_bias", "en_fe", "en_eq", "hold", "ctle_outp", "ctle_outn",
             "ibias_slope", "ibias_ladder", "vdd", "0"]
    return "\n".join([
        "xfront " + " ".join(ports) + " rx_front",
        "xclk ckp ckn ck0 ck180 ckdiv en_clk vdd 0 clkbuf",
        "xload ctle_outp ctle_outn ck0 ck180 ck_word ibias_slope ibias_ladder en_eq vdd 0 ctle_load",
        "cw_ck0 ck0 0 {0.15f*wire_scale}",
        "cw_ck180 ck180 0 {0.15f*wire_scale}",
    ])


def body(codes, *lines):
    return "\n".join([
        f".include {ROOT / 'benches' / 'ctle_load.spice'}",
        lane.supplies(codes, names=DRIVEN_CODES),
        "iref vdd iref {0.35/(17.5k*rscale)}",
        "xpd light pad 0 photodiode_low",
        front(),
        lane.enables(None),
        *lines,
    ])


def settle(setup, codes):
    """Trim capacitor voltage at the operating point with the photocurrent at its average, and every node
    voltage of that point."""
    # Both clocks low, as the clocked cases start, so that their operating points begin from this one.
    deck = body(codes, f"iph light 0 {AVERAGE}", "vckp ckp 0 0", "vckn ckn 0 0", "vck_word ck_word 0 0",
                ".control", "op", "print all", ".endc")
    nodes = printed_nodes(spice.run(setup.deck("settle", deck)))
    if TRIM_NODE not in nodes:
        raise ChainError("the operating point printed no trim voltage")
    return nodes[TRIM_NODE], nodes


def printed_nodes(text):
    """Node voltages of the lines 'node = value' that print all writes; branch currents and the devices'
    internal nodes carry a '#' and are left out."""
    found = re.findall(r"(?m)^([^\s()=#]+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", text)
    return {name.lower(): float(value) for name, value in found}


def initial_solution(text):
    """Node voltages of the transient's operating point, from the table that ngspice prints before the run."""
    head = text.find("Initial Transient Solution")
    if head < 0:
        return {}
    nodes = {}
    for line in text[head:].split("\n")[5:]:
        words = line.split()
        if len(words) != 2:
            break
        if "#" not in words[0]:
            nodes[words[0].lower()] = float(words[1])
    return nodes


def nodeset(nodes):
    """A .nodeset of every node but the trim capacitor, which the .ic sets."""
    entries = [f"+ v({name})={value:.9g}" for name, value in nodes.items() if name != TRIM_NODE]
    return "\n".join([".nodeset", *entries]) if entries else ""


def transient(setup, codes, name, bits, swing, trim, clocked=True, start_nodes=None):
    """Returns the probes' waveforms and the node voltages of the operating point that the run started from."""
    start = CLOCKED_START if clocked else HELD_START
    tstop = start + len(bits) * UNIT + 0.2e-9
    table = setup.folder / f"{name}.txt"
    # KLU for the clocked pair only. Their operating points start from a converged one and take a few
    # iterations, while a full search under KLU failed at ff_m20c.
    step = CLOCKED_STEP if clocked else HELD_STEP
    control = [line for line in lane.tran_lines(tstop, PROBES, table, step) if clocked or line != lane.TRAN_OPTIONS]
    clocks = lane.clock_sources(0.0) if clocked else "vckp ckp 0 0\nvckn ckn 0 {vdd}"
    deck = body(codes, photocurrent(bits, start, swing), clocks, word_clock(start),
                f".ic v({TRIM_NODE})={trim:.6g}", nodeset(start_nodes or {}), *control)
    text = spice.run(setup.deck(name, deck))
    return lane.read_table(table, PROBES, tstop, name), initial_solution(text)


# measurements

def swing(time, volts, start):
    """Peak-to-peak of volts after start, from its 1st to its 99th percentile."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.size != volts.size or not np.all(np.isfinite(volts)):
        raise ValueError("time and volts must be equal, finite arrays")
    kept = volts[time >= start]
    if kept.size < 100:
        raise ValueError("fewer than 100 points after the start")
    low, high = np.percentile(kept, [1, 99])
    return float(high - low)


def compression_db(large, small, ratio=REFERENCE_RATIO):
    """Gain lost by the large swing against the small one scaled by ratio, in dB (positive when compressed)."""
    if not all(np.isfinite([large, small, ratio])) or large <= 0 or small <= 0 or ratio <= 0:
        raise ValueError("swings and ratio must be positive")
    return float(20 * np.log10(ratio * small / large))


def corner_codes(corner):
    """The lane's codes; a crossed corner takes those of its process and temperature, with the offset
    code that follows the sink DAC's step (round(75 x rscale))."""
    if corner in lane.CODES:
        return lane.CODES[corner]
    entry = spice.corner(corner)
    base = f"{entry['process']}_{'m20c' if entry['temp'] < 25 else '105c'}"
    return dict(lane.CODES[base], offset=round(75 * entry["params"]["rscale"]))


def chain(corner, folder, signoff):
    codes = corner_codes(corner)
    setup = lane.Setup(corner, folder, signoff)
    trim, top_nodes = settle(setup, dict(codes, gain=TOP))
    bits = prbs.prbs(7, PREAMBLE + COUNTED)
    swings, inner = {}, {}
    start_nodes = {TOP: top_nodes}
    for name, current, gain, clocked in CASES:
        wave, start_nodes[gain] = transient(setup, dict(codes, gain=gain), name, bits, current, trim, clocked,
                                            start_nodes.get(gain))
        start = (CLOCKED_START if clocked else HELD_START) + PREAMBLE * UNIT
        swings[name] = swing(wave["time"], wave["v(ctle_outp)"] - wave["v(ctle_outn)"], start)
        inner[name] = [swing(wave["time"], wave[f"v(xfront.{node}p)"] - wave[f"v(xfront.{node}n)"], start)
                       for node in ("vga_out", "s2d_out")]
    top = swings["top15"] / 15e-6
    return {
        "swing_60u_top_mvppd": swings["top60"] * 1e3,
        "swing_15u_top_mvppd": swings["top15"] * 1e3,
        "swing_160u_bottom_mvppd": swings["bottom160"] * 1e3,
        "swing_16u_bottom_mvppd": swings["bottom16"] * 1e3,
        "compression_160u_db": compression_db(swings["bottom160"], swings["bottom16"]),
        "vga_swing_60u_top_mvppd": inner["top60"][0] * 1e3,
        "vga_swing_15u_top_mvppd": inner["top15"][0] * 1e3,
        "vga_swing_160u_bottom_mvppd": inner["bottom160"][0] * 1e3,
        "vga_swing_16u_bottom_mvppd": inner["bottom16"][0] * 1e3,
        "s2d_swing_160u_mvppd": inner["bottom160"][1] * 1e3,
        "s2d_swing_16u_mvppd": inner["bottom16"][1] * 1e3,
        "top_gain_mv_per_ua": top * 1e-3,
        "weight_code": codes["weight"],
        "trim_start_v": trim,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "chain" / corner)
    try:
        figures = chain(corner, folder, args.signoff)
    except (spice.SimulationError, ChainError, lane.LaneError, OSError, ValueError) as error:
        print(f"chain failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
