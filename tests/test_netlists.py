"""Every transistor of the netlisted cells carries its junctions by the rule of the interfaces page."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = sorted((ROOT / "build" / "cells").glob("*.spice"))
CELLS = sorted(p for p in (ROOT / "cells").glob("*.sch") if not p.with_suffix(".sym").exists())
DEVICE = re.compile(r"^N\S+ \S+ \S+ \S+ \S+ [np]mos_\w+ ")


def expressions(line):
    return dict(re.findall(r"(\w+)='([^']*)'", line))


def test_every_cell_was_netlisted():
    assert CELLS, "no cells"
    assert {p.stem for p in CELLS} <= {p.stem for p in NETLISTS}, "run make netlists first"


def subcircuit_defaults(text):
    """{parameter: value} of every .subckt line's name=value words, such as a unit cell's fin count."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line.lower().startswith(".subckt"):
            found |= {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.]+)", line)}
    return found


@pytest.mark.parametrize("netlist", NETLISTS, ids=lambda p: p.stem)
def test_junction_areas_follow_the_fin_count(netlist):
    text = netlist.read_text()
    defaults = subcircuit_defaults(text)
    devices = [line for line in text.splitlines() if DEVICE.match(line)]
    assert devices, f"{netlist.name} has no transistors"
    for line in devices:
        fins = eval(re.search(r" nfin=(\S+)", line)[1].strip("{}'"), {}, defaults)
        found = expressions(line)
        for name, per_fin in (("asej", 8.91e-16), ("adej", 8.91e-16), ("psej", 9.3e-8), ("pdej", 9.3e-8)):
            assert name in found, f"{line.split()[0]} of {netlist.name} has no {name}"
            assert eval(found[name], {}, defaults) == pytest.approx(per_fin * fins), line
