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


def test_directed_checks_of_the_checker_and_the_register_hold(tmp_path):
    checks = training.directed_test(tmp_path)
    assert len(checks) == 30
    assert [line for _, passed, line in checks if not passed] == []


def test_directed_bench_sees_a_checker_that_counts_nothing(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in training.RTL:
        (rtl / source.name).write_text(source.read_text())
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / "prbs_count_tied.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    checks = training.directed_test(tmp_path / "run", rtl=sorted(rtl.glob("*.sv")))
    failed = {name for name, passed, _ in checks if not passed}
    assert {"count_prbs7", "count_prbs31", "count_after_clear", "saturation", "switch_count"} <= failed


def one_word_idle(tmp_path, patch=None):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in training.RTL:
        (rtl / source.name).write_text(source.read_text())
    if patch:
        patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / patch)], cwd=tmp_path,
                                 capture_output=True, text=True)
        assert patched.returncode == 0, patched.stdout + patched.stderr
    program = tmp_path / "one_word_idle.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sorted(rtl.glob("*.sv"))),
                               str(ROOT / "tests" / "cases" / "one_word_idle.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"^idle asleep=(\d+) awake_at=(-?\d+) timeout_at=(-?\d+)$", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and match, run.stdout + run.stderr
    return tuple(int(value) for value in match.groups())


def test_one_word_idle_wakes_again(tmp_path):
    asleep, awake_at, timeout_at = one_word_idle(tmp_path)
    assert asleep == 1 and 0 <= awake_at <= 30 and timeout_at == -1


def test_wake_time_out_ends_a_power_machine_that_never_wakes(tmp_path):
    asleep, awake_at, timeout_at = one_word_idle(tmp_path, "power_leaving_stuck.patch")
    assert awake_at == -1 and 0 <= timeout_at <= 80
