#!/usr/bin/env python3
"""Tables and curves of doc/datasheet.md and the README's results, from signoff runs of the channel.

usage: python3 scripts/datasheet.py RUN [RUN ...]

RUN is the output folder of `signoff run` (build/signoff/channel) or of `signoff sim --out`. Several
folders are merged, and a row measured at the same corner in two of them is an error.
"""
import csv
import json
import math
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from zvs import measure, post  # noqa: E402
from zvs.waveform import WaveformError, read_table  # noqa: E402
import model_records  # noqa: E402

CONFIG = ROOT / "signoff" / "channel.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
PLOTS = ROOT / "doc" / "plots"
OFFSET_STATS = ROOT / "build" / "offset-stats" / "offset_stats.json"
OFFSET_ROW = "offset"
GENERATOR = "scripts/datasheet.py"
TYPICAL = "tt"
DPI = 90

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# a corner, the conditions that a row's `at` adds to it, and for a mismatch row its statistic
WHERE = re.compile(r"(?P<corner>\w+)(?P<at>(?: [a-z_]\w*=[^\s,]+)*)"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<samples>\d+) samples)?")
FIGURE_LINE = re.compile(r"(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)")

# benches whose rows go to the controller table instead of the electrical one
CONTROLLER_BENCHES = ("logic", "flow")

# short names of the rows; a row missing here is listed with its own description
LABELS = {
    "hd3": "HD3, 1.875 MHz, 80 uA, 64 samples",
    "linearity": "end-point linearity, -80 to +80 uA ramp",
    "offset": "output offset at zero input",
    "offset_ff_cold": "output offset at zero input, ff, 1.9 V, -40 C, low R and C",
    "settling": "settling of a 160 uA step to 0.32 uA, worse of the rising and the falling step",
    "settling_tt_hot": "settling of a 160 uA step, both directions, tt, 1.7 V, 125 C",
    "settling_ff_lv": "settling of a 160 uA step, both directions, ff, 1.7 V, 125 C, low R and C",
    "droop": "droop of the differential output (TEST less the other output) over 64 held periods, test mode",
    "pm_otam": "OTA-M phase margin",
    "pm_otam_cm": "OTA-M common-mode margin",
    "pm_ota_a": "OTA-A phase margin, worse loop",
    "pm_ota_b": "OTA-B phase margin, worse loop",
    "supply_current": "supply current while sampling",
    "vg": "zero-voltage level VG",
    "function_tt": "held error, eight levels, typical corner",
    "function": "held error, eight levels",
    "startup": "start-up to 1 uA, 1 us supply ramp, reference and inputs rising with the supply",
    "model_hd3_agreement": "model HD3 against transistor HD3",
    "model_hd3": "HD3 predicted by the model",
    "model_noise": "held output noise, model estimate",
    "noise": "held output noise, model estimate",
    "model_held_error": "static held error predicted by the model",
    "zvs_tt": "X and A against VG at the sampling instant",
    "phi1_width": "phi1 width",
    "phase_gap": "phi1 to phi2 gap, kit cells from their plain netlists",
    "droop_offset": "droop with opposite three-sigma OTA offsets",
    "x_hold": "X swing in hold with the tone",
    "headroom": "smallest VDS - VDSAT in OTA-A and OTA-B",
    "ms_overdrive": "Ms overdrive while sampling",
    "pm_ota_a_cm": "OTA-A common-mode margin",
    "pm_ota_b_cm": "OTA-B common-mode margin",
    "pm_ota_a_ff_lv": "OTA-A phase margin, ff, 1.7 V, 125 C, low R and C",
    "pm_ota_b_ff_lv": "OTA-B phase margin, ff, 1.7 V, 125 C, low R and C",
    "pm_regulator_p": "Y regulator margin, side p",
    "pm_regulator_n": "Y regulator margin, side n",
    "pm_vgx": "VGX buffer margin",
    "logic_bench": "failed checks of the controller testbench",
    "logic_reset": "unknown output bits after reset",
    "flow_violations": "routing, DRC and antenna violations",
    "flow_setup_slow": "setup slack, slow corner",
    "flow_hold_slow": "hold slack, slow corner",
    "flow_setup_fast": "setup slack, fast corner",
    "flow_hold_fast": "hold slack, fast corner",
    "flow_derate": "timing derate",
}

# figures of the model table with meaning and unit, the judged noise total beside its two terms
MODEL_FIGURES = {
    "hd3_transistor_dbc": ("HD3 of the transistor run that the model is compared with", "dBc"),
    "gain_error_pct": ("gain error, end point to end point", "%"),
    "offset_ua": ("output offset from the static transfer and pedestals", "uA"),
    "offset_sigma_ua": ("offset sigma from the split and memory thresholds", "uA"),
    "pedestal_ua": ("differential pedestal at zero input", "uA"),
    "droop_ua": ("droop over 64 held periods", "uA"),
    "noise_track_ua_rms": ("noise estimate from .noise in track, the gate noise that phi1 freezes", "uA rms"),
    "noise_hold_ua_rms": ("noise estimate from .noise in hold, what the ADC's sample at the end of hold adds",
                          "uA rms"),
    "noise_ua_rms": ("noise estimate from .noise in both phases, the two terms added in power", "uA rms"),
    "noise_ktc_ua_rms": ("kT/C noise of Cm through both output copies", "uA rms"),
    "tau_mem_low_ns": ("memory loop delay at the lowest memory current", "ns"),
    "tau_mem_high_ns": ("memory loop delay at the highest memory current", "ns"),
    "tau_in_ns": ("input stage delay, mean", "ns"),
    "cm_pf": ("hold capacitance seen by the memory loop", "pF"),
    "gm_mm_us": ("memory transistor transconductance", "uS"),
    "leakage_a_pa": ("leakage into node A implied by the drift, worse side", "pA"),
    "linearity_ua": ("end-point error of the ramp testbench's stimulus, first sample at the ramp start", "uA"),
}
# noise shares by mechanism, left to the design note Behavioural model, section Noise
NOISE_MECHANISMS = {"noise_switches_ua_rms", "noise_ota_track_ua_rms", "noise_ota_hold_ua_rms", "noise_bias_ua_rms",
                    "noise_resistors_ua_rms", "noise_input_ua_rms", "noise_copies_ua_rms"}
NOISE_TERMS = ("noise_track_ua_rms", "noise_hold_ua_rms", "noise_ua_rms")
# the model testbench runs the channel's hd3 deck on transistors, at tt only, for the comparison row
TRANSISTOR_FIGURES = {"hd3_transistor_dbc"}

# command benches that simulate no analog netlist
COMMAND_SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed layout"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: list
    samples: int
    statistic: str
    stretch: bool
    origin: str
    at: dict = field(default_factory=dict)

    @property
    def label(self):
        return LABELS.get(self.name, self.about)

    def met(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def expected(self):
        """The entries that a full run gives: (corner, statistic) pairs, statistic None without mismatch."""
        if self.samples:
            return [(corner, self.statistic) for corner in self.corners]
        return [(corner, None) for corner in self.corners]


@dataclass
class Entry:
    value: float
    unit: str
    samples: int = 0
    run: Path | None = None
    at: dict = field(default_factory=dict)
    folder: str = ""


@dataclass
class OffsetStats:
    path: Path
    command: str
    corner: str
    samples: int
    windows: dict

    @property
    def sigma(self):
        return self.windows[(1, self.samples)][1]


# configuration

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path=CONFIG):
    """Corners, benches and rows of the configuration and its includes, specification rows first."""
    own = read_toml(path)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [(read_toml(ROOT / name), "specification") for name in includes] + [(own, "project")]
    corners = [corner["name"] for part, _ in parts for corner in part.get("corner", [])]
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no corner {TYPICAL}")
    supplies = {corner["name"]: float(corner["vdd"]) for part, _ in parts for corner in part.get("corner", [])}
    benches = {bench["name"]: bench for part, _ in parts for bench in part.get("bench", [])}
    rows = []
    for part, origin in parts:
        for spec in part.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            samples = int(spec.get("samples", 0))
            rows.append(Row(
                name=spec["name"], bench=bench, figure=figure,
                minimum=spec.get("min"), maximum=spec.get("max"),
                unit=spec.get("unit", ""), about=spec.get("about", spec["name"]),
                corners=list(spec.get("corners", [TYPICAL] if samples else corners)),
                samples=samples, statistic=spec.get("statistic", ""),
                stretch=bool(spec.get("stretch", False)), origin=origin,
                at=conditions(spec.get("at", {}), f"{path}: row {spec['name']}")))
    return corners, supplies, benches, rows


def conditions(at, where):
    """A row's `at` as {name: number}; a sweep of several values has no single column here."""
    try:
        return {name: float(value) for name, value in at.items()}
    except (AttributeError, TypeError, ValueError):
        raise DatasheetError(f"{where}: `at` must give one number for each name") from None


def folder_name(corner, at):
    """signoff's folder of a bench at a corner with conditions, as ff_hot_vdd_1.7."""
    return corner + "".join(f"_{name}_{value}" for name, value in at.items())


# run folders

def spec_folder(run):
    run = Path(run)
    for folder in (run / "spec", run):
        if (folder / "values.csv").is_file():
            return folder
    raise DatasheetError(f"{run}: no spec/values.csv")


def read_values(path, corners):
    """values.csv as {(row, corner, statistic): Entry}; statistic is None for a plain corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        name, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {text} is not finite")
        found = WHERE.fullmatch(where)
        if found is None:
            raise DatasheetError(f"{path}:{number}: {where!r} is no corner")
        key = (name, found["corner"], found["statistic"])
        samples = int(found["samples"]) if found["samples"] else 0
        if key[1] not in corners:
            raise DatasheetError(f"{path}:{number}: unknown corner in {where!r}")
        if key in values:
            raise DatasheetError(f"{path}:{number}: {name} at {where} given twice")
        at = dict(item.split("=") for item in found["at"].split())
        try:
            numbers = {item: float(text) for item, text in at.items()}
        except ValueError:
            raise DatasheetError(f"{path}:{number}: a condition of {where!r} is not a number") from None
        values[key] = Entry(value, unit, samples, at=numbers, folder=folder_name(key[1], at))
    return values


def read_command_log(path):
    """The 'name = value' figures of a command bench's log; other lines are the command's own notes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if " = " not in line:
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if match is None:
            raise DatasheetError(f"{path}:{number}: garbled figure line {line.strip()!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {match['name']} is not finite")
        if match["name"] in figures:
            raise DatasheetError(f"{path}:{number}: {match['name']} printed twice")
        figures[match["name"]] = value
    if not figures:
        raise DatasheetError(f"{path}: no figure in the log")
    return figures


def read_offset_stats(path=OFFSET_STATS):
    """What scripts/offset_stats.py left of the long offset run, or None where that run was not made."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
        windows = {(int(item["first"]), int(item["last"])): (float(item["mean"]), float(item["sigma"]))
                   for item in record["windows"]}
        stats = OffsetStats(path, record["command"], record["corner"], record["samples"], windows)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: garbled, {error}") from None
    if not isinstance(stats.command, str) or not stats.command or not isinstance(stats.corner, str):
        raise DatasheetError(f"{path}: no command or corner")
    if not isinstance(stats.samples, int) or isinstance(stats.samples, bool) or (1, stats.samples) not in windows:
        raise DatasheetError(f"{path}: no sigma over all its samples")
    if not all(math.isfinite(value) for pair in windows.values() for value in pair):
        raise DatasheetError(f"{path}: a mean or sigma is not finite")
    return stats


class Runs:
    """One or more run folders, merged, and the long offset run where there is one."""

    def __init__(self, folders, corners, benches, rows, offset_stats=None):
        self.folders = [Path(folder) for folder in folders]
        self.offset_stats = offset_stats
        self.corners = corners
        self.benches = benches
        self.row_bench = {row.name: row.bench for row in rows}
        self.values = {}
        self.specs = []
        for folder in self.folders:
            spec = spec_folder(folder)
            self.specs.append(spec)
            for key, entry in read_values(spec / "values.csv", corners).items():
                if key[0] not in self.row_bench:
                    raise DatasheetError(f"{spec / 'values.csv'}: row {key[0]} is not in the configuration")
                if key in self.values:
                    raise DatasheetError(f"{key[0]} at {key[1]} is in two runs ({self.values[key].run} and {folder})")
                entry.run = folder
                self.values[key] = entry
        self.logs = self.read_logs()

    def bench_folders(self, bench, corner):
        """Folders of a bench at a corner, mismatch samples included."""
        found = []
        for spec in self.specs:
            found += [path for path in (spec / bench).glob(f"{corner}*")
                      if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_sample_"))]
        return sorted(found)

    def bench_folder(self, bench, corner):
        found = [spec / bench / corner for spec in self.specs if (spec / bench / corner).is_dir()]
        if not found:
            raise DatasheetError(f"no folder {bench}/{corner} in {', '.join(str(s) for s in self.specs)}")
        if len(found) > 1:
            raise DatasheetError(f"{bench}/{corner} is in two runs: {found[0]} and {found[1]}")
        return found[0]

    def read_logs(self):
        """command.log of every command bench at every corner where it ran or has a row."""
        logs = {}
        rows_at = {(key[0], key[1]) for key in self.values}
        for bench, settings in self.benches.items():
            if "command" not in settings:
                continue
            corners = {folder.name for spec in self.specs for folder in (spec / bench).glob("*") if folder.is_dir()}
            corners |= {corner for name, corner in rows_at if self.row_bench.get(name) == bench}
            for corner in sorted(corners):
                logs[(bench, corner)] = read_command_log(self.bench_folder(bench, corner) / "command.log")
        return logs

    def find(self, bench, corner):
        """The run folder that holds a bench at a corner."""
        folder = self.bench_folder(bench, corner)
        return next(run for run, spec in zip(self.folders, self.specs) if folder.is_relative_to(spec))

    def record(self, bench, corner, name, columns):
        path = self.bench_folder(bench, corner) / name
        try:
            return read_table(path, columns)
        except WaveformError as error:
            raise DatasheetError(str(error)) from None

    def source(self, bench, corner):
        """What a figure was simulated on: the model, or the channel with the core extracted or on its schematic."""
        if bench in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench]
        folders = self.bench_folders(bench, corner)
        if not folders:
            raise DatasheetError(f"no folder {bench}/{corner} for a measured row")
        sources = {netlist_source(folder) for folder in folders}
        if len(sources) > 1:
            raise DatasheetError(f"{bench}/{corner}: samples on both the extracted core and the schematic")
        return sources.pop()

    def describe(self, folder):
        report = folder / "report.json"
        if not report.is_file():
            return f"`signoff sim` in {folder}"
        try:
            verdict = json.loads(report.read_text())["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{report}: no verdict") from None
        return f"`signoff run signoff/channel.toml` in {folder}, SIGNOFF {verdict}"


def netlist_source(folder):
    """extracted core when signoff put the Magic extraction of zvs_core into the run's cells."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells}: no such file")
    with cells.open() as handle:
        head = "".join(handle.readline() for _ in range(5))
    return "extracted core" if "zvs_core, extracted" in head else "schematic"


def check_logs(runs, rows):
    """Each command bench's printed figure must be the value that values.csv holds for its row."""
    for row in rows:
        for corner in row.corners:
            entry = runs.values.get((row.name, corner, None))
            log = runs.logs.get((row.bench, corner))
            if entry is None or log is None:
                continue
            if row.figure not in log:
                raise DatasheetError(f"{row.bench}/{corner}/command.log: no {row.figure}")
            if not math.isclose(log[row.figure], entry.value, rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"{row.name} at {corner}: {entry.value} in values.csv, "
                                     f"{log[row.figure]} in command.log")


def check_noise(runs):
    """The model's noise total must be its two terms added in power."""
    for (bench, corner), log in sorted(runs.logs.items()):
        if bench != "model":
            continue
        absent = [name for name in NOISE_TERMS if name not in log]
        if absent:
            raise DatasheetError(f"model/{corner}/command.log: no {', '.join(absent)}")
        track, hold, total = (log[name] for name in NOISE_TERMS)
        if not math.isclose(math.hypot(track, hold), total, rel_tol=1e-4):
            raise DatasheetError(f"model/{corner}/command.log: noise_ua_rms {total:g} is not the track term "
                                 f"{track:g} and the hold term {hold:g} added in power")


def check_conditions(runs, rows):
    """A row with `at` is measured under exactly those conditions, and a row without under none."""
    for row in rows:
        for (corner, _), entry in measured(runs, row).items():
            if entry.at != row.at:
                raise DatasheetError(f"{row.name} at {corner}: measured at {entry.at or 'the corner alone'}, "
                                     f"the row is judged at {row.at or 'the corner alone'}")


def check_offset_stats(runs, rows):
    """The long run's first seeds are the row's own samples, so its sigma over them must be the row's figure."""
    stats = runs.offset_stats
    if stats is None:
        return
    for row in rows:
        if row.name != OFFSET_ROW:
            continue
        for corner, statistic in row.expected():
            entry = runs.values.get((row.name, corner, statistic))
            if entry is None:
                continue
            if statistic != "sigma" or corner != stats.corner:
                raise DatasheetError(f"{stats.path}: a sigma at {stats.corner}, the row a {statistic} at {corner}")
            own = stats.windows.get((1, entry.samples))
            if own is None:
                raise DatasheetError(f"{stats.path}: no sigma over seeds 1 to {entry.samples}, the row's own samples")
            if not math.isclose(own[1], entry.value, rel_tol=1e-6):
                raise DatasheetError(f"{stats.path}: sigma {own[1]:.6g} over seeds 1 to {entry.samples} against "
                                     f"{entry.value:.6g} in {entry.run}, so it is from another revision; "
                                     "run make offset-stats again or remove the file")


# cells

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:#.3g}"
    if "e" in text:
        return f"{value:.2e}"
    return text.rstrip(".")


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}"
    else:
        text = "none"
    return text + " (stretch)" if row.stretch else text


def corner_value(runs, row, corner):
    """Cell of one corner: the value, n/a where the row is not judged, or not measured."""
    if row.samples or corner not in row.corners:
        return "n/a"
    entry = runs.values.get((row.name, corner, None))
    return "not measured" if entry is None else number(entry.value)


def measured(runs, row):
    return {key: runs.values[(row.name, *key)] for key in row.expected() if (row.name, *key) in runs.values}


def missing(runs, row):
    return [key for key in row.expected() if (row.name, *key) not in runs.values]


def extremes(runs, row):
    """Minimum and maximum cells over the row's corners, each with its corner; a row judged at one corner
    other than tt gives that value as both, since the typical column cannot show it."""
    if row.samples or not row.corners or row.corners == [TYPICAL]:
        return "n/a", "n/a"
    absent = [corner for corner, _ in missing(runs, row)]
    if len(absent) == len(row.corners):
        return "not measured", "not measured"
    if absent:
        text = "not measured at " + ", ".join(absent)
        return text, text
    values = {corner: runs.values[(row.name, corner, None)].value for corner in row.corners}
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return f"{number(values[low])} ({low})", f"{number(values[high])} ({high})"


def typical(runs, row):
    return corner_value(runs, row, TYPICAL)


def mismatch(runs, row):
    if not row.samples:
        return "n/a"
    cells = []
    for corner, statistic in row.expected():
        entry = runs.values.get((row.name, corner, statistic))
        if entry is None:
            cells.append(f"not measured ({statistic}, {corner})")
            continue
        if entry.samples != row.samples:
            raise DatasheetError(f"{row.name} at {corner}: {statistic} of {entry.samples} samples in the run, "
                                 f"the row takes {row.samples}, so the run is of another configuration")
        cells.append(f"{number(entry.value)} ({statistic} of {row.samples}, {corner})")
    if row.name == OFFSET_ROW:
        stats = runs.offset_stats
        if stats is None:
            cells.append("`make offset-stats` not run")
        else:
            cells.append(f"{number(stats.sigma)} (sigma of {stats.samples}, {stats.corner}, `make offset-stats`)")
    return ", ".join(cells)


def status(runs, row):
    absent = missing(runs, row)
    if len(absent) == len(row.expected()):
        return "not measured"
    if absent:
        return "not measured at " + ", ".join(corner for corner, _ in absent)
    verdict = "met" if all(row.met(entry.value) for entry in measured(runs, row).values()) else "missed"
    return verdict + " (stretch)" if row.stretch else verdict


def sources(runs, row):
    found = {}
    for (corner, _), entry in measured(runs, row).items():
        found.setdefault(runs.source(row.bench, entry.folder or corner), []).append(corner)
    if not found:
        return "n/a"
    if len(found) == 1:
        return next(iter(found))
    return ", ".join(f"{source} ({', '.join(corners)})" for source, corners in found.items())


def testbench(runs, row):
    """The bench and the numbers of the runs in which it measured the row."""
    numbers = sorted({runs.folders.index(entry.run) + 1 for entry in measured(runs, row).values()})
    if not numbers:
        return row.bench
    return f"{row.bench}, run {', '.join(str(number) for number in numbers)}"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def electrical_rows(rows):
    return [row for row in rows if row.bench not in CONTROLLER_BENCHES]


def controller_rows(rows):
    return [row for row in rows if row.bench in CONTROLLER_BENCHES]


def electrical_table(runs, rows):
    header = ["parameter", "limit", "min", "typ", "max", "mismatch", "unit", "source", "testbench", "status"]
    lines = []
    for row in rows:
        low, high = extremes(runs, row)
        lines.append([f"{row.label} (`{row.name}`)", limit_text(row), low, typical(runs, row), high,
                      mismatch(runs, row), row.unit, sources(runs, row), testbench(runs, row), status(runs, row)])
    return table(header, lines)


def corner_table(runs, rows, corners):
    statistics = any(row.samples for row in rows)
    header = ["parameter", "limit", "unit"] + corners + ["mismatch"] * statistics + ["source", "testbench", "status"]
    lines = []
    for row in rows:
        cells = [corner_value(runs, row, corner) for corner in corners]
        lines.append([row.label, limit_text(row), row.unit] + cells + [mismatch(runs, row)] * statistics
                     + [sources(runs, row), testbench(runs, row), status(runs, row)])
    return table(header, lines)


def summary(runs, rows):
    counts = {}
    for row in rows:
        verdict = status(runs, row)
        key = "not measured" if verdict.startswith("not measured") else verdict
        counts[key] = counts.get(key, 0) + 1
    order = ["met", "missed", "met (stretch)", "missed (stretch)", "not measured"]
    return ", ".join(f"{counts[key]} {key}" for key in order if key in counts)


def model_table(runs, rows, corners):
    judged = {row.figure for row in rows if row.bench == "model"}
    names = list(MODEL_FIGURES)
    for (bench, _), log in runs.logs.items():
        if bench == "model":
            names += [name for name in log
                      if name not in names and name not in judged and name not in NOISE_MECHANISMS]
    header = ["figure", "meaning", "unit"] + corners + ["source", "testbench"]
    lines = []
    for name in names:
        meaning, unit = MODEL_FIGURES.get(name, (name, ""))
        cells = []
        for corner in corners:
            log = runs.logs.get(("model", corner))
            if log is None:
                cells.append("not measured")
            elif name in TRANSISTOR_FIGURES and corner != TYPICAL:
                cells.append("n/a")
            elif name not in log:
                raise DatasheetError(f"model/{corner}/command.log: no {name}")
            else:
                cells.append(number(log[name]))
        ran = [corner for corner in corners if ("model", corner) in runs.logs]
        if not ran:
            source = "n/a"
        elif name in TRANSISTOR_FIGURES:
            source = ", ".join(sorted({netlist_source(runs.bench_folder("model", corner)) for corner in ran}))
        else:
            source = "model"
        numbers = sorted({runs.folders.index(runs.find("model", corner)) + 1 for corner in ran})
        bench = f"model, run {', '.join(str(number) for number in numbers)}" if numbers else "model"
        lines.append([f"`{name}`", meaning, unit] + cells + [source, bench])
    return table(header, lines)


def controller_table(runs, rows):
    header = ["figure", "parameter", "value", "unit", "limit", "testbench", "status"]
    lines = []
    for row in rows:
        entry = runs.values.get((row.name, TYPICAL, None))
        value = "not measured" if entry is None else number(entry.value)
        lines.append([f"`{row.figure}`", row.label, value, row.unit, limit_text(row), testbench(runs, row),
                      status(runs, row)])
    return table(header, lines)


def run_list(runs):
    text = "\n".join(f"{number}. {runs.describe(folder)}" for number, folder in enumerate(runs.folders, start=1))
    stats = runs.offset_stats
    if stats is None:
        return text + "\n\nThe long offset run (`make offset-stats`) was not made, so the offset row gives its own samples only."
    return text + (f"\n\nThe offset row's sigma over {stats.samples} seeds is from `{stats.command}` "
                   "(`make offset-stats`), read by scripts/offset_stats.py.")


# curves

def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(Path(folder) / name, dpi=DPI, metadata={"Software": GENERATOR})
    plt.close(figure)


def spectrum(runs, folder, vdd):
    table = runs.record("hd3", TYPICAL, "hd3.dat", ["phi1", "ioutp", "ioutn", "idiff", "xp", "xn"])
    instants = post.sampling_instants(table, vdd, after=0.4e-6)[:64]
    if len(instants) < 64:
        raise DatasheetError(f"hd3/{TYPICAL}/hd3.dat: {len(instants)} samples, 64 needed")
    held = post.held_differential(table, instants)
    magnitude = np.abs(np.fft.rfft(held - held.mean()))
    dbc = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[3])
    frequency = np.arange(len(dbc)) * 40.0 / 64
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(frequency[1:], dbc[1:], bottom=-140, basefmt=" ")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.set_title(f"held output spectrum, 1.875 MHz at 80 uA, tt (HD3 {measure.hd3_dbc(held, 3):.1f} dBc)")
    save(figure, folder, "hd3_spectrum.png")


def linearity(runs, folder, vdd):
    table = runs.record("ramp", TYPICAL, "ramp.dat", ["phi1", "ioutp", "ioutn", "idiff"])
    instants = post.sampling_instants(table, vdd, after=0.4e-6)[:64]
    stimulus = post.input_at(table, instants)
    error = measure.endpoint_error(stimulus, post.held_differential(table, instants))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(1e6 * stimulus, 1e6 * error, "o-", markersize=3)
    axes.axhline(0.3, color="grey", linestyle=":")
    axes.axhline(-0.3, color="grey", linestyle=":")
    axes.set_xlabel("differential input (uA)")
    axes.set_ylabel("end-point error (uA)")
    axes.set_title("held output linearity, tt")
    save(figure, folder, "linearity.png")


def step(runs, folder):
    table = runs.record("step", TYPICAL, "step.dat", ["phi1", "ioutp", "ioutn", "idiff"])
    starts = measure.crossings(table["time"], table["idiff"], 0.0, "rise")
    if starts.size == 0:
        raise DatasheetError(f"step/{TYPICAL}/step.dat: no step through zero")
    start = starts[0]
    window = (table["time"] > start - 5e-9) & (table["time"] < start + 130e-9)
    time = 1e9 * (table["time"][window] - start)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, 1e6 * (table["ioutp"] - table["ioutn"])[window], label="differential output")
    axes[0].plot(time, 1e6 * table["idiff"][window], "--", label="input")
    axes[0].set_ylabel("uA")
    axes[0].legend(loc="lower right")
    axes[0].set_title("-80 to +80 uA and back, each at the start of phi1, tt")
    axes[1].plot(time, table["phi1"][window])
    axes[1].set_ylabel("phi1 (V)")
    axes[1].set_xlabel("time from the step (ns)")
    save(figure, folder, "step.png")


def droop_trace(table, vdd):
    """Held differential output in test mode against held periods, from the held sample to the strobe's end."""
    rises = measure.crossings(table["time"], table["strobe"], vdd / 2, "rise")
    falls = measure.crossings(table["time"], table["strobe"], vdd / 2, "fall")
    if rises.size == 0 or falls.size == 0 or falls[-1] < rises[0]:
        raise DatasheetError("no complete strobe in the droop record")
    end = falls[falls > rises[0]][0]
    samples = measure.crossings(table["time"], table["phi1"], vdd / 2, "fall")
    samples = samples[samples < rises[0]]
    if samples.size == 0:
        raise DatasheetError("no held sample before the strobe in the droop record")
    taken = samples[-1]
    differential = table["itest"] - table["ioutn"]
    first = measure.window_mean(table["time"], differential, taken + post.HOLD_WINDOW[0], taken + post.HOLD_WINDOW[1])
    inside = (table["time"] > taken + post.HOLD_WINDOW[0]) & (table["time"] < end)
    periods = (table["time"][inside] - taken) / post.PERIOD
    return periods, differential[inside] - first, (rises[0] - taken) / post.PERIOD


def droop(runs, folder, supplies):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in ("ss_hot", "ff_hot"):
        table = runs.record("droop", corner, "droop.dat", ["strobe", "itest", "ioutn", "phi1"])
        periods, change, strobe = droop_trace(table, supplies[corner])
        axes.plot(periods, 1e6 * change, label=corner)
    axes.axvline(strobe, color="grey", linestyle=":")
    axes.set_xlabel("held periods after the sample")
    axes.set_ylabel("change of TEST less other output (uA)")
    axes.set_title("test-mode hold, 64 periods, TEST less the other output")
    axes.legend(loc="best")
    save(figure, folder, "droop.png")


def hd3_frequency(runs, folder):
    params = model_records.load(runs.bench_folder("model", TYPICAL) / "model_parameters.json")
    frequencies, hd3 = model_records.hd3_against_frequency(params, model_records.plot_cycles())
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(1e-6 * frequencies, hd3, "o-", markersize=3, label="model, tt")
    transistor = runs.values.get(("hd3", TYPICAL, None))
    if transistor is not None:
        axes.plot([1.875], [transistor.value], "s", color="black", label=f"transistors, tt ({runs.source('hd3', TYPICAL)})")
    axes.axhline(model_records.spec_limit("hd3"), color="grey", linestyle=":")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 against input frequency, 80 uA, 1024 samples")
    axes.legend(loc="best")
    save(figure, folder, "hd3_frequency.png")


def curves_text(runs):
    def named(bench, corner):
        return f"the {bench} testbench at {corner} in {runs.find(bench, corner)} ({runs.source(bench, corner)})"
    return "\n\n".join([
        "![held output spectrum](plots/hd3_spectrum.png)",
        f"Spectrum of 64 held samples of a 1.875 MHz, 80 uA tone, from {named('hd3', TYPICAL)}.",
        "![end-point linearity](plots/linearity.png)",
        f"End-point error of 64 held samples over the -80 to +80 uA ramp, from {named('ramp', TYPICAL)}. "
        "The dotted lines are the limit.",
        "![step response](plots/step.png)",
        f"Tracking output in phi1 and held value in phi2 after a rising 160 uA step and a falling one four periods later, "
        f"from {named('step', TYPICAL)}.",
        "![test-mode droop](plots/droop.png)",
        f"Change of the held differential output, TEST less the output left on the ADC, over a hold of 64 periods, "
        f"from {named('droop', 'ss_hot')} "
        f"and {named('droop', 'ff_hot')}. The dotted line is the rise of STROBE.",
        "![HD3 against input frequency](plots/hd3_frequency.png)",
        f"HD3 of the model against input frequency at 80 uA, from the parameters of {named('model', TYPICAL)}, "
        f"with the transistor figure of the hd3 row. "
        f"Above {model_records.FOLD_MHZ:.2f} MHz the third harmonic folds back to 40 MHz less three times the input.",
    ])


# documents

def sections(runs, rows, corners):
    specification = [row for row in electrical_rows(rows) if row.origin == "specification"]
    project = [row for row in electrical_rows(rows) if row.origin == "project"]
    electrical = "\n\n".join([
        "Runs read:\n\n" + run_list(runs),
        "Rows of the specification:",
        electrical_table(runs, specification),
        "The project's own rows:",
        electrical_table(runs, project),
        f"Rows of the specification: {summary(runs, specification)}. The project's own rows: {summary(runs, project)}.",
    ])
    results = "\n\n".join([
        "Runs read:\n\n" + run_list(runs),
        "Rows of the specification:",
        corner_table(runs, specification, corners),
        "The project's own rows:",
        corner_table(runs, project, corners),
        "The controller's rows:",
        corner_table(runs, controller_rows(rows), [TYPICAL]),
        f"Rows of the specification: {summary(runs, specification)}. The project's own rows: "
        f"{summary(runs, project)}. The controller's rows: {summary(runs, controller_rows(rows))}.",
    ])
    return {
        "electrical": electrical,
        "model": model_table(runs, rows, corners),
        "logic": controller_table(runs, controller_rows(rows)),
        "curves": curves_text(runs),
        "results": results,
    }


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        corners, supplies, benches, rows = read_config()
        runs = Runs(argv[1:], corners, benches, rows, read_offset_stats())
        check_logs(runs, rows)
        check_conditions(runs, rows)
        check_noise(runs)
        check_offset_stats(runs, rows)
        generated = sections(runs, rows, corners)
        datasheet = DATASHEET.read_text()
        for name in ("electrical", "model", "logic", "curves"):
            datasheet = model_records.replace_section(datasheet, GENERATOR, name, generated[name])
        readme = model_records.replace_section(README.read_text(), GENERATOR, "results", generated["results"])

        # every plot is drawn before any file is replaced, so a failure leaves the documents as they were
        with tempfile.TemporaryDirectory() as folder:
            spectrum(runs, folder, supplies[TYPICAL])
            linearity(runs, folder, supplies[TYPICAL])
            step(runs, folder)
            droop(runs, folder, supplies)
            hd3_frequency(runs, folder)
            PLOTS.mkdir(parents=True, exist_ok=True)
            for plot in sorted(Path(folder).glob("*.png")):
                shutil.copyfile(plot, PLOTS / plot.name)
    except (DatasheetError, model_records.RecordError, measure.MeasureError, WaveformError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(datasheet)
    README.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
