import subprocess
import sys
from pathlib import Path

import pytest

from rx import spice

ROOT = Path(__file__).resolve().parents[1]

DECK = """one fin-count device, for the start-up file test
.include {models}
vd d 0 0.35
vg g 0 0.5
N1 d g 0 0 nmos_lvt l=21n nfin=4
.control
op
let drain_ua = -i(vd)*1e6
echo "drain_ua = $&drain_ua"
.endc
.end
"""

RUNNER = "import sys; from rx import spice; print(spice.measures(spice.run(sys.argv[1]))['drain_ua'])"


def test_log_errors_are_found():
    log = "Circuit: x\nError: unknown subckt: foo\nnote: fine\nTimestep too small; time = 1e-9\n"
    assert spice.errors(log) == ["Error: unknown subckt: foo", "Timestep too small; time = 1e-9"]
    assert spice.errors("Circuit: x\nNo. of Data Rows : 10\nerror = 0.3\n") == []


def test_measures_skip_failed_and_keep_numbers():
    log = "gain_db = 12.5\nwidth = failed\nlow_v = -3.2e-03\nsize = 10 bytes\n"
    assert spice.measures(log) == {"gain_db": 12.5, "low_v": -3.2e-3}


def test_each_run_writes_its_own_startup_file(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    spice.environment(one)
    spice.environment(two)
    assert (one / ".spiceinit").read_text() == (two / ".spiceinit").read_text()
    assert "bsimcmg.osdi" in (one / ".spiceinit").read_text()
    assert not list(one.glob(".spiceinit.*"))


def test_runs_started_together_both_load_the_models(tmp_path):
    models = spice.pdk_root() / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    decks = []
    for index in range(6):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        deck = folder / "device.sp"
        deck.write_text(DECK.format(models=models))
        decks.append(deck)
    runs = [subprocess.Popen([sys.executable, "-c", RUNNER, str(deck)], cwd=ROOT, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE) for deck in decks]
    results = [run.communicate(timeout=120) for run in runs]
    for run, (out, err) in zip(runs, results):
        assert run.returncode == 0, err
        assert float(out) == pytest.approx(float(results[0][0]), rel=1e-6)
        assert float(out) > 1.0
    for deck in decks:
        log = deck.with_suffix(".log").read_text()
        assert "Unknown model type" not in log
