#!/usr/bin/env python3
"""Up fraction of slope_det against the edge rate of a PRBS7 input, at the 16 and 8 Gb/s sref codes."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import prbs, slope, spice  # noqa: E402
from rx.slope import BenchError, Setup, ctle_common_mode  # noqa: E402

DRIVER = "INVx1_ASAP7_75t_R"
LEAVES = ["slope_det", "ref_ladder", "level_slicer", "bias", "vga", "ctle_flat", "ctle_boost", "ctle_mix", "slicer", "clkbuf"]

SREF = slope.SREF
UNIT = {"16g": 62.5e-12, "8g": 125e-12}
RISES_PS = [10, 20, 25, 30, 35, 40, 55, 70]  # 10 to 90 %
# The up share rises with the edge time, so the search only looks for the two grid points on either side of
# one half, and the set point is interpolated between exactly the points that a full sweep would use. The
# integrator difference at the decisions is nearly linear in the in-window time, so each probe is the grid
# point nearest to where that difference, interpolated between the bracketing points, crosses zero. That
# usually takes two runs between the end points, where bisection took two or three.
HALF = 0.5
SWING = 0.3  # V differential, the gain loop's target
WORD = 2e-9  # ck_word at 500 MHz for both rates
# Each point is its own run, and both integrators start at the middle of their operating points, so the
# difference that the comparator reads grows from zero towards its settled sign and needs no long settling.
SETTLE = 5  # words before the counted ones
COUNT = 8  # words counted at each point
START = 1e-9  # ck_word's first rising edge; the input starts here too
# up is read this long after each rising edge of ck_word, and each run ends just after its last reading.
# The SR latch settled within 89 ps of the edge at ss_105c, and it holds up for the rest of the word.
READ = 0.25e-9
TAIL = 0.05e-9
# The drive is a B source, which sets no breakpoint at its ramp corners, and the run takes 6 ps steps
# with KLU. On the 35 ps point at 16 Gb/s and ss_105c the integrator difference at every word stayed
# within 0.3 mV of a run with the PWL source and 2 ps steps, at a third of its cost. 16 ps steps abort.
MAX_STEP = "6p"
RETRY_STEP = "3p"


def schedule(rate, rise):
    """Bits and the ramp of each bit of one point."""
    words = SETTLE + COUNT
    bits = prbs.prbs(7, words * round(WORD / UNIT[rate]))
    return bits, np.full(bits.size, rise * 1e-12 / 0.8), words


def pwl(name, times, values):
    pairs = [f"{t:.5e}, {v:.5e}" for t, v in zip(times, values)]
    rows = [", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"{name} wave 0 v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def deck(code, cm, times, values, control, start=None, bias=None):
    """The detector on its ladder, with the real bias cell and a meter on each of its two outputs, or with
    bias, the (slope, ladder) currents that the cell gave, from ideal sources.

    The transients take the sources: the cell is 28 of the deck's 128 devices, only those two outputs reach
    the detector, and the integrator difference stayed within 0.012 mV of the cell's at every word.
    """
    bits = [(code >> position) & 1 for position in (3, 2, 1, 0)]
    lines = [".options rshunt=1e9 klu",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vdet vdd_det 0 {vdd}", "vlad vdd_lad 0 {vdd}",
             f"xen vss vdd vss en {DRIVER}"]
    if bias is None:
        lines += ["iref vdd iref {0.35/(17.5k*rscale)}",
                  "xbias iref b_s2d b_vga b_flat1 b_flat2 b_boost1 b_boost2 b_mix cell_slope cell_ladder en vdd vss "
                  "bias",
                  "vm_slope cell_slope ibias_slope 0", "vm_ladder cell_ladder ibias_ladder 0"]
    else:
        lines += [f"islope vdd ibias_slope {bias[0]:.10e}", f"iladder vdd ibias_ladder {bias[1]:.10e}"]
    lines.append("xlad ibias_ladder vhp vhn vlp vln refp refn en vdd_lad vss ref_ladder")
    for position, bit in zip((3, 2, 1, 0), bits):
        lines.append(f"xs{position} vss vdd {'vss' if bit else 'vdd'} sref{position} {DRIVER}")
    lines += [f"vckin ckin 0 pulse({{vdd}} 0 {START} 20p 20p {WORD / 2 - 20e-12:.4e} {WORD})",
              f"xck vss vdd ckin ck_word {DRIVER}",
              pwl("bwave", times, values),
              f"vcm cmsrc 0 {cm:.6f}",
              "ep inp_src cmsrc wave 0 0.5", "en inn_src cmsrc wave 0 -0.5",
              "rp inp_src inp {420*rscale}", "rn inn_src inn {420*rscale}",
              "xdet inp inn vhp vhn vlp vln ck_word sref3 sref2 sref1 sref0 up en ibias_slope vdd_det vss slope_det",
              "cw_inp inp vss {0.15f*wire_scale}", "cw_inn inn vss {0.15f*wire_scale}",
              "cw_ck ck_word vss {0.15f*wire_scale}", "cw_up up vss {0.15f*wire_scale}",
              ".ic v(xdet.up)=0 v(xdet.upb)={vdd}"]
    if start is not None:
        lines.append(f".ic v(xdet.sum_a)={start:.6f} v(xdet.sum_b)={start:.6f}")
    return "\n".join(lines + [".control", *control, ".endc"])


def transient(stop, table, max_step=MAX_STEP):
    return [f"tran 1p {stop:.5e} 0 {max_step}",
            "rusage traniter tranpoints",
            "set wr_singlescale",
            f"wrdata {table} v(up) v(ck_word) v(xdet.sum_a) v(xdet.sum_b)",
            "let det_ua = -mean(i(vdet)) * 1e6",
            "let lad_ua = -mean(i(vlad)) * 1e6",
            'echo "det_ua = $&det_ua"', 'echo "lad_ua = $&lad_ua"']


def decisions(table, words, vdd):
    """(up sampled READ after every rising edge of ck_word, as 0 or 1; sum_b - sum_a just before each edge)."""
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] < 5:
        raise BenchError(f"{table.name} holds no waveform")
    time, up = data[:, 0], data[:, 1]
    edges = START + np.arange(words) * WORD
    if edges[-1] + READ > time[-1]:
        raise BenchError("the run stopped before its last word")
    levels = np.interp(edges + READ, time, up)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise BenchError("up sat between the rails at a sample")
    difference = np.interp(edges, time, data[:, 4] - data[:, 3])
    return (levels > vdd / 2).astype(int), difference


def integrator_middle(setup, rate, code, cm):
    """(start, bias) of every point's run.

    start is where both integrator nodes begin: the mean of their operating points with the input held at
    either level, which is their common mode under a balanced pattern with few crossings, so the comparator
    starts with no difference and at its working common mode. bias holds the currents of the bias cell's
    slope and ladder outputs, averaged over the same two operating points.
    """
    voltages, currents = [], []
    for level in (-SWING / 2, SWING / 2):
        name = f"start_{rate}_{'high' if level > 0 else 'low'}"
        text = deck(code, cm, [0.0, 1e-9], [level, level],
                    ["op", "print v(xdet.sum_a)", "print v(xdet.sum_b)", "print i(vm_slope)", "print i(vm_ladder)"])
        log = setup.run(name, text)
        for node in ("sum_a", "sum_b"):
            found = re.search(rf"(?m)^v\(xdet\.{node}\)\s*=\s*(\S+)", log)
            if not found:
                raise BenchError(f"{name} printed no voltage of {node}")
            voltages.append(float(found[1]))
        pair = []
        for meter in ("vm_slope", "vm_ladder"):
            found = re.search(rf"(?m)^i\({meter}\)\s*=\s*(\S+)", log)
            if not found or not float(found[1]) > 0:
                raise BenchError(f"{name} printed no current of {meter}")
            pair.append(float(found[1]))
        currents.append(pair)
    return float(np.mean(voltages)), tuple(np.mean(currents, axis=0))


def in_window(rate, rise):
    """(in-window time a crossing in ps, share inside) of the drive wave over the counted words."""
    bits, ramps, words = schedule(rate, rise)
    unit = UNIT[rate]
    times, values = slope.ramp_wave(bits, unit, ramps, SWING, start=START)
    span = (START + SETTLE * WORD, START + words * WORD)
    keep = (times >= span[0]) & (times <= span[1])
    inside = slope.share_inside(times[keep], values[keep], 0.075)
    per_word = round(WORD / unit)
    edges = slope.crossings(bits[SETTLE * per_word:words * per_word])
    return inside * (span[1] - span[0]) / edges * 1e12, inside


def point(setup, rate, code, cm, rise, start, bias):
    """(up share, run's printed figures and mean integrator difference) of one edge rate."""
    bits, ramps, words = schedule(rate, rise)
    times, values = slope.ramp_wave(bits, UNIT[rate], ramps, SWING, start=START)
    stop = START + (words - 1) * WORD + READ + TAIL
    name = f"sweep_{rate}_rise{rise}ps"
    table = setup.folder / name / f"{name}.txt"
    try:
        log = setup.run(name, deck(code, cm, times, values, transient(stop, table), start, bias),
                        folder=setup.folder / name)
        retried = 0
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        # 6 ps stopped on a too small step at one point at ff_m20c; that point is run again at half the step
        log = setup.run(name, deck(code, cm, times, values, transient(stop, table, RETRY_STEP), start, bias),
                        folder=setup.folder / name)
        retried = 1
    ups, difference = decisions(table, words, setup.vdd)
    figures = spice.measures(log)
    for key, label in (("tranpoints", "timepoints"), ("traniter", "iterations")):
        found = re.search(rf"(?m)^Transient {label} = (\d+)", log)
        if found:
            figures[key] = int(found[1])
    figures["step_retries"] = retried
    figures["difference"] = float(np.mean(difference[SETTLE:words]))
    return float(np.mean(ups[SETTLE:words])), figures


def search(rises, times, share):
    """{rise: up share} at both ends of the grid and at the points that bracket HALF.

    share(rise) runs one point and gives its up share and mean integrator difference, and times are the
    in-window times of the grid. The ends are always run. When they do not bracket HALF, nothing else is.
    """
    found, difference = {}, {}
    for rise in (rises[0], rises[-1]):
        found[rise], difference[rise] = share(rise)
    low, high = 0, len(rises) - 1
    if found[rises[low]] >= HALF or found[rises[high]] < HALF:
        return found
    while high - low > 1:
        below, above = difference[rises[low]], difference[rises[high]]
        if above > below:
            zero = times[low] + (times[high] - times[low]) * (0 - below) / (above - below)
        else:
            zero = (times[low] + times[high]) / 2
        middle = min(range(low + 1, high), key=lambda index: abs(times[index] - zero))
        found[rises[middle]], difference[rises[middle]] = share(rises[middle])
        if found[rises[middle]] >= HALF:
            high = middle
        else:
            low = middle
    return found


def sweep(setup, rate, code, cm):
    start, bias = integrator_middle(setup, rate, code, cm)
    printed = {}

    def share(rise):
        up, printed[rise] = point(setup, rate, code, cm, rise, start, bias)
        return up, printed[rise]["difference"]

    times = [in_window(rate, rise)[0] for rise in RISES_PS]
    ups = search(RISES_PS, times, share)
    found = {}
    for key in ("det_ua", "lad_ua"):
        values = [figures.get(key) for figures in printed.values()]
        if any(value is None for value in values):
            raise BenchError(f"a {rate} run printed no {key}")
        found[key] = float(np.mean(values))
    for key in ("tranpoints", "traniter"):
        values = [figures.get(key) for figures in printed.values()]
        if any(value is None for value in values):
            raise BenchError(f"a {rate} run printed no {key}")
        found[key] = int(sum(values))
    found["step_retries"] = sum(figures["step_retries"] for figures in printed.values())
    return ups, found


def measure(corner, folder, signoff):
    setup = Setup(corner, folder, signoff, LEAVES, [DRIVER])
    cm = ctle_common_mode(setup, DRIVER)
    figures = {"ctle_cm_v": cm}
    for rate in ("16g", "8g"):
        ups, found = sweep(setup, rate, SREF[rate], cm)
        windows = {rise: in_window(rate, rise) for rise in RISES_PS}
        figures[f"sref_{rate}"] = SREF[rate]
        figures[f"points_{rate}"] = len(ups)
        for rise in sorted(ups):
            figures[f"up_{rate}_rise{rise}ps"] = ups[rise]
        for rise in RISES_PS:
            figures[f"inside_{rate}_rise{rise}ps_ps"] = windows[rise][0]
        # no crossing leaves the set point unprinted, so its row fails while the up fractions still count
        run = sorted(ups)
        point = slope.set_point([windows[rise][0] for rise in run], [ups[rise] for rise in run], HALF)
        if point is None:
            print(f"the {rate} up fraction never crosses one half", file=sys.stderr)
        else:
            figures[f"set_point_{rate}_ps"] = point
            share = np.interp(point, [windows[rise][0] for rise in RISES_PS], [windows[rise][1] for rise in RISES_PS])
            figures[f"set_share_{rate}"] = float(share)
        if rate == "16g":
            for key in ("det_ua", "lad_ua"):
                if key not in found:
                    raise BenchError(f"the 16 Gb/s run printed no {key}")
                figures[f"{key.split('_')[0]}_supply_ua"] = found[key]
        figures[f"time_points_{rate}"] = found["tranpoints"]
        figures[f"iterations_{rate}"] = found["traniter"]
        figures[f"step_retries_{rate}"] = found["step_retries"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "slope_sweep" / corner)
    try:
        figures = measure(corner, folder, args.signoff)
    except (spice.SimulationError, slope.SlopeError, BenchError, OSError, ValueError) as error:
        print(f"slope_sweep failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
