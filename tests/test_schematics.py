import subprocess
import sys
from pathlib import Path

import pytest

from tools import schematics
from tools.schematics import frontend

ROOT = Path(__file__).resolve().parents[1]


def test_generated_cells_match_the_committed_ones(tmp_path):
    subprocess.run([sys.executable, "-m", "tools.schematics", "--out", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True)
    for name in schematics.CELLS:
        generated = (tmp_path / f"{name}.sch").read_bytes()
        committed = (ROOT / "cells" / f"{name}.sch").read_bytes()
        assert generated == committed, f"cells/{name}.sch differs from its generator"


def test_each_cell_names_its_generator():
    for name, module in schematics.CELLS.items():
        text = schematics.build(name).render()
        first = next(line for line in text.splitlines() if line.startswith("T "))
        assert f"from tools/schematics/{module.__name__.rsplit('.', 1)[-1]}.py;" in first


def test_unknown_cell_is_refused():
    with pytest.raises(ValueError):
        frontend.build("vga")
    with pytest.raises(ValueError):
        schematics.build("no_such_cell")


def test_command_line_refuses_an_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tools.schematics", "--out", str(tmp_path), "no_such_cell"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())
