#!/usr/bin/env python3
"""rx_digital through the stock ORFS flow on asap7, with its slack, route violations and cost."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
PLATFORM = "asap7"
DESIGN = "rx_digital"

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^(begin|end) (setup|hold) (\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)")
HOLD_BUFFERS_LINE = re.compile(r"Inserted (\d+) hold buffers")


class FlowError(Exception):
    pass


def parse_figures(text, corners=("slow", "fast")):
    """Worst setup and hold slack in ns over the corners, each corner's, and the instance counts."""
    unit_s = None
    sections = {}
    counts = {}
    current = None
    for line in text.splitlines():
        if line.startswith("time_unit_s "):
            unit_s = float(line.split()[1])
            continue
        match = SECTION.match(line)
        if match:
            kind, check, corner = match.groups()
            if kind == "begin":
                current = (check, corner)
                sections[current] = []
            elif current != (check, corner):
                raise FlowError(f"figures report: 'end {check} {corner}' without its begin")
            else:
                current = None
            continue
        if current is not None:
            slack = SLACK_LINE.match(line)
            if slack:
                sections[current].append(float(slack.group(1)))
            continue
        words = line.split()
        if len(words) == 2 and words[0] in ("cells", "flops") and words[1].isdigit():
            counts[words[0]] = int(words[1])
    if unit_s is None or not 1e-13 < unit_s < 1e-8:
        raise FlowError("figures report: no time unit")
    if current is not None:
        raise FlowError(f"figures report: section {current} not closed")
    figures = {"corners": {}}
    for check in ("setup", "hold"):
        worst = None
        for corner in corners:
            values = sections.get((check, corner))
            if not values:
                raise FlowError(f"figures report: no {check} slack at {corner}")
            slack_ns = min(values) * unit_s / 1e-9
            figures["corners"][(check, corner)] = slack_ns
            worst = slack_ns if worst is None else min(worst, slack_ns)
        figures[check] = worst
    for name in ("cells", "flops"):
        if name not in counts:
            raise FlowError(f"figures report: no {name} count")
        figures[name] = counts[name]
    return figures


def parse_route_violations(log_text, drc_report_text):
    """Violations left by detailed routing: the log's last count, which the DRC report must agree with."""
    counts = VIOLATIONS_LINE.findall(log_text)
    if not counts:
        raise FlowError("detailed-route log: no violation count")
    if "Complete detail routing" not in log_text:
        raise FlowError("detailed-route log: routing did not complete")
    violations = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if listed != violations:
        raise FlowError(f"detailed-route DRC report lists {listed} violations, the log {violations}")
    return violations


def hold_buffers(log_texts):
    return sum(int(count) for text in log_texts for count in HOLD_BUFFERS_LINE.findall(text))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_environment(work, cores):
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    if not env.get("PYTHON_EXE") and Path("/opt/eda/bin/python3").exists():
        env["PYTHON_EXE"] = "/opt/eda/bin/python3"
    home = env.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        env["HOME"] = str(work / "home")
        (work / "home").mkdir(parents=True, exist_ok=True)
    env.pop("TERM", None)
    env["NUM_CORES"] = str(cores)
    return env


def run_stage(stage, work, env, extra):
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={env['NUM_CORES']}", *extra, stage]
    log = work / f"make_{stage}.log"
    before = children_cpu()
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    cpu = children_cpu() - before
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"stage {stage} failed (make exit {result.returncode}), see {log}:\n" + "\n".join(tail))
    return cpu


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--to", choices=STAGES, default="finish", help="last stage to run")
    # two threads: four cost a quarter more CPU in detailed routing for the same result
    parser.add_argument("--cores", type=int, default=min(2, os.cpu_count() or 1))
    parser.add_argument("--work", help="flow folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--keep", action="store_true", help="continue a run in the folder instead of starting afresh")
    parser.add_argument("extra", nargs="*", help="ORFS variables, NAME=VALUE")
    args = parser.parse_args()

    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    if work.exists() and not args.keep:
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    env = flow_environment(work, args.cores)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    try:
        total = 0.0
        for stage in STAGES[:STAGES.index(args.to) + 1]:
            cpu = run_stage(stage, work, env, args.extra)
            total += cpu
            print(f"cpu_{stage}_s = {cpu:.0f}", file=sys.stderr, flush=True)
        if args.to != "finish":
            print(f"stopped after {args.to}, {total:.0f} CPU s; reports in {reports}", file=sys.stderr)
            return 0

        figures = parse_figures(read(reports / "6_figures.rpt"))
        violations = parse_route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        buffers = hold_buffers(read(path) for path in sorted(logs.glob("*.log")))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (check, corner), slack in figures["corners"].items():
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {figures['cells']}")
    print(f"flops = {figures['flops']}")
    print(f"hold_buffers = {buffers}")
    print(f"cpu_seconds = {children_cpu():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
