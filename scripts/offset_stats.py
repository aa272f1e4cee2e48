#!/usr/bin/env python3
"""Mean and sigma of the offset figure over the seeds of a long mismatch run, for the offset design note
and the datasheet.

usage: python3 scripts/offset_stats.py RUN SAMPLES

RUN is the output folder of `signoff sim signoff/channel.toml offset --corner tt --samples SAMPLES --out RUN`.
"""
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_records  # noqa: E402

NOTE = ROOT / "doc" / "design_notes" / "offset.md"
GENERATOR = "scripts/offset_stats.py"
HANDOVER = "offset_stats.json"
ROW = "offset"
BENCH = "offset"
FIGURE = "offset_ua"
CORNER = "tt"
WINDOWS = ((1, 30), (1, 100), (1, 300), (101, 300))
CONSECUTIVE = 30

SAMPLE_FOLDER = re.compile(rf"{CORNER}_sample_(\d+)")
SEED_OPTION = re.compile(r"\.options?\b.*?\bseed\s*=\s*(\d+)", re.IGNORECASE)
FIGURE_START = re.compile(rf"{FIGURE}\b")
FIGURE_LINE = re.compile(rf"{FIGURE}\s*=\s*(\S+)")


class StatsError(Exception):
    pass


def command(run, samples):
    return f"signoff sim signoff/channel.toml {BENCH} --corner {CORNER} --samples {samples} --out {run}"


# the run folder

def sample_seed(folder):
    """The seed that signoff put into the sample's deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise StatsError(f"{deck}: no such file")
    seeds = [int(match[1]) for line in deck.read_text().splitlines() if (match := SEED_OPTION.match(line.strip()))]
    if len(seeds) != 1:
        raise StatsError(f"{deck}: {len(seeds)} seed options, one expected")
    return seeds[0]


def sample_figure(folder):
    """The figure that the post printed for one sample; the deck's own log is searched too."""
    found = []
    for name in ("post.log", "run.log"):
        log = folder / name
        if not log.is_file():
            if name == "post.log":
                raise StatsError(f"{log}: no such file")
            continue
        for number, line in enumerate(log.read_text().splitlines(), start=1):
            if not FIGURE_START.match(line.strip()):
                continue
            match = FIGURE_LINE.fullmatch(line.strip())
            try:
                value = float(match[1]) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise StatsError(f"{log}:{number}: garbled figure line {line.strip()!r}")
            found.append(value)
    if len(found) != 1:
        raise StatsError(f"{folder}: {FIGURE} printed {len(found)} times, once expected")
    return found[0]


def read_samples(run, samples):
    """{seed: figure} of a run that must hold exactly seeds 1 to samples."""
    bench = Path(run) / "spec" / BENCH
    if not bench.is_dir():
        raise StatsError(f"{bench}: no such folder")
    values = {}
    for folder in sorted(bench.iterdir()):
        if not folder.is_dir() or not SAMPLE_FOLDER.fullmatch(folder.name):
            continue
        seed = sample_seed(folder)
        if seed in values:
            raise StatsError(f"{folder}: seed {seed} is in two samples")
        values[seed] = sample_figure(folder)
    expected = set(range(1, samples + 1))
    missing = sorted(expected - set(values))
    extra = sorted(set(values) - expected)
    if missing:
        raise StatsError(f"{bench}: {len(values)} samples, and seeds {shown_seeds(missing)} of 1 to {samples} are missing")
    if extra:
        raise StatsError(f"{bench}: seeds {shown_seeds(extra)} lie outside 1 to {samples}")
    return values


def shown_seeds(seeds):
    return ", ".join(str(seed) for seed in seeds[:8]) + (", ..." if len(seeds) > 8 else "")


def check_row(run, samples, sigma):
    """signoff writes the row's sigma only when every sample gave its figure, so it must be there and agree."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise StatsError(f"{path}: no such file")
    where = f"{CORNER}, sigma of {samples} samples"
    with path.open(newline="") as handle:
        found = [fields for fields in csv.reader(handle) if fields[:2] == [ROW, where]]
    if len(found) != 1:
        raise StatsError(f"{path}: no single value of row {ROW} at {where!r}")
    try:
        value = float(found[0][2])
    except (IndexError, ValueError):
        raise StatsError(f"{path}: the sigma of row {ROW} is not a number") from None
    if not math.isclose(value, sigma, rel_tol=1e-6):
        raise StatsError(f"{path}: signoff gives sigma {value:.6g}, the samples {sigma:.6g}")


# statistics

def window(values, first, last):
    """Mean and sample standard deviation (n - 1) of seeds first to last."""
    numbers = np.array([values[seed] for seed in range(first, last + 1)])
    if len(numbers) < 2:
        raise StatsError(f"seeds {first} to {last}: a sigma needs two samples")
    return {"first": first, "last": last, "mean": float(numbers.mean()), "sigma": float(numbers.std(ddof=1))}


def consecutive(values, width=CONSECUTIVE):
    """Smallest and largest sigma over every run of so many consecutive seeds, or None for a shorter run."""
    count = len(values)
    if count < width:
        return None
    spread = [window(values, first, first + width - 1) for first in range(1, count - width + 2)]
    return {"width": width,
            "smallest": min(spread, key=lambda item: item["sigma"]),
            "largest": max(spread, key=lambda item: item["sigma"])}


def statistics(values):
    """The fixed windows that the run holds, always with the whole run, and the consecutive extremes."""
    count = len(values)
    windows = [window(values, first, last) for first, last in WINDOWS if last <= count]
    if (1, count) not in WINDOWS:
        windows.append(window(values, 1, count))
    return {"samples": count, "windows": windows, "consecutive": consecutive(values)}


def whole(found):
    return next(item for item in found["windows"] if (item["first"], item["last"]) == (1, found["samples"]))


# outputs

def handover(run, samples, found):
    return {"command": command(run, samples), "run": str(run), "figure": f"{BENCH}.{FIGURE}", "corner": CORNER,
            "sigma": "sample standard deviation (n - 1)", **found}


def section(record):
    lines = [f"| {item['first']} to {item['last']} | {item['last'] - item['first'] + 1} | {item['mean']:.3f} "
             f"| {item['sigma']:.3f} |" for item in record["windows"]]
    text = [
        f"Run: `{record['command']}`, read by `python3 {GENERATOR} {record['run']} {record['samples']}` "
        f"(`make offset-stats`). The figure is {record['figure']} at {record['corner']}.",
        "| seeds | samples | mean (uA) | sigma (uA) |\n|---|---|---|---|\n" + "\n".join(lines),
    ]
    spread = record["consecutive"]
    if spread is None:
        text.append(f"With fewer than {CONSECUTIVE} seeds the run has no window of {CONSECUTIVE} consecutive seeds.")
    else:
        low, high = spread["smallest"], spread["largest"]
        text.append(f"Over the {record['samples'] - spread['width'] + 1} windows of {spread['width']} consecutive "
                    f"seeds, sigma ranges from {low['sigma']:.3f} uA (seeds {low['first']} to {low['last']}) "
                    f"to {high['sigma']:.3f} uA (seeds {high['first']} to {high['last']}).")
    return "\n\n".join(text)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv):
    if len(argv) != 3 or not argv[2].isdigit() or int(argv[2]) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, samples = Path(argv[1]), int(argv[2])
    try:
        values = read_samples(run, samples)
        found = statistics(values)
        check_row(run, samples, whole(found)["sigma"])
        record = handover(shown(run), samples, found)
        text = model_records.replace_section(NOTE.read_text(), GENERATOR, "statistics", section(record))
    except (StatsError, model_records.RecordError, OSError) as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1
    (run / HANDOVER).write_text(json.dumps(record, indent=1) + "\n")
    NOTE.write_text(text)
    print(f"offset_stats: sigma {whole(found)['sigma']:.4g} uA over seeds 1 to {samples}, written to {shown(NOTE)} "
          f"and {shown(run / HANDOVER)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
