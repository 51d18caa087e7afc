#!/usr/bin/env python3
"""Loop gain of the TIA's shunt feedback, broken at the first stage's gates, by Middlebrook's double injection."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import s2d_offset  # noqa: E402
from rx import offset, spice  # noqa: E402

FIRST_STAGE = ("N1n", "N1p")
START, STOP, POINTS = 1e7, 3e11, 200


class BenchError(RuntimeError):
    pass


def broken_tia(cells, injection):
    """The netlist's own tia with the first stage's gates moved to node gate and a source across the break.

    With injection "voltage" the break carries 1 V of AC from the gates' own node to gate; with
    "current" it is a 0 V source and 1 A of AC goes into gate. "both" holds both sources with the
    current at 0 A, for a run that alters them between its two analyses. Returns the netlist and the node.
    """
    found = re.search(r"(?ims)^\.subckt\s+tia\s.*?^\.ends", cells)
    if not found:
        raise BenchError("the netlist holds no tia")
    lines, moved, nodes = [], [], set()
    for line in found[0].split("\n"):
        words = line.split()
        if words and words[0] in FIRST_STAGE:
            nodes.add(words[2])
            words[2] = "gate"
            moved.append(words[0])
            line = " ".join(words)
        lines.append(line)
    if sorted(moved) != sorted(FIRST_STAGE):
        raise BenchError(f"the tia has no first-stage devices {', '.join(FIRST_STAGE)}")
    if len(nodes) != 1:
        raise BenchError(f"the first stage's gates sit on {', '.join(sorted(nodes))}, not on one node")
    node = nodes.pop()
    source = {"voltage": f"vbreak {node} gate dc 0 ac 1", "current": f"vbreak {node} gate dc 0\niinject 0 gate dc 0 ac 1",
              "both": f"vbreak {node} gate dc 0 ac 1\niinject 0 gate dc 0 ac 0"}[injection]
    lines.insert(-1, source)
    return cells.replace(found[0], "\n".join(lines)), node


def responses(setup, code, gain, weight):
    """The voltage and the current injection, one after the other in one run: frequency, x, y and current of each."""
    cells, node = broken_tia(setup.cells, "both")
    # a port of the tia takes the name of the net it is wired to in rx_front
    driver = "v(pad)" if node == "in" else f"v(xfront.xtia.{node})"
    (setup.folder / "cells_loop.spice").write_text(cells)
    tables = {injection: setup.folder / f"loop_{injection}.txt" for injection in ("voltage", "current")}
    probes = f"{driver} v(xfront.xtia.gate) i(v.xfront.xtia.vbreak)"
    control = [".control", "set wr_singlescale"]
    for injection, table in tables.items():
        if injection == "current":
            control += ["alter v.xfront.xtia.vbreak acmag = 0", "alter i.xfront.xtia.iinject acmag = 1"]
        control += [f"ac dec {POINTS} {START:g} {STOP:g}",
                    f"let x_re = real({driver})", f"let x_im = imag({driver})",
                    "let y_re = real(v(xfront.xtia.gate))", "let y_im = imag(v(xfront.xtia.gate))",
                    "let i_re = real(i(v.xfront.xtia.vbreak))", "let i_im = imag(i(v.xfront.xtia.vbreak))",
                    f"wrdata {table} x_re x_im y_re y_im i_re i_im"]
        table.unlink(missing_ok=True)
    body = "\n".join([s2d_offset.front(code, gain, weight, hold=False), *control, ".endc"])
    includes = [setup.folder / "header.spice", setup.folder / "cells_loop.spice",
                ROOT / "channel" / "photodiode.spice", *(ROOT / level for level in s2d_offset.LEVELS)]
    path = setup.folder / "loop.sp"
    path.write_text(f"* tia loop, voltage then current injection, at {setup.corner}\n"
                    + "".join(f".include {item}\n" for item in includes) + body + "\n.end\n")
    spice.run(path)
    runs = []
    for injection, table in tables.items():
        data = np.loadtxt(table) if table.is_file() else np.empty(0)
        if data.ndim != 2 or data.shape[1] != 7 or data.shape[0] < 100:
            raise BenchError(f"the {injection} injection wrote no usable table ({probes})")
        runs.append((data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]))
    return runs


def loop_gain(voltage_run, current_run):
    """Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(in)/v(gate) and Ti = i(into in)/i(into gate)."""
    frequency, x, y, _ = voltage_run
    other, _, _, current = current_run
    if len(frequency) != len(other) or not np.allclose(frequency, other):
        raise BenchError("the two injections ran at different frequencies")
    tv = -x / y
    into_driver = -current
    into_gates = 1 + current
    ti = into_driver / into_gates
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def crossings(frequency, gain):
    """Every unity crossing of |T| with the phase margin there, 180 degrees plus the unwrapped phase."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise BenchError(f"the loop gain is below unity at {frequency[0]:.3g} Hz")
    found = []
    for k in range(len(frequency) - 1):
        a, b = magnitude[k], magnitude[k + 1]
        if a * b < 0 or (b == 0 and a != 0):
            share = a / (a - b)
            at = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
            margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
            found.append((at, margin, "falling" if b < a else "rising"))
    if not found:
        raise BenchError("the loop gain never crosses unity")
    return found


def measure(corner, folder, signoff):
    setup = s2d_offset.Setup(corner, folder, signoff)
    gain, weight = s2d_offset.load_codes(corner)
    code, _ = s2d_offset.search_code(setup, gain, weight)
    frequency, loop = loop_gain(*responses(setup, code, gain, weight))
    found = crossings(frequency, loop)
    worst = min(found, key=lambda item: item[1])
    figures = {
        "offset_code": code,
        "loop_gain_dc_db": 20 * np.log10(abs(loop[0])),
        "f_unity_ghz": found[0][0] / 1e9,
        "pm_first_deg": found[0][1],
        "pm_min_deg": worst[1],
        "f_worst_ghz": worst[0] / 1e9,
        "unity_crossings": len(found),
    }
    after = frequency > found[0][0]
    figures["peak_after_unity_db"] = float(20 * np.log10(np.abs(loop[after]).max()))
    figures["f_peak_ghz"] = float(frequency[after][np.argmax(np.abs(loop[after]))] / 1e9)
    np.savetxt(Path(folder) / "loop_gain.txt",
               np.column_stack([frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))]),
               header="frequency_hz gain_db phase_deg")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "tia_loop" / corner)
    try:
        figures = measure(corner, folder, args.signoff)
    except (spice.SimulationError, BenchError, s2d_offset.BenchError, offset.SearchError, OSError, ValueError) as error:
        print(f"tia_loop failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
