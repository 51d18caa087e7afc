"""Runs of the training logic: the cocotb cases closed around the lane model, and the Icarus reset test."""

import json
import os
import re
import subprocess

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "benches"
CASES = ("cold", "weak", "reset_mid", "idle", "prbs31", "retrain_mid", "idle_mid", "idle_word")
HALF_PERIOD_PS = {"16g": 250, "8g": 500}
# cocotb has pytest rewrite the assertions of every module that the harness imports (numpy and scipy
# among them) unless told otherwise, which cost 11 of the 14 CPU s of a cold case
REWRITTEN = "rx_digital_tb.py"


class LogicError(RuntimeError):
    pass


def run_case(case, params_path, folder, bias="low", swing_uapp=100.0, rate="16g", pattern="prbs7", seed=1,
             mismatch=True):
    """One cocotb case on Icarus in its own build folder under folder; returns the harness's result."""
    from cocotb_tools.runner import get_runner

    if case not in CASES:
        raise ValueError(f"no case {case}; there are {CASES}")
    if rate not in HALF_PERIOD_PS:
        raise ValueError(f"no rate {rate}; there are {sorted(HALF_PERIOD_PS)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "build"
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()

    settings = {"case": case, "bias": bias, "swing_uapp": float(swing_uapp), "rate": rate, "pattern": pattern,
                "seed": int(seed), "mismatch": bool(mismatch), "folder": str(folder)}
    runner = get_runner("icarus")
    runner.build(sources=[*RTL, BENCHES / "rx_digital_bench.sv"], hdl_toplevel="rx_digital_bench",
                 parameters={"HALF_PS": HALF_PERIOD_PS[rate]}, build_dir=build, timescale=("1ps", "1ps"),
                 always=True, log_file=build / "build.log")
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH", "")]))
    runner.test(test_module="rx_digital_tb", hdl_toplevel="rx_digital_bench", test_dir=BENCHES, build_dir=build,
                seed=int(seed), results_xml=str(folder / "results.xml"), log_file=folder / "cocotb.log",
                extra_env={"RX_CASE": json.dumps(settings), "RX_MODEL_PARAMS": str(Path(params_path).resolve()),
                           "PYTHONPATH": path, "COCOTB_REWRITE_ASSERTION_FILES": REWRITTEN})

    if not result_path.exists():
        return {"case": case, "ready": 0, "cold_training_us": None, "weak_input_timeout": 0, "train_timeout": 0,
                "codes": {}, "failures": [f"the harness wrote no result; see {folder / 'cocotb.log'}"],
                "trace": [], "wake_ns": None}
    with open(result_path) as handle:
        return json.load(handle)


def directed_test(folder, rtl=None):
    """Icarus directed tests of the PRBS checker and the control register; returns (name, passed, line)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = {path.name: path for path in (rtl or RTL)}
    program = folder / "rx_directed_bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program),
                               *(str(sources[name]) for name in ("rx_popcount.sv", "rx_prbs_check.sv", "rx_regs.sv")),
                               str(BENCHES / "rx_directed_bench.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "rx_directed_bench.log").write_text(run.stdout + run.stderr)
    checks = [(match[1], match[2] == "pass", match[0])
              for match in re.finditer(r"(?m)^check (\w+) (pass|fail) .*$", run.stdout)]
    done = re.search(r"^checks done (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or done is None or int(done.group(1)) != len(checks) or not checks:
        raise LogicError(f"the directed bench did not finish its checks:\n{run.stdout[-2000:]}{run.stderr}")
    return checks


def reset_test(folder):
    """Icarus reset test; returns the number of output bits still unknown with reset asserted."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "rx_digital_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, RTL),
                               str(BENCHES / "rx_digital_reset.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "rx_digital_reset.log").write_text(run.stdout + run.stderr)
    match = re.search(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or match is None:
        raise LogicError(f"the reset test printed no count:\n{run.stdout}{run.stderr}")
    return int(match.group(1))
