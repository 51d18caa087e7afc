#!/usr/bin/env python3
"""CPU seconds of a CI run, by bench and fault against their allocations, and the run's total against its budget.

`watch` samples /proc while signoff runs and keeps, for every process, its last user+system time and the run
folder that it belongs to (SIGNOFF_DIR from its environment, else its working directory). `report` sums those by
bench and fault, prints them against the allocations below, and fails if the whole run's CPU, read from the
shell's `times`, is over the budget.
"""

import argparse
import os
import re
import signal
import sys
import time
from pathlib import Path

# The whole CI must fit a 2-core machine in 120 minutes with margin.
BUDGET = 12000

# name: (seconds, per run or for the group, benches in it); benches not listed share "block benches"
ALLOCATIONS = {
    "lane": (600, "run"),
    "model": (300, "run"),
    "logic": (300, "run"),
    "flow": (2000, "run"),
}
BLOCK_ALLOCATION = 2500
PENDING_KEY = "ci_two_cores"
FAULT_ALLOCATION = 1500

TICKS = os.sysconf("SC_CLK_TCK") if hasattr(os, "sysconf") else 100


class ReportError(RuntimeError):
    pass


# sampling

def process_cpu(pid):
    """(start tick, user+system seconds) of a live process, from /proc/PID/stat."""
    text = Path(f"/proc/{pid}/stat").read_text()
    # the command name may hold spaces and parentheses; the fields follow the last ')'
    fields = text[text.rindex(")") + 2:].split()
    return int(fields[19]), (int(fields[11]) + int(fields[12])) / TICKS


def run_folder(pid):
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except OSError:
        environment = []
    cwd = os.readlink(f"/proc/{pid}/cwd")
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            return os.path.normpath(os.path.join(cwd, entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")))
    return cwd


def sample(root, seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        pid = int(entry.name)
        try:
            folder = run_folder(pid)
            start, seconds = process_cpu(pid)
        except (OSError, ValueError, IndexError):
            continue
        if not folder.startswith(root):
            continue
        key = (pid, start)
        if seconds >= seen.get(key, (0.0, ""))[0]:
            seen[key] = (seconds, folder[len(root):].lstrip("/"))


def write_samples(path, seen):
    lines = [f"{pid}\t{start}\t{seconds:.2f}\t{folder}" for (pid, start), (seconds, folder) in sorted(seen.items())]
    temporary = Path(str(path) + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def watch(root, path, interval, parent):
    root = str(Path(root).resolve())
    seen = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(1))
    last_write = 0.0
    while not stopping and (parent is None or Path(f"/proc/{parent}").exists()):
        sample(root, seen)
        if time.monotonic() - last_write > 10:
            write_samples(path, seen)
            last_write = time.monotonic()
        time.sleep(interval)
    sample(root, seen)
    write_samples(path, seen)
    return 0


# report

def read_samples(path):
    """[(seconds, folder relative to the signoff folder)] from a file that watch wrote."""
    rows = []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("\t")
        if len(fields) != 4:
            raise ReportError(f"{path}:{number}: not a sample line: {line!r}")
        try:
            rows.append((float(fields[2]), fields[3]))
        except ValueError:
            raise ReportError(f"{path}:{number}: not a number: {fields[2]!r}") from None
    return rows


def attribute(folder):
    """(group, name, run) for a run folder below build/signoff: spec/BENCH/CORNER..., faults/NAME/..."""
    parts = Path(folder).parts
    if len(parts) >= 2 and parts[1] == "faults" and len(parts) >= 3:
        return "fault", parts[2], parts[2]
    if len(parts) >= 4 and parts[1] == "spec":
        return "bench", parts[2], parts[3]
    if len(parts) >= 3 and parts[1] == "spec":
        return "bench", parts[2], "-"
    return "other", parts[0] if parts else "-", "-"


def read_times(path):
    """User plus system seconds of the shell and of its children, from the two lines that bash's `times` prints."""
    text = Path(path).read_text()
    clock = re.compile(r"^(\d+)m(\d+(?:[.,]\d+)?)s$")
    total = 0.0
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise ReportError(f"{path}: expected the two lines of `times`, found {len(lines)}")
    for line in lines:
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"{path}: not a line of `times`: {line!r}")
        for field in fields:
            found = clock.match(field)
            if not found:
                raise ReportError(f"{path}: not a time: {field!r}")
            total += int(found[1]) * 60 + float(found[2].replace(",", "."))
    return total


def summary(rows):
    """{(group, name): {run: seconds}} over sampled processes."""
    table = {}
    for seconds, folder in rows:
        group, name, run = attribute(folder)
        runs = table.setdefault((group, name), {})
        runs[run] = runs.get(run, 0.0) + seconds
    return table


def pending_reason(path, key=PENDING_KEY):
    """The reason of the pending list's row for key, or None where the list has no such row."""
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == key:
            return words[1].strip() if len(words) > 1 else ""
    return None


def report(samples, times, budget=BUDGET, out=None, pending=None):
    out = out or sys.stdout
    table = summary(read_samples(samples))
    total = read_times(times)
    lines = []

    block_total = 0.0
    for (group, name), runs in sorted(table.items()):
        if group != "bench":
            continue
        seconds = sum(runs.values())
        if name in ALLOCATIONS:
            allowed, _ = ALLOCATIONS[name]
            over = [run for run, value in runs.items() if value > allowed]
            note = f"over {allowed} s in {', '.join(sorted(over))}" if over else f"each run within {allowed} s"
            worst = max(runs.values())
            lines.append(f"{name:<20} {seconds:8.0f} s in {len(runs)} runs, worst {worst:.0f} s: {note}")
        else:
            block_total += seconds
            lines.append(f"{name:<20} {seconds:8.0f} s in {len(runs)} runs (block benches)")
    block_note = "within" if block_total <= BLOCK_ALLOCATION else "OVER"
    lines.append(f"{'block benches':<20} {block_total:8.0f} s together: {block_note} {BLOCK_ALLOCATION} s")

    fault_total = 0.0
    for (group, name), runs in sorted(table.items()):
        if group == "fault":
            seconds = sum(runs.values())
            fault_total += seconds
            lines.append(f"fault {name:<14} {seconds:8.0f} s")
    fault_note = "within" if fault_total <= FAULT_ALLOCATION else "OVER"
    lines.append(f"{'faults':<20} {fault_total:8.0f} s together: {fault_note} {FAULT_ALLOCATION} s")

    attributed = sum(sum(runs.values()) for runs in table.values())
    lines.append(f"{'sampled':<20} {attributed:8.0f} s in run folders (sampled, so short processes are missed)")
    lines.append(f"{'whole CI':<20} {total:8.0f} s of CPU (bash times), budget {budget} s")
    for line in lines:
        print(f"CI CPU: {line}", file=out)
    if total > budget:
        print(f"CI CPU: the run took {total:.0f} CPU s, over its budget of {budget} s", file=out)
        reason = pending_reason(pending) if pending else None
        if reason is None:
            return 1
        # an unmet budget is open, as a row is, only while the pending list says so and why
        print(f"CI CPU: open in the pending list ({PENDING_KEY}): {reason}", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch", help="sample the processes of a signoff folder until stopped")
    watching.add_argument("root", help="signoff's output folder, for example build/signoff")
    watching.add_argument("samples", help="file to write the samples to")
    watching.add_argument("--interval", type=float, default=0.5)
    watching.add_argument("--parent", type=int, help="stop when this process has ended")
    reporting = commands.add_parser("report", help="CPU by bench and fault, and the total against the budget")
    reporting.add_argument("samples")
    reporting.add_argument("times", help="the output of bash's `times` at the end of the run")
    reporting.add_argument("--pending", help=f"pending list, whose {PENDING_KEY} row holds an unmet budget open")
    args = parser.parse_args(argv)
    if args.command == "watch":
        return watch(args.root, args.samples, args.interval, args.parent)
    try:
        return report(args.samples, args.times, pending=args.pending)
    except (OSError, ReportError) as error:
        print(f"CI CPU: no report: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
