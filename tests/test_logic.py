"""Synthesis of the logic in Yosys and its Icarus reset test."""

import os
import re
import subprocess

from pathlib import Path

from rx import training

ROOT = Path(__file__).resolve().parent.parent


def test_synthesis_passes_check_without_latches(tmp_path):
    script = "read_slang rtl/*.sv --top rx_digital; synth -top rx_digital; check -assert; stat"
    run = subprocess.run(["yosys", "-p", script], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"})
    (tmp_path / "yosys.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert not re.search(r"\$_?DLATCH", run.stdout), "synthesis inferred a latch"
    assert re.search(r"^\s+\d+ cells$", run.stdout, re.MULTILINE), "no cell count in the statistics"


def test_every_output_known_in_reset(tmp_path):
    assert training.reset_test(tmp_path) == 0


def test_reset_test_counts_a_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in training.RTL:
        text = source.read_text()
        if source.name == "rx_regs.sv":
            text = text.replace("      reg_rdata <= '0;\n    end else begin", "      ;\n    end else begin", 1)
        (rtl / source.name).write_text(text)
    original = training.RTL
    try:
        training.RTL = sorted(rtl.glob("*.sv"))
        assert training.reset_test(tmp_path / "run") == 32
    finally:
        training.RTL = original


def watch_lines(tmp_path):
    program = tmp_path / "idle_watch.vvp"
    sources = [*map(str, training.RTL), str(training.BENCHES / "rx_digital_bench.sv"),
               str(ROOT / "tests" / "cases" / "idle_watch.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "idle_watch", "-o", str(program), *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return {match[1]: {key: int(value) for key, value in re.findall(r"(\w+)=(\d+)", match[2])}
            for match in re.finditer(r"(?m)^(quiet|code|enable) (.*)$", run.stdout)}


def test_idle_watch_flags_a_moved_code_and_a_raised_enable_only(tmp_path):
    lines = watch_lines(tmp_path)
    assert set(lines) == {"quiet", "code", "enable"}
    quiet, code, enable = lines["quiet"], lines["code"], lines["enable"]
    assert (quiet["enables"], quiet["codes"], quiet["unknown"]) == (0, 0, 0)
    assert 19 <= quiet["words"] <= 21
    assert (code["enables"], code["codes"], code["unknown"]) == (0, 1, 0)
    assert code["first"] in (quiet["words"], quiet["words"] + 1)
    assert (enable["enables"], enable["codes"]) == (1, 0)
    assert 5 <= enable["first"] <= 7
