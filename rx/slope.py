"""The slope detector's benches: run set-up, mismatch copies of cells, window edges, set points, input waves."""

import os
import re
from pathlib import Path

import numpy as np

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
