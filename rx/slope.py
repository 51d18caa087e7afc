"""The slope detector's benches: run set-up, mismatch copies of cells, window edges, set points, input waves."""

import math
import os
import re
from pathlib import Path

import numpy as np
import scipy.signal

from rx import spice
from rx.run import expand

SIGMA_ONE_FIN = 0.031  # V, threshold sigma of one fin at L = 21 nm

# slope_det's reference code, one a data rate and the same at every corner
SREF = {"16g": 12, "8g": 6}


class SlopeError(RuntimeError):
    pass


class BenchError(RuntimeError):
    pass


class Setup:
    """Corner header and cells, from signoff or from the project's own netlists, and runs in one folder."""

    def __init__(self, corner, folder, signoff, leaves, kit):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if signoff:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.header = spice.header(corner)
            self.cells = spice.cell_netlist(leaves) + spice.kit_cells(kit)
        (self.folder / "header.spice").write_text(self.header)
        (self.folder / "cells.spice").write_text(self.cells)
        self.vdd = float(re.search(r"(?m)^\.param vdd\s*=\s*(\S+)", self.header)[1])

    def run(self, name, body, extra="", folder=None):
        """Runs made side by side each take a folder of their own, with its own ngspice start-up file."""
        folder = Path(folder) if folder else self.folder
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.sp"
        includes = "".join(f".include {item}\n" for item in (self.folder / "header.spice", self.folder / "cells.spice"))
        path.write_text(f"* {name} at {self.corner}\n{includes}{extra}{body}\n.end\n")
        return spice.run(path)


def ctle_common_mode(setup, driver):
    """Output common mode of the real CTLE behind the VGA, on the real bias cell, at weight code 0.

    The common mode does not move with the weight code (the CTLE's own operating-point bench).
    """
    chain = expand(spice.ROOT / "benches" / "ctle_chain.spice")
    lines = [chain, "vdd vdd 0 {vdd}", "vss vss 0 0", "vcm cm 0 {vdd-0.16}",
             f"xen vss vdd vss en {driver}", f"xzero vss vdd vdd zero {driver}",
             "xchain cm cm vga_outp vga_outn outp outn zero zero zero zero zero zero en vdd vss ctle_chain",
             ".control", "op", "let out_cm = (v(outp) + v(outn)) / 2", 'echo "out_cm = $&out_cm"', ".endc"]
    found = spice.measures(setup.run("ctle_cm", "\n".join(lines)))
    if "out_cm" not in found:
        raise BenchError("the CTLE operating point printed no common mode")
    return found["out_cm"]


def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist, with continuation lines joined and every instance of a
    subcircuit that the text also defines expanded in place, so a mismatch copy draws for each device."""
    text = re.sub(r"\n\+", " ", text)
    blocks = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*", text)}
    if name.lower() not in blocks:
        raise SlopeError(f"the netlist has no subcircuit {name}")
    return flattened(blocks, name.lower())


def flattened(blocks, name, prefix="", nets=None, values=None):
    """Body of one subcircuit with its X instances of blocks expanded; nets maps the ports and values the
    parameters (a unit cell's fin count) when nested."""
    lines = blocks[name].split("\n")
    header, body = lines[0], lines[1:-1]
    defaults = dict(word.split("=", 1) for word in header.split()[2:] if "=" in word)
    values = {**defaults, **(values or {})}
    nets = nets or {}

    def net(node):
        if node.lower() in ("0", "gnd") or not prefix:
            return node
        return nets.get(node.lower(), f"{prefix}{node}")

    out = [] if prefix else [header]
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            if not prefix:
                out.append(line)
            continue
        kind = words[0][0].lower()
        nodes = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
        if kind == "x" and nodes and nodes[-1].lower() in blocks:
            child = nodes[-1].lower()
            child_ports = [word for word in blocks[child].split("\n")[0].split()[2:] if "=" not in word]
            if len(child_ports) != len(nodes) - 1:
                raise SlopeError(f"{words[0]} has {len(nodes) - 1} nodes for the {len(child_ports)} ports of {child}")
            mapping = {port.lower(): net(node) for port, node in zip(child_ports, nodes[:-1])}
            given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            out += flattened(blocks, child, f"{prefix}{words[0]}_", mapping, given).split("\n")
            continue
        if prefix:
            count = {"n": 4, "m": 4, "r": 2, "c": 2}.get(kind)
            if count is None:
                raise SlopeError(f"{words[0]} inside {name} is of a kind that is not expanded")
            words = [words[0][0] + prefix + words[0][1:], *map(net, words[1:1 + count]), *words[1 + count:]]
            line = " ".join(words)
            for parameter, value in values.items():
                line = re.sub(rf"\b{re.escape(parameter)}\b(?!=)", value.strip("{}'"), line)
        out.append(line)
    if not prefix:
        out.append(lines[-1])
    return "\n".join(out)


def with_mismatch(block, new_name, rng, sigma_one_fin=SIGMA_ONE_FIN):
    """A copy of a subcircuit under a new name, with delvtrand drawn for every transistor.

    Each device gets sigma_one_fin / sqrt(nfin), in the order the devices appear. Returns the text and
    {device: delvtrand}.
    """
    lines, drawn = [], {}
    for line in block.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = " ".join([words[0], new_name, *words[2:]])
        elif words and words[0][0] in "Nn" and len(words) > 5:
            fins = re.search(r"\bnfin=(\d+)", line, re.I)
            if not fins:
                raise SlopeError(f"{words[0]} has no nfin")
            value = rng.normal(0.0, sigma_one_fin / np.sqrt(int(fins[1])))
            drawn[words[0]] = value
            line = f"{line.rstrip()} delvtrand={value:.6e}"
        lines.append(line)
    if not drawn:
        raise SlopeError(f"{new_name} has no transistors")
    return "\n".join(lines), drawn


# The order of the draws fixes which offsets a seed gives each cell, so slope_mismatch and
# bias_mismatch see the same bias cell for the same seed.
SEEDED_CELLS = ("slope_det", "ref_ladder", "bias")


def seeded_copies(cells, seeds):
    """{seed: {cell: subcircuit text}} for slope_det, ref_ladder and bias, each copy named CELL_seedN and drawn
    in that order from numpy's default_rng(seed)."""
    blocks = {name: subcircuit(cells, name) for name in SEEDED_CELLS}
    copies = {}
    for seed in seeds:
        rng = np.random.default_rng(seed)
        copies[seed] = {name: with_mismatch(blocks[name], f"{name}_seed{seed}", rng)[0] for name in SEEDED_CELLS}
    return copies


def crossing(x, y, level):
    """The first x at which y passes level, interpolated linearly; None if it never does."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    for index in range(len(y) - 1):
        if y[index] == 0:
            return float(x[index])
        if y[index] * y[index + 1] < 0:
            return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))
    if len(y) and y[-1] == 0:
        return float(x[-1])
    return None


def steering_midpoint(levels, current):
    """Input level at which a gm cell's current is halfway between its two ends over the sweep."""
    current = np.asarray(current, dtype=float)
    if len(current) < 3:
        raise SlopeError("the sweep is too short")
    middle = (current.max() + current.min()) / 2
    found = crossing(levels, current, middle)
    if found is None:
        raise SlopeError("the current never crosses its midpoint")
    return found


def window(levels, upper_current, lower_current):
    """(upper edge, lower edge, width, centre) of the window from the two cells' steering curves."""
    upper = steering_midpoint(levels, upper_current)
    lower = steering_midpoint(levels, lower_current)
    return upper, lower, upper - lower, (upper + lower) / 2


def set_point(in_window_times, up_fractions, level=0.5):
    """In-window time per crossing at which the up fraction passes level, interpolated between points.

    The points need not be sorted. None if the fraction never passes the level.
    """
    order = np.argsort(in_window_times)
    return crossing(np.asarray(in_window_times, dtype=float)[order], np.asarray(up_fractions, dtype=float)[order], level)


def ramp_wave(bits, unit, ramps, swing, start=0.0):
    """Differential PWL points of an NRZ pattern whose every transition is a linear ramp.

    ramps is one ramp length for every transition, or one for each bit (the ramp of the transition into
    that bit). Transitions that overlap add up, as they would through a linear channel, so an edge slower
    than a bit leaves single bits short of the full swing. The wave starts at the level of the first bit.
    """
    bits = np.asarray(bits, dtype=int)
    ramps = np.broadcast_to(np.asarray(ramps, dtype=float), bits.shape)
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    begins = start + changes * unit
    lengths = ramps[changes]
    heights = swing * (bits[changes] - bits[changes - 1])
    corners = np.unique(np.concatenate([[start, start + len(bits) * unit], begins, begins + lengths]))
    values = np.full(corners.shape, swing * (bits[0] - 0.5))
    for first in range(0, len(corners), 2000):
        chunk = corners[first:first + 2000, None]
        values[first:first + 2000] += (heights * np.clip((chunk - begins) / lengths, 0.0, 1.0)).sum(axis=1)
    return corners, values


def share_inside(times, values, half_width):
    """Share of time that a piecewise-linear wave spends within +-half_width, exactly for linear segments."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if t1 <= t0:
            continue
        if v1 == v0:
            inside += (t1 - t0) if abs(v0) < half_width else 0.0
            continue
        low, high = sorted(((-half_width - v0) / (v1 - v0), (half_width - v0) / (v1 - v0)))
        inside += (t1 - t0) * max(0.0, min(high, 1.0) - max(low, 0.0))
    return inside / (times[-1] - times[0])


def crossings(bits):
    """Number of transitions in a bit pattern."""
    bits = np.asarray(bits, dtype=int)
    return int(np.count_nonzero(bits[1:] != bits[:-1]))


def pole_wave(bits, unit, poles, swings, step, start=0.0):
    """Differential points, step apart, of an NRZ pattern through one pole.

    poles and swings are one value for every bit or one for each bit, so one run can hold segments of
    different swing and ISI. The wave starts settled at the level of the first bit.
    """
    bits = np.asarray(bits, dtype=int)
    poles = np.broadcast_to(np.asarray(poles, dtype=float), bits.shape)
    swings = np.broadcast_to(np.asarray(swings, dtype=float), bits.shape)
    per_bit = int(round(unit / step))
    phase = np.arange(1, per_bit + 1) * (unit / per_bit)
    level = swings[0] * (bits[0] - 0.5)
    values = [np.array([level])]
    for bit, pole, swing in zip(bits, poles, swings):
        target = swing * (bit - 0.5)
        part = target + (level - target) * np.exp(-phase / pole)
        values.append(part)
        level = part[-1]
    times = start + np.arange(bits.size * per_bit + 1) * (unit / per_bit)
    return times, np.concatenate(values)


# the detector as the model sees it

def steering(levels, current_a, current_b, current_b_coded):
    """The detector's DC sweep, with both sum nodes held at one voltage, as (levels, in-window share,
    reference share, full gm current in A, upper edge, lower edge).

    The currents are those that the holding sources deliver. The upper cell's below-threshold current is
    drawn from sum_a and the lower cell's from sum_b, so the share counted as inside is the difference of the
    two sources' currents over the upper cell's full current, and the reference share is what the coded
    sweep draws from sum_b in addition.
    """
    levels = np.asarray(levels, dtype=float)
    current_a, current_b, current_b_coded = (np.asarray(values, dtype=float)
                                             for values in (current_a, current_b, current_b_coded))
    if levels[0] > -0.2 or levels[-1] < 0.2:
        raise SlopeError("the steering sweep does not reach past both thresholds")
    full = current_a[-1] - current_a[0]
    if full <= 0:
        raise SlopeError("the upper gm cell draws no more current below the window than above it")
    share = (current_b - current_a) / full
    reference = (current_b - current_b_coded) / full
    if np.ptp(reference) > 0.02 * np.mean(reference):
        raise SlopeError("the reference current moves with the input level")
    upper, lower, _, _ = window(levels, current_a[-1] - current_a, current_b[-1] - current_b)
    return levels, share, float(np.mean(reference)), float(full), upper, lower


def edge_crossings(values, edges, step, periodic=False):
    """(place in samples, slope in V/s) of every crossing of each window edge by a wave sampled step apart.

    A periodic wave also counts the crossing between its last sample and its first.
    """
    values = np.asarray(values, dtype=float)
    following = np.roll(values, -1) if periodic else values[1:]
    current = values if periodic else values[:-1]
    places, slopes = [], []
    for edge in edges:
        index = np.flatnonzero((current > edge) != (following > edge))
        rise = following[index] - current[index]
        places.append(index + (edge - current[index]) / rise)
        slopes.append(np.abs(rise) / step)
    return np.concatenate(places), np.concatenate(slopes)


def integrator_basis(time, wave_times, wave_values, curve, reference, edges, constant, knee, step=1e-12):
    """The integrator difference over its full swing at the times given, from zero at the first, split as
    (static part, part per second of fixed charge a crossing, part per second of the charge that grows with
    the edge's slope): the steering share less the reference, and half an impulse at each crossing of either
    window edge, weighted by 1 or by slope / (slope + knee), all through one pole of time constant constant."""
    grid = np.arange(time[0], time[-1] + step, step)
    wave = np.interp(grid, wave_times, wave_values)
    drive = np.interp(wave, *curve) - reference
    places, slopes = edge_crossings(wave, edges, step)
    slots = np.clip(np.ceil(places).astype(int), 0, grid.size - 1)
    fixed, sloped = np.zeros_like(grid), np.zeros_like(grid)
    np.add.at(fixed, slots, 0.5 / step)
    np.add.at(sloped, slots, 0.5 * slopes / (slopes + knee) / step)
    decay = math.exp(-step / constant)
    return tuple(np.interp(time, grid, one_pole(part, decay)) for part in (drive, fixed, sloped))


def crossing_charge(slopes, charge):
    """Charge of each edge crossing (s of in-window time) for the fitted (fixed, rising part, knee slope)."""
    fixed, rising, knee = charge
    return fixed + rising * slopes / (slopes + knee)


def charge_fit(records, curve, reference, edges, full_volts, constants, knees, word=2e-9, first=1e-9,
               before=5e-12):
    """Charge a crossing and the integrator's time constant that fit the transient runs' integrator
    difference, read just before each rising edge of ck_word where the comparator decides, with the static
    part taken from the steering curve. The charge is fixed + rising x slope / (slope + knee): it grows with
    the edge's slope and levels off for fast edges.

    Returns ((fixed, rising, knee), time constant, rms error in V, [rms error of each run in V]).
    """
    best = None
    for constant in constants:
        for knee in knees:
            rows, targets, runs = [], [], []
            for number, record in enumerate(records):
                time, difference = record["trace"]
                instants = first + word * np.arange(1, int((time[-1] - first) / word) + 1) - before
                static, fixed, sloped = integrator_basis(time, *record["wave"], curve, reference, edges, constant, knee)
                measured = np.interp(instants, time, difference)
                # the run starts both nodes at one voltage, so whatever difference there is at its start decays
                start = difference[0] * np.exp(-(instants - time[0]) / constant)
                rows += list(zip(np.interp(instants, time, fixed) * full_volts,
                                 np.interp(instants, time, sloped) * full_volts))
                targets += list(measured - start - np.interp(instants, time, static) * full_volts)
                runs += [number] * instants.size
            rows, targets, runs = np.array(rows), np.array(targets), np.array(runs)
            solution = non_negative_fit(rows, targets)
            error = targets - rows @ solution
            rms = float(np.sqrt(np.mean(error ** 2)))
            if best is None or rms < best[2]:
                per_run = [float(np.sqrt(np.mean(error[runs == number] ** 2))) for number in range(len(records))]
                best = ((float(solution[0]), float(solution[1]), float(knee)), constant, rms, per_run)
    if best[0][0] + best[0][1] <= 0:
        raise SlopeError("the fitted charge a crossing is zero")
    return best


def non_negative_fit(rows, targets):
    """Least squares of two columns with both coefficients at or above zero: where the free fit makes one
    negative, that one is held at zero and the other fitted alone."""
    solution = np.linalg.lstsq(rows, targets, rcond=None)[0]
    if np.all(solution >= 0):
        return solution
    trials = []
    for kept in (0, 1):
        column = rows[:, kept]
        value = max(float(column @ targets / (column @ column)), 0.0) if column @ column > 0 else 0.0
        trial = np.zeros(2)
        trial[kept] = value
        trials.append((float(np.sum((targets - rows @ trial) ** 2)), kept, trial))
    return min(trials, key=lambda item: (item[0], item[1]))[2]


def one_pole(drive, decay):
    """y[k] = decay y[k-1] + (1 - decay) x[k-1], from y[0] = 0."""
    return scipy.signal.lfilter([0.0, 1 - decay], [1.0, -decay], drive)
