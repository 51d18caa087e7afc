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
