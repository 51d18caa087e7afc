#!/usr/bin/env python3
"""Offset code of the s2d found on the real front end, and the trim loop's margin at that code."""

import argparse
import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx import offset, spice  # noqa: E402

AVERAGE = 150e-6
STEP = 4e-6
DRIVER = "INVx1_ASAP7_75t_R"
LEAVES = ["tia", "tia_ref", "s2d", "vga", "ctle_flat", "ctle_boost", "ctle_mix", "slicer", "clkbuf", "bias"]
LEVELS = ["spice/ctle.spice", "spice/rx_afe.spice"]
TRIM = "xfront.xs2d.trim"
REFERENCE = "xfront.xs2d.vtr"

# the lane's codes; here the VGA and CTLE only load the s2d
_spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane)


class BenchError(RuntimeError):
    pass


def load_codes(corner):
    """The lane's gain and weight at a corner; a crossed corner takes those of the corner it starts with."""
    for name, codes in lane.CODES.items():
        if corner.startswith(name):
            return codes["gain"], codes["weight"]
    raise BenchError(f"no VGA and CTLE codes for {corner}")


class Setup:
    def __init__(self, corner, folder, signoff):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if signoff:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.header = spice.header(corner)
            self.cells = spice.cell_netlist(LEAVES) + spice.kit_cells([DRIVER])
        (self.folder / "header.spice").write_text(self.header)
        (self.folder / "cells.spice").write_text(self.cells)
        self.vdd = float(re.search(r"(?m)^\.param vdd\s*=\s*(\S+)", self.header)[1])

    def run(self, name, body):
        includes = [self.folder / "header.spice", self.folder / "cells.spice", ROOT / "channel" / "photodiode.spice",
                    *(ROOT / level for level in LEVELS)]
        path = self.folder / f"{name}.sp"
        path.write_text(f"* {name} at {self.corner}\n" + "".join(f".include {item}\n" for item in includes)
                        + body + "\n.end\n")
        return spice.run(path)


def bits(value, width):
    return [(value >> position) & 1 for position in reversed(range(width))]


def front(code, gain, weight, hold, slicers=True):
    """rx_front on the low-bias photodiode with the slicers and clock buffer as its load, codes through kit inverters.

    The offset code's inverters are driven from sources voffset6 to voffset0, which a search alters. The operating
    points leave the slicers and clock buffer out (slicers false), because they hang on the CTLE output, move no
    node ahead of it and cost about a third of each op's time.
    """
    # The first Newton pass from zero never converges here, so every op starts with gmin stepping.
    # KLU factors these matrices in a third of the sparse solver's time.
    lines = [".options rshunt=1e9 noopiter klu", "vsup vdd 0 {vdd}", "vdrv vdrv 0 {vdd}",
             "iref vdd iref {0.35/(17.5k*rscale)}", f"iph light 0 dc {AVERAGE}", "xpd light pad 0 photodiode_low"]
    codes = [("offset_code", code, 7), ("gain", gain, 5), ("weight", weight, 6)]
    if slicers:
        codes += [("trim_even", 0, 5), ("trim_odd", 0, 5)]
    for name, value, width in codes:
        for position, bit in zip(reversed(range(width)), bits(value, width)):
            if name == "offset_code":
                lines.append(f"voffset{position} offset_in{position} 0 {'0' if bit else '{vdd}'}")
                lines.append(f"xd_{name}{position} 0 vdrv offset_in{position} {name}{position} {DRIVER}")
            else:
                lines.append(f"xd_{name}{position} 0 vdrv {'0' if bit else 'vdrv'} {name}{position} {DRIVER}")
    lines += ["venb enb 0 0", f"vholdb holdb 0 {'0' if hold else '{vdd}'}"]
    enables = ("en_bias", "en_fe", "en_eq", "en_clk") if slicers else ("en_bias", "en_fe", "en_eq")
    lines += [f"xd_{name} 0 vdrv enb {name} {DRIVER}" for name in enables]
    lines.append(f"xd_hold 0 vdrv holdb hold {DRIVER}")
    ports = ["pad", "iref", *(f"offset_code{n}" for n in reversed(range(7))), *(f"gain{n}" for n in reversed(range(5))),
             *(f"weight{n}" for n in reversed(range(6))), "en_bias", "en_fe", "en_eq", "hold", "ctle_outp", "ctle_outn",
             "ibias_slope", "ibias_ladder", "vdd", "0"]
    trims = lambda side: " ".join(f"trim_{side}{n}" for n in reversed(range(5)))
    lines.append("xfront " + " ".join(ports) + " rx_front")
    if slicers:
        lines += ["vckp ckp 0 0", "vckn ckn 0 0",
                  "xclk ckp ckn ck0 ck180 ckdiv en_clk vdd 0 clkbuf",
                  f"xeven ctle_outp ctle_outn ck0 d0 d0b {trims('even')} vdd 0 slicer",
                  f"xodd ctle_outp ctle_outn ck180 d180 d180b {trims('odd')} vdd 0 slicer"]
    return "\n".join(lines)


OFFSET = "(v(xfront.s2d_outp)-v(xfront.s2d_outn))*1000"


# The search of rx/offset.py written in the control language, so that every code is an alter and an
# op in one run rather than a run of its own: both ends first, then bisection on the sign of code 0.
SEARCH = """\
.csparam supply={vdd}
.control
let low = 0
let high = 127
let low_sign = 1
let sign = 1
let value = 0
let code = 0
let stage = 0
let bits = vector(7)
let level = vector(7)
let level6 = 0
let level5 = 0
let level4 = 0
let level3 = 0
let level2 = 0
let level1 = 0
let level0 = 0
let done = 0
while done = 0
  if stage = 0
    let code = low
  else
    if stage = 1
      let code = high
    else
      let code = floor((low + high)/2)
    end
  end
  let bits = floor(code/(2^vector(7))) - 2*floor(code/(2^(vector(7) + 1)))
  let level = supply*(1 - bits)
  let level6 = level[6]
  let level5 = level[5]
  let level4 = level[4]
  let level3 = level[3]
  let level2 = level[2]
  let level1 = level[1]
  let level0 = level[0]
  alter voffset6 dc = $&level6
  alter voffset5 dc = $&level5
  alter voffset4 dc = $&level4
  alter voffset3 dc = $&level3
  alter voffset2 dc = $&level2
  alter voffset1 dc = $&level1
  alter voffset0 dc = $&level0
  op
  let value = OFFSET
  echo "held $&code $&value"
  let sign = 1
  if value < 0
    let sign = -1
  end
  if value = 0
    let done = 1
  end
  if stage = 2
    if sign = low_sign
      let low = code
    else
      let high = code
    end
    if high - low < 2
      let done = 1
    end
  end
  if stage = 1
    let stage = 2
    if sign = low_sign
      let done = 1
    end
  end
  if stage = 0
    let low_sign = sign
    let stage = 1
  end
end
.endc
"""


def held_offsets(setup, gain, weight):
    """{code: s2d offset in mV} over the search, with the trim loop held and its capacitor at the trim pair's reference."""
    body = "\n".join([front(0, gain, weight, hold=True, slicers=False), f"etrim {TRIM} 0 {REFERENCE} 0 1",
                      SEARCH.replace("OFFSET", OFFSET)])
    text = setup.run("held", body)
    seen = {}
    for code, value in re.findall(r"(?m)^held (\S+) (\S+)\s*$", text):
        try:
            seen[int(float(code))] = float(value)
        except ValueError:
            raise BenchError(f"the held run printed {code} {value}") from None
    if not seen:
        raise BenchError("the held run printed no offset")
    return seen


def search_code(setup, gain, weight):
    """Offset code and {code: held offset} from rx/offset.py, on the offsets of the held run's own search."""
    seen = held_offsets(setup, gain, weight)

    def lookup(code):
        if code not in seen:
            raise BenchError(f"the held run's search never ran code {code}")
        return seen[code]

    code, asked = offset.search(lookup)
    if asked.keys() != seen.keys():
        raise BenchError(f"the held run ran codes {sorted(seen)}, the search asked for {sorted(asked)}")
    return code, asked


def closed_loop(setup, code, gain, weight):
    """Settled offset and trim voltage with the loop closed, at the average light and 4 uA above it."""
    body = "\n".join([front(code, gain, weight, hold=False, slicers=False), ".control",
                      "op",
                      f"let settled_mv = {OFFSET}", f"let trim_v = v({TRIM})", f"let reference_v = v({REFERENCE})",
                      'echo "settled_mv = $&settled_mv"', 'echo "trim_v = $&trim_v"', 'echo "reference_v = $&reference_v"',
                      f"alter iph dc = {AVERAGE + STEP}", "op",
                      f"let stepped_mv = {OFFSET}", 'echo "stepped_mv = $&stepped_mv"',
                      ".endc"])
    found = spice.measures(setup.run("closed", body))
    missing = {"settled_mv", "trim_v", "reference_v", "stepped_mv"} - found.keys()
    if missing:
        raise BenchError(f"the closed-loop run printed no {', '.join(sorted(missing))}")
    return found


SWEEP_STEP = 2e-3
NEAR = 5


def trim_sweeps(setup, code, gain, weight, trim, stepped=True):
    """Held offset against the trim node's voltage in 2 mV steps: rail to rail at the average light, and
    with the 4 uA step only over the NEAR steps either side of the settled trim, on the same grid."""
    first = (np.floor(trim / SWEEP_STEP) - NEAR) * SWEEP_STEP
    last = (np.ceil(trim / SWEEP_STEP) + NEAR) * SWEEP_STEP
    runs = [(AVERAGE, 0.0, setup.vdd, 100)]
    if stepped:
        runs.append((AVERAGE + STEP, max(first, 0.0), min(last, setup.vdd), 2 * NEAR))
    tables = [setup.folder / f"sweep_{round(light * 1e7)}.txt" for light, *_ in runs]
    control = [".control", "set wr_singlescale"]
    for (light, low, high, _), table in zip(runs, tables):
        control += [f"alter iph dc = {light}", f"dc vtrim {low:.6g} {high:.6g} {SWEEP_STEP:g}", f"let held = {OFFSET}",
                    f"wrdata {table} held"]
    body = "\n".join([front(code, gain, weight, hold=True, slicers=False), f"vtrim {TRIM} 0 0", *control, ".endc"])
    for table in tables:
        table.unlink(missing_ok=True)
    setup.run("sweep", body)
    sweeps = []
    for (light, _, _, least), table in zip(runs, tables):
        data = np.loadtxt(table) if table.is_file() else np.empty(0)
        if data.ndim != 2 or data.shape[0] < least:
            raise BenchError(f"the trim sweep at {light * 1e6:.0f} uA is short")
        sweeps.append((data[:, 0], data[:, 1]))
    return sweeps


def measure(corner, folder, signoff):
    return measure_on(Setup(corner, folder, signoff))


def measure_on(setup, code=None, seen=None, rejection=True):
    """Figures at the code that the search finds, or at CODE with SEEN, the held offsets that chose it.
    Without rejection the 4 uA step is left out, which a trim at its rail would leave no sweep for."""
    gain, weight = load_codes(setup.corner)
    if code is None:
        code, seen = search_code(setup, gain, weight)
    loop = closed_loop(setup, code, gain, weight)
    trim = loop["trim_v"]
    sweeps = trim_sweeps(setup, code, gain, weight, trim, stepped=rejection)
    voltages, offsets = sweeps[0]
    low_end, high_end = offset.range_ends(list(voltages), list(offsets))
    figures = {
        "offset_code": code,
        "held_offset_mv": seen[code],
        "s2d_offset_mv": abs(loop["settled_mv"]),
        "trim_v": trim,
        "trim_reference_v": loop["reference_v"],
        "trim_low_end_v": low_end,
        "trim_high_end_v": high_end,
        "trim_margin_mv": min(trim - low_end, high_end - trim) * 1e3,
    }
    if rejection:
        near, stepped = sweeps[1]
        if not near[0] <= trim <= near[-1]:
            raise BenchError(f"the stepped sweep from {near[0]:.4g} to {near[-1]:.4g} V misses the trim at {trim:.4g} V")
        held_change = np.interp(trim, near, stepped) - np.interp(trim, voltages, offsets)
        closed_change = loop["stepped_mv"] - loop["settled_mv"]
        figures["step_rejection_db"] = 20 * np.log10(abs(held_change) / max(abs(closed_change), 1e-6))
    figures["codes_run"] = len(seen)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--signoff", action="store_true", help="take corner, header and cells from signoff")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    corner = os.environ["SIGNOFF_CORNER"] if args.signoff else args.corner
    folder = os.environ["SIGNOFF_DIR"] if args.signoff else (args.folder or spice.BUILD / "s2d_offset" / corner)
    try:
        figures = measure(corner, folder, args.signoff)
    except (spice.SimulationError, BenchError, offset.SearchError, OSError, ValueError) as error:
        print(f"s2d_offset failed at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
