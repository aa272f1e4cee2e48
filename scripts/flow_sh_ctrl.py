#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_DIR = ROOT / "flow" / "sh_ctrl"
WORK_HOME = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
DESIGN = "sh_ctrl"
VARIANT = "base"
CORES = 3

# every view is timed on its own, and a corner reports the worse of its two
CORNERS = {
    "slow": ("ss_n40C_1v60", "ss_100C_1v60"),
    "fast": ("ff_n40C_1v95", "ff_100C_1v95"),
}

SLACK = re.compile(r"(-?\d+(?:\.\d+)?)\s+(?:slack\s+)?\((?:MET|VIOLATED)\)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s*$")
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    pass


# report parsing

def split_sections(text):
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("### "):
            words = line[4:].split(maxsplit=1)
            if not words:
                raise FlowError("empty section header in the timing report")
            current = words[0]
            if current in sections:
                raise FlowError(f"section {current} appears twice in the timing report")
            sections[current] = [words[1]] if len(words) > 1 else []
        elif current is not None:
            sections[current].append(line)
    if "end" not in sections:
        raise FlowError("the timing report stops before its end marker")
    return sections


def section(sections, name):
    if name not in sections:
        raise FlowError(f"the timing report has no {name} section")
    return sections[name]


def worst_slack(lines, name):
    slacks = [float(match.group(1)) for match in map(SLACK.search, lines) if match]
    if not slacks:
        raise FlowError(f"no slack found in the {name} section")
    return min(slacks)


def derate_percent(lines):
    # OpenSTA writes one line without a type when cell and net derates are equal
    factors = {}
    for line in lines:
        if not line.strip():
            continue
        match = DERATE.match(line)
        if not match:
            raise FlowError(f"unreadable derate line: {line!r}")
        words = match.group(1).split()
        kinds = [word[1:] for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        values = [word for word in words if not word.startswith("-")]
        if len(sides) != 1 or not values:
            raise FlowError(f"unreadable derate line: {line!r}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"unreadable derate line: {line!r}") from None
        for kind in kinds or ["cell_delay", "net_delay"]:
            key = (kind, sides[0])
            factors[key] = min(factors.get(key, value), value) if sides[0] == "late" else max(factors.get(key, value), value)
    percents = []
    for kind in ("cell_delay", "net_delay"):
        late = factors.get((kind, "late"), 1.0)
        early = factors.get((kind, "early"), 1.0)
        percents += [100.0 * (late - 1.0), 100.0 * (1.0 - early)]
    return round(min(percents), 6)


def parse_timing_report(text):
    sections = split_sections(text)
    complaints = [line.strip() for line in section(sections, "check_setup") if line.strip()]
    if complaints:
        raise FlowError("check_setup is not clean: " + "; ".join(complaints))
    unrouted = [line.strip() for line in section(sections, "unrouted") if line.strip()]
    if len(unrouted) != 1 or not unrouted[0].isdigit():
        raise FlowError("unreadable unrouted section in the timing report")
    return {
        "setup": worst_slack(section(sections, "setup"), "setup"),
        "hold": worst_slack(section(sections, "hold"), "hold"),
        "derate": derate_percent(section(sections, "derate")),
        "unrouted": int(unrouted[0]),
    }


def route_violations(log_text, drc_report_text):
    counts = ROUTE_DRC.findall(log_text)
    if not counts:
        raise FlowError("the route log has no final violation count (DRT-0199)")
    listed = sum(1 for line in drc_report_text.splitlines() if line.startswith("violation type:"))
    return max(int(counts[-1]), listed)


def antenna_violations(log_text):
    counts = ANTENNA_NETS.findall(log_text)
    if not counts:
        raise FlowError("the route log has no antenna check (ANT-0002)")
    return int(counts[-1])


# flow

def stage_dir(kind):
    return WORK_HOME / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def require_environment():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    paths = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        value = os.environ.get(name)
        if not value or not Path(value).is_dir():
            raise FlowError(f"{name} is not set to a folder")
        paths[name] = Path(value)
    if not (paths["FLOW_HOME"] / "Makefile").is_file():
        raise FlowError(f"no Makefile in FLOW_HOME ({paths['FLOW_HOME']})")
    libraries = paths["PDK_ROOT"] / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for views in CORNERS.values():
        for view in views:
            if not (libraries / f"sky130_fd_sc_hd__{view}.lib").is_file():
                raise FlowError(f"missing Liberty view {view} in {libraries}")
    for path in (ROOT / "rtl" / "sh_ctrl.sv", DESIGN_DIR / "config.mk",
                 DESIGN_DIR / "constraint.sdc", DESIGN_DIR / "timing.tcl"):
        if not path.is_file():
            raise FlowError(f"missing {path.relative_to(ROOT)}")
    return paths["FLOW_HOME"], libraries


def run_flow(flow_home, log_dir):
    # a stale stage would survive a changed config.mk, so the variant is built from scratch
    for kind in ("objects", "logs", "reports", "results"):
        shutil.rmtree(stage_dir(kind), ignore_errors=True)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={DESIGN_DIR / 'config.mk'}",
        f"WORK_HOME={WORK_HOME}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}",
    ]
    log_path = log_dir / "make.log"
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read(log_path).splitlines()[-15:]
        raise FlowError(f"the flow stopped (make exit {status}), see {log_path}:\n" + "\n".join(tail))
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (stage_dir("results") / name).is_file():
            raise FlowError(f"the flow ended without {name}")


def time_view(libraries, view, log_dir):
    report = log_dir / f"timing_{view}.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ,
                       TIMING_ODB=str(stage_dir("results") / "6_final.odb"),
                       TIMING_SPEF=str(stage_dir("results") / "6_final.spef"),
                       TIMING_LIBERTY=str(libraries / f"sky130_fd_sc_hd__{view}.lib"),
                       TIMING_SDC=str(DESIGN_DIR / "constraint.sdc"),
                       TIMING_REPORT=str(report))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES),
               str(DESIGN_DIR / "timing.tcl")]
    log_path = log_dir / f"timing_{view}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(command, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"timing at {view} failed (openroad exit {status}), see {log_path}")
    if not report.is_file():
        raise FlowError(f"timing at {view} wrote no report, see {log_path}")
    return parse_timing_report(read(report))


def design_size():
    metrics = json.loads(read(stage_dir("logs") / "6_report.json"))
    try:
        cells = metrics["finish__design__instance__count"] - metrics["finish__design__instance__count__class:tap_cell"]
        area = metrics["finish__design__instance__area"] - metrics["finish__design__instance__area__class:tap_cell"]
    except (KeyError, TypeError):
        raise FlowError("6_report.json has no instance count or area") from None
    return cells, area


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow and corner timing of sh_ctrl")
    parser.add_argument("--no-flow", action="store_true",
                        help="time the layout already in build/flow without running the flow")
    options = parser.parse_args()

    log_dir = WORK_HOME / "run"
    log_dir.mkdir(parents=True, exist_ok=True)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    start = time.monotonic()
    try:
        flow_home, libraries = require_environment()
        if not options.no_flow:
            run_flow(flow_home, log_dir)
        flow_seconds = time.monotonic() - start

        violations = route_violations(read(stage_dir("logs") / "5_2_route.log"),
                                      read(stage_dir("reports") / "5_route_drc.rpt"))
        violations += antenna_violations(read(stage_dir("logs") / "5_2_route.log"))

        figures = {}
        derates = []
        for corner, views in CORNERS.items():
            results = [time_view(libraries, view, log_dir) for view in views]
            figures[f"setup_slack_{corner}_ns"] = min(result["setup"] for result in results)
            figures[f"hold_slack_{corner}_ns"] = min(result["hold"] for result in results)
            derates += [result["derate"] for result in results]
            violations += max(result["unrouted"] for result in results)
        cells, area = design_size()
    except FlowError as error:
        print(f"flow_sh_ctrl: {error}", file=sys.stderr)
        return 1
    finally:
        if signoff_dir:
            Path(signoff_dir).mkdir(parents=True, exist_ok=True)
            for path in log_dir.iterdir():
                shutil.copy(path, Path(signoff_dir) / f"flow_{path.name}")

    print(f"flow_sh_ctrl: {cells} cells without taps, {area:.0f} um2, flow {flow_seconds:.0f} s, "
          f"total {time.monotonic() - start:.0f} s, layout in {stage_dir('results')}", file=sys.stderr)
    print(f"violations = {violations}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"derate_pct = {min(derates):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
