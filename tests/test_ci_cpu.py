import importlib.util
import subprocess
import sys
import time
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("ci_cpu", Path(__file__).resolve().parent.parent / "tools" / "ci_cpu.py")
ci_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_cpu)

TIMES = "0m0.512s 0m0.100s\n100m30.250s 5m10.000s\n"


def samples(tmp_path, rows):
    path = tmp_path / "samples.tsv"
    path.write_text("".join(f"{n}\t{n * 7}\t{seconds}\t{folder}\n" for n, (seconds, folder) in enumerate(rows, 1)))
    return path


def times(tmp_path, text=TIMES):
    path = tmp_path / "times.txt"
    path.write_text(text)
    return path


def test_times_known_answer(tmp_path):
    assert ci_cpu.read_times(times(tmp_path)) == pytest.approx(0.612 + 6030.25 + 310.0)


@pytest.mark.parametrize("text", ["", "0m0.5s 0m0.1s\n", "0m0.5s 0m0.1s\n1h2m 0m1s\n", "garbled\nlines\n"])
def test_garbled_times_fail(tmp_path, text):
    with pytest.raises(ci_cpu.ReportError):
        ci_cpu.read_times(times(tmp_path, text))


def test_attribution():
    assert ci_cpu.attribute("rx/spec/lane/tt_25c/blocks/ac_00") == ("bench", "lane", "tt_25c")
    assert ci_cpu.attribute("rx/spec/eq_ac/ss_105c") == ("bench", "eq_ac", "ss_105c")
    assert ci_cpu.attribute("rx/faults/ladder_swap/run/spec/slope_op/tt_25c") == ("fault", "ladder_swap", "ladder_swap")
    assert ci_cpu.attribute("rx") == ("other", "rx", "-")


def test_report_sums_by_bench_and_fault(tmp_path, capsys):
    rows = [(400.0, "rx/spec/lane/tt_25c"), (250.0, "rx/spec/lane/tt_25c/blocks/x"), (500.0, "rx/spec/lane/ss_105c"),
            (30.0, "rx/spec/eq_ac/tt_25c"), (20.0, "rx/spec/eq_ac/ss_105c"), (90.0, "rx/faults/f1/run/spec/eq_ac/tt_25c")]
    assert ci_cpu.report(samples(tmp_path, rows), times(tmp_path)) == 0
    out = capsys.readouterr().out
    # 650 s at tt_25c is over the lane's 600 s a run and is printed, but only the total gates
    assert "lane                     1150 s in 2 runs, worst 650 s: over 600 s in tt_25c" in out
    assert "eq_ac                      50 s in 2 runs" in out
    assert "fault f1                   90 s" in out
    assert "6341 s of CPU" in out


def test_report_fails_over_budget(tmp_path, capsys):
    over = "0m0.000s 0m0.000s\n200m0.001s 0m0.000s\n"
    assert ci_cpu.report(samples(tmp_path, [(1.0, "rx/spec/eq_ac/tt_25c")]), times(tmp_path, over)) == 1
    assert "over its budget of 12000 s" in capsys.readouterr().out
    under = "0m0.000s 0m0.000s\n199m59.999s 0m0.000s\n"
    assert ci_cpu.report(samples(tmp_path, [(1.0, "rx/spec/eq_ac/tt_25c")]), times(tmp_path, under)) == 0


def test_missing_or_garbled_samples_fail(tmp_path):
    assert ci_cpu.main(["report", str(tmp_path / "none.tsv"), str(times(tmp_path))]) == 1
    bad = tmp_path / "bad.tsv"
    bad.write_text("1\t2\tmany\trx/spec/eq_ac/tt_25c\n")
    assert ci_cpu.main(["report", str(bad), str(times(tmp_path))]) == 1


def test_watch_sees_a_busy_child(tmp_path):
    folder = tmp_path / "signoff" / "rx" / "spec" / "busy" / "tt_25c"
    folder.mkdir(parents=True)
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 1.5\n"
                             "while time.process_time() < end: pass\ntime.sleep(1)"], cwd=folder)
    out = tmp_path / "samples.tsv"
    watcher = subprocess.Popen([sys.executable, ci_cpu.__file__, "watch", str(tmp_path / "signoff"), str(out),
                                "--interval", "0.2", "--parent", str(busy.pid)])
    busy.wait()
    watcher.wait(timeout=30)
    rows = ci_cpu.read_samples(out)
    assert any(folder == "rx/spec/busy/tt_25c" and 1.2 < seconds < 2.0 for seconds, folder in rows)


def test_over_budget_is_open_only_with_its_pending_row(tmp_path, capsys):
    over = times(tmp_path, "0m0.000s 0m0.000s\n210m0.000s 0m0.000s\n")
    rows = samples(tmp_path, [(1.0, "rx/spec/eq_ac/tt_25c")])
    listed = tmp_path / "pending"
    listed.write_text("# open items\nrx:spec:eq_dc_gain   -2.8 dB\nci_two_cores   12,600 CPU s in the last run\n")
    assert ci_cpu.report(rows, over, pending=listed) == 0
    assert "open in the pending list (ci_two_cores): 12,600 CPU s in the last run" in capsys.readouterr().out
    unlisted = tmp_path / "pending_without"
    unlisted.write_text("rx:spec:eq_dc_gain   -2.8 dB\nci_two_cores_old   a row of another name\n")
    assert ci_cpu.report(rows, over, pending=unlisted) == 1
    # a pending list that can't be read holds nothing open
    assert ci_cpu.main(["report", str(rows), str(over), "--pending", str(tmp_path / "missing")]) == 1
