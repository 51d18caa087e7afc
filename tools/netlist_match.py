#!/usr/bin/env python3
"""Compare two netlists of a cell as circuits: flattened, with internal nets matched by what they connect.

usage: netlist_match.py OLD NEW [CELL]

Each file may hold several subcircuits; CELL (default: the first subcircuit of NEW) is flattened through
its X instances. Ports keep their names; internal nets are matched by refining their labels on the
devices and terminals they touch, so a net named bit3_mid in one and xbit3.mid in the other still match.
Drain and source of a transistor, and the two ends of an R or C, are unordered. A subcircuit's
parameters (a unit cell's fin count) are replaced by the values that its instance gives, as text, so
nfin=nf with nf=64 reads as nfin=64. Exit 0 when both give
the same devices on the same nets, 1 with the differences when not, 2 when a file can't be read.
"""

import hashlib
import re
import sys
from collections import Counter
from pathlib import Path


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_words(line):
    """Words of a line, with {..} and '..' kept whole and spaces around = removed."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{']|\{[^}]*\}|'[^']*')+", line)


def parse(text):
    """{subcircuit name: (ports, [element words], {parameter: default})}"""
    cells, current = {}, None
    for line in logical_lines(text):
        words = split_words(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            current = words[1].lower()
            cells[current] = (ports, [], defaults)
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"element outside a subcircuit: {line}")
        else:
            cells[current][1].append(words)
    return cells


def normalise(params, values=None):
    """Parameters of an element, with a subcircuit's parameters replaced by their values as text."""
    words = [re.sub(r"\s+", "", word).lower() for word in params]
    for name, value in (values or {}).items():
        value = value.strip("{}'")
        words = [re.sub(rf"\b{re.escape(name)}\b", value, word) for word in words]
    return tuple(sorted(re.sub(r"nfin=\{?([0-9]+)\}?", r"nfin=\1", word) for word in words))


def flatten(cells, name, prefix="", nets=None, values=None):
    """[(kind, model, params, terminals)] of the cell with hierarchical net names."""
    if name not in cells:
        raise NetlistError(f"no subcircuit {name}")
    ports, elements, defaults = cells[name]
    nets = nets or {port: port for port in ports}
    values = {**defaults, **(values or {})}

    def net(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return "0"
        return nets.get(node, prefix + node)

    devices = []
    for words in elements:
        kind = words[0][0].upper()
        if kind in "NM":
            drain, gate, source, body, model = words[1:6]
            terminals = (tuple(sorted((net(drain), net(source)))), net(gate), net(body))
            devices.append(("fet", model.lower(), normalise(words[6:], values), terminals))
        elif kind in "RC":
            ends = tuple(sorted((net(words[1]), net(words[2]))))
            devices.append((kind, "", normalise(words[3:], values), (ends,)))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            child = nodes[-1].lower()
            if child not in cells:
                raise NetlistError(f"{words[0]} instantiates {child}, which neither file defines")
            child_ports = cells[child][0]
            if len(child_ports) != len(nodes) - 1:
                raise NetlistError(f"{words[0]} has {len(nodes) - 1} nodes for {len(child_ports)} ports of {child}")
            mapping = {port.lower(): net(node) for port, node in zip(child_ports, nodes[:-1])}
            given = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices += flatten(cells, child, f"{prefix}{words[0].lower()}.", mapping, given)
        else:
            raise NetlistError(f"element {words[0]} of a kind this comparison does not read")
    return devices


def digest(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def canonical(devices, ports, rounds=8):
    """Devices with each net replaced by a label that names ports and describes internal nets by what they touch."""
    ports = set(port.lower() for port in ports) | {"0"}
    every = {n for _, _, _, terms in devices for term in terms for n in (term if isinstance(term, tuple) else (term,))}
    labels = {n: (n if n in ports else "internal") for n in every}
    for _ in range(rounds):
        touching = {n: [] for n in every}
        for kind, model, params, terms in devices:
            described = tuple(tuple(sorted(labels[n] for n in term)) if isinstance(term, tuple) else labels[term]
                              for term in terms)
            for place, term in enumerate(terms):
                for n in (term if isinstance(term, tuple) else (term,)):
                    touching[n].append((kind, model, params, place, described))
        labels = {n: (n if n in ports else digest(sorted(touching[n]))) for n in every}
    result = Counter()
    for kind, model, params, terms in devices:
        described = tuple(tuple(sorted(labels[n] for n in term)) if isinstance(term, tuple) else labels[term]
                          for term in terms)
        result[(kind, model, params, described)] += 1
    return result


def describe(key):
    kind, model, params, _ = key
    return f"{kind} {model} {' '.join(params)}".strip()


def compare(old_text, new_text, cell=None):
    """(same, report lines)"""
    old_cells, new_cells = parse(old_text), parse(new_text)
    if not new_cells:
        raise NetlistError("the new netlist holds no subcircuit")
    cell = (cell or next(iter(new_cells))).lower()
    old_ports = [p.lower() for p in old_cells.get(cell, ([], [], {}))[0]]
    new_ports = [p.lower() for p in new_cells.get(cell, ([], [], {}))[0]]
    report = []
    if old_ports != new_ports:
        report.append(f"ports differ: {old_ports} against {new_ports}")
    old = canonical(flatten(old_cells, cell), old_ports)
    new = canonical(flatten(new_cells, cell), new_ports)
    if sum(old.values()) != sum(new.values()):
        report.append(f"{sum(old.values())} devices against {sum(new.values())}")
    for key in sorted(set(old) | set(new), key=describe):
        if old[key] != new[key]:
            report.append(f"{old[key]} against {new[key]}: {describe(key)}")
    return not report, report


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        same, report = compare(Path(argv[0]).read_text(), Path(argv[1]).read_text(), *argv[2:])
    except (OSError, NetlistError) as error:
        print(f"netlist_match: {error}", file=sys.stderr)
        return 2
    for line in report:
        print(line)
    print("same circuit" if same else "different circuits")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
