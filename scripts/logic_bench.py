#!/usr/bin/env python3
"""Run the controller's Icarus testbenches and print failures and reset_unknowns.

usage: scripts/logic_bench.py   (works in $SIGNOFF_DIR, or in a temporary folder)
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sh_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"

# top, bench sources, result line
RUNS = [
    ("sh_ctrl_tb", ["sh_ctrl_reference.sv", "sh_ctrl_tb.sv"], "failures"),
    ("sh_ctrl_reset_tb", ["sh_ctrl_reset_tb.sv"], "reset_unknowns"),
]

# each bench stops itself after a fixed count of clock cycles and runs for well under a second,
# so these only catch a hung tool
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 300

REPORTED_LINES = 20


class BenchError(Exception):
    pass


def result(output, name):
    """The count on the one line 'name = N' of a bench's output."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the bench output")
    if len(lines) > 1:
        raise BenchError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0].rstrip())
    if match is None:
        raise BenchError(f"garbled result line {lines[0]!r}")
    return int(match[1])


def run(command, log, timeout):
    try:
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} stopped after {timeout} s: {' '.join(command)}")
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-REPORTED_LINES:]
        raise BenchError(f"{Path(command[0]).name} exited with {completed.returncode} "
                         f"(log {log}):\n" + "\n".join(tail))
    return completed.stdout


def bench(top, sources, name, folder, tools):
    image = folder / f"{top}.vvp"
    files = [str(RTL)] + [str(BENCHES / source) for source in sources]
    run([tools["iverilog"], "-g2012", "-s", top, "-o", str(image)] + files,
        folder / f"{top}.compile.log", COMPILE_TIMEOUT_S)
    output = run([tools["vvp"], "-n", str(image)], folder / f"{top}.log", RUN_TIMEOUT_S)
    count = result(output, name)
    if count:
        others = [line for line in output.splitlines() if not re.match(rf"\s*{name}\b", line)]
        print("\n".join(f"{top}: {line}" for line in others[:REPORTED_LINES]))
    return count


def main():
    tools = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    missing = [tool for tool, path in tools.items() if path is None]
    if missing:
        print(f"logic_bench: not found on PATH: {', '.join(missing)}")
        return 1

    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="logic_bench_"))
    folder.mkdir(parents=True, exist_ok=True)

    counts = {}
    try:
        for top, sources, name in RUNS:
            counts[name] = bench(top, sources, name, folder, tools)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}")
        return 1

    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
