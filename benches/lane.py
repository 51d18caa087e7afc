#!/usr/bin/env python3
"""Transistor lane: block runs, the model and the training RTL on it, then PRBS7 at 16 Gb/s through the
low-bias photodiode to the 2 GHz data word with the codes that the training found."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import eye, model, prbs, slope, spice, training, wave as waves  # noqa: E402

UNIT = 62.5e-12
CLOCK = 2 * UNIT
AVERAGE = 150e-6
SWING = 100e-6
OPTICAL_RISE = 15e-12
CLOCK_EDGE = 15e-12
CLOCK_START = 0.1e-9
SETTLE = 0.5e-9
PREAMBLE = 16
COUNTED = 512
TAIL = 24
IDLE = 2.0e-9
PROBE = 48
OUTPUT_STEP = 1e-12
REPLAY_STEP = 2e-12

# Transient settings: a 4 ps largest step with KLU, sources without breakpoints and only the probes
# saved cost a third of the iterations of a 1 ps step with pulse and PWL sources, and kept the slicer
# input within 5 mV of it with the same decisions. The phase run and the replays keep 4 ps: with 6 ps
# the phase run stopped at the first clock edges at ff_m20c, and one edge of the tt_25c delay range moved
# by 4.7 ps in the replays.
MAX_STEP = 4e-12
TRAN_OPTIONS = ".options klu"
# The whole lane takes 6 ps: over its first 8 ns at tt_25c it needed a fifth fewer iterations than with
# 4 ps, the CTLE output stayed within 3.1 mV (0.9 mV rms) and every data bit kept its value.
LANE_STEP = 6e-12
# At the fast corners the whole lane stopped at 6 ps at a slicer clock edge in every CI run (ff_m20c at
# 0.14 ns, ff_105c late in the run), and it ran to its end at 4 ps there with the eye within 0.7 % of 3 ps.
# A whole run that stops is run again at 3 ps.
FAST_LANE_STEP = 4e-12
LANE_RETRY_STEP = 3e-12

# Clock delay search on the slicers' own decisions
GUESS_APERTURE = 6e-12
SEARCH_REACH = 0.6 * UNIT
SEARCH_STEPS = 3

LEAVES = ["tia", "tia_ref", "s2d", "vga", "ctle_flat", "ctle_boost", "ctle_mix", "slicer", "level_slicer", "ref_ladder",
          "slope_det", "clkbuf", "dff", "div2", "demux_ckgate", "bias"]
LEVELS = ["spice/ctle.spice", "spice/demux28.spice", "spice/rx_afe.spice"]
DRIVER = "INVx1_ASAP7_75t_R"

# Codes of the analog path's eye alone (--front), from the s2d_offset search and the eye of the path;
# the lane itself runs the codes that the training RTL finds on the corner's model
CODES = {
    "tt_25c": {"offset": 74, "gain": 31, "weight": 44},
    "ss_105c": {"offset": 89, "gain": 31, "weight": 56},
    "ss_m20c": {"offset": 93, "gain": 31, "weight": 44},
    "ff_105c": {"offset": 56, "gain": 31, "weight": 62},
    "ff_m20c": {"offset": 59, "gain": 31, "weight": 44},
}
SREF = slope.SREF["16g"]
WORD = 16 * CLOCK

TRIM_NODE = "xafe.xfront.xs2d.trim"
SLOPE_PATH = "xafe.xslope"
FRONT_TRIM_NODE = "xafe.xs2d.trim"


class LaneError(RuntimeError):
    pass


def bits_of(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def drivers(codes, vdd_node="vdrv", names=None):
    """Kit inverters that drive every static code, or only the codes named; a driver's input is tied to the
    opposite rail."""
    lines = ["* static codes"]
    pins = [("offset_code", codes["offset"], 7), ("gain", codes["gain"], 5), ("weight", codes["weight"], 6),
            ("trim_even", codes.get("trim_even", 0), 5), ("trim_odd", codes.get("trim_odd", 0), 5),
            ("sref", codes.get("sref", SREF), 4)]
    for name, value, width in pins:
        if names is not None and name not in names:
            continue
        for position, bit in zip(reversed(range(width)), bits_of(value, width)):
            tie = "0" if bit else vdd_node
            lines.append(f"xd_{name}{position} 0 {vdd_node} {tie} {name}{position} {DRIVER}")
    return "\n".join(lines)


def pwl_expression(points, per_line=6):
    """Points of a pwl() function of a B source, over continuation lines, held flat after the last."""
    points = [*points, (points[-1][0] + 1.0, points[-1][1])]
    pairs = [f"{t:.6e},{v:.6e}" for t, v in points]
    lines = [",".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(time,\n+ " + ",\n+ ".join(lines) + ")"


def photocurrent_points(bits, start):
    """Corners of the photocurrent: held at its average, then the bits with the optical edge (10-90 %)."""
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
    return points


def photocurrent(bits, start):
    # A B source's pwl() sets no breakpoints, where a PWL source stops the step at every corner.
    return "bph light 0 i = " + pwl_expression(photocurrent_points(bits, start))


def clock_sources(delay):
    """ckp and ckn from the bench, 0 to vdd through 50 Ohm, ckp rising through vdd/2 at delay.

    Each is vdd/2 (1 + tanh(k s)), whose 10 to 90 % edge is CLOCK_EDGE and which sets no breakpoints, with
    s = u sin(phase) - (1 - u) for ckp and -u sin(phase) - (1 - u) for ckn. u rises from 0 to 1 over
    CLOCK_START, so the operating point sees both clocks low, as the settling run does, whatever the delay:
    with either clock high or at mid-supply the slicers' operating point fails at the cold corners.
    """
    sharpness = math.atanh(0.8) / math.sin(math.pi * CLOCK_EDGE / CLOCK)
    ramp = f"min(time/{CLOCK_START:.3e},1)"
    sine = f"sin(2*pi*(time-({delay:.6e}))/{CLOCK:.6e})"
    return "\n".join([
        f"bckp ckp_src 0 v = {{vdd}}/2*(1+tanh({sharpness:.5f}*({ramp}*{sine}-(1-{ramp}))))",
        f"bckn ckn_src 0 v = {{vdd}}/2*(1+tanh({sharpness:.5f}*(-{ramp}*{sine}-(1-{ramp}))))",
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


def sref_ports():
    return [f"sref{n}" for n in reversed(range(4))]


def afe_instance():
    ports = ["pad", "iref", "ckp", "ckn", *code_ports(), *trim_ports("even"), *trim_ports("odd"), *sref_ports()]
    ports += ["en_bias", "en_fe", "en_eq", "en_clk", "hold"]
    ports += [f"data{n}" for n in reversed(range(8))] + [f"level{n}" for n in reversed(range(4))]
    ports += ["up", "clk_2g", "clk_500m", "vdd", "0"]
    return "\n".join([
        "xafe " + " ".join(ports) + " rx_afe",
        *(f"cl_data{n} data{n} 0 2f" for n in range(8)),
        *(f"cl_level{n} level{n} 0 2f" for n in range(4)),
        "cl_up up 0 2f",
        "cl_clk2g clk_2g 0 5f",
        "cl_clk500m clk_500m 0 5f",
    ])


def slicers(prefix=""):
    """The clock buffer and both data slicers on ctle_outp and ctle_outn, as rx_afe has them."""
    return "\n".join([
        f"xclk{prefix} ckp ckn ck0 ck180 ckdiv en_clk vdd 0 clkbuf",
        f"xeven{prefix} ctle_outp ctle_outn ck0 d0 d0b " + " ".join(trim_ports("even")) + " vdd 0 slicer",
        f"xodd{prefix} ctle_outp ctle_outn ck180 d180 d180b " + " ".join(trim_ports("odd")) + " vdd 0 slicer",
    ])


def detector(ck_word="ck_word"):
    """The references, the level slicer and the slope detector on ctle_outp and ctle_outn, as rx_afe has them."""
    return "\n".join([
        "xladder ibias_ladder vhp vhn vlp vln refp refn en_eq vdd 0 ref_ladder",
        "xlevel ctle_outp ctle_outn refp refn ck0 lv lvb en_clk vdd 0 level_slicer",
        f"xslope ctle_outp ctle_outn vhp vhn vlp vln {ck_word} " + " ".join(sref_ports()) + " up en_eq ibias_slope vdd 0 slope_det",
    ])


def word_clock():
    """ck_word for runs without the demux: 500 MHz from the bench, low through the operating point."""
    period = f"{WORD:.6e}"
    return f"vck_word ck_word 0 pulse(0 {{vdd}} {WORD / 2:.6e} 20p 20p {WORD / 2 - 20e-12:.6e} {period})"


def front_instance():
    """The analog path with the clock buffer, both slicers and the detector, but no demux: the short run for the sampling phase."""
    front = ["pad", "iref", *code_ports(), "en_bias", "en_fe", "en_eq", "hold", "ctle_outp", "ctle_outn",
             "ibias_slope", "ibias_ladder", "vdd", "0"]
    return "\n".join(["xafe " + " ".join(front) + " rx_front", slicers(), detector(), word_clock()])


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
        self.retries = []

    def deck(self, name, body, folder=None):
        """The deck's path, in the setup's folder or, for runs made side by side, in a folder of its own."""
        includes = [f".include {self.folder / 'header.spice'}", f".include {self.folder / 'cells.spice'}",
                    f".include {ROOT / 'channel' / 'photodiode.spice'}", *(f".include {ROOT / level}" for level in LEVELS)]
        folder = Path(folder) if folder else self.folder
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.sp"
        path.write_text(f"* {name} at {self.corner}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
        return path


def supplies(codes, shunt=1e9, names=None):
    # Every node gets 1 GOhm to ground: without it the operating point fails at ss_m20c (singular internal nodes).
    return "\n".join([
        f".options rshunt={shunt:.0e}",
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        drivers(codes, names=names),
    ])


def common(codes, instance, shunt=1e9):
    return "\n".join([
        supplies(codes, shunt),
        "iref vdd iref {0.35/(17.5k*rscale)}",
        "xpd light pad 0 photodiode_low",
        instance,
    ])


def tran_lines(tstop, probes, table, max_step=MAX_STEP):
    return [
        TRAN_OPTIONS,
        ".save " + " ".join(probes),
        ".control",
        f"tran {OUTPUT_STEP:.3e} {tstop:.6e} 0 {max_step:.3e}",
        "rusage traniter trantime tranpoints",
        f"linearize {' '.join(probes)}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} {' '.join(probes)}",
        ".endc",
    ]


def read_table(path, probes, tstop, name):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(probes) + 1 or table[-1, 0] < tstop * 0.999:
        end = table[-1, 0] if table.ndim == 2 and table.size else 0
        raise LaneError(f"{name}: the waveform ends at {end:.3e} s, short of {tstop:.3e} s")
    return {"time": table[:, 0], **{probe: table[:, index + 1] for index, probe in enumerate(probes)}}


def settle(setup, codes, detector=False):
    """Operating point with the photocurrent at its average: the trim capacitor's start and, with detector,
    the middle of the slope detector's two integrator nodes."""
    # The analog path without the demux: its operating point is the lane's, and the demux's dynamic nodes
    # make the whole lane's hard to find.
    nodes = [FRONT_TRIM_NODE] + (["xslope.sum_a", "xslope.sum_b"] if detector else [])
    body = "\n".join([common(codes, front_instance()), f"iph light 0 {AVERAGE}", enables(None),
                      "vckp ckp 0 0", "vckn ckn 0 0",
                      ".control", "op", *(f"print v({node})" for node in nodes), ".endc"])
    text = spice.run(setup.deck("settle", body))
    values = []
    for node in nodes:
        found = re.search(rf"(?m)^v\({re.escape(node)}\)\s*=\s*(\S+)", text)
        if not found:
            raise LaneError(f"the settling run printed no voltage of {node}")
        values.append(float(found[1]))
    return (values[0], (values[1] + values[2]) / 2) if detector else values[0]


def detector_start(path, middle):
    """Both integrator nodes of the slope detector start at the middle of their operating points.

    The operating point has the light at its average, so the signal sits inside the window and the detector
    would start from a full up; from the middle, its first decisions already follow the data.
    """
    return f".ic v({path}.sum_a)={middle:.6g} v({path}.sum_b)={middle:.6g}"


def transient(setup, codes, name, bits, clock_delay, trim, idle_at, tstop, whole=True, integrator=None):
    if whole:
        probes = ["v(xafe.ctle_outp)", "v(xafe.ctle_outn)", "v(xafe.xfront.s2d_outp)", "v(xafe.xfront.s2d_outn)",
                  "v(xafe.ck0)", "v(clk_2g)", "v(clk_500m)", "v(pad)", *(f"v(data{n})" for n in range(8)),
                  *(f"v(level{n})" for n in range(4)), "v(up)", "i(vsup)"]
        instance, trim_node = afe_instance(), TRIM_NODE
    else:
        probes = ["v(ctle_outp)", "v(ctle_outn)", "v(ck0)", "v(ck180)", "v(d0)", "v(d180)"]
        instance, trim_node = front_instance(), FRONT_TRIM_NODE
    table = setup.folder / f"{name}.txt"
    # A run that ngspice aborts with "timestep too small" is run again once with a smaller largest step (half,
    # or 3 ps for the whole lane): at ff_m20c the whole lane once aborted at 24.8 ns with 4 ps and ran to the
    # end with 2 ps, on cells since changed. A whole lane whose
    # operating point fails is run again with 100 MOhm rather than 1 GOhm on every node: with the trained
    # codes at ss_105c and ff_105c gmin and source stepping failed, and any of 100 MOhm, other trims or
    # another weight code let it converge.
    first_step, retry_step = MAX_STEP, MAX_STEP / 2
    if whole:
        first_step = FAST_LANE_STEP if setup.corner.startswith("ff") else LANE_STEP
        retry_step = LANE_RETRY_STEP
    max_step, shunt = first_step, 1e9
    while True:
        body = "\n".join([
            common(codes, instance, shunt), photocurrent(bits, SETTLE), clock_sources(clock_delay), enables(idle_at),
            f".ic v({trim_node})={trim:.6g}",
            detector_start(SLOPE_PATH if whole else "xslope", integrator) if integrator is not None else "",
            # ck_word held low for the operating point, where the demux leaves it anyway: with the slope detector's
            # comparator on it, Newton's gmin and source stepping fail at ss_105c.
            ".ic v(xafe.ck_word)=0" if whole else "",
            *tran_lines(tstop, probes, table, max_step),
        ])
        try:
            spice.run(setup.deck(name, body))
            break
        except spice.SimulationError as error:
            text = str(error).lower()
            if "op failed" in text and shunt > 1e8:
                shunt = 1e8
                note = "its operating point did not converge with 1 GOhm on every node; run again with 100 MOhm"
            elif "timestep too small" in text and "op failed" not in text and max_step == first_step:
                max_step = retry_step
                note = (f"ngspice stopped short with a {first_step * 1e12:.0f} ps largest step; "
                        f"run again with {max_step * 1e12:.0f} ps")
            else:
                raise
            setup.retries.append(f"{name}: {error}")
            # signoff reads ngspice's own words in a command's output as a failed run, so they are not repeated
            print(f"{name} at {setup.corner}: {note}", file=sys.stderr)
    return read_table(table, probes, tstop, name)


# sampling phase

def decisions(time, ck0, ck180, d0, d180, level, after, before):
    """(edge times, decided bits) of both slicers in time order, each read half a clock period after its edge."""
    edges, values = [], []
    for ck, q in ((ck0, d0), (ck180, d180)):
        rising = waves.rising_edges(time, ck, level, after, before - CLOCK / 2)
        edges.append(rising)
        values.append(np.interp(rising + CLOCK / 2, time, q) > level)
    edges = np.concatenate(edges)
    order = np.argsort(edges)
    return edges[order], np.concatenate(values)[order].astype(np.uint8)


def decision_errors(edges, decided, bits, bit_start, offset, shift=0.0):
    """Errors of decisions whose bit is the one at round((edge - shift - bit_start) / UNIT + offset).

    shift is how much later the clock runs than in the run that fixed offset, so each clock edge keeps
    its bit however far the clock moves, and a decision made past the eye's edge counts as an error.
    """
    index = np.rint((edges - shift - bit_start) / UNIT + offset).astype(int)
    inside = (index >= 0) & (index < len(bits))
    if inside.sum() < len(bits) // 2:
        raise LaneError("fewer than half the probe bits were decided in the clock delay search")
    return int(np.count_nonzero(decided[inside] != np.asarray(bits)[index[inside]])), int(inside.sum())


def replay(setup, codes, name, window, clock_delay):
    """The slicer input of the phase run, replayed into the clock buffer and both slicers at another clock delay.

    The recorded node voltages drive the slicer inputs through 10 Ohm, so the slicers see the waveform that
    the lane's own slicers saw. Time is shifted by whole clock periods to keep the clock's phase.
    """
    time, plus, minus = window
    shift = math.floor(time[0] / CLOCK) * CLOCK
    grid = np.arange(time[0], time[-1], REPLAY_STEP)
    sources = []
    for node, volts in (("ctle_outp", plus), ("ctle_outn", minus)):
        points = list(zip(grid - shift, np.interp(grid, time, volts)))
        sources += [f"br_{node} {node}_src 0 v = " + pwl_expression(points), f"rr_{node} {node}_src {node} 10"]
    tstop = time[-1] - shift
    probes = ["v(ck0)", "v(ck180)", "v(d0)", "v(d180)"]
    table = setup.folder / f"{name}.txt"
    # Only the trims have pins here: the 22 drivers of the other codes would load nothing and took a third
    # to a half of a replay's CPU time at tt_25c, with the same decisions.
    body = "\n".join([
        supplies(codes, names=("trim_even", "trim_odd")), *sources, clock_sources(clock_delay - shift), "venb enb 0 0",
        f"xd_en_clk 0 vdrv enb en_clk {DRIVER}", slicers(),
        *tran_lines(tstop, probes, table),
    ])
    spice.run(setup.deck(name, body))
    wave = read_table(table, probes, tstop, name)
    wave["time"] = wave["time"] + shift
    return wave


def bracket_edge(passes, start, reach, steps=None):
    """(edge, closed): the edge of the passing range from start, which passes, towards start + reach.

    The edge is the middle of the last bracket of a bisection, within reach / 2**(steps + 1) of the true one.
    The reach lies past the edge in nearly every run, so it is tried only when every trial inside it passed,
    and if it passes too, the range is not closed on that side.
    """
    good, bad, failed = start, start + reach, False
    for _ in range(SEARCH_STEPS if steps is None else steps):
        trial = (good + bad) / 2
        if passes(trial):
            good = trial
        else:
            bad, failed = trial, True
    if not failed and passes(bad):
        return bad, False
    return (good + bad) / 2, True


def clock_delay_search(setup, codes, phase_wave, bits, bit_start):
    """Middle of the range of clock delay over which both slicers decide every probe bit right.

    bit k of bits sits at the slicer input from bit_start + k UNIT. Each edge of the range is found by
    bisection on replays of the phase run's slicer input, from a first guess that puts the sampling instant
    GUESS_APERTURE after ck0 at the middle of the eye.
    """
    time = phase_wave["time"]
    if time[-1] < bit_start + len(bits) * UNIT + 0.2e-9:
        raise LaneError(f"the phase run ends at {time[-1] * 1e9:.3f} ns, before the probe bits have passed the slicers")
    keep = (time > bit_start - 0.3e-9) & (time < bit_start + len(bits) * UNIT + 0.2e-9)
    window = (time[keep], phase_wave["v(ctle_outp)"][keep], phase_wave["v(ctle_outn)"][keep])
    diff = window[1] - window[2]
    _, width, middle = eye.centre(window[0], diff, bit_start, UNIT, bits)
    ck0_rise = waves.rising_edges(time, phase_wave["v(ck0)"], setup.vdd / 2, SETTLE)
    if ck0_rise.size == 0:
        raise LaneError("ck0 never rises in the phase run")
    buffer_delay = ck0_rise[0] % CLOCK
    guess = (bit_start + middle * UNIT - GUESS_APERTURE - buffer_delay) % CLOCK
    after, before = bit_start + 2 * UNIT, bit_start + (len(bits) - 2) * UNIT
    runs = []

    def errors_at(delay, offset=None, reference=None):
        wave = replay(setup, codes, f"replay{len(runs)}", window, delay)
        edges, decided = decisions(wave["time"], wave["v(ck0)"], wave["v(ck180)"], wave["v(d0)"], wave["v(d180)"],
                                   setup.vdd / 2, after, before)
        if offset is None:
            # a first guess: each edge decides the bit whose middle lies GUESS_APERTURE after it
            offset, reference = GUESS_APERTURE / UNIT - 0.5, delay
        count, compared = decision_errors(edges, decided, bits, bit_start, offset, delay - reference)
        runs.append((delay, count, compared))
        return count, edges, decided

    # first guess, then the guess moved a quarter UI either way
    for start in (guess, guess - UNIT / 4, guess + UNIT / 4):
        count, edges, decided = errors_at(start)
        if count == 0:
            break
    else:
        raise LaneError(f"no error-free clock delay near {guess * 1e12:.1f} ps: {runs}")
    position = (edges - bit_start) / UNIT
    offset = float(np.median(np.rint(position + GUESS_APERTURE / UNIT - 0.5) - position))

    def edge(direction):
        return bracket_edge(lambda delay: errors_at(delay, offset, start)[0] == 0, start, direction * SEARCH_REACH)

    early, early_found = edge(-1)
    late, late_found = edge(+1)
    return {
        "clock_delay": ((early + late) / 2) % CLOCK,
        "early_ps": early * 1e12,
        "late_ps": late * 1e12,
        "delay_range_ps": (late - early) * 1e12,
        "range_closed": early_found and late_found,
        "eye_middle_ui": middle,
        "eye_width_probe_ui": width,
        "buffer_delay_ps": buffer_delay * 1e12,
        "replays": len(runs),
    }


# figures

def average_power(time, current, vdd, start, stop):
    """Mean supply power over start .. stop of a supply current that flows out of the source (negative)."""
    time, current = waves.checked(time, current)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError("the power window holds fewer than two points")
    t, i = time[inside], current[inside]
    return -vdd * np.trapezoid(i, t) / (t[-1] - t[0])


def compare_bits(received, sent, first, count, lags):
    """(errors, compared bits, lag) of the received stream against sent[first:first + count].

    received[i] is taken as sent[i + lag] at the lag in lags that matches best, among those that overlap sent
    with at least half of the received bits; lags must span fewer than 127 bits, because PRBS7 matches itself
    again after a period. Only received bits that land in the counted window are compared, so a short or late
    word stream gives fewer compared bits.
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if received.size == 0:
        raise LaneError("no bits came out of the demux")
    if len(lags) == 0 or max(lags) - min(lags) >= 127:
        raise ValueError("the lags must span 1 to 127 bits")
    best = None
    for lag in lags:
        index = np.arange(received.size) + lag
        inside = (index >= 0) & (index < sent.size)
        # a lag that overlaps the pattern by a few bits could match them by chance
        if inside.sum() < received.size / 2:
            continue
        mismatch = np.count_nonzero(received[inside] != sent[index[inside]]) / inside.sum()
        if best is None or mismatch < best[0]:
            best = (mismatch, lag)
    if best is None:
        raise LaneError("the received bits overlap the sent pattern at no lag")
    lag = best[1]
    index = np.arange(received.size) + lag
    counted = (index >= first) & (index < first + count)
    errors = int(np.count_nonzero(received[counted] != sent[index[counted]]))
    return errors, int(counted.sum()), lag


def detector_decisions(wave, vdd, word_edges, received, start, stop):
    """Counts of the level bits and slope decisions that the demux and the detector gave while the bits were counted.

    level[k] is paired with data[2k], the ck0 bit of the same word, and a level bit can only be set on a 1.
    up is read at each rising edge of clk_500m, where the logic takes it, from four words into the count.
    """
    level, _ = waves.sample_words(wave["time"], wave["v(clk_2g)"], [wave[f"v(level{n})"] for n in range(4)],
                                  vdd / 2, word_edges[0] - 1e-13, word_edges[-1] + 1e-13)
    inside = (word_edges > start) & (word_edges < stop)
    level = level.reshape(-1, 4)[: inside.size][inside]
    data = np.asarray(received).reshape(-1, 8)[: inside.size][inside][:, 0::2]
    # The light sits at its average for the first half nanosecond, inside the window, which leans the first
    # decisions to up: slope decisions are counted from four words later.
    words = waves.rising_edges(wave["time"], wave["v(clk_500m)"], vdd / 2, start + 4 * WORD, stop)
    up = np.interp(words, wave["time"], wave["v(up)"]) > vdd / 2
    return {
        "level_bits": int(level.size),
        "level_ones": int(level.sum()),
        "level_on_zero": int(np.count_nonzero(level & (data == 0))),
        "slope_words": int(words.size),
        "slope_up_words": int(up.sum()),
    }


def causal_lags(first_edge, bit_zero):
    """Lags that let the first sampled word carry a bit sent at most 126 bits before it."""
    newest = int(math.floor((first_edge - bit_zero) / UNIT))
    return range(newest - 126, newest + 1)


def knee_reading(passes, weight):
    """The last knee pass's reading at weight, or None."""
    for step, reading in reversed(passes[-1] if passes else []):
        if step == weight:
            return int(reading)
    return None


def trained_codes(corner, folder, signoff):
    """Block runs at the corner, the model, and the training RTL on it through the low-bias photodiode."""
    # the transistor deck runs at 16 Gb/s, so the 8 Gb/s sweep is left out. The block runs are shared with the
    # model bench at the corner, and the lane's copy has the seeded offsets at zero.
    params = model.characterised(corner, Path(folder) / "blocks", signoff, mismatch=False, rates=("16g",))
    # the lane's transistor deck has no mismatch, so neither has the model that trains it
    result = training.run_case("cold", params, Path(folder) / "training", bias="low", mismatch=False)
    if not result["ready"]:
        raise LaneError(f"training on the model did not end ready: {'; '.join(result['failures']) or 'not ready'}")
    # checks of the training that failed although it ended ready are printed, and the logic bench holds them
    for text in result["failures"]:
        print(f"training check failed: {text}", file=sys.stderr)
    found = result["codes"]
    codes = {"offset": found["offset_code"], "gain": found["gain"], "weight": found["weight"],
             "trim_even": found["trim_even"], "trim_odd": found["trim_odd"], "sref": found["sref"]}
    # The detector is watched at the knee's own reading of the trained weight, where the model's up share is
    # near one half, so the transistor detector's up words show whether the model's detector agrees with it.
    reading = knee_reading(result.get("knee_readings"), codes["weight"])
    if reading is None:
        print(f"training left no knee reading at weight {codes['weight']}; the detector runs at sref {codes['sref']}",
              file=sys.stderr)
    else:
        codes["sref"] = reading
    codes["sref_from_knee"] = int(reading is not None)
    # the trained codes' gain for the lane's modulation, for the model's eye
    model.large_signal(params, codes["gain"], codes["weight"], "low", Path(folder) / "blocks", signoff)
    return params, codes, result["cold_training_us"], len(result["failures"])


class Meter:
    """CPU seconds of this process and its children, step by step."""

    def __init__(self):
        self.start = self.last = cpu_now()
        self.steps = {}

    def lap(self, name):
        now = cpu_now()
        self.steps[f"cpu_{name}_seconds"] = now - self.last
        self.last = now

    def total(self):
        return self.last - self.start


def lane(corner, folder, signoff, wire_scale=None, counted=COUNTED, fixed=None):
    meter = Meter()
    setup = Setup(corner, folder, signoff, wire_scale)
    if fixed is None:
        params, codes, training_us, training_failures = trained_codes(corner, folder, signoff)
    else:
        params, codes = fixed
        training_us = training_failures = None
    meter.lap("model")
    trim, integrator = settle(setup, codes, detector=True)
    meter.lap("settle")

    # short run of the analog path and slicers, then the clock delay from the slicers' decisions
    probe_bits = prbs.prbs(7, PROBE + 16)
    # the replays end 0.2 ns after the last probe bit, which comes out of the path a delay of 0.1 ns or so later
    probe_stop = SETTLE + (PROBE + 8) * UNIT + 0.5e-9
    wave = transient(setup, codes, "phase", probe_bits, 0.0, trim, None, probe_stop, whole=False)
    meter.lap("phase")
    diff = wave["v(ctle_outp)"] - wave["v(ctle_outn)"]
    delay = waves.delay(wave["time"], diff, probe_bits[8:], SETTLE + 8 * UNIT, UNIT, 8 * UNIT)
    search = clock_delay_search(setup, codes, wave, probe_bits[8:8 + PROBE], SETTLE + 8 * UNIT + delay)
    meter.lap("search")

    # whole run
    bits = prbs.prbs(7, PREAMBLE + counted + TAIL)
    idle_at = SETTLE + len(bits) * UNIT
    tstop = idle_at + IDLE
    wave = transient(setup, codes, "lane", bits, search["clock_delay"], trim, idle_at, tstop, integrator=integrator)
    first = SETTLE + PREAMBLE * UNIT + delay
    diff = wave["v(xafe.ctle_outp)"] - wave["v(xafe.ctle_outn)"]
    height, width, _ = eye.measure(wave["time"], diff, first, UNIT, bits[PREAMBLE:PREAMBLE + counted])
    if params is not None:
        modelled, _ = model.pattern_eye(model.load(params), (codes["offset"], codes["gain"], codes["weight"]),
                                        bits[:PREAMBLE + counted], "low", preamble=PREAMBLE)
        large_signal = model.load(params)[model.large_signal_key("low", codes["gain"], codes["weight"])]
        _, modelled_up = model.detector_reading(model.load(params), codes["gain"], codes["weight"], "low",
                                                sref=codes["sref"])
    else:
        modelled = large_signal = modelled_up = None

    received, edges = waves.sample_words(wave["time"], wave["v(clk_2g)"], [wave[f"v(data{n})"] for n in range(8)],
                                         setup.vdd / 2, SETTLE + delay + PREAMBLE * UNIT / 2, idle_at)
    lags = causal_lags(edges[0], SETTLE + delay)
    errors, compared, lag = compare_bits(received, bits, PREAMBLE, counted, lags)
    seen = detector_decisions(wave, setup.vdd, edges, received, first, first + counted * UNIT)
    active = average_power(wave["time"], wave["i(vsup)"], setup.vdd, first, first + counted * UNIT)
    idle = average_power(wave["time"], wave["i(vsup)"], setup.vdd, idle_at + 1.2e-9, tstop)
    quiet = wave["time"] > idle_at + 1.2e-9
    s2d = wave["v(xafe.xfront.s2d_outp)"] - wave["v(xafe.xfront.s2d_outn)"]
    period = (wave["time"] > first) & (wave["time"] < first + 127 * UNIT)
    meter.lap("whole")

    return {
        "errors": errors,
        "bits": compared,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "model_eye_height_mv": modelled,
        "model_large_signal_gain": large_signal,
        "model_error_pct": None if modelled is None else 100 * abs(modelled - height * 1e3) / (height * 1e3),
        "energy_pj_per_bit": active / 16e9 * 1e12,
        "idle_power_pct": 100 * idle / active,
        "s2d_offset_mv": s2d[period].mean() * 1e3,
        "active_power_mw": active * 1e3,
        "idle_pad_v": wave["v(pad)"][quiet].max(),
        "word_lag_bits": lag,
        "offset_code": codes["offset"],
        "gain_code": codes["gain"],
        "weight_code": codes["weight"],
        "trim_even_code": codes["trim_even"],
        "trim_odd_code": codes["trim_odd"],
        "slope_sref_code": codes["sref"],
        "model_slope_up_share": modelled_up,
        "slope_up_error_share": (None if modelled_up is None or not seen["slope_words"]
                                 else abs(seen["slope_up_words"] / seen["slope_words"] - modelled_up)),
        "slope_sref_from_knee": codes.get("sref_from_knee", 0),
        "training_us": training_us,
        "training_failures": training_failures,
        "trim_start_v": trim,
        "clock_delay_ps": search["clock_delay"] * 1e12,
        "clock_delay_early_ps": search["early_ps"],
        "clock_delay_late_ps": search["late_ps"],
        "clock_delay_range_ps": search["delay_range_ps"],
        "clock_delay_range_closed": int(search["range_closed"]),
        "probe_eye_middle_ui": search["eye_middle_ui"],
        "probe_eye_width_ui": search["eye_width_probe_ui"],
        "clock_buffer_delay_ps": search["buffer_delay_ps"],
        "replays": search["replays"],
        **seen,
        "step_retries": len(setup.retries),
        **meter.steps,
        "cpu_seconds": meter.total(),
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


def cpu_now():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def fixed_codes(text, params):
    """Codes given on the command line, and the parameter file of an earlier run for the model's eye, if any."""
    values = [int(word) for word in text.split(",")]
    if len(values) != 5:
        raise ValueError("--codes takes OFFSET,GAIN,WEIGHT,TRIM_EVEN,TRIM_ODD")
    codes = dict(zip(("offset", "gain", "weight", "trim_even", "trim_odd"), values), sref=SREF)
    return (Path(params) if params else None), codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--bits", type=int, default=COUNTED)
    parser.add_argument("--folder")
    parser.add_argument("--front", metavar="GAIN,WEIGHT", help="eye of the analog path alone at these codes")
    parser.add_argument("--codes", metavar="OFFSET,GAIN,WEIGHT,TRIM_EVEN,TRIM_ODD",
                        help="for development only: skip the block runs and training and run these codes; "
                             "sign-off runs never take it")
    parser.add_argument("--params", help="with --codes, the parameter file of an earlier run for the model's eye")
    args = parser.parse_args(argv)
    if args.codes and args.signoff:
        parser.error("--codes is for development runs, never with --signoff")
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
        fixed = fixed_codes(args.codes, args.params) if args.codes else None
        figures = lane(corner, folder, args.signoff, args.wire_scale, args.bits, fixed)
    except (spice.SimulationError, LaneError, training.LogicError, model.ModelError, OSError, ValueError) as error:
        print(f"lane failed at {corner}: {error}", file=sys.stderr)
        return 1
    # a run with fixed codes has no training, and without a parameter file no model figures
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
