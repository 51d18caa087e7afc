"""Run one of the project's ngspice decks at one corner, outside signoff.

The deck is written as signoff takes it: a title line, the cells by name, no models.
Here the corner's header, every leaf cell and the kit cells that the deck names are put in front.
"""

import argparse
import re
import sys
from pathlib import Path

from rx import spice


def expand(path, seen=()):
    """The deck's text with the project's own .include files read in."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match and "/asap7/models/" not in match[1]:
            name = Path(path).parent / match[1]
            name = name if name.exists() else spice.ROOT / match[1]
            if name.resolve() not in seen:
                lines.append(expand(name, (*seen, name.resolve())))
            continue
        lines.append(line.replace("$ROOT", str(spice.ROOT)))
    return "\n".join(lines)


def compose(deck, corner, wire_scale=None):
    text = expand(deck)
    title, _, body = text.partition("\n")
    leaves = sorted(path.stem for path in (spice.BUILD / "cells").glob("*.spice"))
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", body)}
    kit = sorted({name for name in re.findall(r"(?i)\b(\w+_ASAP7_75t_R)\b", body)})
    cells = spice.cell_netlist([name for name in leaves if name.lower() not in defined])
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return f"{title}\n{spice.header(corner, wire_scale)}{cells}{spice.kit_cells(kit) if kit else ''}{body}\n.end\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--folder", default=None, help="run folder (default build/run/DECK/CORNER)")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = Path(args.folder or spice.BUILD / "run" / deck.stem / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    if path.resolve() == deck.resolve():
        parser.error("the run folder must not be the deck's own folder")
    path.write_text(compose(deck, args.corner, args.wire_scale))
    try:
        text = spice.run(path)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in spice.measures(text).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
