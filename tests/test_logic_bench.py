import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_bench.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_result_line_is_read():
    output = "mismatch at 12500 ps: TRACK is 00, reference 01\nfailures = 3\nreset_unknowns seen later\n"
    assert logic_bench.result("failures = 0\n", "failures") == 0
    assert logic_bench.result(output, "failures") == 3


def test_missing_result_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'failures"):
        logic_bench.result("reset_unknowns = 0\n$finish called at 10\n", "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.result("", "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = ", "failures: 3", "failures = -1",
                                  "failures = 1.5", "  failures = 2", "failures=0"])
def test_garbled_result_line_fails(line):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.result(f"{line}\n", "failures")


def test_duplicated_result_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 times"):
        logic_bench.result("failures = 0\nfailures = 0\n", "failures")


def bench_run(tmp_path, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=900)


def test_real_controller_passes(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the controller's testbenches")
    completed = bench_run(tmp_path)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert completed.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]


def test_missing_simulator_fails(tmp_path):
    completed = bench_run(tmp_path, path=str(tmp_path / "empty"))
    assert completed.returncode != 0
    assert "not found" in completed.stdout


@pytest.mark.parametrize("printed, status", [("failures = 0\nfailures = 0", 0), ("failures = 0", 1),
                                             ("failures = zero", 0)])
def test_bad_simulator_run_fails(tmp_path, printed, status):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (tools / "vvp").write_text(f"#!/bin/sh\nprintf '{printed}\\n'\nexit {status}\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    completed = bench_run(tmp_path, path=f"{tools}:/usr/bin:/bin")
    assert completed.returncode != 0
    assert completed.stdout.startswith("logic_bench: ")
