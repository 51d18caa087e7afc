"""Corners, cell netlists and ngspice runs for the project's own benches."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rx.limits.toml"
BUILD = ROOT / "build"
KIT_CELLS = "asap7sc7p5t_28_R.sp"
DEVICE = re.compile(r"[np]mos_(lvt|rvt|slvt|sram)", re.I)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SimulationError("PDK_ROOT does not hold the asap7 kit")
    return Path(root)


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


# Crossed corners, for runs outside signoff only: the specification's ranges allow these too, but
# the locked corners tie the passives and the supply to the process.
CROSSED = {
    "ff_105c_lowv": {"process": "ff", "vdd": 0.665, "temp": 105,
                     "params": {"rscale": 0.8, "cscale": 0.8, "wire_scale": 1}},
    "ss_m20c_fastrc": {"process": "ss", "vdd": 0.665, "temp": -20,
                       "params": {"rscale": 0.8, "cscale": 0.8, "wire_scale": 1}},
    "ss_105c_fastrc": {"process": "ss", "vdd": 0.665, "temp": 105,
                       "params": {"rscale": 0.8, "cscale": 0.8, "wire_scale": 1}},
    "ff_m20c_slowrc": {"process": "ff", "vdd": 0.735, "temp": -20,
                       "params": {"rscale": 1.2, "cscale": 1.2, "wire_scale": 1}},
    "ff_105c_slowrc": {"process": "ff", "vdd": 0.735, "temp": 105,
                       "params": {"rscale": 1.2, "cscale": 1.2, "wire_scale": 1}},
}


def corner(name):
    known = corners() | {key: {"name": key, **entry} for key, entry in CROSSED.items()}
    if name not in known:
        raise SimulationError(f"no corner {name}; there are {', '.join(known)}")
    return known[name]


def header(name, wire_scale=None):
    """The lines that signoff's $SIGNOFF_HEADER holds, for runs made outside signoff."""
    entry = corner(name)
    params = dict(entry.get("params", {}))
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    lines = [f".include {pdk_root()}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def environment(folder):
    """Environment of one ngspice run, with its own start-up file in its own run folder.

    Runs started together must never share a start-up file: one that another run rewrites can be read
    half written, and the run then starts without the BSIM-CMG model. The file is written to a temporary
    name and renamed, so a reader sees either nothing or the whole file.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi"]
    text = "\n".join(lines) + "\n"
    target = folder / ".spiceinit"
    if not target.is_file() or target.read_text() != text:
        partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        partial.write_text(text)
        os.replace(partial, target)
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}


# netlists

def for_ngspice(text):
    """The kit's devices as OSDI instances: names start with N, no w, no layout coordinates.

    Only the kit's standard-cell netlist needs this: the project's cells netlist in this form
    (cells/nfet.sym, cells/pfet.sym).
    """
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "MmNn" and len(words) > 5 and DEVICE.fullmatch(words[5]):
            name = words[0] if words[0][0] in "Nn" else "N" + words[0]
            kept = [word for word in words[6:] if not re.match(r"(?i)(w=|\$)", word)]
            line = " ".join([name, *words[1:6], *kept])
        elif words and words[0].lower() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines)


def kit_cells(names):
    """The named standard cells from the kit's SPICE netlist, with the subcircuits under them, in ngspice form."""
    text = (pdk_root() / "asap7" / "netlist" / KIT_CELLS).read_text()
    bodies = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s.*?^\.ends", text)}
    found, todo = {}, [name.lower() for name in names]
    while todo:
        name = todo.pop(0)
        if name in found:
            continue
        if name not in bodies:
            raise SimulationError(f"the kit has no cell {name}")
        body = re.sub(r"\n\+", " ", bodies[name])
        found[name] = for_ngspice(body)
        todo += [words[-1].lower() for words in map(str.split, body.split("\n"))
                 if words and words[0][0] in "Xx" and len(words) > 1]
    return "\n".join(reversed(list(found.values()))) + "\n"


def cell_netlist(names, folder=BUILD / "cells"):
    """The leaf cells as xschem netlisted them (make netlists); the project's transistor symbols already
    write the kit's OSDI form, so the text is read as it is."""
    parts = []
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


# runs

def run(deck_path, log_path=None, timeout=None):
    """Run ngspice in batch mode. A run that errs or stops early raises SimulationError."""
    deck_path = Path(deck_path)
    log_path = Path(log_path or deck_path.with_suffix(".log"))
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=deck_path.parent, env=environment(deck_path.parent), timeout=timeout)
    text = log_path.read_text(errors="replace")
    problems = errors(text)
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    if problems:
        raise SimulationError(f"{deck_path.name}: {problems[0]} (see {log_path})")
    return text


_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|^Too (few|many) parameters")


def errors(text):
    return [line.strip() for line in text.split("\n") if _ERROR.search(line)]


def measures(text):
    """{name: value} of the 'name = number' lines of a log; failed measures are left out."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?!\s*bytes)(?:\s|$)", text):
        found[name.lower()] = float(value)
    return found
