import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("lane_cpu", Path(__file__).resolve().parent.parent / "tools" / "lane_cpu.py")
lane_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_cpu)


def runs(tmp_path, seconds):
    for corner, value in seconds.items():
        folder = tmp_path / "spec" / "lane" / corner
        folder.mkdir(parents=True)
        text = "errors = 0\n" + (f"cpu_seconds = {value}\n" if value is not None else "lane failed\n")
        (folder / "command.log").write_text(text)
    return tmp_path


def test_typical_run_within_budget(tmp_path, capsys):
    assert lane_cpu.main(runs(tmp_path, {"tt_25c": 900, "ss_105c": 1500})) == 0
    out = capsys.readouterr().out
    assert "tt_25c: 900 s" in out and "2400 s in 2 runs" in out


def test_typical_run_over_budget_fails(tmp_path):
    assert lane_cpu.main(runs(tmp_path, {"tt_25c": 1201, "ss_105c": 500})) == 1


def test_missing_or_failed_typical_run_fails(tmp_path, capsys):
    assert lane_cpu.main(runs(tmp_path, {"tt_25c": None, "ss_105c": 500})) == 1
    assert "printed no CPU time" in capsys.readouterr().out
    assert lane_cpu.main(tmp_path / "nothing") == 1


def test_steps_are_listed_beside_the_total(tmp_path, capsys):
    folder = tmp_path / "spec" / "lane" / "tt_25c"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("errors = 0\ncpu_model_seconds = 110.2\ncpu_whole_seconds = 380.6\n"
                                        "cpu_seconds = 540\n")
    assert lane_cpu.main(tmp_path) == 0
    assert "tt_25c: 540 s (model 110, whole 381)" in capsys.readouterr().out
