#!/usr/bin/env python3
"""Margins with every wire load doubled: signoff sim of the block rows, the model and the slow-corner lanes at
wire_scale 1 and 2 (the lanes also at 1.5), then doc/wireload.md and doc/wireload_scan.png from their output.

usage: wireload.py run [--jobs N] [--out DIR]     the runs, then the table and plot
       wireload.py table [--out DIR]              the table and plot from runs already made
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rx.toml"
CORNERS = ["tt_25c", "ss_105c", "ss_m20c", "ff_105c", "ff_m20c"]
SLOW = ["ss_105c", "ss_m20c"]
BLOCKS = ["tia_noise", "tia_loop", "eq_ac", "chain", "slope_sweep", "slicer_aperture", "model"]
SCALES = ["1", "2"]
LANE_SCALES = ["1", "1.5", "2"]


class WireloadError(RuntimeError):
    pass


def runs(out, jobs):
    """Every signoff sim of the table, each in its own folder; the exit codes, keyed by folder."""
    plan = [(f"x{scale}", BLOCKS, CORNERS, scale) for scale in SCALES]
    plan.append(("lane", ["lane"], SLOW, ",".join(LANE_SCALES)))
    # the three sims run side by side, each with its own folder and jobs
    started = {}
    for folder, benches, corners, scales in plan:
        command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--at", f"wire_scale={scales}",
                   "-j", str(jobs), "--out", str(out / folder)]
        print(" ".join(command), flush=True)
        log = open(out / f"{folder}.log", "w")
        started[folder] = (subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)
    codes = {}
    for folder, (process, log) in started.items():
        codes[folder] = process.wait()
        log.close()
    (out / "exit_codes.txt").write_text("".join(f"{folder} {code}\n" for folder, code in codes.items()))
    return codes


def limits():
    """{row: (figure, min, max, unit, corners, at)} from the locked limits and each area's file."""
    rows = {}
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for name in [CONFIG, *config.get("include", [])]:
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                  spec.get("corners"), spec.get("at"), spec.get("stretch", False))
    return rows


def values(folder):
    """{(row, corner, scale): value} of a sim's values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise WireloadError(f"{path} is missing: the sim made no table")
    found = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            where = re.fullmatch(r"(\S+) wire_scale=([0-9.]+)", entry["where"])
            if not where:
                raise WireloadError(f"{path}: unread place {entry['where']!r}")
            found[(entry["row"], where[1], float(where[2]))] = float(entry["value"])
    return found


def printed(out, folder, figure, corner, scale):
    """A figure from one run's own printout, for a row that signoff sim gave no value because another
    corner's run of the bench failed; None when that run printed none either."""
    bench, name = figure.split(".", 1)
    run = out / folder / "spec" / bench / f"{corner}_wire_scale_{scale:.1f}"
    for log in ("command.log", "run.log"):
        path = run / log
        if path.is_file():
            found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def statuses(folder):
    """{row description: status} of a sim's table.md."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise WireloadError(f"{path} is missing")
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            rows[cells[0]] = cells[7]
    return rows


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def lane_eyes(folder):
    """{(corner, scale): (eye height mVppd, eye width UI)} from each lane run's own printout."""
    eyes = {}
    for log in sorted((folder / "spec" / "lane").glob("*/command.log")):
        name = re.fullmatch(r"(tt_25c|ss_105c|ss_m20c|ff_105c|ff_m20c)(?:_wire_scale_([0-9.]+))?", log.parent.name)
        text = log.read_text(errors="replace")
        height = re.search(r"(?m)^eye_height_mv = (\S+)", text)
        width = re.search(r"(?m)^eye_width_ui = (\S+)", text)
        if not name:
            raise WireloadError(f"unread lane folder {log.parent}")
        if height and width:
            eyes[(name[1], float(name[2] or 1))] = (float(height[1]), float(width[1]))
    return eyes


def plot(eyes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner in SLOW:
        points = sorted((scale, eye) for (name, scale), eye in eyes.items() if name == corner)
        if not points:
            continue
        scales = [scale for scale, _ in points]
        top.plot(scales, [eye[0] for _, eye in points], "o-", label=corner)
        bottom.plot(scales, [eye[1] for _, eye in points], "o-", label=corner)
    top.axhline(100, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(0.4, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("eye height (mVppd)")
    bottom.set_ylabel("eye width (UI)")
    bottom.set_xlabel("wire_scale")
    top.legend()
    top.set_title("Lane eye at the slicer input against wire load")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def table(out, label):
    rows = limits()
    found = {}
    for folder in [f"x{scale}" for scale in SCALES] + ["lane"]:
        found |= values(out / folder)
    codes = dict(line.split() for line in (out / "exit_codes.txt").read_text().splitlines())
    status = {scale: statuses(out / f"x{scale}") for scale in SCALES}
    lines = [
        "# Margins with doubled wire loads",
        "",
        f"Generated by tools/wireload.py (make wireload) from signoff sim runs of {label}; do not edit by hand.",
        "Every estimated wire load (0.15 fF a local net) is multiplied by wire_scale. Each figure is the worst",
        "that the bench printed for the row at that corner; the status columns are signoff sim's own for the row",
        "over all five corners. The lanes ran at the slow corners only, at wire_scale 1, 1.5 and 2.",
        "",
        "| Row | Corner | Limit | Unit | wire_scale 1 | wire_scale 2 |",
        "|---|---|---|---|---|---|",
    ]
    named = sorted({row for row, _, _ in found})
    for row in named:
        if row not in rows:
            raise WireloadError(f"row {row} of the sims is in no limits file")
        figure, low, high, unit, corners, _, stretch = rows[row]
        for corner in CORNERS:
            text = []
            for scale in (1.0, 2.0):
                value = found.get((row, corner, scale))
                if value is not None:
                    text.append(f"{value:.4g}")
                    continue
                value = printed(out, f"x{scale:g}", figure, corner, scale)
                text.append(f"{value:.4g} (run's own printout)" if value is not None else "no value")
            if text == ["no value", "no value"]:
                continue
            title = f"{row} (stretch)" if stretch else row
            if corners and corner not in corners:
                title += " (not bound at this corner)"
            lines.append(f"| {title} | {corner} | {limit_text(low, high)} | {unit} | {text[0]} | {text[1]} |")
    lines += ["", "Exit codes of the sims: " + ", ".join(f"{folder} {code}" for folder, code in codes.items()) + ".",
              "Runs that gave no value, in the sims' own words:", ""]
    for folder in codes:
        for line in (out / f"{folder}.log").read_text(errors="replace").splitlines():
            if line.startswith("row ") and "not measured" in line:
                lines.append(f"- {line[4:]}")
    lines.append("")
    lines += ["| Row (signoff's words) | wire_scale 1 | wire_scale 2 |", "|---|---|---|"]
    for description in sorted(set(status["1"]) | set(status["2"])):
        lines.append(f"| {description} | {status['1'].get(description, 'not run')} | {status['2'].get(description, 'not run')} |")
    eyes = lane_eyes(out / "lane")
    lines += ["", "Lane eye at the slicer input (doc/wireload_scan.png):", "",
              "| Corner | wire_scale | Eye height (mVppd) | Eye width (UI) |", "|---|---|---|---|"]
    for (corner, scale), (height, width) in sorted(eyes.items()):
        lines.append(f"| {corner} | {scale:g} | {height:.1f} | {width:.2f} |")
    (ROOT / "doc" / "wireload.md").write_text("\n".join(lines) + "\n")
    plot(eyes, ROOT / "doc" / "wireload_scan.png")
    missing = [(corner, scale) for corner in SLOW for scale in map(float, LANE_SCALES) if (corner, scale) not in eyes]
    if missing:
        raise WireloadError(f"lane runs that printed no eye: {missing}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "wireload"))
    parser.add_argument("--label", default="the working tree")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.action == "run":
            runs(out, args.jobs)
        table(out, args.label)
    except WireloadError as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
